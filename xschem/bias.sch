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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=p19 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=p20 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=p21 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=p22 lab=vdda}
T {enable inverter} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=p23 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=p24 lab=en}
C {lab_pin.sym} 20 190 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=p26 lab=vss}
T {minimum} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNREF L=1 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=p27 lab=iref}
C {lab_pin.sym} -20 320 0 0 {name=p28 lab=iref}
C {lab_pin.sym} 20 350 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=p30 lab=vss}
T {reference diode, W=23.3 sets the unit current of the legs} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNGP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=p31 lab=vgr}
C {lab_pin.sym} -20 480 0 0 {name=p32 lab=vdda}
C {lab_pin.sym} 20 510 0 1 {name=p33 lab=iref}
C {lab_pin.sym} 20 480 0 1 {name=p34 lab=vss}
T {always on, so the leg gates sit at their bias in power-down and start at once} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNCB L=1 W=53.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=p39 lab=vpcs}
C {lab_pin.sym} -20 800 0 0 {name=p40 lab=vgr}
C {lab_pin.sym} 20 830 0 1 {name=p41 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=p42 lab=vss}
T {coarse base} 100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNC1 L=1 W=9.41 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=p43 lab=xc1}
C {lab_pin.sym} -20 960 0 0 {name=p44 lab=vgr}
C {lab_pin.sym} 20 990 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=p46 lab=vss}
T {first coarse step, 1.14x} 100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNC1S4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 1 {name=p47 lab=vpcs}
C {lab_pin.sym} -20 1120 0 0 {name=p48 lab=trim_ring4}
C {lab_pin.sym} 20 1150 0 1 {name=p49 lab=xc1}
C {lab_pin.sym} 20 1120 0 1 {name=p50 lab=vss}
T {on for either coarse bit} 100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNC1S5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -30 0 1 {name=p51 lab=vpcs}
C {lab_pin.sym} 400 0 0 0 {name=p52 lab=trim_ring5}
C {lab_pin.sym} 440 30 0 1 {name=p53 lab=xc1}
C {lab_pin.sym} 440 0 0 1 {name=p54 lab=vss}
T {on for either coarse bit} 520 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MNC2 L=1 W=10.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 130 0 1 {name=p55 lab=xc2}
C {lab_pin.sym} 400 160 0 0 {name=p56 lab=vgr}
C {lab_pin.sym} 440 190 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 440 160 0 1 {name=p58 lab=vss}
T {second coarse step, 1.14x again} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MNC2S5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 290 0 1 {name=p59 lab=vpcs}
C {lab_pin.sym} 400 320 0 0 {name=p60 lab=trim_ring5}
C {lab_pin.sym} 440 350 0 1 {name=p61 lab=xc2}
C {lab_pin.sym} 440 320 0 1 {name=p62 lab=vss}
T {on for bit 5} 520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=MNC3 L=1 W=12.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 450 0 1 {name=p63 lab=xc3}
C {lab_pin.sym} 400 480 0 0 {name=p64 lab=vgr}
C {lab_pin.sym} 440 510 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 440 480 0 1 {name=p66 lab=vss}
T {third coarse step, every coarse leg W over 7 to share a model bin} 520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=MNC3S4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 610 0 1 {name=p67 lab=xc3x}
C {lab_pin.sym} 400 640 0 0 {name=p68 lab=trim_ring4}
C {lab_pin.sym} 440 670 0 1 {name=p69 lab=xc3}
C {lab_pin.sym} 440 640 0 1 {name=p70 lab=vss}
T {series pair, on for both coarse bits} 520 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MNC3S5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 770 0 1 {name=p71 lab=vpcs}
C {lab_pin.sym} 400 800 0 0 {name=p72 lab=trim_ring5}
C {lab_pin.sym} 440 830 0 1 {name=p73 lab=xc3x}
C {lab_pin.sym} 440 800 0 1 {name=p74 lab=vss}
T {series pair, on for both coarse bits} 520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 960 0 0 {name=MPCD L=0.5 W=39 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 990 0 1 {name=p75 lab=vpc}
C {lab_pin.sym} 400 960 0 0 {name=p76 lab=vpc}
C {lab_pin.sym} 440 930 0 1 {name=p77 lab=vdda}
C {lab_pin.sym} 440 960 0 1 {name=p78 lab=vdda}
T {coarse current input, W=39 sets the line current} 520 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1120 0 0 {name=MPCOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1150 0 1 {name=p79 lab=vpc}
C {lab_pin.sym} 400 1120 0 0 {name=p80 lab=en}
C {lab_pin.sym} 440 1090 0 1 {name=p81 lab=vdda}
C {lab_pin.sym} 440 1120 0 1 {name=p82 lab=vdda}
T {parks the fine mirror off} 520 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MPFB L=0.5 W=49 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 30 0 1 {name=p83 lab=vbn_ring}
C {lab_pin.sym} 820 0 0 0 {name=p84 lab=vpc}
C {lab_pin.sym} 860 -30 0 1 {name=p85 lab=vdda}
C {lab_pin.sym} 860 0 0 1 {name=p86 lab=vdda}
T {fine base, W=49 sets the 0.8% LSB} 940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 160 0 0 {name=MPF0 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 190 0 1 {name=p87 lab=xf0}
C {lab_pin.sym} 820 160 0 0 {name=p88 lab=vpc}
C {lab_pin.sym} 860 130 0 1 {name=p89 lab=vdda}
C {lab_pin.sym} 860 160 0 1 {name=p90 lab=vdda}
T {fine bit 0, one unit} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=MPF0S L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 350 0 1 {name=p91 lab=vbn_ring}
C {lab_pin.sym} 820 320 0 0 {name=p92 lab=trb0}
C {lab_pin.sym} 860 290 0 1 {name=p93 lab=xf0}
C {lab_pin.sym} 860 320 0 1 {name=p94 lab=vdda}
T {bit switch} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 480 0 0 {name=MPF1A L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 510 0 1 {name=p95 lab=xf1}
C {lab_pin.sym} 820 480 0 0 {name=p96 lab=vpc}
C {lab_pin.sym} 860 450 0 1 {name=p97 lab=vdda}
C {lab_pin.sym} 860 480 0 1 {name=p98 lab=vdda}
T {fine bit 1, 2 unit devices} 940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 640 0 0 {name=MPF1B L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 670 0 1 {name=p99 lab=xf1}
C {lab_pin.sym} 820 640 0 0 {name=p100 lab=vpc}
C {lab_pin.sym} 860 610 0 1 {name=p101 lab=vdda}
C {lab_pin.sym} 860 640 0 1 {name=p102 lab=vdda}
T {unit copy} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MPF1S L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 830 0 1 {name=p103 lab=vbn_ring}
C {lab_pin.sym} 820 800 0 0 {name=p104 lab=trb1}
C {lab_pin.sym} 860 770 0 1 {name=p105 lab=xf1}
C {lab_pin.sym} 860 800 0 1 {name=p106 lab=vdda}
T {bit switch} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 960 0 0 {name=MPF2A L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 990 0 1 {name=p107 lab=xf2}
C {lab_pin.sym} 820 960 0 0 {name=p108 lab=vpc}
C {lab_pin.sym} 860 930 0 1 {name=p109 lab=vdda}
C {lab_pin.sym} 860 960 0 1 {name=p110 lab=vdda}
T {fine bit 2, 4 unit devices} 940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1120 0 0 {name=MPF2B L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1150 0 1 {name=p111 lab=xf2}
C {lab_pin.sym} 820 1120 0 0 {name=p112 lab=vpc}
C {lab_pin.sym} 860 1090 0 1 {name=p113 lab=vdda}
C {lab_pin.sym} 860 1120 0 1 {name=p114 lab=vdda}
T {unit copy} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPF2C L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 30 0 1 {name=p115 lab=xf2}
C {lab_pin.sym} 1240 0 0 0 {name=p116 lab=vpc}
C {lab_pin.sym} 1280 -30 0 1 {name=p117 lab=vdda}
C {lab_pin.sym} 1280 0 0 1 {name=p118 lab=vdda}
T {unit copy} 1360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 160 0 0 {name=MPF2D L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 190 0 1 {name=p119 lab=xf2}
C {lab_pin.sym} 1240 160 0 0 {name=p120 lab=vpc}
C {lab_pin.sym} 1280 130 0 1 {name=p121 lab=vdda}
C {lab_pin.sym} 1280 160 0 1 {name=p122 lab=vdda}
T {unit copy} 1360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=MPF2S L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 350 0 1 {name=p123 lab=vbn_ring}
C {lab_pin.sym} 1240 320 0 0 {name=p124 lab=trb2}
C {lab_pin.sym} 1280 290 0 1 {name=p125 lab=xf2}
C {lab_pin.sym} 1280 320 0 1 {name=p126 lab=vdda}
T {bit switch} 1360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 480 0 0 {name=MPF3A L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 510 0 1 {name=p127 lab=xf3}
C {lab_pin.sym} 1240 480 0 0 {name=p128 lab=vpc}
C {lab_pin.sym} 1280 450 0 1 {name=p129 lab=vdda}
C {lab_pin.sym} 1280 480 0 1 {name=p130 lab=vdda}
T {fine bit 3, 8 unit devices} 1360 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 640 0 0 {name=MPF3B L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 670 0 1 {name=p131 lab=xf3}
C {lab_pin.sym} 1240 640 0 0 {name=p132 lab=vpc}
C {lab_pin.sym} 1280 610 0 1 {name=p133 lab=vdda}
C {lab_pin.sym} 1280 640 0 1 {name=p134 lab=vdda}
T {unit copy} 1360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 800 0 0 {name=MPF3C L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 830 0 1 {name=p135 lab=xf3}
C {lab_pin.sym} 1240 800 0 0 {name=p136 lab=vpc}
C {lab_pin.sym} 1280 770 0 1 {name=p137 lab=vdda}
C {lab_pin.sym} 1280 800 0 1 {name=p138 lab=vdda}
T {unit copy} 1360 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 960 0 0 {name=MPF3D L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 990 0 1 {name=p139 lab=xf3}
C {lab_pin.sym} 1240 960 0 0 {name=p140 lab=vpc}
C {lab_pin.sym} 1280 930 0 1 {name=p141 lab=vdda}
C {lab_pin.sym} 1280 960 0 1 {name=p142 lab=vdda}
T {unit copy} 1360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1120 0 0 {name=MPF3E L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1150 0 1 {name=p143 lab=xf3}
C {lab_pin.sym} 1240 1120 0 0 {name=p144 lab=vpc}
C {lab_pin.sym} 1280 1090 0 1 {name=p145 lab=vdda}
C {lab_pin.sym} 1280 1120 0 1 {name=p146 lab=vdda}
T {unit copy} 1360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MPF3F L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 30 0 1 {name=p147 lab=xf3}
C {lab_pin.sym} 1660 0 0 0 {name=p148 lab=vpc}
C {lab_pin.sym} 1700 -30 0 1 {name=p149 lab=vdda}
C {lab_pin.sym} 1700 0 0 1 {name=p150 lab=vdda}
T {unit copy} 1780 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 160 0 0 {name=MPF3G L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 190 0 1 {name=p151 lab=xf3}
C {lab_pin.sym} 1660 160 0 0 {name=p152 lab=vpc}
C {lab_pin.sym} 1700 130 0 1 {name=p153 lab=vdda}
C {lab_pin.sym} 1700 160 0 1 {name=p154 lab=vdda}
T {unit copy} 1780 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=MPF3H L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 350 0 1 {name=p155 lab=xf3}
C {lab_pin.sym} 1660 320 0 0 {name=p156 lab=vpc}
C {lab_pin.sym} 1700 290 0 1 {name=p157 lab=vdda}
C {lab_pin.sym} 1700 320 0 1 {name=p158 lab=vdda}
T {unit copy} 1780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MPF3S L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 510 0 1 {name=p159 lab=vbn_ring}
C {lab_pin.sym} 1660 480 0 0 {name=p160 lab=trb3}
C {lab_pin.sym} 1700 450 0 1 {name=p161 lab=xf3}
C {lab_pin.sym} 1700 480 0 1 {name=p162 lab=vdda}
T {bit switch, 2x for the current} 1780 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 640 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 670 0 1 {name=p163 lab=trb0}
C {lab_pin.sym} 1660 640 0 0 {name=p164 lab=trim_ring0}
C {lab_pin.sym} 1700 610 0 1 {name=p165 lab=vdda}
C {lab_pin.sym} 1700 640 0 1 {name=p166 lab=vdda}
T {bit inverter for the pfet switch} 1780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 770 0 1 {name=p167 lab=trb0}
C {lab_pin.sym} 1660 800 0 0 {name=p168 lab=trim_ring0}
C {lab_pin.sym} 1700 830 0 1 {name=p169 lab=vss}
C {lab_pin.sym} 1700 800 0 1 {name=p170 lab=vss}
T {minimum} 1780 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 990 0 1 {name=p171 lab=trb1}
C {lab_pin.sym} 1660 960 0 0 {name=p172 lab=trim_ring1}
C {lab_pin.sym} 1700 930 0 1 {name=p173 lab=vdda}
C {lab_pin.sym} 1700 960 0 1 {name=p174 lab=vdda}
T {bit inverter} 1780 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1120 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1090 0 1 {name=p175 lab=trb1}
C {lab_pin.sym} 1660 1120 0 0 {name=p176 lab=trim_ring1}
C {lab_pin.sym} 1700 1150 0 1 {name=p177 lab=vss}
C {lab_pin.sym} 1700 1120 0 1 {name=p178 lab=vss}
T {minimum} 1780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 0 1 {name=p179 lab=trb2}
C {lab_pin.sym} 2080 0 0 0 {name=p180 lab=trim_ring2}
C {lab_pin.sym} 2120 -30 0 1 {name=p181 lab=vdda}
C {lab_pin.sym} 2120 0 0 1 {name=p182 lab=vdda}
T {bit inverter} 2200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 130 0 1 {name=p183 lab=trb2}
C {lab_pin.sym} 2080 160 0 0 {name=p184 lab=trim_ring2}
C {lab_pin.sym} 2120 190 0 1 {name=p185 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=p186 lab=vss}
T {minimum} 2200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 350 0 1 {name=p187 lab=trb3}
C {lab_pin.sym} 2080 320 0 0 {name=p188 lab=trim_ring3}
C {lab_pin.sym} 2120 290 0 1 {name=p189 lab=vdda}
C {lab_pin.sym} 2120 320 0 1 {name=p190 lab=vdda}
T {bit inverter} 2200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 450 0 1 {name=p191 lab=trb3}
C {lab_pin.sym} 2080 480 0 0 {name=p192 lab=trim_ring3}
C {lab_pin.sym} 2120 510 0 1 {name=p193 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=p194 lab=vss}
T {minimum} 2200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MNLD L=0.35 W=1.368 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 610 0 1 {name=p195 lab=vbn_ring}
C {lab_pin.sym} 2080 640 0 0 {name=p196 lab=vbn_ring}
C {lab_pin.sym} 2120 670 0 1 {name=p197 lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=p198 lab=vss}
T {footer line diode, a main footer over 2.92 centres trim code 32 at tt} 2200 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNLOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 770 0 1 {name=p199 lab=vbn_ring}
C {lab_pin.sym} 2080 800 0 0 {name=p200 lab=enb}
C {lab_pin.sym} 2120 830 0 1 {name=p201 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=p202 lab=vss}
T {parks vbn_ring at vss} 2200 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MNLM L=0.35 W=1.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 930 0 1 {name=p203 lab=vbp_ring}
C {lab_pin.sym} 2080 960 0 0 {name=p204 lab=vbn_ring}
C {lab_pin.sym} 2120 990 0 1 {name=p205 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=p206 lab=vss}
T {copies the line current to the header line} 2200 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1120 0 0 {name=MPLD L=0.35 W=2.736 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1150 0 1 {name=p207 lab=vbp_ring}
C {lab_pin.sym} 2080 1120 0 0 {name=p208 lab=vbp_ring}
C {lab_pin.sym} 2120 1090 0 1 {name=p209 lab=vdda}
C {lab_pin.sym} 2120 1120 0 1 {name=p210 lab=vdda}
T {header line diode, a main header over 3.22, as the footer line} 2200 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPLOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 30 0 1 {name=p211 lab=vbp_ring}
C {lab_pin.sym} 2500 0 0 0 {name=p212 lab=en}
C {lab_pin.sym} 2540 -30 0 1 {name=p213 lab=vdda}
C {lab_pin.sym} 2540 0 0 1 {name=p214 lab=vdda}
T {parks vbp_ring at vdda} 2620 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 160 0 0 {name=MNGB L=1 W=19.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 130 0 1 {name=p215 lab=vpgs}
C {lab_pin.sym} 2500 160 0 0 {name=p216 lab=vgr}
C {lab_pin.sym} 2540 190 0 1 {name=p217 lab=vss}
C {lab_pin.sym} 2540 160 0 1 {name=p218 lab=vss}
T {gain base} 2620 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 320 0 0 {name=MNG4 L=1 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 290 0 1 {name=p219 lab=xg4}
C {lab_pin.sym} 2500 320 0 0 {name=p220 lab=vgr}
C {lab_pin.sym} 2540 350 0 1 {name=p221 lab=vss}
C {lab_pin.sym} 2540 320 0 1 {name=p222 lab=vss}
T {gain bit 4, 1.385x} 2620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 480 0 0 {name=MNG4S L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 450 0 1 {name=p223 lab=vpgs}
C {lab_pin.sym} 2500 480 0 0 {name=p224 lab=trim_gain4}
C {lab_pin.sym} 2540 510 0 1 {name=p225 lab=xg4}
C {lab_pin.sym} 2540 480 0 1 {name=p226 lab=vss}
T {bit switch} 2620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 640 0 0 {name=MPGD L=1 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 670 0 1 {name=p227 lab=vpg}
C {lab_pin.sym} 2500 640 0 0 {name=p228 lab=vpg}
C {lab_pin.sym} 2540 610 0 1 {name=p229 lab=vdda}
C {lab_pin.sym} 2540 640 0 1 {name=p230 lab=vdda}
T {gain turn diode, L=1 for matching} 2620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 800 0 0 {name=MPGM L=1 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 830 0 1 {name=p231 lab=vng}
C {lab_pin.sym} 2500 800 0 0 {name=p232 lab=vpg}
C {lab_pin.sym} 2540 770 0 1 {name=p233 lab=vdda}
C {lab_pin.sym} 2540 800 0 1 {name=p234 lab=vdda}
T {one to one copy} 2620 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 960 0 0 {name=MPGOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 990 0 1 {name=p235 lab=vpg}
C {lab_pin.sym} 2500 960 0 0 {name=p236 lab=en}
C {lab_pin.sym} 2540 930 0 1 {name=p237 lab=vdda}
C {lab_pin.sym} 2540 960 0 1 {name=p238 lab=vdda}
T {parks the turn mirror off} 2620 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1120 0 0 {name=MNGD2 L=1 W=38 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 1090 0 1 {name=p239 lab=vng}
C {lab_pin.sym} 2500 1120 0 0 {name=p240 lab=vng}
C {lab_pin.sym} 2540 1150 0 1 {name=p241 lab=vss}
C {lab_pin.sym} 2540 1120 0 1 {name=p242 lab=vss}
T {gain fine diode, W=38 gives 10 uA at code 16} 2620 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MNGOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 -30 0 1 {name=p243 lab=vng}
C {lab_pin.sym} 2920 0 0 0 {name=p244 lab=enb}
C {lab_pin.sym} 2960 30 0 1 {name=p245 lab=vss}
C {lab_pin.sym} 2960 0 0 1 {name=p246 lab=vss}
T {parks the fine mirror off} 3040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 160 0 0 {name=MNVB L=1 W=36.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 130 0 1 {name=p247 lab=vbp_vtc}
C {lab_pin.sym} 2920 160 0 0 {name=p248 lab=vng}
C {lab_pin.sym} 2960 190 0 1 {name=p249 lab=vss}
C {lab_pin.sym} 2960 160 0 1 {name=p250 lab=vss}
T {VTC base, W=36.2 sets the 2.4% LSB} 3040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 320 0 0 {name=MNV0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 290 0 1 {name=p251 lab=xv0}
C {lab_pin.sym} 2920 320 0 0 {name=p252 lab=vng}
C {lab_pin.sym} 2960 350 0 1 {name=p253 lab=vss}
C {lab_pin.sym} 2960 320 0 1 {name=p254 lab=vss}
T {gain bit 0, one unit} 3040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 480 0 0 {name=MNV0S L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 450 0 1 {name=p255 lab=vbp_vtc}
C {lab_pin.sym} 2920 480 0 0 {name=p256 lab=trim_gain0}
C {lab_pin.sym} 2960 510 0 1 {name=p257 lab=xv0}
C {lab_pin.sym} 2960 480 0 1 {name=p258 lab=vss}
T {bit switch} 3040 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 640 0 0 {name=MNV1A L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 610 0 1 {name=p259 lab=xv1}
C {lab_pin.sym} 2920 640 0 0 {name=p260 lab=vng}
C {lab_pin.sym} 2960 670 0 1 {name=p261 lab=vss}
C {lab_pin.sym} 2960 640 0 1 {name=p262 lab=vss}
T {gain bit 1, 2 unit devices} 3040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 800 0 0 {name=MNV1B L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 770 0 1 {name=p263 lab=xv1}
C {lab_pin.sym} 2920 800 0 0 {name=p264 lab=vng}
C {lab_pin.sym} 2960 830 0 1 {name=p265 lab=vss}
C {lab_pin.sym} 2960 800 0 1 {name=p266 lab=vss}
T {unit copy} 3040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 960 0 0 {name=MNV1S L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 930 0 1 {name=p267 lab=vbp_vtc}
C {lab_pin.sym} 2920 960 0 0 {name=p268 lab=trim_gain1}
C {lab_pin.sym} 2960 990 0 1 {name=p269 lab=xv1}
C {lab_pin.sym} 2960 960 0 1 {name=p270 lab=vss}
T {bit switch} 3040 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1120 0 0 {name=MNV2A L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 1090 0 1 {name=p271 lab=xv2}
C {lab_pin.sym} 2920 1120 0 0 {name=p272 lab=vng}
C {lab_pin.sym} 2960 1150 0 1 {name=p273 lab=vss}
C {lab_pin.sym} 2960 1120 0 1 {name=p274 lab=vss}
T {gain bit 2, 4 unit devices} 3040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=MNV2B L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -30 0 1 {name=p275 lab=xv2}
C {lab_pin.sym} 3340 0 0 0 {name=p276 lab=vng}
C {lab_pin.sym} 3380 30 0 1 {name=p277 lab=vss}
C {lab_pin.sym} 3380 0 0 1 {name=p278 lab=vss}
T {unit copy} 3460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 160 0 0 {name=MNV2C L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 130 0 1 {name=p279 lab=xv2}
C {lab_pin.sym} 3340 160 0 0 {name=p280 lab=vng}
C {lab_pin.sym} 3380 190 0 1 {name=p281 lab=vss}
C {lab_pin.sym} 3380 160 0 1 {name=p282 lab=vss}
T {unit copy} 3460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 320 0 0 {name=MNV2D L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 290 0 1 {name=p283 lab=xv2}
C {lab_pin.sym} 3340 320 0 0 {name=p284 lab=vng}
C {lab_pin.sym} 3380 350 0 1 {name=p285 lab=vss}
C {lab_pin.sym} 3380 320 0 1 {name=p286 lab=vss}
T {unit copy} 3460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 480 0 0 {name=MNV2S L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 450 0 1 {name=p287 lab=vbp_vtc}
C {lab_pin.sym} 3340 480 0 0 {name=p288 lab=trim_gain2}
C {lab_pin.sym} 3380 510 0 1 {name=p289 lab=xv2}
C {lab_pin.sym} 3380 480 0 1 {name=p290 lab=vss}
T {bit switch} 3460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 640 0 0 {name=MNV3A L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 610 0 1 {name=p291 lab=xv3}
C {lab_pin.sym} 3340 640 0 0 {name=p292 lab=vng}
C {lab_pin.sym} 3380 670 0 1 {name=p293 lab=vss}
C {lab_pin.sym} 3380 640 0 1 {name=p294 lab=vss}
T {gain bit 3, 8 unit devices} 3460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 800 0 0 {name=MNV3B L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 770 0 1 {name=p295 lab=xv3}
C {lab_pin.sym} 3340 800 0 0 {name=p296 lab=vng}
C {lab_pin.sym} 3380 830 0 1 {name=p297 lab=vss}
C {lab_pin.sym} 3380 800 0 1 {name=p298 lab=vss}
T {unit copy} 3460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 960 0 0 {name=MNV3C L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 930 0 1 {name=p299 lab=xv3}
C {lab_pin.sym} 3340 960 0 0 {name=p300 lab=vng}
C {lab_pin.sym} 3380 990 0 1 {name=p301 lab=vss}
C {lab_pin.sym} 3380 960 0 1 {name=p302 lab=vss}
T {unit copy} 3460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1120 0 0 {name=MNV3D L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 1090 0 1 {name=p303 lab=xv3}
C {lab_pin.sym} 3340 1120 0 0 {name=p304 lab=vng}
C {lab_pin.sym} 3380 1150 0 1 {name=p305 lab=vss}
C {lab_pin.sym} 3380 1120 0 1 {name=p306 lab=vss}
T {unit copy} 3460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 0 0 0 {name=MNV3E L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 -30 0 1 {name=p307 lab=xv3}
C {lab_pin.sym} 3760 0 0 0 {name=p308 lab=vng}
C {lab_pin.sym} 3800 30 0 1 {name=p309 lab=vss}
C {lab_pin.sym} 3800 0 0 1 {name=p310 lab=vss}
T {unit copy} 3880 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 160 0 0 {name=MNV3F L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 130 0 1 {name=p311 lab=xv3}
C {lab_pin.sym} 3760 160 0 0 {name=p312 lab=vng}
C {lab_pin.sym} 3800 190 0 1 {name=p313 lab=vss}
C {lab_pin.sym} 3800 160 0 1 {name=p314 lab=vss}
T {unit copy} 3880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 320 0 0 {name=MNV3G L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 290 0 1 {name=p315 lab=xv3}
C {lab_pin.sym} 3760 320 0 0 {name=p316 lab=vng}
C {lab_pin.sym} 3800 350 0 1 {name=p317 lab=vss}
C {lab_pin.sym} 3800 320 0 1 {name=p318 lab=vss}
T {unit copy} 3880 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 480 0 0 {name=MNV3H L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 450 0 1 {name=p319 lab=xv3}
C {lab_pin.sym} 3760 480 0 0 {name=p320 lab=vng}
C {lab_pin.sym} 3800 510 0 1 {name=p321 lab=vss}
C {lab_pin.sym} 3800 480 0 1 {name=p322 lab=vss}
T {unit copy} 3880 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 640 0 0 {name=MNV3S L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 610 0 1 {name=p323 lab=vbp_vtc}
C {lab_pin.sym} 3760 640 0 0 {name=p324 lab=trim_gain3}
C {lab_pin.sym} 3800 670 0 1 {name=p325 lab=xv3}
C {lab_pin.sym} 3800 640 0 1 {name=p326 lab=vss}
T {bit switch} 3880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 800 0 0 {name=MPVD L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 830 0 1 {name=p327 lab=vbp_vtc}
C {lab_pin.sym} 3760 800 0 0 {name=p328 lab=vbp_vtc}
C {lab_pin.sym} 3800 770 0 1 {name=p329 lab=vdda}
C {lab_pin.sym} 3800 800 0 1 {name=p330 lab=vdda}
T {unit device the VTC mirrors} 3880 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 960 0 0 {name=MPVOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 990 0 1 {name=p331 lab=vbp_vtc}
C {lab_pin.sym} 3760 960 0 0 {name=p332 lab=en}
C {lab_pin.sym} 3800 930 0 1 {name=p333 lab=vdda}
C {lab_pin.sym} 3800 960 0 1 {name=p334 lab=vdda}
T {parks vbp_vtc at vdda} 3880 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 160 0 0 {name=MNCEN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 130 0 1 {name=pcend lab=vpc}
C {lab_pin.sym} 4380 160 0 0 {name=pceng lab=en}
C {lab_pin.sym} 4420 190 0 1 {name=pcens lab=vpcs}
C {lab_pin.sym} 4420 160 0 1 {name=pcenb lab=vss}
T {en switch in the coarse legs; with the leg gates always biased, the ring lines start within a few ns} 4500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 480 0 0 {name=MNGEN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4420 450 0 1 {name=pgend lab=vpg}
C {lab_pin.sym} 4380 480 0 0 {name=pgeng lab=en}
C {lab_pin.sym} 4420 510 0 1 {name=pgens lab=vpgs}
C {lab_pin.sym} 4420 480 0 1 {name=pgenb lab=vss}
T {en switch in the gain legs, for the same fast start} 4500 500 0 0 0.2 0.2 {}
