# DEVICE SIZES
# One entry a device: model, W (total), L and fingers. Keep them equal to the xschem leaves and to spice/cro.spice.
array set size {
    cell.MPMH      {pfet_01v8_lvt 8.9  0.35 2}
    cell.MPM       {pfet_01v8     5.75 0.15 1}
    cell.MNM       {nfet_01v8_lvt 2.1  0.15 1}
    cell.MNMF      {nfet_01v8     4.04 0.35 2}
    cell.MPCH      {pfet_01v8_lvt 1.78 0.35 1}
    cell.MPC       {pfet_01v8     1.15 0.15 1}
    cell.MNC       {nfet_01v8_lvt 0.42 0.15 1}
    cell.MNCF      {nfet_01v8     0.81 0.35 1}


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
    inj.MPD        {pfet_01v8     5.2  0.15 1}
    inj.MND        {nfet_01v8_lvt 1.9  0.15 1}
    inj.MNDF       {nfet_01v8     9.6  0.35 2}
    inj.MPS        {pfet_01v8     8    0.15 1}
    inj.MNS        {nfet_01v8     4    0.15 1}
    inj.MPIH       {pfet_01v8_lvt 4.4  0.35 1}
    inj.MNIF       {nfet_01v8     2.0  0.35 1}
    inj.MPIE       {pfet_01v8     1.15 0.15 1}
    inj.MNIE       {nfet_01v8_lvt 0.42 0.15 1}
}


# GEOMETRY
# Lengths in um. Row cells (the injection cell) carry metal2 tracks along x in three channels.
set grid       0.005
set rail_h     0.48
set track_w    0.4
set track_p    0.6
set stub_w     0.23
set column_gap 0.6
set strap_w    0.44
set strap_p    1.0
set wire_w     0.14
set device_gap 0.35
set bundle_p   0.8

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
# with its gate contact on the side that faces the gate channel (flip turns it to the other side for
# rows drawn upside down). The gate rectangles are read back from the saved cell, since they locate
# every terminal.

proc kit_device {key row {flip 0} {short {}}} {
    global size device_gates
    lassign $size($key) model w l nf
    set top [expr {($row eq "n") != $flip}]
    set name "dev_${model}_[string map {. p} $w]_[string map {. p} $l]_${nf}[expr {$top ? "t" : "b"}]$short"
    if {[info exists device_gates($name)]} {
        return $name
    }
    if {$model eq "tap"} {
        return [kit_tap $row $w]
    }
    load $name -silent
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 0 topc $top botc [expr {1 - $top}]]]
    # Metal1 on a short strip covers only its gate-contact end, to keep the tall drains' metal short.
    # The kit counts a two-finger device's middle strip as its source.
    set anchor [expr {$top ? "-" : "+"}]
    switch $short {
        both { dict set parameters viasrc ${anchor}20; dict set parameters viadrn ${anchor}20 }
        source { dict set parameters viasrc ${anchor}20 }
    }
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


# RING STAGE
# One stage of one ring, drawn in local coordinates with y up from its vss rail: nfets hang from
# y(nt), pfets stand on y(pb), and the gate channel between them holds vbn on the nfet contacts, the
# coupling input and vbp on the pfet contacts. The main wires run above on metal4 at y(A) and y(B).
# Above the short pfets run the injector and hold lines, below the short nfets the injector's footer
# line. Every node carries a hold drain and an injector drain pair, tied off where the node has none,
# so every node sees the same drawn load.

proc half_width {key} {
    global size
    lassign $size($key) model w l nf
    return [expr {$nf * ($l + 0.29) / 2 + 0.145}]
}

proc finger_w {key} {
    global size
    lassign $size($key) model w l nf
    return [expr {double($w) / $nf}]
}

# Columns
set x(head) [expr {0.3 + [half_width cell.MPMH]}]
set x(main) [expr {$x(head) + [half_width cell.MPMH] + $device_gap + [half_width cell.MPM]}]
set x(lane) [expr {$x(main) + 0.665}]
set x(cpl) [expr {$x(main) + 1.33}]
set x(cpl_head) [expr {$x(cpl) + [half_width cell.MPC] + $device_gap + [half_width cell.MPCH]}]
set x(inj) [expr {$x(cpl_head) + [half_width cell.MPCH] + $device_gap + [half_width load.INJP]}]
set x(hold) [expr {$x(inj) + [half_width load.INJP] + $device_gap + 0.2 + [half_width load.HOLD]}]
set stage_w [expr {$x(hold) + [half_width load.HOLD] + 0.3}]

# Coupling wires over the coupling inverter, clear of the main wires' via stacks at the input and at
# x(out) on the node's nfet bar, with a vss shield between each two. Unshielded, neighbouring wires
# coupled the rings by about 1.2 fF a pair and the extracted core's intervals came out less even.
set x(t2) [expr {$x(main) + 0.815}]
set x(t0) [expr {$x(t2) + 2 * $bundle_p}]
set x(t1) [expr {$x(t2) + 4 * $bundle_p}]
set shields [list [expr {$x(t2) + $bundle_p}] [expr {$x(t2) + 3 * $bundle_p}]]
set x(out) [expr {$x(hold) - 0.155}]
set cin_length 0
foreach k {0 1 2} {
    set cin_length [expr {max($cin_length, abs($x(t$k) - $x(cpl)) + 0.4)}]
}

# Rows and tracks
set n_tall 0
set p_tall 0
foreach key [array names size] {
    if {![regexp {^(cell|load)\.} $key]} continue
    if {[string match pfet* [lindex $size($key) 0]]} {
        set p_tall [expr {max($p_tall, [finger_w $key])}]
    } else {
        set n_tall [expr {max($n_tall, [finger_w $key])}]
    }
}
set y(nt) [expr {0.5 + $n_tall}]
set y(vbn) [expr {$y(nt) + 0.275}]
set y(cin) [expr {$y(nt) + 1.0}]
set y(vbp) [expr {$y(nt) + 1.68}]
set y(pb) [expr {$y(nt) + 2.0}]
set y(A) [expr {$y(nt) - 0.4}]
set y(B) [expr {$y(nt) + 1.2}]
set y(pt) [expr {$y(pb) + $p_tall}]
set stage_h [expr {$y(pt) + 0.5}]
set y(pout) [expr {$y(pb) + 0.2}]
set y(ip) [expr {$y(pb) + 1.45}]
set y(ig) [expr {$y(pb) + 2.05}]
set y(hold) [expr {$y(pb) + 2.65}]
set y(vpm) [expr {$y(pb) + 0.2}]
set y(nout) [expr {$y(nt) - 0.25}]
set y(inx) [expr {$y(nt) - 1.6}]
set y(vnm) [expr {$y(nt) - 0.3}]
set y(vss) 0
set y(vdda) $stage_h

# Placement of the stage being drawn: origin, mirror in x, flip in y.
array set place {x 0 y 0 mirror 0 flip 0}

proc gx {value} {
    global place stage_w
    return [expr {$place(mirror) ? $place(x) + $stage_w - $value : $place(x) + $value}]
}

proc gy {value} {
    global place stage_h
    return [expr {$place(flip) ? $place(y) + $stage_h - $value : $place(y) + $value}]
}

proc local {layer x0 y0 x1 y1} {
    set a [gx $x0]
    set b [gx $x1]
    set c [gy $y0]
    set d [gy $y1]
    draw $layer [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}

proc local_via1 {x0 y0} {
    via1_at [gx $x0] [gy $y0]
}

proc local_via2 {x0 y0} {
    via2_at [gx $x0] [gy $y0]
}

# A vertical metal1 line of stub width, and a horizontal metal2 wire.
proc local_m1 {x0 y0 y1} {
    global stub_w
    local m1 [expr {$x0 - $stub_w / 2}] [expr {min($y0, $y1)}] [expr {$x0 + $stub_w / 2}] [expr {max($y0, $y1)}]
}

proc local_m2 {y0 x0 x1} {
    global wire_w
    local m2 [expr {min($x0, $x1)}] [expr {$y0 - $wire_w / 2}] [expr {max($x0, $x1)}] [expr {$y0 + $wire_w / 2}]
}

# Places one kit device with its diffusion on its row's edge and returns {strips gates height} in local x.
proc local_device {key row xc {short {}}} {
    global place y device_gates size
    set cell [kit_device $key $row $place(flip) $short]
    set gates $device_gates($cell)
    set bottom [lindex $gates 0 1]
    set height [expr {[lindex $gates 0 3] - $bottom}]
    if {$row eq "p"} {
        set ends [list [gy $y(pb)] [gy [expr {$y(pb) + $height}]]]
    } else {
        set ends [list [gy $y(nt)] [gy [expr {$y(nt) - $height}]]]
    }
    put_cell $cell [gx $xc] [expr {min([lindex $ends 0], [lindex $ends 1]) - $bottom}]
    set strips [list [expr {$xc + [lindex $gates 0 0] - 0.145}]]
    set centres {}
    foreach gate $gates {
        lappend strips [expr {$xc + [lindex $gate 2] + 0.145}]
        lappend centres [expr {$xc + ([lindex $gate 0] + [lindex $gate 2]) / 2}]
    }
    return [list $strips $centres $height]
}

proc pad_y {row} {
    global y
    return [expr {$row eq "p" ? $y(pb) - 0.32 : $y(nt) + 0.275}]
}

# A strip taken to its own rail.
proc to_rail {row strip height} {
    global y
    if {$row eq "p"} {
        local_m1 $strip [expr {$y(pb) + $height}] $y(vdda)
    } else {
        local_m1 $strip [expr {$y(nt) - $height}] $y(vss)
    }
}

# A device's gates tied to its last strip, which is on a rail: a bar along the contact row.
proc tie_gates {row gates strip} {
    global y
    set pad [pad_y $row]
    local m1 [lindex $gates 0] [expr {$pad - 0.115}] [expr {$strip + 0.115}] [expr {$pad + 0.115}]
    if {$row eq "p"} {
        local m1 [expr {$strip - 0.1}] [expr {$pad - 0.115}] [expr {$strip + 0.115}] [expr {$y(pb) + 0.1}]
    } else {
        local m1 [expr {$strip - 0.1}] [expr {$y(nt) - 0.1}] [expr {$strip + 0.115}] [expr {$pad + 0.115}]
    }
}

# kind is cell or dummy; a dummy ties every device to its rail.
proc draw_stage {kind ring hold_real inj_real} {
    global x y size cin_length
    set sizes [expr {$kind eq "dummy" ? "cell" : $kind}]
    set inj_p [expr {$inj_real ? {out ip} : {out vdda}}]
    set inj_n [expr {$inj_real ? {out inx} : {out vss}}]
    set short [expr {$kind eq "dummy" ? {{} {}} : {source both}}]
    set devices [list \
        head_p $sizes.MPMH p $x(head) {vdda vpm vdda} vbp [lindex $short 0] \
        head_n $sizes.MNMF n $x(head) {vss vnm vss} vbn [lindex $short 0] \
        main_p $sizes.MPM p $x(main) {vpm out} in [lindex $short 1] \
        main_n $sizes.MNM n $x(main) {vnm out} in [lindex $short 1] \
        cpl_p $sizes.MPC p $x(cpl) {out vpc} cin {} \
        cpl_n $sizes.MNC n $x(cpl) {out vnc} cin {} \
        cpl_head_p $sizes.MPCH p $x(cpl_head) {vpc vdda} vbp {} \
        cpl_head_n $sizes.MNCF n $x(cpl_head) {vnc vss} vbn {} \
        inj_p load.INJP p $x(inj) $inj_p [expr {$inj_real ? "ig" : "tie"}] {} \
        inj_n load.INJN n $x(inj) $inj_n [expr {$inj_real ? "ig" : "tie"}] {} \
        hold_n load.HOLD n $x(hold) {out vss} [expr {$hold_real ? "hold" : "tie"}] {}]

    foreach {name key row xc nets gate metal} $devices {
        lassign [local_device $key $row $xc $metal] strips centres height
        set strip($name) $strips
        set centre($name) $centres
        set tall($name) $height
        set rail [expr {$row eq "p" ? "vdda" : "vss"}]
        foreach s $strips net $nets {
            if {$net eq $rail || $kind eq "dummy"} {
                to_rail $row $s $height
            }
        }
        if {$gate eq "tie" || $kind eq "dummy"} {
            tie_gates $row $centres [lindex $strips end]
        }
    }
    if {$kind eq "dummy"} {
        return
    }

    # Inner nodes of the main and coupling inverters
    foreach {name other level} {head_p main_p vpm head_n main_n vnm} {
        set a [lindex $strip($name) 1]
        set b [lindex $strip($other) 0]
        local_via1 $a $y($level)
        local_via1 $b $y($level)
        local_m2 $y($level) [expr {$a - 0.13}] [expr {$b + 0.13}]
    }
    set a [expr {[lindex $strip(cpl_p) 1] - 0.115}]
    set b [expr {[lindex $strip(cpl_head_p) 0] + 0.115}]
    local m1 $a [expr {$y(pb) + 0.55}] $b [expr {$y(pb) + 0.95}]
    local m1 $a [expr {$y(nt) - 0.4}] $b [expr {$y(nt) - 0.1}]

    # Ring node: both inverters' drains, a lane through the gate channel and a metal2 bar each side
    set a [expr {[lindex $strip(main_p) 1] - 0.115}]
    set b [expr {[lindex $strip(cpl_p) 0] + 0.115}]
    local m1 $a $y(pb) $b [expr {$y(pb) + 0.4}]
    local m1 $a [expr {$y(nt) - 0.4}] $b $y(nt)
    local_m1 $x(lane) $y(nout) $y(pout)
    local_via1 $x(lane) $y(pout)
    local_via1 $x(lane) $y(nout)
    local_via1 [lindex $strip(inj_p) 0] $y(pout)
    local_via1 [lindex $strip(inj_n) 0] $y(nout)
    local_via1 [lindex $strip(hold_n) 0] $y(nout)
    local_m2 $y(pout) [expr {$x(lane) - 0.15}] [expr {max([lindex $strip(inj_p) 0], $x(t1)) + 0.15}]
    local_m2 $y(nout) [expr {$x(lane) - 0.15}] [expr {$x(out) + 0.15}]

    # Inputs: each inverter's pfet and nfet gates joined straight across the channel
    set top [pad_y p]
    set bottom [pad_y n]
    local_m1 $x(main) $bottom $top
    local_m1 $x(cpl) $bottom $top
    local_via1 $x(cpl) $y(cin)
    local_via1 $x(main) $y(cin)
    local_via2 $x(main) $y(cin)
    local_via2 $x(out) $y(nout)
    # As tall as the via pads, which are too close for a notch where the coupling wire lands near the
    # input's via. Every ring's track has the same length.
    set landing $x(t[expr {($ring + 2) % 3}])
    set a [expr {min($landing, $x(cpl)) - 0.2}]
    set b [expr {max($landing, $x(cpl)) + 0.2}]
    set b [expr {max($b, $a + $cin_length)}]
    local m2 $a [expr {$y(cin) - 0.19}] $b [expr {$y(cin) + 0.19}]

    # Bias gates down to their tracks
    foreach name {head_p cpl_head_p} {
        foreach g $centre($name) {
            local m1 [expr {$g - 0.18}] $y(vbp) [expr {$g + 0.18}] $top
            local_via1 $g $y(vbp)
        }
    }
    foreach name {head_n cpl_head_n} {
        foreach g $centre($name) {
            local m1 [expr {$g - 0.18}] $bottom [expr {$g + 0.18}] $y(vbn)
            local_via1 $g $y(vbn)
        }
    }

    # Injector: gates up past its pfet to the ig line, sources to ip and inx
    if {$inj_real} {
        set side [expr {$x(inj) + 0.66}]
        local_m1 $x(inj) $bottom $top
        local m1 $x(inj) [expr {$top - 0.115}] [expr {$side + 0.115}] [expr {$top + 0.115}]
        local_m1 $side [expr {$top - 0.115}] [expr {$y(ig) + 0.13}]
        local_via1 $side $y(ig)
        set s [lindex $strip(inj_p) 1]
        local_m1 $s [expr {$y(pb) + $tall(inj_p)}] [expr {$y(ip) + 0.13}]
        local_via1 $s $y(ip)
        set s [lindex $strip(inj_n) 1]
        local_m1 $s [expr {$y(nt) - $tall(inj_n)}] [expr {$y(inx) - 0.13}]
        local_via1 $s $y(inx)
    }
    if {$hold_real} {
        local_m1 $x(hold) $bottom [expr {$y(hold) + 0.13}]
        local_via1 $x(hold) $y(hold)
    }
}

# Rails with their taps, the nwell and the lines along a band; ends gives where a line may stop short.
proc draw_band_lines {x0 x1 {ends {}}} {
    global y rail_h stage_h wire_w
    foreach {level contact diffusion} [list $y(vss) psc psd $y(vdda) nsc nsd] {
        local m1 $x0 [expr {$level - $rail_h / 2}] $x1 [expr {$level + $rail_h / 2}]
        local $diffusion [expr {$x0 + 0.2}] [expr {$level - 0.2}] [expr {$x1 - 0.2}] [expr {$level + 0.2}]
        local $contact [expr {$x0 + 0.33}] [expr {$level - 0.085}] [expr {$x1 - 0.33}] [expr {$level + 0.085}]
        local li [expr {$x0 + 0.25}] [expr {$level - 0.085}] [expr {$x1 - 0.25}] [expr {$level + 0.085}]
        local mcon [expr {$x0 + 0.4}] [expr {$level - 0.085}] [expr {$x1 - 0.4}] [expr {$level + 0.085}]
    }
    local nwell $x0 [expr {$y(pb) - 0.55}] $x1 [expr {$stage_h + 0.45}]
    foreach level {vbn vbp ip ig hold inx} {
        set end $x1
        if {[dict exists $ends $level]} {
            set end [dict get $ends $level]
        }
        local_m2 $y($level) $x0 $end
    }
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
    foreach x {A B C} {
        lappend columns [list p [list inj.MPS [list sp$x vdda] stop] n [list inj.MNS [list sn$x vss] run]]
        lappend columns [list p [list inj.MPIH [list ip$x sp$x] vbp] n [list inj.MNIF [list in$x sn$x] vbn]]
    }

    # Delay chain last, at the edge where its taps leave, each end tap's dummy load beside its stage.
    # The taps are timing nodes sized for their gates alone, so their tracks must stay short.
    set input x0
    foreach k {1 2 3 4 5} {
        lappend columns [list p [list inj.MPDH [list dp$k vdda dp$k] vbp] n [list inj.MNDF [list dn$k vss dn$k] vbn]]
        lappend columns [list p [list inj.MPD [list dp$k s$k] $input] n [list inj.MND [list dn$k s$k] $input]]
        if {$k in {1 5}} {
            lappend columns [list p [list inj.MPIE {vdda vdda} s$k] n [list inj.MNIE {vss vss} s$k]]
        }
        set input s$k
    }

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

# The place nearest x that keeps pitch from every place taken.
proc free_place {x taken pitch} {
    for {set k 0} {$k < 200} {incr k} {
        set step [expr {($k + 1) / 2 * ($k % 2 ? 1 : -1) * $pitch}]
        set candidate [expr {$x + $step}]
        set clear 1
        foreach t $taken {
            if {abs($t - $candidate) < $pitch - 0.001} {
                set clear 0
            }
        }
        if {$clear && $candidate > 0.5} {
            return $candidate
        }
    }
    error "no free place near $x"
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

    # Joining straps for nets in more than one channel, each at the middle of its own net's columns
    # and a strap pitch clear of the others, so no track runs back along the cell to its strap.
    set places {}
    foreach column $columns {
        foreach {row key} [lrange $column 1 end] {
            if {$key eq {}} continue
            foreach net [concat [lindex $key 1] [list [lindex $key 2]]] {
                dict lappend places $net [lindex $column 0]
            }
        }
    }
    set joined {}
    foreach net [dict get $nets mid] {
        if {$net in [dict get $nets top] || $net in [dict get $nets bot]} {
            lappend joined $net
        }
    }
    foreach net [dict get $nets top] {
        if {$net in [dict get $nets bot] && $net ni [dict get $nets mid]} {
            lappend joined $net
        }
    }
    set joins {}
    set taken {}
    foreach net $joined {
        set xs [lsort -real [dict get $places $net]]
        set x [free_place [lindex $xs [expr {[llength $xs] / 2}]] $taken $strap_p]
        lappend taken $x
        lappend joins $net $x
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
# Macro j is a column of stage j of the three rings, ring 1 upright between rings 0 and 2 drawn upside
# down, so the coupling wires T0 to T2 run straight up the macro on metal3. The macros stand out and
# back in the order M0 M4 M1 M3 M2, the returning ones mirrored, so a main wire spans one or two macros
# on a metal2 track of its band. Dummy columns close both ends.
set injected {0 0 1 3 2 2}
set held {0 1 1 3 2 2}
set macro_order {0 4 1 3 2}
set mirrored {3 4}

proc node_has {list i j} {
    foreach {a b} $list {
        if {$a == $i && $b == $j} {
            return 1
        }
    }
    return 0
}

# Devices first, so that the top cell is edited last.
foreach flip {0 1} {
    foreach key [array names size] {
        if {[regexp {^(cell|load)\.} $key]} {
            foreach short {{} source both} {
                kit_device $key [expr {[string match pfet* [lindex $size($key) 0]] ? "p" : "n"}] $flip $short
            }
        }
    }
}
lassign [inj_cell inj_cell] inj_frame inj_width inj_leaving

load cro_core -silent
set array_h [expr {3 * $stage_h}]

# Left bus: one metal3 strap a net, between the injection cell and the array.
set bus_nets {vss vdda vbp vbn hold s3 ipA inA s2 ipB inB s4 ipC inC en clk_p clk_n}
set bus_x0 [expr {$inj_width + 2.0}]
set n 0
foreach net $bus_nets {
    set bus($net) [expr {$bus_x0 + $n * $strap_p}]
    incr n
}
set array_x [expr {$bus_x0 + $n * $strap_p + 0.5}]
set array_x1 [expr {$array_x + 7 * $stage_w}]
set bottom -3.0
set top [expr {max($array_h, [dict get $inj_frame height]) + 1.5}]
# Each strap is drawn at the end, only as long as its own vias need, since the taps and lines that it
# carries are timing nodes.
set bus_reach {}

proc place_stage {i position} {
    global place array_x stage_w stage_h macro_order mirrored
    set place(x) [expr {$array_x + $position * $stage_w}]
    set place(y) [expr {$i * $stage_h}]
    set place(flip) [expr {$i != 1}]
    set place(mirror) 0
    if {$position >= 1 && $position <= 5} {
        set place(mirror) [expr {[lindex $macro_order [expr {$position - 1}]] in $mirrored}]
    }
}

proc position_of {j} {
    global macro_order
    return [expr {[lsearch $macro_order $j] + 1}]
}

# Bands, stages and dummies
set band_bus {
    0 {ig s3 ip ipA inx inA}
    1 {ig s2 ip ipB inx inB}
    2 {ig s4 ip ipC inx inC}
}
foreach i {0 1 2} {
    place_stage $i 0
    set place(x) 0
    # The injector and hold lines end at the stage that they serve.
    set ends {}
    foreach {list levels} [list $injected {ip ig inx} $held {hold}] {
        foreach {a b} $list {
            if {$a == $i} {
                set end [expr {$array_x + ([position_of $b] + 1) * $stage_w}]
                foreach level $levels {
                    dict set ends $level $end
                }
            }
        }
    }
    draw_band_lines [expr {$bus_x0 - 0.3}] $array_x1 $ends
    foreach {level net} [concat {vbn vbn vbp vbp hold hold} [dict get $band_bus $i]] {
        via2_at $bus($net) [gy $y($level)]
        dict lappend bus_reach $net [gy $y($level)]
    }
    foreach level {vss vdda} {
        via1_at $bus($level) [gy $y($level)]
        via2_at $bus($level) [gy $y($level)]
        dict lappend bus_reach $level [gy $y($level)]
    }
    foreach position {0 6} {
        place_stage $i $position
        draw_stage dummy $i 0 0
    }
    foreach j {0 1 2 3 4} {
        place_stage $i [position_of $j]
        draw_stage cell $i [node_has $held $i $j] [node_has $injected $i $j]
    }
}

# The injection cell's outputs and supplies climb to metal4 at its edge and cross the bus there,
# clear of the band tracks on metal2.
put_cell inj_cell 0 0
set edge [expr {$inj_width + 0.5}]

# From metal2 at the cell's edge up to metal4 and across to the net's bus track.
proc climb_to_bus {net level} {
    global edge bus bus_reach
    via3_at $edge $level
    draw m3 [expr {$edge - 0.33}] [expr {$level - 0.19}] [expr {$edge + 0.33}] [expr {$level + 0.19}]
    draw m4 [expr {$edge - 0.17}] [expr {$level - 0.17}] [expr {$bus($net) + 0.17}] [expr {$level + 0.17}]
    via3_at $bus($net) $level
    dict lappend bus_reach $net $level
}
foreach {net channel} $inj_leaving {
    set level [dict get $inj_frame $channel.$net]
    draw m2 [expr {$inj_width - 0.1}] [expr {$level - $track_w / 2}] [expr {$edge + 0.2}] [expr {$level + $track_w / 2}]
    via2_at $edge $level
    climb_to_bus $net $level
}
foreach {rail net} {vss_rail vss vdda_rail vdda} {
    set level [dict get $inj_frame $rail]
    draw m1 [expr {$inj_width - 0.1}] [expr {$level - $rail_h / 2}] [expr {$edge + 0.3}] [expr {$level + $rail_h / 2}]
    via1_at $edge $level
    via2_at $edge $level
    climb_to_bus $net $level
}

# COUPLING WIRES
# T_i carries V(i, j) from ring i's outputs to ring i+1's coupling input (ring 0's from ring 2).
# T2 lands on the main pull-up's drain at the far end of ring 2's pfet row, which is the lowest point of
# its node, by a short metal2 jog; T0 and T1 land on the node's metal2 bars. Each is drawn as long as T2, the spare length
# running on past its upper end.
proc landing {i level} {
    global place
    place_stage $i 1
    set place(mirror) 0
    set place(x) 0
    return [gy $level]
}

set spans [list \
    [list [landing 0 $y(nout)] [landing 1 $y(cin)]] \
    [list [landing 1 $y(pout)] [landing 2 $y(cin)]] \
    [list [landing 2 [expr {$y(pt) - 0.25}]] [landing 0 $y(cin)]]]
set t_length 0
foreach span $spans {
    set t_length [expr {max($t_length, abs([lindex $span 1] - [lindex $span 0]))}]
}
foreach i {0 1 2} {
    lassign [lsort -real [lindex $spans $i]] low high
    if {$low + $t_length > $array_h - 0.5} {
        set low [expr {$high - $t_length}]
    }
    set t_span($i) [list $low [expr {$low + $t_length}]]
}
set shield_low [tcl::mathfunc::min {*}[concat $t_span(0) $t_span(1) $t_span(2)]]
set shield_high [tcl::mathfunc::max {*}[concat $t_span(0) $t_span(1) $t_span(2)]]

foreach j {0 1 2 3 4} {
    set position [position_of $j]
    place_stage 1 $position
    foreach i {0 1 2} {
        set column [gx $x(t$i)]
        set strap($i,$j) $column
        lassign $t_span($i) low high
        draw m3 [expr {$column - 0.15}] $low [expr {$column + 0.15}] $high
    }
    foreach column $shields {
        set column [gx $column]
        draw m3 [expr {$column - 0.15}] $shield_low [expr {$column + 0.15}] $shield_high
        via1_at $column $stage_h
        via2_at $column $stage_h
    }

    place_stage 0 $position
    local_via2 $x(t0) $y(nout)
    local_via2 $x(t2) $y(cin)
    place_stage 1 $position
    local_via2 $x(t1) $y(pout)
    local_via2 $x(t0) $y(cin)
    place_stage 2 $position
    set far_end [expr {$y(pt) - 0.25}]
    set drain [expr {$x(main) + 0.22}]
    local mcon [expr {$drain - 0.085}] [expr {$far_end - 0.085}] [expr {$drain + 0.085}] [expr {$far_end + 0.085}]
    local_via1 $drain $far_end
    local_m2 $far_end [expr {$drain - 0.13}] [expr {$x(t2) + 0.14}]
    local_via2 $x(t2) $far_end
    local_via2 $x(t1) $y(cin)
}

# MAIN WIRES
# Link j runs on metal4 from stage j's node to stage j+1's input, on track A or B of its band; a metal3
# jog at each end climbs from the via stack to the track, 1.6 um in all for either track. The shorter
# links are drawn as long as the longest, running on into free track past their source (link 2) or
# their input (link 4).
set link_track {0 A 1 A 2 B 3 B 4 B}
set link_spare {0 none 1 none 2 source 3 none 4 input}
set longest 0
foreach j {0 1 2 3 4} {
    place_stage 1 [position_of $j]
    set from($j) [gx $x(out)]
    place_stage 1 [position_of [expr {($j + 1) % 5}]]
    set to($j) [gx $x(main)]
    set longest [expr {max($longest, abs($to($j) - $from($j)))}]
}

# The short jogs are padded to metal3's minimum area.
proc jog {column from to} {
    draw m3 [expr {$column - 0.19}] [expr {min($from, $to) - 0.25}] [expr {$column + 0.19}] [expr {max($from, $to) + 0.25}]
    via3_at $column $to
}

foreach i {0 1 2} {
    place_stage $i 0
    set place(x) 0
    foreach j {0 1 2 3 4} {
        set level [gy $y([dict get $link_track $j])]
        set direction [expr {$to($j) > $from($j) ? 1 : -1}]
        set spare [expr {$longest - abs($to($j) - $from($j))}]
        set a $from($j)
        set b $to($j)
        switch [dict get $link_spare $j] {
            source { set a [expr {$a - $direction * $spare}] }
            input { set b [expr {$b + $direction * $spare}] }
        }
        draw m4 [expr {min($a, $b) - 0.15}] [expr {$level - 0.15}] [expr {max($a, $b) + 0.15}] [expr {$level + 0.15}]
        jog $from($j) [gy $y(nout)] $level
        jog $to($j) [gy $y(cin)] $level
    }
}

# GUARD RING
# A substrate tap ring round the core, on vss.
set ring_x0 -1.5
set ring_x1 [expr {$array_x1 + 1.5}]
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
set tap_y [expr {$ring_y0 + 0.3}]
via1_at $bus(vss) $tap_y
via2_at $bus(vss) $tap_y
dict lappend bus_reach vss $tap_y

foreach net $bus_nets {
    set reach [dict get $bus_reach $net]
    set low [expr {[tcl::mathfunc::min {*}$reach] - 0.2}]
    set high [expr {max([tcl::mathfunc::max {*}$reach] + 0.2, $low + 1.0)}]
    set bus_top($net) [expr {$high - 0.2}]
    draw m3 [expr {$bus($net) - $strap_w / 2}] $low [expr {$bus($net) + $strap_w / 2}] $high
}

# PORTS
# In the order of the cro subcircuit; phases on their coupling wires, the rest on the bus.
foreach i {0 1 2} {
    foreach j {0 1 2 3 4} {
        label_at ph[expr {5 * $i + $j}] m3 $strap($i,$j) [expr {[tcl::mathfunc::max {*}$t_span($i)] - 0.4}]
    }
}
foreach net {vbp vbn clk_p clk_n en hold vdda vss} {
    label_at $net m3 $bus($net) $bus_top($net)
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
