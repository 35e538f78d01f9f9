v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=cin}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPMH L=0.35 W=8.9 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=vpm}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=vdda}
T {main header, L=0.35 as the line diode it copies; W=8.9 keeps the ss code at 47, below the coarse trim step at 48 where the header line settles slowest} 100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPM L=0.15 W=5.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 130 0 1 {name=p12 lab=vpm}
C {lab_pin.sym} -20 160 0 0 {name=p13 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=p14 lab=out}
C {lab_pin.sym} 20 160 0 1 {name=p15 lab=vdda}
T {main pull-up, 5x coupling} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNM L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=p16 lab=out}
C {lab_pin.sym} -20 320 0 0 {name=p17 lab=in}
C {lab_pin.sym} 20 350 0 1 {name=p18 lab=vnm}
C {lab_pin.sym} 20 320 0 1 {name=p19 lab=vss}
T {main pull-down, LVT so the footer sets the delay at ss} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNMF L=0.35 W=4.04 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=p20 lab=vnm}
C {lab_pin.sym} -20 480 0 0 {name=p21 lab=vbn}
C {lab_pin.sym} 20 510 0 1 {name=p22 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=p23 lab=vss}
T {main footer, 5x coupling footer} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MPCH L=0.35 W=1.78 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=p24 lab=vdda}
C {lab_pin.sym} -20 640 0 0 {name=p25 lab=vbp}
C {lab_pin.sym} 20 670 0 1 {name=p26 lab=vpc}
C {lab_pin.sym} 20 640 0 1 {name=p27 lab=vdda}
T {coupling header, a fifth of the main header} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPC L=0.15 W=1.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=p28 lab=vpc}
C {lab_pin.sym} -20 800 0 0 {name=p29 lab=cin}
C {lab_pin.sym} 20 830 0 1 {name=p30 lab=out}
C {lab_pin.sym} 20 800 0 1 {name=p31 lab=vdda}
T {W=1.15 matches the 0.42 nfet drive} 100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=p32 lab=out}
C {lab_pin.sym} -20 960 0 0 {name=p33 lab=cin}
C {lab_pin.sym} 20 990 0 1 {name=p34 lab=vnc}
C {lab_pin.sym} 20 960 0 1 {name=p35 lab=vss}
T {minimum coupling device, LVT as the main} 100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNCF L=0.35 W=0.81 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 1 {name=p36 lab=vnc}
C {lab_pin.sym} -20 1120 0 0 {name=p37 lab=vbn}
C {lab_pin.sym} 20 1150 0 1 {name=p38 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=p39 lab=vss}
T {coupling footer, L=0.35 as the bias diode} 100 1140 0 0 0.2 0.2 {}
