v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=p6 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=vdda}
T {small gate load on the ring node} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 1 {name=p10 lab=nb}
C {lab_pin.sym} -20 160 0 0 {name=p11 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=p12 lab=vdda}
C {lab_pin.sym} 20 160 0 1 {name=p13 lab=vdda}
T {holds nb high in power-down} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=p14 lab=nb}
C {lab_pin.sym} -20 320 0 0 {name=p15 lab=in}
C {lab_pin.sym} 20 350 0 1 {name=p16 lab=xn}
C {lab_pin.sym} 20 320 0 1 {name=p17 lab=vss}
T {2x for the series stack} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNE L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=p18 lab=xn}
C {lab_pin.sym} -20 480 0 0 {name=p19 lab=en}
C {lab_pin.sym} 20 510 0 1 {name=p20 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=p21 lab=vss}
T {off in power-down, so a floating input draws nothing} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPO L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=p22 lab=out}
C {lab_pin.sym} -20 640 0 0 {name=p23 lab=nb}
C {lab_pin.sym} 20 610 0 1 {name=p24 lab=vdda}
C {lab_pin.sym} 20 640 0 1 {name=p25 lab=vdda}
T {drives two flop D pins and wire} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=p26 lab=out}
C {lab_pin.sym} -20 800 0 0 {name=p27 lab=nb}
C {lab_pin.sym} 20 830 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=p29 lab=vss}
T {rise and fall matched at the buffer output} 100 820 0 0 0.2 0.2 {}
