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
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPHI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=holdb}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=hold}
C {lab_pin.sym} 20 -30 0 1 {name=p13 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=vdda}
T {hold inverter} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNHI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=p15 lab=holdb}
C {lab_pin.sym} -20 160 0 0 {name=p16 lab=hold}
C {lab_pin.sym} 20 190 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=p18 lab=vss}
T {minimum} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 350 0 1 {name=p19 lab=stop}
C {lab_pin.sym} -20 320 0 0 {name=p20 lab=en}
C {lab_pin.sym} 20 290 0 1 {name=p21 lab=vdda}
C {lab_pin.sym} 20 320 0 1 {name=p22 lab=vdda}
T {stop = not (en and not hold)} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 510 0 1 {name=p23 lab=stop}
C {lab_pin.sym} -20 480 0 0 {name=p24 lab=holdb}
C {lab_pin.sym} 20 450 0 1 {name=p25 lab=vdda}
C {lab_pin.sym} 20 480 0 1 {name=p26 lab=vdda}
T {minimum NAND} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNS1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=p27 lab=stop}
C {lab_pin.sym} -20 640 0 0 {name=p28 lab=en}
C {lab_pin.sym} 20 670 0 1 {name=p29 lab=xs}
C {lab_pin.sym} 20 640 0 1 {name=p30 lab=vss}
T {2x for the series stack} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNS2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=p31 lab=xs}
C {lab_pin.sym} -20 800 0 0 {name=p32 lab=holdb}
C {lab_pin.sym} 20 830 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=p34 lab=vss}
T {2x for the series stack} 100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 990 0 1 {name=p35 lab=run}
C {lab_pin.sym} -20 960 0 0 {name=p36 lab=stop}
C {lab_pin.sym} 20 930 0 1 {name=p37 lab=vdda}
C {lab_pin.sym} 20 960 0 1 {name=p38 lab=vdda}
T {run inverter} 100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 1 {name=p39 lab=run}
C {lab_pin.sym} -20 1120 0 0 {name=p40 lab=stop}
C {lab_pin.sym} 20 1150 0 1 {name=p41 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=p42 lab=vss}
T {minimum} 100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPDA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 30 0 1 {name=p43 lab=cpb}
C {lab_pin.sym} 400 0 0 0 {name=p44 lab=clk_p}
C {lab_pin.sym} 440 -30 0 1 {name=p45 lab=vdda}
C {lab_pin.sym} 440 0 0 1 {name=p46 lab=vdda}
T {first gate of clk_p, a copy of the clk_n NAND for an equal clock load} 520 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MNDA1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 130 0 1 {name=p47 lab=cpb}
C {lab_pin.sym} 400 160 0 0 {name=p48 lab=clk_p}
C {lab_pin.sym} 440 190 0 1 {name=p49 lab=xa}
C {lab_pin.sym} 440 160 0 1 {name=p50 lab=vss}
T {as the clk_n NAND} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MPGA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 670 0 1 {name=p59 lab=ga}
C {lab_pin.sym} 400 640 0 0 {name=p60 lab=gb}
C {lab_pin.sym} 440 610 0 1 {name=p61 lab=vdda}
C {lab_pin.sym} 440 640 0 1 {name=p62 lab=vdda}
T {inverts gb one gate later, which sets the pair near 168 degrees} 520 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MPGA2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 830 0 1 {name=p63 lab=cpb}
C {lab_pin.sym} 400 800 0 0 {name=p64 lab=run}
C {lab_pin.sym} 440 770 0 1 {name=p65 lab=vdda}
C {lab_pin.sym} 440 800 0 1 {name=p66 lab=vdda}
T {as the clk_n NAND} 520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=MNGA1 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 930 0 1 {name=p67 lab=ga}
C {lab_pin.sym} 400 960 0 0 {name=p68 lab=gb}
C {lab_pin.sym} 440 990 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 440 960 0 1 {name=p70 lab=vss}
T {L=0.3 sets the pair 41 ps apart on both edges} 520 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1120 0 0 {name=MNGA2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1090 0 1 {name=p71 lab=xa}
C {lab_pin.sym} 400 1120 0 0 {name=p72 lab=run}
C {lab_pin.sym} 440 1150 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 440 1120 0 1 {name=p74 lab=vss}
T {as the clk_n NAND} 520 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPGB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 30 0 1 {name=p75 lab=gb}
C {lab_pin.sym} 820 0 0 0 {name=p76 lab=clk_n}
C {lab_pin.sym} 860 -30 0 1 {name=p77 lab=vdda}
C {lab_pin.sym} 860 0 0 1 {name=p78 lab=vdda}
T {first gate of clk_n} 940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=MPGB2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 190 0 1 {name=p79 lab=gb}
C {lab_pin.sym} 820 160 0 0 {name=p80 lab=run}
C {lab_pin.sym} 860 130 0 1 {name=p81 lab=vdda}
C {lab_pin.sym} 860 160 0 1 {name=p82 lab=vdda}
T {run low parks gb high} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MNGB1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 290 0 1 {name=p83 lab=gb}
C {lab_pin.sym} 820 320 0 0 {name=p84 lab=clk_n}
C {lab_pin.sym} 860 350 0 1 {name=p85 lab=yb}
C {lab_pin.sym} 860 320 0 1 {name=p86 lab=vss}
T {2x for the series stack} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MNGB2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 450 0 1 {name=p87 lab=yb}
C {lab_pin.sym} 820 480 0 0 {name=p88 lab=run}
C {lab_pin.sym} 860 510 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=p90 lab=vss}
T {2x for the series stack} 940 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=MNTP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 610 0 1 {name=p91 lab=vbpi}
C {lab_pin.sym} 820 640 0 0 {name=p92 lab=run}
C {lab_pin.sym} 860 670 0 1 {name=p93 lab=vbp}
C {lab_pin.sym} 860 640 0 1 {name=p94 lab=vss}
T {passes vbp to the injector headers while running} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MPTP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 830 0 1 {name=p95 lab=vbpi}
C {lab_pin.sym} 820 800 0 0 {name=p96 lab=stop}
C {lab_pin.sym} 860 770 0 1 {name=p97 lab=vbp}
C {lab_pin.sym} 860 800 0 1 {name=p98 lab=vdda}
T {transmission gate, pfet half} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=MPOP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 990 0 1 {name=p99 lab=vbpi}
C {lab_pin.sym} 820 960 0 0 {name=p100 lab=run}
C {lab_pin.sym} 860 930 0 1 {name=p101 lab=vdda}
C {lab_pin.sym} 860 960 0 1 {name=p102 lab=vdda}
T {turns the injector headers off when stopped} 940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1120 0 0 {name=MNTN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1090 0 1 {name=p103 lab=vbni}
C {lab_pin.sym} 820 1120 0 0 {name=p104 lab=run}
C {lab_pin.sym} 860 1150 0 1 {name=p105 lab=vbn}
C {lab_pin.sym} 860 1120 0 1 {name=p106 lab=vss}
T {passes vbn to the injector footers while running} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPTN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 30 0 1 {name=p107 lab=vbni}
C {lab_pin.sym} 1240 0 0 0 {name=p108 lab=stop}
C {lab_pin.sym} 1280 -30 0 1 {name=p109 lab=vbn}
C {lab_pin.sym} 1280 0 0 1 {name=p110 lab=vdda}
T {transmission gate, pfet half} 1360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=MNON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 130 0 1 {name=p111 lab=vbni}
C {lab_pin.sym} 1240 160 0 0 {name=p112 lab=stop}
C {lab_pin.sym} 1280 190 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 1280 160 0 1 {name=p114 lab=vss}
T {turns the injector footers off when stopped} 1360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 320 0 0 {name=MPIAH L=0.35 W=1.76 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 350 0 1 {name=p115 lab=vap}
C {lab_pin.sym} 1240 320 0 0 {name=p116 lab=vbpi}
C {lab_pin.sym} 1280 290 0 1 {name=p117 lab=vdda}
C {lab_pin.sym} 1280 320 0 1 {name=p118 lab=vdda}
T {injector header, as a coupling header} 1360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MPIA L=0.15 W=1.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 510 0 1 {name=p119 lab=inj_a}
C {lab_pin.sym} 1240 480 0 0 {name=p120 lab=ga}
C {lab_pin.sym} 1280 450 0 1 {name=p121 lab=vap}
C {lab_pin.sym} 1280 480 0 1 {name=p122 lab=vdda}
T {injector a, a coupling inverter} 1360 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MNIA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 610 0 1 {name=p123 lab=inj_a}
C {lab_pin.sym} 1240 640 0 0 {name=p124 lab=ga}
C {lab_pin.sym} 1280 670 0 1 {name=p125 lab=van}
C {lab_pin.sym} 1280 640 0 1 {name=p126 lab=vss}
T {injector a, a coupling inverter} 1360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MNIAF L=0.35 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 770 0 1 {name=p127 lab=van}
C {lab_pin.sym} 1240 800 0 0 {name=p128 lab=vbni}
C {lab_pin.sym} 1280 830 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=p130 lab=vss}
T {injector footer, as a coupling footer} 1360 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 960 0 0 {name=MPIBH L=0.35 W=1.76 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 990 0 1 {name=p131 lab=vbq}
C {lab_pin.sym} 1240 960 0 0 {name=p132 lab=vbpi}
C {lab_pin.sym} 1280 930 0 1 {name=p133 lab=vdda}
C {lab_pin.sym} 1280 960 0 1 {name=p134 lab=vdda}
T {injector header, as a coupling header} 1360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1120 0 0 {name=MPIB L=0.15 W=1.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1150 0 1 {name=p135 lab=inj_b}
C {lab_pin.sym} 1240 1120 0 0 {name=p136 lab=gb}
C {lab_pin.sym} 1280 1090 0 1 {name=p137 lab=vbq}
C {lab_pin.sym} 1280 1120 0 1 {name=p138 lab=vdda}
T {injector b, a coupling inverter} 1360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNIB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 1 {name=p139 lab=inj_b}
C {lab_pin.sym} 1660 0 0 0 {name=p140 lab=gb}
C {lab_pin.sym} 1700 30 0 1 {name=p141 lab=vbm}
C {lab_pin.sym} 1700 0 0 1 {name=p142 lab=vss}
T {injector b, a coupling inverter} 1780 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 160 0 0 {name=MNIBF L=0.35 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 130 0 1 {name=p143 lab=vbm}
C {lab_pin.sym} 1660 160 0 0 {name=p144 lab=vbni}
C {lab_pin.sym} 1700 190 0 1 {name=p145 lab=vss}
C {lab_pin.sym} 1700 160 0 1 {name=p146 lab=vss}
T {injector footer, as a coupling footer} 1780 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MNHB L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 450 0 1 {name=p151 lab=inj_b}
C {lab_pin.sym} 1660 480 0 0 {name=p152 lab=hold}
C {lab_pin.sym} 1700 510 0 1 {name=p153 lab=vss}
C {lab_pin.sym} 1700 480 0 1 {name=p154 lab=vss}
T {holds V(1,3) near vss against the starved cell} 1780 500 0 0 0.2 0.2 {}
