v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vdda}
T {not starved, so n1 stays high while the bias is off} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=p11 lab=n1}
C {lab_pin.sym} -20 160 0 0 {name=p12 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=p13 lab=f1}
C {lab_pin.sym} 20 160 0 1 {name=p14 lab=vss}
T {switch only, the footers set the current} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MF1 L=0.35 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=p15 lab=f1}
C {lab_pin.sym} -20 320 0 0 {name=p16 lab=vbn}
C {lab_pin.sym} 20 350 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=p18 lab=vss}
T {ring main footer, one of three, times the rising in edge} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MF1B L=0.35 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=p19 lab=f1}
C {lab_pin.sym} -20 480 0 0 {name=p20 lab=vbn}
C {lab_pin.sym} 20 510 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=p22 lab=vss}
T {three separate units, so their mismatch averages} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MF1C L=0.35 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=p23 lab=f1}
C {lab_pin.sym} -20 640 0 0 {name=p24 lab=vbn}
C {lab_pin.sym} 20 670 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=p26 lab=vss}
T {three separate units, so their mismatch averages} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MH2 L=0.35 W=8.8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 1 {name=p27 lab=h2}
C {lab_pin.sym} -20 800 0 0 {name=p28 lab=vbp}
C {lab_pin.sym} 20 770 0 1 {name=p29 lab=vdda}
C {lab_pin.sym} 20 800 0 1 {name=p30 lab=vdda}
T {ring main header, one of three, times the falling n1 edge} 100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MH2B L=0.35 W=8.8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 990 0 1 {name=p31 lab=h2}
C {lab_pin.sym} -20 960 0 0 {name=p32 lab=vbp}
C {lab_pin.sym} 20 930 0 1 {name=p33 lab=vdda}
C {lab_pin.sym} 20 960 0 1 {name=p34 lab=vdda}
T {three separate units, so their mismatch averages} 100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MH2C L=0.35 W=8.8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 1 {name=p35 lab=h2}
C {lab_pin.sym} 580 0 0 0 {name=p36 lab=vbp}
C {lab_pin.sym} 620 -30 0 1 {name=p37 lab=vdda}
C {lab_pin.sym} 620 0 0 1 {name=p38 lab=vdda}
T {three separate units, so their mismatch averages} 700 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 190 0 1 {name=p39 lab=n2}
C {lab_pin.sym} 580 160 0 0 {name=p40 lab=n1}
C {lab_pin.sym} 620 130 0 1 {name=p41 lab=h2}
C {lab_pin.sym} 620 160 0 1 {name=p42 lab=vdda}
T {large, because its threshold sees the slow starved n1 edge} 700 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 290 0 1 {name=p43 lab=n2}
C {lab_pin.sym} 580 320 0 0 {name=p44 lab=n1}
C {lab_pin.sym} 620 350 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 620 320 0 1 {name=p46 lab=vss}
T {not starved, so n2 stays low while the bias is off} 700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MP3 L=0.15 W=13 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 510 0 1 {name=p47 lab=n3}
C {lab_pin.sym} 580 480 0 0 {name=p48 lab=n2}
C {lab_pin.sym} 620 450 0 1 {name=p49 lab=vdda}
C {lab_pin.sym} 620 480 0 1 {name=p50 lab=vdda}
T {loads n2 for a 25 ps difference at tt, wide for matching on the slow n2 edge} 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=MN3 L=0.15 W=6.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 610 0 1 {name=p51 lab=n3}
C {lab_pin.sym} 580 640 0 0 {name=p52 lab=n2}
C {lab_pin.sym} 620 670 0 1 {name=p53 lab=vss}
C {lab_pin.sym} 620 640 0 1 {name=p54 lab=vss}
T {loads n2 for a 25 ps difference at tt, wide for matching on the slow n2 edge} 700 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MP4 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 830 0 1 {name=p55 lab=out}
C {lab_pin.sym} 580 800 0 0 {name=p56 lab=n3}
C {lab_pin.sym} 620 770 0 1 {name=p57 lab=vdda}
C {lab_pin.sym} 620 800 0 1 {name=p58 lab=vdda}
T {drives 30 flop clocks and wire} 700 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 930 0 1 {name=p59 lab=out}
C {lab_pin.sym} 580 960 0 0 {name=p60 lab=n3}
C {lab_pin.sym} 620 990 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 620 960 0 1 {name=p62 lab=vss}
T {drives 30 flop clocks and wire} 700 980 0 0 0.2 0.2 {}
