v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clk_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hold}
C {iopin.sym} -400 160 0 0 {name=p5 lab=inj_a}
C {iopin.sym} -400 200 0 0 {name=p6 lab=inj_b}
C {iopin.sym} -400 240 0 0 {name=p7 lab=inj_c}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbn}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPHI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=p12 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=p13 lab=hold}
C {lab_pin.sym} 20 30 0 1 {name=p14 lab=holdb}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=vdda}
T {hold inverter} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNHI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=p16 lab=holdb}
C {lab_pin.sym} -20 160 0 0 {name=p17 lab=hold}
C {lab_pin.sym} 20 190 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=p19 lab=vss}
T {minimum} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=p20 lab=vdda}
C {lab_pin.sym} -20 320 0 0 {name=p21 lab=en}
C {lab_pin.sym} 20 350 0 1 {name=p22 lab=stop}
C {lab_pin.sym} 20 320 0 1 {name=p23 lab=vdda}
T {stop = not (en and not hold)} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=p24 lab=vdda}
C {lab_pin.sym} -20 480 0 0 {name=p25 lab=holdb}
C {lab_pin.sym} 20 510 0 1 {name=p26 lab=stop}
C {lab_pin.sym} 20 480 0 1 {name=p27 lab=vdda}
T {minimum NAND} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNS1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=p28 lab=stop}
C {lab_pin.sym} -20 640 0 0 {name=p29 lab=en}
C {lab_pin.sym} 20 670 0 1 {name=p30 lab=xs}
C {lab_pin.sym} 20 640 0 1 {name=p31 lab=vss}
T {2x for the series stack} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNS2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=p32 lab=xs}
C {lab_pin.sym} -20 800 0 0 {name=p33 lab=holdb}
C {lab_pin.sym} 20 830 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=p35 lab=vss}
T {2x for the series stack} 100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=p36 lab=vdda}
C {lab_pin.sym} -20 960 0 0 {name=p37 lab=stop}
C {lab_pin.sym} 20 990 0 1 {name=p38 lab=run}
C {lab_pin.sym} 20 960 0 1 {name=p39 lab=vdda}
T {run inverter} 100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 1 {name=p40 lab=run}
C {lab_pin.sym} -20 1120 0 0 {name=p41 lab=stop}
C {lab_pin.sym} 20 1150 0 1 {name=p42 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=p43 lab=vss}
T {minimum} 100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPG1 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -30 0 1 {name=p44 lab=vdda}
C {lab_pin.sym} 400 0 0 0 {name=p45 lab=clk_n}
C {lab_pin.sym} 440 30 0 1 {name=p46 lab=x0}
C {lab_pin.sym} 440 0 0 1 {name=p47 lab=vdda}
T {first gate of clk_n, W=1.4 equals its rise and fall delays} 520 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 160 0 0 {name=MPG2 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 130 0 1 {name=p48 lab=vdda}
C {lab_pin.sym} 400 160 0 0 {name=p49 lab=run}
C {lab_pin.sym} 440 190 0 1 {name=p50 lab=x0}
C {lab_pin.sym} 440 160 0 1 {name=p51 lab=vdda}
T {run low parks x0 high} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MNG1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 290 0 1 {name=p52 lab=x0}
C {lab_pin.sym} 400 320 0 0 {name=p53 lab=clk_n}
C {lab_pin.sym} 440 350 0 1 {name=p54 lab=yg}
C {lab_pin.sym} 440 320 0 1 {name=p55 lab=vss}
T {2x for the series stack} 520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=MNG2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 450 0 1 {name=p56 lab=yg}
C {lab_pin.sym} 400 480 0 0 {name=p57 lab=run}
C {lab_pin.sym} 440 510 0 1 {name=p58 lab=vss}
C {lab_pin.sym} 440 480 0 1 {name=p59 lab=vss}
T {2x for the series stack} 520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MPQ1 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 610 0 1 {name=p60 lab=vdda}
C {lab_pin.sym} 400 640 0 0 {name=p61 lab=clk_p}
C {lab_pin.sym} 440 670 0 1 {name=p62 lab=cpd}
C {lab_pin.sym} 440 640 0 1 {name=p63 lab=vdda}
T {copy of the clk_n gate for an equal clock load} 520 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MPQ2 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 770 0 1 {name=p64 lab=vdda}
C {lab_pin.sym} 400 800 0 0 {name=p65 lab=run}
C {lab_pin.sym} 440 830 0 1 {name=p66 lab=cpd}
C {lab_pin.sym} 440 800 0 1 {name=p67 lab=vdda}
T {as the clk_n gate} 520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 930 0 1 {name=p68 lab=cpd}
C {lab_pin.sym} 400 960 0 0 {name=p69 lab=clk_p}
C {lab_pin.sym} 440 990 0 1 {name=p70 lab=yq}
C {lab_pin.sym} 440 960 0 1 {name=p71 lab=vss}
T {as the clk_n gate} 520 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1120 0 0 {name=MNQ2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1090 0 1 {name=p72 lab=yq}
C {lab_pin.sym} 400 1120 0 0 {name=p73 lab=run}
C {lab_pin.sym} 440 1150 0 1 {name=p74 lab=vss}
C {lab_pin.sym} 440 1120 0 1 {name=p75 lab=vss}
T {as the clk_n gate} 520 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MPDH1 L=0.35 W=19 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -30 0 1 {name=p76 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=p77 lab=vbp}
C {lab_pin.sym} 860 30 0 1 {name=p78 lab=dp1}
C {lab_pin.sym} 860 0 0 1 {name=p79 lab=vdda}
T {delay header, 2.2x the main header for 50 ps a stage at tt} 940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=MPD1 L=0.15 W=5.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 130 0 1 {name=p80 lab=dp1}
C {lab_pin.sym} 820 160 0 0 {name=p81 lab=x0}
C {lab_pin.sym} 860 190 0 1 {name=p82 lab=s1}
C {lab_pin.sym} 860 160 0 1 {name=p83 lab=vdda}
T {4x the coupling pull-up, so the header sets the delay and it tracks the slot over corners} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 320 0 0 {name=MND1 L=0.15 W=1.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 290 0 1 {name=p84 lab=s1}
C {lab_pin.sym} 820 320 0 0 {name=p85 lab=x0}
C {lab_pin.sym} 860 350 0 1 {name=p86 lab=dn1}
C {lab_pin.sym} 860 320 0 1 {name=p87 lab=vss}
T {LVT as the ring, in the pull-up ratio} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MNDF1 L=0.35 W=9.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 450 0 1 {name=p88 lab=dn1}
C {lab_pin.sym} 820 480 0 0 {name=p89 lab=vbn}
C {lab_pin.sym} 860 510 0 1 {name=p90 lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=p91 lab=vss}
T {delay footer, W=9.6 equals the rise and fall delays} 940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 640 0 0 {name=MPDH2 L=0.35 W=19 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 610 0 1 {name=p92 lab=vdda}
C {lab_pin.sym} 820 640 0 0 {name=p93 lab=vbp}
C {lab_pin.sym} 860 670 0 1 {name=p94 lab=dp2}
C {lab_pin.sym} 860 640 0 1 {name=p95 lab=vdda}
T {delay header} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MPD2 L=0.15 W=5.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 770 0 1 {name=p96 lab=dp2}
C {lab_pin.sym} 820 800 0 0 {name=p97 lab=s1}
C {lab_pin.sym} 860 830 0 1 {name=p98 lab=s2}
C {lab_pin.sym} 860 800 0 1 {name=p99 lab=vdda}
T {delay pull-up} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 960 0 0 {name=MND2 L=0.15 W=1.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 930 0 1 {name=p100 lab=s2}
C {lab_pin.sym} 820 960 0 0 {name=p101 lab=s1}
C {lab_pin.sym} 860 990 0 1 {name=p102 lab=dn2}
C {lab_pin.sym} 860 960 0 1 {name=p103 lab=vss}
T {delay pull-down} 940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1120 0 0 {name=MNDF2 L=0.35 W=9.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1090 0 1 {name=p104 lab=dn2}
C {lab_pin.sym} 820 1120 0 0 {name=p105 lab=vbn}
C {lab_pin.sym} 860 1150 0 1 {name=p106 lab=vss}
C {lab_pin.sym} 860 1120 0 1 {name=p107 lab=vss}
T {delay footer} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPDH3 L=0.35 W=19 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -30 0 1 {name=p108 lab=vdda}
C {lab_pin.sym} 1240 0 0 0 {name=p109 lab=vbp}
C {lab_pin.sym} 1280 30 0 1 {name=p110 lab=dp3}
C {lab_pin.sym} 1280 0 0 1 {name=p111 lab=vdda}
T {delay header} 1360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 160 0 0 {name=MPD3 L=0.15 W=5.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 130 0 1 {name=p112 lab=dp3}
C {lab_pin.sym} 1240 160 0 0 {name=p113 lab=s2}
C {lab_pin.sym} 1280 190 0 1 {name=p114 lab=s3}
C {lab_pin.sym} 1280 160 0 1 {name=p115 lab=vdda}
T {delay pull-up} 1360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 320 0 0 {name=MND3 L=0.15 W=1.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 290 0 1 {name=p116 lab=s3}
C {lab_pin.sym} 1240 320 0 0 {name=p117 lab=s2}
C {lab_pin.sym} 1280 350 0 1 {name=p118 lab=dn3}
C {lab_pin.sym} 1280 320 0 1 {name=p119 lab=vss}
T {delay pull-down} 1360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 480 0 0 {name=MNDF3 L=0.35 W=9.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 450 0 1 {name=p120 lab=dn3}
C {lab_pin.sym} 1240 480 0 0 {name=p121 lab=vbn}
C {lab_pin.sym} 1280 510 0 1 {name=p122 lab=vss}
C {lab_pin.sym} 1280 480 0 1 {name=p123 lab=vss}
T {delay footer} 1360 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 640 0 0 {name=MPDH4 L=0.35 W=19 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 610 0 1 {name=p124 lab=vdda}
C {lab_pin.sym} 1240 640 0 0 {name=p125 lab=vbp}
C {lab_pin.sym} 1280 670 0 1 {name=p126 lab=dp4}
C {lab_pin.sym} 1280 640 0 1 {name=p127 lab=vdda}
T {delay header} 1360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=MPD4 L=0.15 W=5.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 770 0 1 {name=p128 lab=dp4}
C {lab_pin.sym} 1240 800 0 0 {name=p129 lab=s3}
C {lab_pin.sym} 1280 830 0 1 {name=p130 lab=s4}
C {lab_pin.sym} 1280 800 0 1 {name=p131 lab=vdda}
T {delay pull-up} 1360 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 960 0 0 {name=MND4 L=0.15 W=1.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 930 0 1 {name=p132 lab=s4}
C {lab_pin.sym} 1240 960 0 0 {name=p133 lab=s3}
C {lab_pin.sym} 1280 990 0 1 {name=p134 lab=dn4}
C {lab_pin.sym} 1280 960 0 1 {name=p135 lab=vss}
T {delay pull-down} 1360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1120 0 0 {name=MNDF4 L=0.35 W=9.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1090 0 1 {name=p136 lab=dn4}
C {lab_pin.sym} 1240 1120 0 0 {name=p137 lab=vbn}
C {lab_pin.sym} 1280 1150 0 1 {name=p138 lab=vss}
C {lab_pin.sym} 1280 1120 0 1 {name=p139 lab=vss}
T {delay footer} 1360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MPDH5 L=0.35 W=19 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 1 {name=p140 lab=vdda}
C {lab_pin.sym} 1660 0 0 0 {name=p141 lab=vbp}
C {lab_pin.sym} 1700 30 0 1 {name=p142 lab=dp5}
C {lab_pin.sym} 1700 0 0 1 {name=p143 lab=vdda}
T {delay header} 1780 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 160 0 0 {name=MPD5 L=0.15 W=5.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 130 0 1 {name=p144 lab=dp5}
C {lab_pin.sym} 1660 160 0 0 {name=p145 lab=s4}
C {lab_pin.sym} 1700 190 0 1 {name=p146 lab=s5}
C {lab_pin.sym} 1700 160 0 1 {name=p147 lab=vdda}
T {delay pull-up} 1780 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 320 0 0 {name=MND5 L=0.15 W=1.9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 290 0 1 {name=p148 lab=s5}
C {lab_pin.sym} 1660 320 0 0 {name=p149 lab=s4}
C {lab_pin.sym} 1700 350 0 1 {name=p150 lab=dn5}
C {lab_pin.sym} 1700 320 0 1 {name=p151 lab=vss}
T {delay pull-down} 1780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MNDF5 L=0.35 W=9.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 450 0 1 {name=p152 lab=dn5}
C {lab_pin.sym} 1660 480 0 0 {name=p153 lab=vbn}
C {lab_pin.sym} 1700 510 0 1 {name=p154 lab=vss}
C {lab_pin.sym} 1700 480 0 1 {name=p155 lab=vss}
T {delay footer} 1780 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 640 0 0 {name=MPSA L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 610 0 1 {name=p156 lab=vdda}
C {lab_pin.sym} 1660 640 0 0 {name=p157 lab=stop}
C {lab_pin.sym} 1700 670 0 1 {name=p158 lab=spA}
C {lab_pin.sym} 1700 640 0 1 {name=p159 lab=vdda}
T {header switch, wide so its drop stays near 10 mV} 1780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=MPSB L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 770 0 1 {name=p160 lab=vdda}
C {lab_pin.sym} 1660 800 0 0 {name=p161 lab=stop}
C {lab_pin.sym} 1700 830 0 1 {name=p162 lab=spB}
C {lab_pin.sym} 1700 800 0 1 {name=p163 lab=vdda}
T {header switch} 1780 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=MPSC L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 930 0 1 {name=p164 lab=vdda}
C {lab_pin.sym} 1660 960 0 0 {name=p165 lab=stop}
C {lab_pin.sym} 1700 990 0 1 {name=p166 lab=spC}
C {lab_pin.sym} 1700 960 0 1 {name=p167 lab=vdda}
T {header switch} 1780 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1120 0 0 {name=MNSA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1090 0 1 {name=p168 lab=snA}
C {lab_pin.sym} 1660 1120 0 0 {name=p169 lab=run}
C {lab_pin.sym} 1700 1150 0 1 {name=p170 lab=vss}
C {lab_pin.sym} 1700 1120 0 1 {name=p171 lab=vss}
T {footer switch, wide so its drop stays near 10 mV} 1780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNSB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=p172 lab=snB}
C {lab_pin.sym} 2080 0 0 0 {name=p173 lab=run}
C {lab_pin.sym} 2120 30 0 1 {name=p174 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=p175 lab=vss}
T {footer switch} 2200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MNSC L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 130 0 1 {name=p176 lab=snC}
C {lab_pin.sym} 2080 160 0 0 {name=p177 lab=run}
C {lab_pin.sym} 2120 190 0 1 {name=p178 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=p179 lab=vss}
T {footer switch} 2200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=MPIBH L=0.35 W=4.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 290 0 1 {name=p180 lab=spB}
C {lab_pin.sym} 2080 320 0 0 {name=p181 lab=vbp}
C {lab_pin.sym} 2120 350 0 1 {name=p182 lab=ipB}
C {lab_pin.sym} 2120 320 0 1 {name=p183 lab=vdda}
T {injector header, half the main header as the footer is} 2200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=MPIB L=0.15 W=1.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 450 0 1 {name=p184 lab=ipB}
C {lab_pin.sym} 2080 480 0 0 {name=p185 lab=s2}
C {lab_pin.sym} 2120 510 0 1 {name=p186 lab=inj_b}
C {lab_pin.sym} 2120 480 0 1 {name=p187 lab=vdda}
T {injector of ring 1, V(1,3), from the earliest tap} 2200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 640 0 0 {name=MNIB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 610 0 1 {name=p188 lab=inj_b}
C {lab_pin.sym} 2080 640 0 0 {name=p189 lab=s2}
C {lab_pin.sym} 2120 670 0 1 {name=p190 lab=inB}
C {lab_pin.sym} 2120 640 0 1 {name=p191 lab=vss}
T {as the coupling pull-down} 2200 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNIBF L=0.35 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 770 0 1 {name=p192 lab=inB}
C {lab_pin.sym} 2080 800 0 0 {name=p193 lab=vbn}
C {lab_pin.sym} 2120 830 0 1 {name=p194 lab=snB}
C {lab_pin.sym} 2120 800 0 1 {name=p195 lab=vss}
T {injector footer, half the main footer} 2200 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 960 0 0 {name=MPIAH L=0.35 W=4.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 930 0 1 {name=p196 lab=spA}
C {lab_pin.sym} 2080 960 0 0 {name=p197 lab=vbp}
C {lab_pin.sym} 2120 990 0 1 {name=p198 lab=ipA}
C {lab_pin.sym} 2120 960 0 1 {name=p199 lab=vdda}
T {injector header, half the main header as the footer is} 2200 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1120 0 0 {name=MPIA L=0.15 W=1.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1090 0 1 {name=p200 lab=ipA}
C {lab_pin.sym} 2080 1120 0 0 {name=p201 lab=s3}
C {lab_pin.sym} 2120 1150 0 1 {name=p202 lab=inj_a}
C {lab_pin.sym} 2120 1120 0 1 {name=p203 lab=vdda}
T {injector of ring 0, V(0,0), one stage later} 2200 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 0 0 0 {name=MNIA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -30 0 1 {name=p204 lab=inj_a}
C {lab_pin.sym} 2500 0 0 0 {name=p205 lab=s3}
C {lab_pin.sym} 2540 30 0 1 {name=p206 lab=inA}
C {lab_pin.sym} 2540 0 0 1 {name=p207 lab=vss}
T {as the coupling pull-down} 2620 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 160 0 0 {name=MNIAF L=0.35 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 130 0 1 {name=p208 lab=inA}
C {lab_pin.sym} 2500 160 0 0 {name=p209 lab=vbn}
C {lab_pin.sym} 2540 190 0 1 {name=p210 lab=snA}
C {lab_pin.sym} 2540 160 0 1 {name=p211 lab=vss}
T {injector footer, half the main footer} 2620 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 320 0 0 {name=MPICH L=0.35 W=4.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 290 0 1 {name=p212 lab=spC}
C {lab_pin.sym} 2500 320 0 0 {name=p213 lab=vbp}
C {lab_pin.sym} 2540 350 0 1 {name=p214 lab=ipC}
C {lab_pin.sym} 2540 320 0 1 {name=p215 lab=vdda}
T {injector header, half the main header as the footer is} 2620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 480 0 0 {name=MPIC L=0.15 W=1.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 450 0 1 {name=p216 lab=ipC}
C {lab_pin.sym} 2500 480 0 0 {name=p217 lab=s4}
C {lab_pin.sym} 2540 510 0 1 {name=p218 lab=inj_c}
C {lab_pin.sym} 2540 480 0 1 {name=p219 lab=vdda}
T {injector of ring 2, V(2,2), two stages later} 2620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 640 0 0 {name=MNIC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 610 0 1 {name=p220 lab=inj_c}
C {lab_pin.sym} 2500 640 0 0 {name=p221 lab=s4}
C {lab_pin.sym} 2540 670 0 1 {name=p222 lab=inC}
C {lab_pin.sym} 2540 640 0 1 {name=p223 lab=vss}
T {as the coupling pull-down} 2620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 800 0 0 {name=MNICF L=0.35 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 770 0 1 {name=p224 lab=inC}
C {lab_pin.sym} 2500 800 0 0 {name=p225 lab=vbn}
C {lab_pin.sym} 2540 830 0 1 {name=p226 lab=snC}
C {lab_pin.sym} 2540 800 0 1 {name=p227 lab=vss}
T {injector footer, half the main footer} 2620 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 960 0 0 {name=MPIE L=0.15 W=1.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 930 0 1 {name=p228 lab=vdda}
C {lab_pin.sym} 2500 960 0 0 {name=p229 lab=s1}
C {lab_pin.sym} 2540 990 0 1 {name=p230 lab=vdda}
C {lab_pin.sym} 2540 960 0 1 {name=p231 lab=vdda}
T {injector gate load on s1, so s2 sees the edges of the other taps} 2620 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 1120 0 0 {name=MNIE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 1090 0 1 {name=p232 lab=vss}
C {lab_pin.sym} 2500 1120 0 0 {name=p233 lab=s1}
C {lab_pin.sym} 2540 1150 0 1 {name=p234 lab=vss}
C {lab_pin.sym} 2540 1120 0 1 {name=p235 lab=vss}
T {injector gate load on s1} 2620 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MPIF L=0.15 W=1.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 -30 0 1 {name=p236 lab=vdda}
C {lab_pin.sym} 2920 0 0 0 {name=p237 lab=s5}
C {lab_pin.sym} 2960 30 0 1 {name=p238 lab=vdda}
C {lab_pin.sym} 2960 0 0 1 {name=p239 lab=vdda}
T {s5 loads s4 as s3 loads s2} 3040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 160 0 0 {name=MNIF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 130 0 1 {name=p240 lab=vss}
C {lab_pin.sym} 2920 160 0 0 {name=p241 lab=s5}
C {lab_pin.sym} 2960 190 0 1 {name=p242 lab=vss}
C {lab_pin.sym} 2960 160 0 1 {name=p243 lab=vss}
T {injector gate load on s5} 3040 180 0 0 0.2 0.2 {}
