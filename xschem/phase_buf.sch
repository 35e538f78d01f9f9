v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {ipin.sym} -400 60 0 0 {name=p2w lab=win}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {opin.sym} -400 120 0 0 {name=p4 lab=outb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=0.97 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vdda}
T {0.97/0.5 so out and outb rise equally late on the ring's slower rising edges} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPE L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 1 {name=p11 lab=a}
C {lab_pin.sym} -20 160 0 0 {name=p12 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=p13 lab=vdda}
C {lab_pin.sym} 20 160 0 1 {name=p14 lab=vdda}
T {minimum, parks a high in power-down} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=p15 lab=a}
C {lab_pin.sym} -20 320 0 0 {name=p16 lab=in}
C {lab_pin.sym} 20 350 0 1 {name=p17 lab=xn}
C {lab_pin.sym} 20 320 0 1 {name=p18 lab=vss}
T {small so the ring node sees under 1.7 um of gate} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNE L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=p19 lab=xn}
C {lab_pin.sym} -20 480 0 0 {name=p20 lab=en}
C {lab_pin.sym} 20 510 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=p22 lab=vss}
T {2x MNA so the stack acts like MNA alone} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPC L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=p23 lab=c}
C {lab_pin.sym} -20 640 0 0 {name=p24 lab=a}
C {lab_pin.sym} 20 610 0 1 {name=p25 lab=vdda}
C {lab_pin.sym} 20 640 0 1 {name=p26 lab=vdda}
T {c falls as fast as the pass gate passes a} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=p27 lab=c}
C {lab_pin.sym} -20 800 0 0 {name=p28 lab=a}
C {lab_pin.sym} 20 830 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=p30 lab=vss}
T {c falls as fast as the pass gate passes a} 100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MTN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=p31 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=p32 lab=vdda}
C {lab_pin.sym} 620 30 0 1 {name=p33 lab=a}
C {lab_pin.sym} 620 0 0 1 {name=p34 lab=vss}
T {pass gate delay matches the c inverter} 700 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MTP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 190 0 1 {name=p35 lab=d}
C {lab_pin.sym} 580 160 0 0 {name=p36 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=p37 lab=a}
C {lab_pin.sym} 620 160 0 1 {name=p38 lab=vdda}
T {pass gate delay matches the c inverter} 700 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MPO L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 350 0 1 {name=p39 lab=out}
C {lab_pin.sym} 580 320 0 0 {name=p40 lab=d}
C {lab_pin.sym} 620 290 0 1 {name=p41 lab=vdda}
C {lab_pin.sym} 620 320 0 1 {name=p42 lab=vdda}
T {drives four D pins and wire} 700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 450 0 1 {name=p43 lab=out}
C {lab_pin.sym} 580 480 0 0 {name=p44 lab=d}
C {lab_pin.sym} 620 510 0 1 {name=p45 lab=xo}
C {lab_pin.sym} 620 480 0 1 {name=p46 lab=vss}
T {same as the outb stage} 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 640 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 670 0 1 {name=p47 lab=outb}
C {lab_pin.sym} 580 640 0 0 {name=p48 lab=c}
C {lab_pin.sym} 620 610 0 1 {name=p49 lab=vdda}
C {lab_pin.sym} 620 640 0 1 {name=p50 lab=vdda}
T {same as the out stage} 700 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 1 {name=p51 lab=outb}
C {lab_pin.sym} 580 800 0 0 {name=p52 lab=c}
C {lab_pin.sym} 620 830 0 1 {name=p53 lab=xb}
C {lab_pin.sym} 620 800 0 1 {name=p54 lab=vss}
T {same as the out stage} 700 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNOW L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=MNOWd lab=xo}
C {lab_pin.sym} 980 0 0 0 {name=MNOWg lab=win}
C {lab_pin.sym} 1020 30 0 1 {name=MNOWs lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=MNOWb lab=vss}
T {window foot of the out stage, 4x MNO so the stack acts like MNO alone} 1100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MNBW L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 130 0 1 {name=MNBWd lab=xb}
C {lab_pin.sym} 980 160 0 0 {name=MNBWg lab=win}
C {lab_pin.sym} 1020 190 0 1 {name=MNBWs lab=vss}
C {lab_pin.sym} 1020 160 0 1 {name=MNBWb lab=vss}
T {as MNOW} 1100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MPOW L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 290 0 1 {name=MPOWd lab=vdda}
C {lab_pin.sym} 980 320 0 0 {name=MPOWg lab=win}
C {lab_pin.sym} 1020 350 0 1 {name=MPOWs lab=out}
C {lab_pin.sym} 1020 320 0 1 {name=MPOWb lab=vdda}
T {minimum, parks out high outside the window} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MPBW L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 450 0 1 {name=MPBWd lab=vdda}
C {lab_pin.sym} 980 480 0 0 {name=MPBWg lab=win}
C {lab_pin.sym} 1020 510 0 1 {name=MPBWs lab=outb}
C {lab_pin.sym} 1020 480 0 1 {name=MPBWb lab=vdda}
T {as MPOW} 1100 500 0 0 0.2 0.2 {}
