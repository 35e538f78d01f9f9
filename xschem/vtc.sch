v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vfb}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ramp_reset}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbp_vtc}
C {opin.sym} -400 160 0 0 {name=p5 lab=det_a}
C {opin.sym} -400 200 0 0 {name=p6 lab=det_b}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT0 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=cs}
C {lab_pin.sym} 20 -30 0 1 {name=p10 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=vbp_vtc}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=vdda}
T {tail 12 units, 2 I_d} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MT1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=p13 lab=cs}
C {lab_pin.sym} 20 110 0 1 {name=p14 lab=vdda}
C {lab_pin.sym} -20 140 0 0 {name=p15 lab=vbp_vtc}
C {lab_pin.sym} 20 140 0 1 {name=p16 lab=vdda}
T {tail unit} 110 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MT2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 310 0 1 {name=p17 lab=cs}
C {lab_pin.sym} 20 250 0 1 {name=p18 lab=vdda}
C {lab_pin.sym} -20 280 0 0 {name=p19 lab=vbp_vtc}
C {lab_pin.sym} 20 280 0 1 {name=p20 lab=vdda}
T {tail unit} 110 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MT3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=p21 lab=cs}
C {lab_pin.sym} 20 390 0 1 {name=p22 lab=vdda}
C {lab_pin.sym} -20 420 0 0 {name=p23 lab=vbp_vtc}
C {lab_pin.sym} 20 420 0 1 {name=p24 lab=vdda}
T {tail unit} 110 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MT4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 590 0 1 {name=p25 lab=cs}
C {lab_pin.sym} 20 530 0 1 {name=p26 lab=vdda}
C {lab_pin.sym} -20 560 0 0 {name=p27 lab=vbp_vtc}
C {lab_pin.sym} 20 560 0 1 {name=p28 lab=vdda}
T {tail unit} 110 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MT5 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 730 0 1 {name=p29 lab=cs}
C {lab_pin.sym} 20 670 0 1 {name=p30 lab=vdda}
C {lab_pin.sym} -20 700 0 0 {name=p31 lab=vbp_vtc}
C {lab_pin.sym} 20 700 0 1 {name=p32 lab=vdda}
T {tail unit} 110 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MT6 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=p33 lab=cs}
C {lab_pin.sym} 20 810 0 1 {name=p34 lab=vdda}
C {lab_pin.sym} -20 840 0 0 {name=p35 lab=vbp_vtc}
C {lab_pin.sym} 20 840 0 1 {name=p36 lab=vdda}
T {tail unit} 110 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=MT7 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=p37 lab=cs}
C {lab_pin.sym} 20 950 0 1 {name=p38 lab=vdda}
C {lab_pin.sym} -20 980 0 0 {name=p39 lab=vbp_vtc}
C {lab_pin.sym} 20 980 0 1 {name=p40 lab=vdda}
T {tail unit} 110 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MT8 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 1 {name=p41 lab=cs}
C {lab_pin.sym} 20 1090 0 1 {name=p42 lab=vdda}
C {lab_pin.sym} -20 1120 0 0 {name=p43 lab=vbp_vtc}
C {lab_pin.sym} 20 1120 0 1 {name=p44 lab=vdda}
T {tail unit} 110 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=MT9 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1290 0 1 {name=p45 lab=cs}
C {lab_pin.sym} 20 1230 0 1 {name=p46 lab=vdda}
C {lab_pin.sym} -20 1260 0 0 {name=p47 lab=vbp_vtc}
C {lab_pin.sym} 20 1260 0 1 {name=p48 lab=vdda}
T {tail unit} 110 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPA L=0.5 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1430 0 1 {name=p49 lab=ramp_a}
C {lab_pin.sym} 20 1370 0 1 {name=p50 lab=cs}
C {lab_pin.sym} -20 1400 0 0 {name=p51 lab=vfb}
C {lab_pin.sym} 20 1400 0 1 {name=p52 lab=vdda}
T {lvt for headroom; body on vdda keeps ramp coupling off cs; W for gm/Id near 16} 110 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=MPB L=0.5 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=p53 lab=ramp_b}
C {lab_pin.sym} 20 1510 0 1 {name=p54 lab=cs}
C {lab_pin.sym} -20 1540 0 0 {name=p55 lab=vref}
C {lab_pin.sym} 20 1540 0 1 {name=p56 lab=vdda}
T {same as MPA} 110 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MFA0 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 1 {name=p57 lab=ramp_a}
C {lab_pin.sym} 540 -30 0 1 {name=p58 lab=vdda}
C {lab_pin.sym} 500 0 0 0 {name=p59 lab=vbp_vtc}
C {lab_pin.sym} 540 0 0 1 {name=p60 lab=vdda}
T {fixed 6 units, r = 1.0, so the ramps expand what the pair compresses at large inputs} 630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 140 0 0 {name=MFA1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 170 0 1 {name=p61 lab=ramp_a}
C {lab_pin.sym} 540 110 0 1 {name=p62 lab=vdda}
C {lab_pin.sym} 500 140 0 0 {name=p63 lab=vbp_vtc}
C {lab_pin.sym} 540 140 0 1 {name=p64 lab=vdda}
T {fixed unit} 630 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 280 0 0 {name=MFA2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 310 0 1 {name=p65 lab=ramp_a}
C {lab_pin.sym} 540 250 0 1 {name=p66 lab=vdda}
C {lab_pin.sym} 500 280 0 0 {name=p67 lab=vbp_vtc}
C {lab_pin.sym} 540 280 0 1 {name=p68 lab=vdda}
T {fixed unit} 630 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=MFA3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 450 0 1 {name=p69 lab=ramp_a}
C {lab_pin.sym} 540 390 0 1 {name=p70 lab=vdda}
C {lab_pin.sym} 500 420 0 0 {name=p71 lab=vbp_vtc}
C {lab_pin.sym} 540 420 0 1 {name=p72 lab=vdda}
T {fixed unit} 630 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 560 0 0 {name=MFA4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 590 0 1 {name=p73 lab=ramp_a}
C {lab_pin.sym} 540 530 0 1 {name=p74 lab=vdda}
C {lab_pin.sym} 500 560 0 0 {name=p75 lab=vbp_vtc}
C {lab_pin.sym} 540 560 0 1 {name=p76 lab=vdda}
T {fixed unit} 630 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=MFA5 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 730 0 1 {name=p77 lab=ramp_a}
C {lab_pin.sym} 540 670 0 1 {name=p78 lab=vdda}
C {lab_pin.sym} 500 700 0 0 {name=p79 lab=vbp_vtc}
C {lab_pin.sym} 540 700 0 1 {name=p80 lab=vdda}
T {fixed unit} 630 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 840 0 0 {name=MT10 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 870 0 1 {name=p81 lab=cs}
C {lab_pin.sym} 540 810 0 1 {name=p82 lab=vdda}
C {lab_pin.sym} 500 840 0 0 {name=p83 lab=vbp_vtc}
C {lab_pin.sym} 540 840 0 1 {name=p84 lab=vdda}
T {tail unit} 630 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 980 0 0 {name=MRA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 950 0 1 {name=p85 lab=ramp_a}
C {lab_pin.sym} 540 1010 0 1 {name=p86 lab=vss}
C {lab_pin.sym} 500 980 0 0 {name=p87 lab=ramp_reset}
C {lab_pin.sym} 540 980 0 1 {name=p88 lab=vss}
T {sinks the side current in reset, ramp near 50 mV} 630 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1120 0 0 {name=MDA1 L=0.25 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1090 0 1 {name=p89 lab=sense_a}
C {lab_pin.sym} 540 1150 0 1 {name=p90 lab=vss}
C {lab_pin.sym} 500 1120 0 0 {name=p91 lab=ramp_a}
C {lab_pin.sym} 540 1120 0 1 {name=p92 lab=vss}
T {lvt trip near 0.7 V; short L for a fast sense edge} 630 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1260 0 0 {name=MDA2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1290 0 1 {name=p93 lab=sense_a}
C {lab_pin.sym} 540 1230 0 1 {name=p94 lab=vdda}
C {lab_pin.sym} 500 1260 0 0 {name=p95 lab=vbp_vtc}
C {lab_pin.sym} 540 1260 0 1 {name=p96 lab=vdda}
T {unit 10 uA load sets the trip} 630 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MDA3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1430 0 1 {name=p97 lab=sense_a}
C {lab_pin.sym} 540 1370 0 1 {name=p98 lab=vdda}
C {lab_pin.sym} 500 1400 0 0 {name=p99 lab=reset_b}
C {lab_pin.sym} 540 1400 0 1 {name=p100 lab=vdda}
T {presets sense in reset and power-down} 630 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1540 0 0 {name=MLA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1510 0 1 {name=p101 lab=sense_a}
C {lab_pin.sym} 540 1570 0 1 {name=p102 lab=latch_a}
C {lab_pin.sym} 500 1540 0 0 {name=p103 lab=det_a}
C {lab_pin.sym} 540 1540 0 1 {name=p104 lab=vss}
T {latch holds det until reset, no chatter} 630 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MLA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 1 {name=p105 lab=latch_a}
C {lab_pin.sym} 1060 30 0 1 {name=p106 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=p107 lab=reset_b}
C {lab_pin.sym} 1060 0 0 1 {name=p108 lab=vss}
T {opens the latch during reset} 1150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 140 0 0 {name=MIA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 110 0 1 {name=p109 lab=nx_a}
C {lab_pin.sym} 1060 170 0 1 {name=p110 lab=vss}
C {lab_pin.sym} 1020 140 0 0 {name=p111 lab=sense_a}
C {lab_pin.sym} 1060 140 0 1 {name=p112 lab=vss}
T {minimum n, skewed high to trip early} 1150 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=MIA2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 310 0 1 {name=p113 lab=nx_a}
C {lab_pin.sym} 1060 250 0 1 {name=p114 lab=vdda}
C {lab_pin.sym} 1020 280 0 0 {name=p115 lab=sense_a}
C {lab_pin.sym} 1060 280 0 1 {name=p116 lab=vdda}
T {skewed high to trip early} 1150 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=MIA3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 390 0 1 {name=p117 lab=ny_a}
C {lab_pin.sym} 1060 450 0 1 {name=p118 lab=vss}
C {lab_pin.sym} 1020 420 0 0 {name=p119 lab=nx_a}
C {lab_pin.sym} 1060 420 0 1 {name=p120 lab=vss}
T {drives the clamp gate} 1150 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 560 0 0 {name=MIA4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 590 0 1 {name=p121 lab=ny_a}
C {lab_pin.sym} 1060 530 0 1 {name=p122 lab=vdda}
C {lab_pin.sym} 1020 560 0 0 {name=p123 lab=nx_a}
C {lab_pin.sym} 1060 560 0 1 {name=p124 lab=vdda}
T {drives the clamp gate, balanced} 1150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=MIA5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 670 0 1 {name=p125 lab=det_a}
C {lab_pin.sym} 1060 730 0 1 {name=p126 lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=p127 lab=ny_a}
C {lab_pin.sym} 1060 700 0 1 {name=p128 lab=vss}
T {drives 16 flop clocks and wire} 1150 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=MIA6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 870 0 1 {name=p129 lab=det_a}
C {lab_pin.sym} 1060 810 0 1 {name=p130 lab=vdda}
C {lab_pin.sym} 1020 840 0 0 {name=p131 lab=ny_a}
C {lab_pin.sym} 1060 840 0 1 {name=p132 lab=vdda}
T {fast rising det edge} 1150 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 980 0 0 {name=MKA L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1010 0 1 {name=p133 lab=vss}
C {lab_pin.sym} 1060 950 0 1 {name=p134 lab=ramp_a}
C {lab_pin.sym} 1020 980 0 0 {name=p135 lab=ny_a}
C {lab_pin.sym} 1060 980 0 1 {name=p136 lab=ramp_a}
T {clamp near 0.55 V keeps the pair saturated; own well} 1150 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1120 0 0 {name=MFB0 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1150 0 1 {name=p137 lab=ramp_b}
C {lab_pin.sym} 1060 1090 0 1 {name=p138 lab=vdda}
C {lab_pin.sym} 1020 1120 0 0 {name=p139 lab=vbp_vtc}
C {lab_pin.sym} 1060 1120 0 1 {name=p140 lab=vdda}
T {fixed 6 units, r = 1.0, so the ramps expand what the pair compresses at large inputs} 1150 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1260 0 0 {name=MFB1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1290 0 1 {name=p141 lab=ramp_b}
C {lab_pin.sym} 1060 1230 0 1 {name=p142 lab=vdda}
C {lab_pin.sym} 1020 1260 0 0 {name=p143 lab=vbp_vtc}
C {lab_pin.sym} 1060 1260 0 1 {name=p144 lab=vdda}
T {fixed unit} 1150 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MFB2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1430 0 1 {name=p145 lab=ramp_b}
C {lab_pin.sym} 1060 1370 0 1 {name=p146 lab=vdda}
C {lab_pin.sym} 1020 1400 0 0 {name=p147 lab=vbp_vtc}
C {lab_pin.sym} 1060 1400 0 1 {name=p148 lab=vdda}
T {fixed unit} 1150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=MFB3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1570 0 1 {name=p149 lab=ramp_b}
C {lab_pin.sym} 1060 1510 0 1 {name=p150 lab=vdda}
C {lab_pin.sym} 1020 1540 0 0 {name=p151 lab=vbp_vtc}
C {lab_pin.sym} 1060 1540 0 1 {name=p152 lab=vdda}
T {fixed unit} 1150 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MFB4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 30 0 1 {name=p153 lab=ramp_b}
C {lab_pin.sym} 1580 -30 0 1 {name=p154 lab=vdda}
C {lab_pin.sym} 1540 0 0 0 {name=p155 lab=vbp_vtc}
C {lab_pin.sym} 1580 0 0 1 {name=p156 lab=vdda}
T {fixed unit} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 140 0 0 {name=MFB5 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 170 0 1 {name=p157 lab=ramp_b}
C {lab_pin.sym} 1580 110 0 1 {name=p158 lab=vdda}
C {lab_pin.sym} 1540 140 0 0 {name=p159 lab=vbp_vtc}
C {lab_pin.sym} 1580 140 0 1 {name=p160 lab=vdda}
T {fixed unit} 1670 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 280 0 0 {name=MT11 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 310 0 1 {name=p161 lab=cs}
C {lab_pin.sym} 1580 250 0 1 {name=p162 lab=vdda}
C {lab_pin.sym} 1540 280 0 0 {name=p163 lab=vbp_vtc}
C {lab_pin.sym} 1580 280 0 1 {name=p164 lab=vdda}
T {tail unit} 1670 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 420 0 0 {name=MRB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 390 0 1 {name=p165 lab=ramp_b}
C {lab_pin.sym} 1580 450 0 1 {name=p166 lab=vss}
C {lab_pin.sym} 1540 420 0 0 {name=p167 lab=ramp_reset}
C {lab_pin.sym} 1580 420 0 1 {name=p168 lab=vss}
T {sinks the side current in reset, ramp near 50 mV} 1670 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 560 0 0 {name=MDB1 L=0.25 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 530 0 1 {name=p169 lab=sense_b}
C {lab_pin.sym} 1580 590 0 1 {name=p170 lab=vss}
C {lab_pin.sym} 1540 560 0 0 {name=p171 lab=ramp_b}
C {lab_pin.sym} 1580 560 0 1 {name=p172 lab=vss}
T {lvt trip near 0.7 V; short L for a fast sense edge} 1670 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=MDB2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 730 0 1 {name=p173 lab=sense_b}
C {lab_pin.sym} 1580 670 0 1 {name=p174 lab=vdda}
C {lab_pin.sym} 1540 700 0 0 {name=p175 lab=vbp_vtc}
C {lab_pin.sym} 1580 700 0 1 {name=p176 lab=vdda}
T {unit 10 uA load sets the trip} 1670 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 840 0 0 {name=MDB3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 870 0 1 {name=p177 lab=sense_b}
C {lab_pin.sym} 1580 810 0 1 {name=p178 lab=vdda}
C {lab_pin.sym} 1540 840 0 0 {name=p179 lab=reset_b}
C {lab_pin.sym} 1580 840 0 1 {name=p180 lab=vdda}
T {presets sense in reset and power-down} 1670 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 980 0 0 {name=MLB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 950 0 1 {name=p181 lab=sense_b}
C {lab_pin.sym} 1580 1010 0 1 {name=p182 lab=latch_b}
C {lab_pin.sym} 1540 980 0 0 {name=p183 lab=det_b}
C {lab_pin.sym} 1580 980 0 1 {name=p184 lab=vss}
T {latch holds det until reset, no chatter} 1670 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1120 0 0 {name=MLB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1090 0 1 {name=p185 lab=latch_b}
C {lab_pin.sym} 1580 1150 0 1 {name=p186 lab=vss}
C {lab_pin.sym} 1540 1120 0 0 {name=p187 lab=reset_b}
C {lab_pin.sym} 1580 1120 0 1 {name=p188 lab=vss}
T {opens the latch during reset} 1670 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1260 0 0 {name=MIB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1230 0 1 {name=p189 lab=nx_b}
C {lab_pin.sym} 1580 1290 0 1 {name=p190 lab=vss}
C {lab_pin.sym} 1540 1260 0 0 {name=p191 lab=sense_b}
C {lab_pin.sym} 1580 1260 0 1 {name=p192 lab=vss}
T {minimum n, skewed high to trip early} 1670 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1400 0 0 {name=MIB2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1430 0 1 {name=p193 lab=nx_b}
C {lab_pin.sym} 1580 1370 0 1 {name=p194 lab=vdda}
C {lab_pin.sym} 1540 1400 0 0 {name=p195 lab=sense_b}
C {lab_pin.sym} 1580 1400 0 1 {name=p196 lab=vdda}
T {skewed high to trip early} 1670 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1540 0 0 {name=MIB3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1510 0 1 {name=p197 lab=ny_b}
C {lab_pin.sym} 1580 1570 0 1 {name=p198 lab=vss}
C {lab_pin.sym} 1540 1540 0 0 {name=p199 lab=nx_b}
C {lab_pin.sym} 1580 1540 0 1 {name=p200 lab=vss}
T {drives the clamp gate} 1670 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MIB4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 30 0 1 {name=p201 lab=ny_b}
C {lab_pin.sym} 2100 -30 0 1 {name=p202 lab=vdda}
C {lab_pin.sym} 2060 0 0 0 {name=p203 lab=nx_b}
C {lab_pin.sym} 2100 0 0 1 {name=p204 lab=vdda}
T {drives the clamp gate, balanced} 2190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 140 0 0 {name=MIB5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 110 0 1 {name=p205 lab=det_b}
C {lab_pin.sym} 2100 170 0 1 {name=p206 lab=vss}
C {lab_pin.sym} 2060 140 0 0 {name=p207 lab=ny_b}
C {lab_pin.sym} 2100 140 0 1 {name=p208 lab=vss}
T {drives 16 flop clocks and wire} 2190 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 280 0 0 {name=MIB6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 310 0 1 {name=p209 lab=det_b}
C {lab_pin.sym} 2100 250 0 1 {name=p210 lab=vdda}
C {lab_pin.sym} 2060 280 0 0 {name=p211 lab=ny_b}
C {lab_pin.sym} 2100 280 0 1 {name=p212 lab=vdda}
T {fast rising det edge} 2190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 420 0 0 {name=MKB L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 450 0 1 {name=p213 lab=vss}
C {lab_pin.sym} 2100 390 0 1 {name=p214 lab=ramp_b}
C {lab_pin.sym} 2060 420 0 0 {name=p215 lab=ny_b}
C {lab_pin.sym} 2100 420 0 1 {name=p216 lab=ramp_b}
T {clamp near 0.55 V keeps the pair saturated; own well} 2190 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 560 0 0 {name=MRN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 530 0 1 {name=p217 lab=reset_b}
C {lab_pin.sym} 2100 590 0 1 {name=p218 lab=vss}
C {lab_pin.sym} 2060 560 0 0 {name=p219 lab=ramp_reset}
C {lab_pin.sym} 2100 560 0 1 {name=p220 lab=vss}
T {reset_b for both sides, light load} 2190 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 700 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 730 0 1 {name=p221 lab=reset_b}
C {lab_pin.sym} 2100 670 0 1 {name=p222 lab=vdda}
C {lab_pin.sym} 2060 700 0 0 {name=p223 lab=ramp_reset}
C {lab_pin.sym} 2100 700 0 1 {name=p224 lab=vdda}
T {reset_b for both sides, light load} 2190 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CRA model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=p225 lab=ramp_a}
C {lab_pin.sym} 2600 30 0 1 {name=p226 lab=vss}
T {ramp cap, with the pair drains near 6.25 ps/mV at mid trim} 2710 -10 0 0 0.2 0.2 {}
C {capa.sym} 2600 140 0 0 {name=CWA m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2600 110 0 1 {name=p227 lab=ramp_a}
C {lab_pin.sym} 2600 170 0 1 {name=p228 lab=vss}
T {wire load estimate} 2710 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 280 0 0 {name=CRB model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 250 0 1 {name=p229 lab=ramp_b}
C {lab_pin.sym} 2600 310 0 1 {name=p230 lab=vss}
T {ramp cap, with the pair drains near 6.25 ps/mV at mid trim} 2710 270 0 0 0.2 0.2 {}
C {capa.sym} 2600 420 0 0 {name=CWB m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2600 390 0 1 {name=p231 lab=ramp_b}
C {lab_pin.sym} 2600 450 0 1 {name=p232 lab=vss}
T {wire load estimate} 2710 410 0 0 0.2 0.2 {}
C {capa.sym} 2600 560 0 0 {name=CWC m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2600 530 0 1 {name=p233 lab=cs}
C {lab_pin.sym} 2600 590 0 1 {name=p234 lab=vss}
T {wire load estimate, common source} 2710 550 0 0 0.2 0.2 {}
