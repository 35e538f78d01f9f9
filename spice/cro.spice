.subckt cro ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 vbp vbn clk_p clk_n en hold vdda vss

* RING CELLS
* ph(5i+j) is stage j of ring i, fed by stage j-1 of its ring and stage j of ring i-1.
xcell00 ph4 ph10 ph0 vbp vbn vdda vss cro_cell
xcell01 ph0 ph11 ph1 vbp vbn vdda vss cro_cell
xcell02 ph1 ph12 ph2 vbp vbn vdda vss cro_cell
xcell03 ph2 ph13 ph3 vbp vbn vdda vss cro_cell
xcell04 ph3 ph14 ph4 vbp vbn vdda vss cro_cell
xcell10 ph9 ph0 ph5 vbp vbn vdda vss cro_cell
xcell11 ph5 ph1 ph6 vbp vbn vdda vss cro_cell
xcell12 ph6 ph2 ph7 vbp vbn vdda vss cro_cell
xcell13 ph7 ph3 ph8 vbp vbn vdda vss cro_cell
xcell14 ph8 ph4 ph9 vbp vbn vdda vss cro_cell
xcell20 ph14 ph5 ph10 vbp vbn vdda vss cro_cell
xcell21 ph10 ph6 ph11 vbp vbn vdda vss cro_cell
xcell22 ph11 ph7 ph12 vbp vbn vdda vss cro_cell
xcell23 ph12 ph8 ph13 vbp vbn vdda vss cro_cell
xcell24 ph13 ph9 ph14 vbp vbn vdda vss cro_cell

* INJECTION
* One injector a ring, on V(0,0), V(1,3) and V(2,2), which sit at 0, 168 and 192 degrees in k=1.
xinj clk_p clk_n en hold ph0 ph8 ph12 vbp vbn vdda vss inj_cell

* HOLDS
* Low levels at V(0,1), V(1,3) and V(2,2) are a k=1 state, so every ring waits in its own place.
xhold01 ph1 hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xhold13 ph8 hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xhold22 ph12 hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

* MATCHING DUMMIES
* Every ring node carries one hold drain and one injector drain pair. The rings pull each other
* only through the small coupling inverters, so a few fF on one ring moves its edges by tens of ps.
xdhold00 ph0 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp01 ph1 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn01 ph1 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold02 ph2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp02 ph2 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn02 ph2 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold03 ph3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp03 ph3 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn03 ph3 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold04 ph4 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp04 ph4 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn04 ph4 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold10 ph5 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp10 ph5 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn10 ph5 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold11 ph6 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp11 ph6 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn11 ph6 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold12 ph7 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp12 ph7 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn12 ph7 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold14 ph9 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp14 ph9 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn14 ph9 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold20 ph10 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp20 ph10 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn20 ph10 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold21 ph11 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp21 ph11 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn21 ph11 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold23 ph13 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp23 ph13 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn23 ph13 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdhold24 ph14 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xdinjp24 ph14 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xdinjn24 ph14 vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* WIRE LOAD ESTIMATE
* 4 fF a ring node for the main and coupling routes until the core is drawn.
cw0 ph0 vss 4f
cw1 ph1 vss 4f
cw2 ph2 vss 4f
cw3 ph3 vss 4f
cw4 ph4 vss 4f
cw5 ph5 vss 4f
cw6 ph6 vss 4f
cw7 ph7 vss 4f
cw8 ph8 vss 4f
cw9 ph9 vss 4f
cw10 ph10 vss 4f
cw11 ph11 vss 4f
cw12 ph12 vss 4f
cw13 ph13 vss 4f
cw14 ph14 vss 4f

.ends cro
