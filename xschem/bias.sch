v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim_ring5}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim_ring4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim_ring3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim_ring2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim_ring1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim_ring0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim_gain4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim_gain3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim_gain2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=trim_gain1}
C {ipin.sym} -400 480 0 0 {name=p13 lab=trim_gain0}
C {opin.sym} -400 520 0 0 {name=p14 lab=vbp_ring}
C {opin.sym} -400 560 0 0 {name=p15 lab=vbn_ring}
C {opin.sym} -400 600 0 0 {name=p16 lab=vbp_vtc}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vdda}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPEN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=vdda}
T {ENABLE INVERTER} 100 -10 0 0 0.2 0.2 {}
T {drives the charge balance devices} 100 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNREF L=1 W=0.42 nf=1 mult=9 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=iref}
C {lab_pin.sym} -20 320 0 0 {name=l28 lab=iref}
C {lab_pin.sym} 20 350 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l30 lab=vss}
T {REFERENCE} 100 310 0 0 0.2 0.2 {}
T {9 units, 1.1 uA a unit from the 10 uA reference} 100 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNRB L=1 W=0.42 nf=1 mult=96 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l31 lab=rleg}
C {lab_pin.sym} -20 480 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 20 510 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l34 lab=vss}
T {RING TRIM, FINE} 100 470 0 0 0.2 0.2 {}
T {96 units of base, so an LSB of 1/96 stays under 0.8% of ring frequency at ff} 100 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNR0 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l35 lab=rd0}
C {lab_pin.sym} -20 640 0 0 {name=l36 lab=iref}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l38 lab=vss}
T {bit 0} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNR0S L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l39 lab=rleg}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=trim_ring0}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=rd0}
C {lab_pin.sym} 20 800 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNR1 L=1 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=rd1}
C {lab_pin.sym} -20 960 0 0 {name=l44 lab=iref}
C {lab_pin.sym} 20 990 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l46 lab=vss}
T {bit 1} 100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNR1S L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 1 {name=l47 lab=rleg}
C {lab_pin.sym} -20 1120 0 0 {name=l48 lab=trim_ring1}
C {lab_pin.sym} 20 1150 0 1 {name=l49 lab=rd1}
C {lab_pin.sym} 20 1120 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNR2 L=1 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 1 {name=l51 lab=rd2}
C {lab_pin.sym} 500 0 0 0 {name=l52 lab=iref}
C {lab_pin.sym} 540 30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l54 lab=vss}
T {bit 2} 620 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=MNR2S L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 130 0 1 {name=l55 lab=rleg}
C {lab_pin.sym} 500 160 0 0 {name=l56 lab=trim_ring2}
C {lab_pin.sym} 540 190 0 1 {name=l57 lab=rd2}
C {lab_pin.sym} 540 160 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MNR3 L=1 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 290 0 1 {name=l59 lab=rd3}
C {lab_pin.sym} 500 320 0 0 {name=l60 lab=iref}
C {lab_pin.sym} 540 350 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l62 lab=vss}
T {bit 3} 620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MNR3S L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 450 0 1 {name=l63 lab=rleg}
C {lab_pin.sym} 500 480 0 0 {name=l64 lab=trim_ring3}
C {lab_pin.sym} 540 510 0 1 {name=l65 lab=rd3}
C {lab_pin.sym} 540 480 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MNREN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 610 0 1 {name=l67 lab=vbp_ring}
C {lab_pin.sym} 500 640 0 0 {name=l68 lab=en}
C {lab_pin.sym} 540 670 0 1 {name=l69 lab=rleg}
C {lab_pin.sym} 540 640 0 1 {name=l70 lab=vss}
T {switched in the drain so the leg gates stay biased in power-down} 620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNDUM L=1 W=0.42 nf=1 mult=26 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 770 0 1 {name=l71 lab=enb}
C {lab_pin.sym} 500 800 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 540 830 0 1 {name=l73 lab=enb}
C {lab_pin.sym} 540 800 0 1 {name=l74 lab=vss}
T {takes up the channel charge that the legs give back} 620 790 0 0 0.2 0.2 {}
T {to iref when en rises, so the reference does not jump} 620 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MPSWB L=0.15 W=1 nf=1 mult=47 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 930 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 500 960 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 540 990 0 1 {name=l77 lab=xsb}
C {lab_pin.sym} 540 960 0 1 {name=l78 lab=vdda}
T {RING TRIM, COARSE} 620 950 0 0 0.2 0.2 {}
T {one switch unit for every diode unit, so all units see the same drop} 620 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1120 0 0 {name=MPDB L=0.82 W=0.42 nf=1 mult=47 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1090 0 1 {name=l79 lab=xsb}
C {lab_pin.sym} 500 1120 0 0 {name=l80 lab=vbp_ring}
C {lab_pin.sym} 540 1150 0 1 {name=l81 lab=vbp_ring}
C {lab_pin.sym} 540 1120 0 1 {name=l82 lab=vdda}
T {header line diode of 47 units at coarse 3, sized so the typical code falls near mid-range} 620 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPSW1 L=0.15 W=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 1020 0 0 0 {name=l84 lab=trim_ring4}
C {lab_pin.sym} 1060 30 0 1 {name=l85 lab=xs1}
C {lab_pin.sym} 1060 0 0 1 {name=l86 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 160 0 0 {name=MPD1 L=0.82 W=0.42 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 130 0 1 {name=l87 lab=xs1}
C {lab_pin.sym} 1020 160 0 0 {name=l88 lab=vbp_ring}
C {lab_pin.sym} 1060 190 0 1 {name=l89 lab=vbp_ring}
C {lab_pin.sym} 1060 160 0 1 {name=l90 lab=vdda}
T {+8 while bit 4 is low} 1140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MPSW2 L=0.15 W=1 nf=1 mult=17 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 290 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 1020 320 0 0 {name=l92 lab=trim_ring5}
C {lab_pin.sym} 1060 350 0 1 {name=l93 lab=xs2}
C {lab_pin.sym} 1060 320 0 1 {name=l94 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 480 0 0 {name=MPD2 L=0.82 W=0.42 nf=1 mult=17 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 450 0 1 {name=l95 lab=xs2}
C {lab_pin.sym} 1020 480 0 0 {name=l96 lab=vbp_ring}
C {lab_pin.sym} 1060 510 0 1 {name=l97 lab=vbp_ring}
C {lab_pin.sym} 1060 480 0 1 {name=l98 lab=vdda}
T {+17 while bit 5 is low} 1140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MPSW3A L=0.15 W=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 610 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 1020 640 0 0 {name=l100 lab=trim_ring4}
C {lab_pin.sym} 1060 670 0 1 {name=l101 lab=xs3a}
C {lab_pin.sym} 1060 640 0 1 {name=l102 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MPSW3B L=0.15 W=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 770 0 1 {name=l103 lab=xs3a}
C {lab_pin.sym} 1020 800 0 0 {name=l104 lab=trim_ring5}
C {lab_pin.sym} 1060 830 0 1 {name=l105 lab=xs3}
C {lab_pin.sym} 1060 800 0 1 {name=l106 lab=vdda}
T {two in series at twice the width} 1140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 960 0 0 {name=MPD3 L=0.82 W=0.42 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 930 0 1 {name=l107 lab=xs3}
C {lab_pin.sym} 1020 960 0 0 {name=l108 lab=vbp_ring}
C {lab_pin.sym} 1060 990 0 1 {name=l109 lab=vbp_ring}
C {lab_pin.sym} 1060 960 0 1 {name=l110 lab=vdda}
T {+3 while both are low, giving 75, 64, 55 and 47 units, about 1.17x a coarse step} 1140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1120 0 0 {name=MPPARK L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1090 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 1020 1120 0 0 {name=l112 lab=en}
C {lab_pin.sym} 1060 1150 0 1 {name=l113 lab=vbp_ring}
C {lab_pin.sym} 1060 1120 0 1 {name=l114 lab=vdda}
T {parks the headers off} 1140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MPNL L=0.35 W=4.4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -30 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 1540 0 0 0 {name=l116 lab=vbp_ring}
C {lab_pin.sym} 1580 30 0 1 {name=l117 lab=vbn_ring}
C {lab_pin.sym} 1580 0 0 1 {name=l118 lab=vdda}
T {FOOTER LINE} 1660 -10 0 0 0.2 0.2 {}
T {header geometry, so the footers track the headers; two units of W=4.4 halve the line's impedance at the same voltage, so it holds within 1% when the ring starts at ff} 1660 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=MNND L=0.35 W=2.6 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 130 0 1 {name=l119 lab=xnd}
C {lab_pin.sym} 1540 160 0 0 {name=l120 lab=vbn_ring}
C {lab_pin.sym} 1580 190 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l122 lab=vss}
T {footer geometry, W sets the footer to header balance} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=MNNDS L=0.15 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 290 0 1 {name=l123 lab=vbn_ring}
C {lab_pin.sym} 1540 320 0 0 {name=l124 lab=en}
C {lab_pin.sym} 1580 350 0 1 {name=l125 lab=xnd}
C {lab_pin.sym} 1580 320 0 1 {name=l126 lab=vss}
T {vbn_ring floats up in power-down and comes down fast; two units, as the diode it serves} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=MNISO L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 450 0 1 {name=l127 lab=vgv}
C {lab_pin.sym} 1540 480 0 0 {name=l128 lab=vdda}
C {lab_pin.sym} 1580 510 0 1 {name=l129 lab=iref}
C {lab_pin.sym} 1580 480 0 1 {name=l130 lab=vss}
T {GAIN TRIM} 1660 470 0 0 0.2 0.2 {}
T {W=0.84 L=0.5: the vtc gate line is within 1 mV of final at the first ramp at tt, and the ring lines stay within 1% when the legs start} 1660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=MNVB L=2.35 W=0.42 nf=1 mult=59 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 610 0 1 {name=l131 lab=vleg}
C {lab_pin.sym} 1540 640 0 0 {name=l132 lab=vgv}
C {lab_pin.sym} 1580 670 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l134 lab=vss}
T {59 units of base, so no step of the 32 codes exceeds 2.4% at any corner; L=2.35 keeps the current when vbp_vtc falls below 0.2 V at ss, with 2.5 times less gate than L=3.7 to kick at en} 1660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=MNV0 L=2.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 770 0 1 {name=l135 lab=vd0}
C {lab_pin.sym} 1540 800 0 0 {name=l136 lab=vgv}
C {lab_pin.sym} 1580 830 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l138 lab=vss}
T {bit 0} 1660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MNV0S L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 930 0 1 {name=l139 lab=vleg}
C {lab_pin.sym} 1540 960 0 0 {name=l140 lab=trim_gain0}
C {lab_pin.sym} 1580 990 0 1 {name=l141 lab=vd0}
C {lab_pin.sym} 1580 960 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1120 0 0 {name=MNV1 L=2.35 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1090 0 1 {name=l143 lab=vd1}
C {lab_pin.sym} 1540 1120 0 0 {name=l144 lab=vgv}
C {lab_pin.sym} 1580 1150 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l146 lab=vss}
T {bit 1} 1660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MNV1S L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -30 0 1 {name=l147 lab=vleg}
C {lab_pin.sym} 2060 0 0 0 {name=l148 lab=trim_gain1}
C {lab_pin.sym} 2100 30 0 1 {name=l149 lab=vd1}
C {lab_pin.sym} 2100 0 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 160 0 0 {name=MNV2 L=2.35 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 130 0 1 {name=l151 lab=vd2}
C {lab_pin.sym} 2060 160 0 0 {name=l152 lab=vgv}
C {lab_pin.sym} 2100 190 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2100 160 0 1 {name=l154 lab=vss}
T {bit 2} 2180 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 320 0 0 {name=MNV2S L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 290 0 1 {name=l155 lab=vleg}
C {lab_pin.sym} 2060 320 0 0 {name=l156 lab=trim_gain2}
C {lab_pin.sym} 2100 350 0 1 {name=l157 lab=vd2}
C {lab_pin.sym} 2100 320 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 480 0 0 {name=MNV3 L=2.35 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 450 0 1 {name=l159 lab=vd3}
C {lab_pin.sym} 2060 480 0 0 {name=l160 lab=vgv}
C {lab_pin.sym} 2100 510 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2100 480 0 1 {name=l162 lab=vss}
T {bit 3} 2180 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 640 0 0 {name=MNV3S L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 610 0 1 {name=l163 lab=vleg}
C {lab_pin.sym} 2060 640 0 0 {name=l164 lab=trim_gain3}
C {lab_pin.sym} 2100 670 0 1 {name=l165 lab=vd3}
C {lab_pin.sym} 2100 640 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 800 0 0 {name=MNVEN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 770 0 1 {name=l167 lab=vbp_vtc}
C {lab_pin.sym} 2060 800 0 0 {name=l168 lab=en}
C {lab_pin.sym} 2100 830 0 1 {name=l169 lab=vleg}
C {lab_pin.sym} 2100 800 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 960 0 0 {name=MNVDUM L=2.35 W=0.42 nf=1 mult=14 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 930 0 1 {name=l171 lab=enb}
C {lab_pin.sym} 2060 960 0 0 {name=l172 lab=vgv}
C {lab_pin.sym} 2100 990 0 1 {name=l173 lab=enb}
C {lab_pin.sym} 2100 960 0 1 {name=l174 lab=vss}
T {charge balance for the legs' start: 14 units leave vbp_vtc within 1 mV of final at the first ramp at tt, ss and ff. One unit more or less moves it by 2 mV at ss} 2180 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1120 0 0 {name=MPVSB L=0.15 W=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1090 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 2060 1120 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 2100 1150 0 1 {name=l177 lab=xvb}
C {lab_pin.sym} 2100 1120 0 1 {name=l178 lab=vdda}
T {always on, in series with the base diode as the bit 4 switch is with its units} 2180 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPVDB L=0.64 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -30 0 1 {name=l179 lab=xvb}
C {lab_pin.sym} 2580 0 0 0 {name=l180 lab=vbp_vtc}
C {lab_pin.sym} 2620 30 0 1 {name=l181 lab=vbp_vtc}
C {lab_pin.sym} 2620 0 0 1 {name=l182 lab=vdda}
T {vtc line diode of narrow short units against the vtc's W=2 L=1 tail. Against W=1 L=1 units they move the tail current up at ss and down at ff, which cuts the gain spread over the corners at code 16 from 1.85 to 1.49. The current is steep in L here, so L sets the typical code} 2700 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 160 0 0 {name=MPVSS L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 130 0 1 {name=l183 lab=vdda}
C {lab_pin.sym} 2580 160 0 0 {name=l184 lab=trim_gain4}
C {lab_pin.sym} 2620 190 0 1 {name=l185 lab=xvs}
C {lab_pin.sym} 2620 160 0 1 {name=l186 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2600 320 0 0 {name=MPVDS L=0.6 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 290 0 1 {name=l187 lab=xvs}
C {lab_pin.sym} 2580 320 0 0 {name=l188 lab=vbp_vtc}
C {lab_pin.sym} 2620 350 0 1 {name=l189 lab=vbp_vtc}
C {lab_pin.sym} 2620 320 0 1 {name=l190 lab=vdda}
T {+2 while bit 4 is low; L=0.6 makes them a little stronger than the base units, so the step from code 15 to 16 is as large as a fine step} 2700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 480 0 0 {name=MPVPARK L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 450 0 1 {name=l191 lab=vdda}
C {lab_pin.sym} 2580 480 0 0 {name=l192 lab=en}
C {lab_pin.sym} 2620 510 0 1 {name=l193 lab=vbp_vtc}
C {lab_pin.sym} 2620 480 0 1 {name=l194 lab=vdda}
