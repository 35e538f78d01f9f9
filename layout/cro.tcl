# DEVICE SIZES
# One entry a device: model, W (total), L and fingers. Keep them equal to the xschem leaves and to spice/cro.spice.
array set size {
    cell.MPMH      {pfet_01v8_lvt 8.8  0.35 2}
    cell.MPM       {pfet_01v8     5.75 0.15 1}
    cell.MNM       {nfet_01v8_lvt 2.1  0.15 1}
    cell.MNMF      {nfet_01v8     4    0.35 2}
    cell.MPCH      {pfet_01v8_lvt 1.76 0.35 1}
    cell.MPC       {pfet_01v8     1.15 0.15 1}
    cell.MNC       {nfet_01v8_lvt 0.42 0.15 1}
    cell.MNCF      {nfet_01v8     0.8  0.35 1}

    cell_inj.MPMH  {pfet_01v8_lvt 7.92  0.35 2}
    cell_inj.MPM   {pfet_01v8     5.75  0.15 1}
    cell_inj.MNM   {nfet_01v8_lvt 2.1   0.15 1}
    cell_inj.MNMF  {nfet_01v8     3.6   0.35 2}
    cell_inj.MPCH  {pfet_01v8_lvt 1.584 0.35 1}
    cell_inj.MPC   {pfet_01v8     1.15  0.15 1}
    cell_inj.MNC   {nfet_01v8_lvt 0.42  0.15 1}
    cell_inj.MNCF  {nfet_01v8     0.72  0.35 1}

    load.HOLD      {nfet_01v8     1.5  0.15 1}
    load.INJP      {pfet_01v8     1.15 0.15 1}
    load.INJN      {nfet_01v8_lvt 0.42 0.15 1}

    tap            {tap           1.0  0    1}

    inj.MPHI       {pfet_01v8     0.84 0.15 1}
    inj.MNHI       {nfet_01v8     0.42 0.15 1}
    inj.MPS1       {pfet_01v8     0.84 0.15 1}
    inj.MPS2       {pfet_01v8     0.84 0.15 1}
    inj.MNS1       {nfet_01v8     0.84 0.15 1}
    inj.MNS2       {nfet_01v8     0.84 0.15 1}
    inj.MPR        {pfet_01v8     0.84 0.15 1}
    inj.MNR        {nfet_01v8     0.42 0.15 1}
    inj.MPG1       {pfet_01v8     1.4  0.15 1}
    inj.MPG2       {pfet_01v8     1.4  0.15 1}
    inj.MNG1       {nfet_01v8     0.84 0.15 1}
    inj.MNG2       {nfet_01v8     0.84 0.15 1}
    inj.MPQ1       {pfet_01v8     1.4  0.15 1}
    inj.MPQ2       {pfet_01v8     1.4  0.15 1}
    inj.MNQ1       {nfet_01v8     0.84 0.15 1}
    inj.MNQ2       {nfet_01v8     0.84 0.15 1}
    inj.MPDH       {pfet_01v8_lvt 19   0.35 2}
    inj.MPD        {pfet_01v8     1.15 0.15 1}
    inj.MND        {nfet_01v8     0.42 0.15 1}
    inj.MNDF       {nfet_01v8     9.6  0.35 2}
    inj.MPS        {pfet_01v8     8    0.15 1}
    inj.MNS        {nfet_01v8     4    0.15 1}
    inj.MPIH       {pfet_01v8_lvt 6.6  0.35 1}
    inj.MNIF       {nfet_01v8     2.0  0.35 1}
    inj.MPIE       {pfet_01v8     1.15 0.15 1}
    inj.MNIE       {nfet_01v8_lvt 0.42 0.15 1}
}

# GEOMETRY
# Lengths in um. Tracks are metal2 along x in three channels of a row cell: above the pfets, between the
# rows for gates, and below the nfets.
set grid       0.005
set rail_h     0.48
set track_w    0.4
set track_p    0.6
set stub_w     0.23
set column_gap 0.6
set cell_w     10.0
set strap_w    0.44
set strap_p    1.0
set link_p     0.8

set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set out_dir build/layout
# Start from an empty folder, since load reads any cell saved by an earlier run.
file delete -force $out_dir
file mkdir $out_dir
cd $out_dir

# DRAWING HELPERS

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# Vias centred on a point; each proc paints the cut with the kit's enclosures.
proc via1_at {x y} {
    box values [on_grid [expr {$x - 0.13}]]um [on_grid [expr {$y - 0.13}]]um [on_grid [expr {$x + 0.13}]]um [on_grid [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc via2_at {x y} {
    box values [on_grid [expr {$x - 0.14}]]um [on_grid [expr {$y - 0.14}]]um [on_grid [expr {$x + 0.14}]]um [on_grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc via3_at {x y} {
    box values [on_grid [expr {$x - 0.16}]]um [on_grid [expr {$y - 0.16}]]um [on_grid [expr {$x + 0.16}]]um [on_grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

proc put_cell {cell x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
}

proc label_at {text layer x y} {
    draw $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $text c $layer
    port make
}

# KIT DEVICES
# Each distinct device is a cell drawn at its origin by the kit's own procedure, without a guard ring,
# with its gate contact on the side that faces the gate channel.  The gate rectangles are read back
# from the saved cell, since they locate every terminal.

proc kit_device {key row} {
    global size device_gates
    lassign $size($key) model w l nf
    set name "dev_${model}_[string map {. p} $w]_[string map {. p} $l]_$nf"
    if {[info exists device_gates($name)]} {
        return $name
    }
    if {$model eq "tap"} {
        return [kit_tap $row $w]
    }
    set top [expr {$row eq "n" ? 1 : 0}]
    load $name -silent
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 0 topc $top botc [expr {1 - $top}]]]
    sky130::sky130_fd_pr__${model}_draw $parameters
    save $name
    set gates {}
    set inside 0
    set handle [open $name.mag]
    foreach line [split [read $handle] \n] {
        if {[string match "<< *" $line]} {
            set inside [regexp {^<< [np]mos(lvt)? >>} $line]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend gates [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $handle
    set device_gates($name) [lsort -real -index 0 $gates]
    return $name
}

# A well or substrate tap shaped like a one-strip device, for rows too far from their rail's tap.
proc kit_tap {row height} {
    global device_gates
    set name tap_$row
    if {[info exists device_gates($name)]} {
        return $name
    }
    load $name -silent
    lassign [expr {$row eq "p" ? {nsd nsc} : {psd psc}}] diffusion contact
    draw $diffusion -0.205 -0.12 0.205 [expr {$height + 0.12}]
    draw $contact -0.085 0 0.085 $height
    draw li -0.085 -0.08 0.085 [expr {$height + 0.08}]
    draw mcon -0.085 0 0.085 $height
    draw m1 -0.115 -0.06 0.115 [expr {$height + 0.06}]
    save $name
    set device_gates($name) [list [list 0 0 0 $height]]
    return $name
}

# ROW CELLS
# A row cell holds a row of pfets over a row of nfets. Every source, drain and gate leaves its device
# by a metal1 stub to its own net's track, so no two stubs cross; vdda and vss stubs end on the rails.
# Devices sit in columns, a pfet over an nfet, and a column's two gate nets must leave the stubs clear
# of each other in the gate channel (checked below).

proc row_frame {columns tracks} {
    global size rail_h track_p
    set pitch $track_p
    if {[dict exists $tracks pitch]} {
        set pitch [dict get $tracks pitch]
    }
    set nfet_w 0
    set pfet_w 0
    foreach column $columns {
        foreach {row key} [lrange $column 1 end] {
            if {$key eq {}} continue
            lassign $size([lindex $key 0]) model w l nf
            set unit [expr {double($w) / $nf}]
            if {$row eq "p"} {
                set pfet_w [expr {max($pfet_w, $unit)}]
            } else {
                set nfet_w [expr {max($nfet_w, $unit)}]
            }
        }
    }
    set bottom_n [llength [dict get $tracks bot]]
    set middle_n [llength [dict get $tracks mid]]
    set top_n [llength [dict get $tracks top]]
    set f [dict create]
    set y [expr {$rail_h / 2}]
    dict set f vss_rail $y
    set y [expr {$rail_h + 0.45}]
    foreach net [dict get $tracks bot] {
        dict set f bot.$net $y
        set y [expr {$y + $pitch}]
    }
    set nfet_bottom [expr {$y - $pitch + 0.5}]
    dict set f nfet_bottom $nfet_bottom
    set y [expr {$nfet_bottom + $nfet_w + 0.275 + 0.115 + 0.45}]
    foreach net [dict get $tracks mid] {
        dict set f mid.$net $y
        set y [expr {$y + $pitch}]
    }
    set pfet_top [expr {$y - $pitch + 0.45 + 0.435 + $pfet_w}]
    dict set f pfet_top $pfet_top
    dict set f pfet_bottom [expr {$pfet_top - $pfet_w}]
    set y [expr {$pfet_top + 0.5}]
    foreach net [dict get $tracks top] {
        dict set f top.$net $y
        set y [expr {$y + $pitch}]
    }
    dict set f vdda_rail [expr {$y - $pitch + 0.45 + $rail_h / 2}]
    dict set f height [expr {[dict get $f vdda_rail] + $rail_h / 2}]
    return $f
}

# Tap strips under the rails, and the nwell over the pfet row and its channel.
proc draw_rails {f width} {
    global rail_h
    set vss [dict get $f vss_rail]
    set vdda [dict get $f vdda_rail]
    draw m1 0 [expr {$vss - $rail_h / 2}] $width [expr {$vss + $rail_h / 2}]
    draw m1 0 [expr {$vdda - $rail_h / 2}] $width [expr {$vdda + $rail_h / 2}]
    foreach {y contact diffusion} [list $vss psc psd $vdda nsc nsd] {
        draw $diffusion 0.2 [expr {$y - 0.2}] [expr {$width - 0.2}] [expr {$y + 0.2}]
        draw $contact 0.33 [expr {$y - 0.085}] [expr {$width - 0.33}] [expr {$y + 0.085}]
        draw li 0.25 [expr {$y - 0.085}] [expr {$width - 0.25}] [expr {$y + 0.085}]
        draw mcon 0.4 [expr {$y - 0.085}] [expr {$width - 0.4}] [expr {$y + 0.085}]
    }
    draw nwell 0 [expr {[dict get $f pfet_bottom] - 0.3}] $width [expr {$vdda + 0.5}]
}

# columns: {x p KEY-or-{} n KEY-or-{}} with KEY = {sizekey strip-nets gate-net}.
# Strip nets run left to right across the fingers (nf + 1 of them). A net of vdda or vss goes to its rail.
proc row_cell {name columns tracks continuous width extend {joins {}}} {
    global track_w stub_w device_gates size
    set f [row_frame $columns $tracks]
    foreach column $columns {
        foreach {row key} [lrange $column 1 end] {
            if {$key ne {}} {
                kit_device [lindex $key 0] $row
            }
        }
    }
    load $name -silent
    draw_rails $f $width
    set spans [dict create]
    set gate_stubs {}
    foreach column $columns {
        set x [lindex $column 0]
        foreach {row key} [lrange $column 1 end] {
            if {$key eq {}} continue
            lassign $key sizekey strips gate
            set cell [kit_device $sizekey $row]
            set gates $device_gates($cell)
            # Align pfets by their diffusion top and nfets by their diffusion bottom.
            if {$row eq "p"} {
                set dy [expr {[dict get $f pfet_top] - [lindex $gates 0 3]}]
                set channel top
                set rail vdda
            } else {
                set dy [expr {[dict get $f nfet_bottom] - [lindex $gates 0 1]}]
                set channel bot
                set rail vss
            }
            put_cell $cell $x $dy
            lassign $size($sizekey) model w l nf
            set xs [list [expr {$x + [lindex $gates 0 0] - 0.145}]]
            foreach gaterect $gates {
                lappend xs [expr {$x + [lindex $gaterect 2] + 0.145}]
            }
            set y0 [expr {$dy + [lindex $gates 0 1]}]
            set y1 [expr {$dy + [lindex $gates 0 3]}]
            if {$model eq "tap"} {
                set xs [list $x]
                set gates {}
            }
            foreach sx $xs net $strips {
                if {$row eq "p"} {
                    set from [expr {$y1 - 0.2}]
                    set to [expr {$net eq $rail ? [dict get $f vdda_rail] : [dict get $f top.$net]}]
                } else {
                    set from [expr {$y0 + 0.2}]
                    set to [expr {$net eq $rail ? [dict get $f vss_rail] : [dict get $f bot.$net]}]
                }
                draw m1 [expr {$sx - $stub_w / 2}] [expr {min($from, $to)}] [expr {$sx + $stub_w / 2}] [expr {max($from, $to)}]
                if {$net ne $rail} {
                    via1_at $sx $to
                    dict lappend spans $channel.$net $sx
                }
            }
            foreach gaterect $gates {
                set gx [expr {$x + ([lindex $gaterect 0] + [lindex $gaterect 2]) / 2}]
                set to [dict get $f mid.$gate]
                if {$row eq "p"} {
                    set from [expr {$y0 - 0.32}]
                } else {
                    set from [expr {$y1 + 0.275}]
                }
                draw m1 [expr {$gx - $stub_w / 2}] [expr {min($from, $to)}] [expr {$gx + $stub_w / 2}] [expr {max($from, $to)}]
                via1_at $gx $to
                dict lappend spans mid.$gate $gx
                lappend gate_stubs [list $gx [expr {min($from, $to)}] [expr {max($from, $to)}] $gate]
            }
        }
    }

    # Gate stubs of different nets must keep clear in the gate channel.
    foreach a $gate_stubs {
        foreach b $gate_stubs {
            lassign $a xa lowa higha neta
            lassign $b xb lowb highb netb
            if {$neta ne $netb && abs($xa - $xb) < 0.6 && $lowa < $highb + 0.3 && $lowb < $higha + 0.3} {
                error "$name: gate stubs of $neta and $netb collide near x = $xa"
            }
        }
    }

    # A net with tracks in two or three channels is joined by its own metal3 strap.
    foreach {net x} $joins {
        set ys {}
        foreach channel {bot mid top} {
            if {[dict exists $f $channel.$net]} {
                set y [dict get $f $channel.$net]
                lappend ys $y
                via2_at $x $y
                dict lappend extend $channel.$net $x
            }
        }
        set ys [lsort -real $ys]
        draw m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    }

    # Tracks: continuous ones across the cell, the others over their stubs and any extension.
    foreach channel {bot mid top} {
        foreach net [dict get $tracks $channel] {
            set y [dict get $f $channel.$net]
            if {"$channel.$net" in $continuous} {
                draw m2 0 [expr {$y - $track_w / 2}] $width [expr {$y + $track_w / 2}]
                continue
            }
            set xs {}
            if {[dict exists $spans $channel.$net]} {
                set xs [dict get $spans $channel.$net]
            }
            if {[dict exists $extend $channel.$net]} {
                lappend xs {*}[dict get $extend $channel.$net]
            }
            if {[llength $xs] == 0} continue
            set xs [lsort -real $xs]
            draw m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $track_w / 2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $track_w / 2}]
        }
    }
    save $name
    return $f
}

# Column centres for a list of columns {p KEY n KEY}, packed from x = 0.5 with column_gap between diffusions.
proc pack_columns {columns} {
    global size column_gap
    set x 0.5
    set placed {}
    foreach column $columns {
        set half 0
        foreach {row key} $column {
            if {$key eq {}} continue
            lassign $size([lindex $key 0]) model w l nf
            set half [expr {max($half, $nf * ($l + 0.29) / 2 + 0.145)}]
        }
        lappend placed [list [expr {$x + $half}] {*}$column]
        set x [expr {$x + 2 * $half + $column_gap}]
    }
    return [list $placed [expr {$x - $column_gap + 0.5}]]
}

# RING CELL
# One stage of one ring with the load that every ring node carries: a hold drain and an injector drain
# pair. Where the node has no hold or injector, the same devices are tied off as dummies, so every node
# sees the same drawn load. A dummy cell ties every device to its rail and stands at the array ends.
set ring_tracks {
    bot {inx vnc vnm out}
    mid {vss_m vbn hold cin in ig vbp vdd_m}
    top {out vpm vpc ip}
}
set ring_continuous {bot.inx mid.vss_m mid.vbn mid.hold mid.ig mid.vbp mid.vdd_m top.ip}

# Column positions of the coupling straps (a shield each side of T0, T1, T2) and of the main input's strap.
set shield_left 5.4
set input_x 2.2

proc ring_columns {kind hold_real inj_real} {
    set columns [list \
        [list p [list $kind.MPMH {vpm vdda vpm} vbp] n [list $kind.MNMF {vnm vss vnm} vbn]] \
        [list p [list $kind.MPM {out vpm} in] n [list $kind.MNM {out vnm} in]] \
        [list p [list $kind.MPC {out vpc} cin] n [list $kind.MNC {out vnc} cin]] \
        [list p [list $kind.MPCH {vpc vdda} vbp] n [list $kind.MNCF {vnc vss} vbn]] \
        [list p [list load.INJP [list out [expr {$inj_real ? "ip" : "vdda"}]] [expr {$inj_real ? "ig" : "vdd_m"}]] \
              n [list load.INJN [list out [expr {$inj_real ? "inx" : "vss"}]] [expr {$inj_real ? "ig" : "vss_m"}]]] \
        [list p {} n [list load.HOLD {out vss} [expr {$hold_real ? "hold" : "vss_m"}]]]]
    return $columns
}

proc dummy_columns {} {
    set columns {}
    foreach column [ring_columns cell 0 0] {
        set tied {}
        foreach {row key} $column {
            if {$key ne {}} {
                lassign $key sizekey strips gate
                set rail [expr {$row eq "p" ? "vdda" : "vss"}]
                set key [list $sizekey [lmap strip $strips {set rail}] [expr {$row eq "p" ? "vdd_m" : "vss_m"}]]
            }
            lappend tied $row $key
        }
        lappend columns $tied
    }
    return $columns
}

proc ring_cell {name kind hold_real inj_real} {
    global ring_tracks ring_continuous cell_w shield_left strap_p input_x
    if {$kind eq "dummy"} {
        lassign [pack_columns [dummy_columns]] columns
    } else {
        lassign [pack_columns [ring_columns $kind $hold_real $inj_real]] columns
    }
    set coupling [lmap k {1 2 3} {expr {$shield_left + $k * $strap_p}}]
    set extend [dict create top.out $coupling bot.out $coupling mid.cin $coupling mid.in [list $input_x]]
    if {$kind eq "dummy"} {
        set extend {}
    }
    return [row_cell $name $columns $ring_tracks $ring_continuous $cell_w $extend]
}

# INJECTION CELL
# The clock gates, the five-stage starved tap chain and the injectors' switched headers and footers.
# The injectors' output pairs sit in the array as the ring cells' loads, so the cell sends out their
# gates (s3, s2, s4) and their switched sources (ipA, inA and so on).
set inj_external {vdda vss vbp vbn hold en clk_p clk_n s3 ipA inA s2 ipB inB s4 ipC inC}

proc inj_columns {} {
    set columns [list \
        {p {inj.MPHI {holdb vdda} hold} n {inj.MNHI {holdb vss} hold}} \
        {p {inj.MPS1 {stop vdda} en} n {inj.MNS1 {stop xs} en}} \
        {p {inj.MPS2 {stop vdda} holdb} n {inj.MNS2 {xs vss} holdb}} \
        {p {inj.MPR {run vdda} stop} n {inj.MNR {run vss} stop}} \
        {p {inj.MPG1 {x0 vdda} clk_n} n {inj.MNG1 {x0 yg} clk_n}} \
        {p {inj.MPG2 {x0 vdda} run} n {inj.MNG2 {yg vss} run}} \
        {p {inj.MPQ1 {cpd vdda} clk_p} n {inj.MNQ1 {cpd yq} clk_p}} \
        {p {inj.MPQ2 {cpd vdda} run} n {inj.MNQ2 {yq vss} run}}]
    set input x0
    foreach k {1 2 3 4 5} {
        lappend columns [list p [list inj.MPDH [list dp$k vdda dp$k] vbp] n [list inj.MNDF [list dn$k vss dn$k] vbn]]
        lappend columns [list p [list inj.MPD [list s$k dp$k] $input] n [list inj.MND [list s$k dn$k] $input]]
        set input s$k
    }
    foreach x {A B C} {
        lappend columns [list p [list inj.MPS [list sp$x vdda] stop] n [list inj.MNS [list sn$x vss] run]]
        lappend columns [list p [list inj.MPIH [list ip$x sp$x] vbp] n [list inj.MNIF [list in$x sn$x] vbn]]
    }
    lappend columns {p {inj.MPIE {vdda vdda} s1} n {inj.MNIE {vss vss} s1}}
    lappend columns {p {inj.MPIE {vdda vdda} s5} n {inj.MNIE {vss vss} s5}}

    # The channels hold the rails over 15 um from the rows, so tap columns keep every diffusion
    # within reach of a tap.
    set tapped {}
    set tap {p {tap vdda} n {tap vss}}
    foreach column $columns {
        if {[llength $tapped] % 9 == 0} {
            lappend tapped $tap
        }
        lappend tapped $column
    }
    lappend tapped $tap
    return $tapped
}

proc inj_cell {name} {
    global inj_external strap_p
    lassign [pack_columns [inj_columns]] columns width
    # A wider pitch here lets neighbouring outputs cross the bus on metal4.
    set nets {pitch 0.7 bot {} mid {vbn run clk_p clk_n en holdb hold x0 s1 s2 s3 s4 s5 stop vbp} top {}}
    foreach column $columns {
        foreach {row key} [lrange $column 1 end] {
            if {$key eq {}} continue
            set channel [expr {$row eq "p" ? "top" : "bot"}]
            foreach net [lindex $key 1] {
                if {$net ni {vdda vss} && $net ni [dict get $nets $channel]} {
                    dict lappend nets $channel $net
                }
            }
        }
    }

    # Joining straps for nets in more than one channel, spread along the cell.
    set joins {}
    set x 1.0
    foreach net [dict get $nets mid] {
        if {$net in [dict get $nets top] || $net in [dict get $nets bot]} {
            lappend joins $net $x
            set x [expr {$x + $strap_p}]
        }
    }
    foreach net [dict get $nets top] {
        if {$net in [dict get $nets bot] && $net ni [dict get $nets mid]} {
            lappend joins $net $x
            set x [expr {$x + $strap_p}]
        }
    }

    # External nets leave on one track each at the right edge.
    set extend {}
    set leaving {}
    foreach net $inj_external {
        foreach channel {mid top bot} {
            if {$net in [dict get $nets $channel]} {
                dict set extend $channel.$net [list $width]
                lappend leaving $net $channel
                break
            }
        }
    }
    set f [row_cell $name $columns $nets {} $width $extend $joins]
    return [list $f $width $leaving]
}

# CORE
# Macro j holds stage j of the three rings, one ring a row, so the coupling wires T0 to T2 run
# vertically inside it, each the full height of the macro between two shields. The macros stand
# out and back in the order M0 M4 M1 M3 M2, so every main wire spans one or two macros; each is
# drawn the length of the longest, the shorter ones ending in a stub. Dummy columns close both ends.
set injected {0 0 1 3 2 2}
set held {0 1 1 3 2 2}
set macro_order {0 4 1 3 2}
set band_gap 1.0

proc node_has {list i j} {
    foreach {a b} $list {
        if {$a == $i && $b == $j} {
            return 1
        }
    }
    return 0
}

set ring_names [dict create]
proc ring_variant {i j} {
    global injected held ring_names
    set kind [expr {[node_has $injected $i $j] ? "cell_inj" : "cell"}]
    set hold [node_has $held $i $j]
    set inject [node_has $injected $i $j]
    set name ring_${kind}_h${hold}_i$inject
    if {![dict exists $ring_names $name]} {
        dict set ring_names $name [ring_cell $name $kind $hold $inject]
    }
    return $name
}

# Cells first, so that the top cell is edited last.
set frame [ring_cell ring_dummy dummy 0 0]
foreach i {0 1 2} {
    foreach j {0 1 2 3 4} {
        set variant($i,$j) [ring_variant $i $j]
    }
}
lassign [inj_cell inj_cell] inj_frame inj_width inj_leaving

load cro_core -silent
set band_h [dict get $frame height]
set band_p [expr {$band_h + $band_gap}]
set array_h [expr {2 * $band_p + $band_h}]

# Left bus: one metal3 strap a net, between the injection cell and the array.
set bus_nets {vss vdda vbp vbn hold s3 ipA inA s2 ipB inB s4 ipC inC en clk_p clk_n}
set bus_x0 [expr {$inj_width + 2.0}]
set n 0
foreach net $bus_nets {
    set bus($net) [expr {$bus_x0 + $n * $strap_p}]
    incr n
}
set array_x [expr {$bus_x0 + $n * $strap_p + 0.5}]
set bottom -3.0
set top [expr {max($array_h, [dict get $inj_frame height]) + 1.5}]
foreach net $bus_nets {
    draw m3 [expr {$bus($net) - $strap_w / 2}] $bottom [expr {$bus($net) + $strap_w / 2}] $top
}

proc column_x {position} {
    global array_x cell_w
    return [expr {$array_x + $position * $cell_w}]
}

# Ring cells, dummies at positions 0 and 6.
foreach i {0 1 2} {
    set y [expr {$i * $band_p}]
    put_cell ring_dummy [column_x 0] $y
    put_cell ring_dummy [column_x 6] $y
    foreach j {0 1 2 3 4} {
        put_cell $variant($i,$j) [column_x [expr {[lsearch $macro_order $j] + 1}]] $y
    }
}

# Band tracks and rails run on to the bus, and each takes a via to its own strap.
set band_bus {
    0 {mid.ig s3 top.ip ipA bot.inx inA}
    1 {mid.ig s2 top.ip ipB bot.inx inB}
    2 {mid.ig s4 top.ip ipC bot.inx inC}
}
foreach i {0 1 2} {
    set base [expr {$i * $band_p}]
    set links [concat {mid.vss_m vss mid.vdd_m vdda mid.vbn vbn mid.vbp vbp mid.hold hold} [dict get $band_bus $i]]
    foreach {track net} $links {
        set y [expr {$base + [dict get $frame $track]}]
        draw m2 [expr {$bus_x0 - 0.3}] [expr {$y - $track_w / 2}] [expr {$array_x + 0.1}] [expr {$y + $track_w / 2}]
        via2_at $bus($net) $y
    }
    foreach {rail net} {vss_rail vss vdda_rail vdda} {
        set y [expr {$base + [dict get $frame $rail]}]
        draw m1 [expr {$bus_x0 - 0.3}] [expr {$y - $rail_h / 2}] [expr {$array_x + 0.1}] [expr {$y + $rail_h / 2}]
        via1_at $bus($net) $y
        via2_at $bus($net) $y
    }
}

# The injection cell's outputs and supplies climb to metal4 at its edge and cross the bus there,
# clear of the band tracks on metal2.
put_cell inj_cell 0 0
set edge [expr {$inj_width + 0.5}]
foreach {net channel} $inj_leaving {
    set y [dict get $inj_frame $channel.$net]
    draw m2 [expr {$inj_width - 0.1}] [expr {$y - $track_w / 2}] [expr {$edge + 0.2}] [expr {$y + $track_w / 2}]
    via2_at $edge $y
    via3_at $edge $y
    draw m3 [expr {$edge - 0.33}] [expr {$y - 0.19}] [expr {$edge + 0.33}] [expr {$y + 0.19}]
    draw m4 [expr {$edge - 0.17}] [expr {$y - 0.17}] [expr {$bus($net) + 0.17}] [expr {$y + 0.17}]
    via3_at $bus($net) $y
}
foreach {rail net} {vss_rail vss vdda_rail vdda} {
    set y [dict get $inj_frame $rail]
    draw m1 [expr {$inj_width - 0.1}] [expr {$y - $rail_h / 2}] [expr {$edge + 0.3}] [expr {$y + $rail_h / 2}]
    via1_at $edge $y
    via2_at $edge $y
    via3_at $edge $y
    draw m3 [expr {$edge - 0.33}] [expr {$y - 0.19}] [expr {$edge + 0.33}] [expr {$y + 0.19}]
    draw m4 [expr {$edge - 0.17}] [expr {$y - 0.17}] [expr {$bus($net) + 0.17}] [expr {$y + 0.17}]
    via3_at $bus($net) $y
}

# Coupling straps. T_i carries V(i, j): it takes the outputs of ring i and feeds the coupling
# input of ring i+1 (ring 0 from ring 2).
foreach j {0 1 2 3 4} {
    set x0 [column_x [expr {[lsearch $macro_order $j] + 1}]]
    foreach k {0 4} {
        set x [expr {$x0 + $shield_left + $k * $strap_p}]
        draw m3 [expr {$x - $strap_w / 2}] 0 [expr {$x + $strap_w / 2}] $array_h
        foreach i {0 1 2} {
            via2_at $x [expr {$i * $band_p + [dict get $frame mid.vss_m]}]
        }
    }
    foreach i {0 1 2} {
        set x [expr {$x0 + $shield_left + ($i + 1) * $strap_p}]
        set strap($i,$j) $x
        draw m3 [expr {$x - $strap_w / 2}] 0 [expr {$x + $strap_w / 2}] $array_h
        set base [expr {$i * $band_p}]
        via2_at $x [expr {$base + [dict get $frame top.out]}]
        via2_at $x [expr {$base + [dict get $frame bot.out]}]
        set next [expr {(($i + 1) % 3) * $band_p}]
        via2_at $x [expr {$next + [dict get $frame mid.cin]}]
    }
}

# Main wires on metal4, one track a link in the band of its ring.
set longest 0
foreach i {0 1 2} {
    foreach j {0 1 2 3 4} {
        set to [expr {($j + 1) % 5}]
        set length [expr {abs([column_x [expr {[lsearch $macro_order $to] + 1}]] + $input_x - $strap($i,$j))}]
        set longest [expr {max($longest, $length)}]
    }
}
foreach i {0 1 2} {
    foreach j {0 1 2 3 4} {
        set to [expr {($j + 1) % 5}]
        set y [expr {$i * $band_p + [dict get $frame pfet_bottom] + 0.5 + $j * $link_p}]
        set from_x $strap($i,$j)
        set to_x [expr {[column_x [expr {[lsearch $macro_order $to] + 1}]] + $input_x}]
        set end_x [expr {$from_x + ($to_x > $from_x ? $longest : -$longest)}]
        draw m4 [expr {min($from_x, $end_x) - 0.17}] [expr {$y - 0.17}] [expr {max($from_x, $end_x) + 0.17}] [expr {$y + 0.17}]
        via3_at $from_x $y
        via3_at $to_x $y
        set in_y [expr {$i * $band_p + [dict get $frame mid.in]}]
        draw m3 [expr {$to_x - $strap_w / 2}] $in_y [expr {$to_x + $strap_w / 2}] $y
        via2_at $to_x $in_y
    }
}

# GUARD RING
# A substrate tap ring round the core, on vss.
set ring_x0 -1.5
set ring_x1 [expr {[column_x 7] + 1.5}]
set ring_y0 [expr {$bottom - 1.0}]
set ring_y1 [expr {$top + 1.0}]
foreach {x0 y0 x1 y1} [list $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.6}] \
        $ring_x0 [expr {$ring_y1 - 0.6}] $ring_x1 $ring_y1 \
        $ring_x0 $ring_y0 [expr {$ring_x0 + 0.6}] $ring_y1 \
        [expr {$ring_x1 - 0.6}] $ring_y0 $ring_x1 $ring_y1] {
    draw psd $x0 $y0 $x1 $y1
    draw li [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    draw m1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}
foreach {x0 y0 x1 y1} [list $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.6}] \
        $ring_x0 [expr {$ring_y1 - 0.6}] $ring_x1 $ring_y1 \
        $ring_x0 [expr {$ring_y0 + 0.6}] [expr {$ring_x0 + 0.6}] [expr {$ring_y1 - 0.6}] \
        [expr {$ring_x1 - 0.6}] [expr {$ring_y0 + 0.6}] $ring_x1 [expr {$ring_y1 - 0.6}]] {
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    if {$x1 - $x0 > $y1 - $y0} {
        draw psc [expr {$x0 + 0.3}] [expr {$cy - 0.085}] [expr {$x1 - 0.3}] [expr {$cy + 0.085}]
        draw mcon [expr {$x0 + 0.3}] [expr {$cy - 0.085}] [expr {$x1 - 0.3}] [expr {$cy + 0.085}]
    } else {
        draw psc [expr {$cx - 0.085}] [expr {$y0 + 0.3}] [expr {$cx + 0.085}] [expr {$y1 - 0.3}]
        draw mcon [expr {$cx - 0.085}] [expr {$y0 + 0.3}] [expr {$cx + 0.085}] [expr {$y1 - 0.3}]
    }
}
set y [expr {$ring_y0 + 0.3}]
draw m3 [expr {$bus(vss) - $strap_w / 2}] $y [expr {$bus(vss) + $strap_w / 2}] $bottom
via1_at $bus(vss) $y
via2_at $bus(vss) $y

# PORTS
# In the order of the cro subcircuit; phases on their coupling straps, the rest on the bus.
foreach i {0 1 2} {
    foreach j {0 1 2 3 4} {
        label_at ph[expr {5 * $i + $j}] m3 $strap($i,$j) [expr {$array_h - 0.4}]
    }
}
foreach net {vbp vbn clk_p clk_n en hold vdda vss} {
    label_at $net m3 $bus($net) [expr {$top - 0.4}]
}
save cro_core

# OUTPUT
# The core is written flat, as one cell named cro.
flatten cro
load cro
save cro
gds write cro.gds

# Magic's own rule check on the flat cell; make stops on any error.
select top cell
drc check
drc catchup
set errors [drc listall count total]
puts "cro: [expr {$errors eq {} ? 0 : $errors}] DRC errors in Magic's rules"
if {$errors ne {} && $errors > 0} {
    exit 1
}
quit -noprompt
