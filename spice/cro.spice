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
* inj_a drives V(0,0) and inj_b drives V(1,3), the pair 168 degrees apart in k=1.
xinj clk_p clk_n en hold ph0 ph8 vbp vbn vdda vss inj_cell

* THIRD HOLD
* Pulling V(2,2) low with hold freezes ring 2 at its own k=1 phase, so all three rings leave hold in k=1 whatever ring 2 was doing.
xhold22 ph12 hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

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
