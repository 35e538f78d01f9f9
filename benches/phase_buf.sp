phase_buf: delay spread and q/qb skew of the phase buffers behind ring-like drivers

.include "$ROOT/spice/trim_table.spice"
.param period = 1.5n
.param slot = 100p
.param node_edge = 380p

* SUPPLIES
vdda vdda 0 {vdd}
vbuf vdd_buf 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* RING BIAS
vref_sup ref_sup 0 {vdd}
iref ref_sup iref 10u
cref iref 0 1p
vr5 r5 0 {vdd*trim_ring_b5}
rr5 r5 trim_ring5 1k
vr4 r4 0 {vdd*trim_ring_b4}
rr4 r4 trim_ring4 1k
vr3 r3 0 {vdd*trim_ring_b3}
rr3 r3 trim_ring3 1k
vr2 r2 0 {vdd*trim_ring_b2}
rr2 r2 trim_ring2 1k
vr1 r1 0 {vdd*trim_ring_b1}
rr1 r1 trim_ring1 1k
vr0 r0 0 {vdd*trim_ring_b0}
rr0 r0 trim_ring0 1k
vg4 g4 0 {vdd*trim_gain_b4}
rg4 g4 trim_gain4 1k
vg3 g3 0 {vdd*trim_gain_b3}
rg3 g3 trim_gain3 1k
vg2 g2 0 {vdd*trim_gain_b2}
rg2 g2 trim_gain2 1k
vg1 g1 0 {vdd*trim_gain_b1}
rg1 g1 trim_gain1 1k
vg0 g0 0 {vdd*trim_gain_b0}
rg0 g0 trim_gain0 1k
xbias iref en trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 vbp vbn vbp_vtc vdda 0 bias
xvtcload 0 vbp_vtc vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RING-LIKE NODES
* Each node is a starved ring cell at the corner's trim code, driven on both inputs by a ring-node edge a slot after the last,
* and loaded like a ring node: the next cell's main and coupling inputs, a hold drain and an injector's drains.
vin0 in0_src 0 pulse(0 {vdd} {0*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin0 in0_src in0 1k
xdrv0 in0 in0 ph0 vbp vbn vdda 0 cro_cell
xload0 ph0 ph0 load0 vbp vbn vdda 0 cro_cell
xhold0 ph0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp0 ph0 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn0 ph0 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin1 in1_src 0 pulse(0 {vdd} {1*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin1 in1_src in1 1k
xdrv1 in1 in1 ph1 vbp vbn vdda 0 cro_cell
xload1 ph1 ph1 load1 vbp vbn vdda 0 cro_cell
xhold1 ph1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp1 ph1 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn1 ph1 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin2 in2_src 0 pulse(0 {vdd} {2*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin2 in2_src in2 1k
xdrv2 in2 in2 ph2 vbp vbn vdda 0 cro_cell
xload2 ph2 ph2 load2 vbp vbn vdda 0 cro_cell
xhold2 ph2 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp2 ph2 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn2 ph2 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin3 in3_src 0 pulse(0 {vdd} {3*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin3 in3_src in3 1k
xdrv3 in3 in3 ph3 vbp vbn vdda 0 cro_cell
xload3 ph3 ph3 load3 vbp vbn vdda 0 cro_cell
xhold3 ph3 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp3 ph3 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn3 ph3 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin4 in4_src 0 pulse(0 {vdd} {4*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin4 in4_src in4 1k
xdrv4 in4 in4 ph4 vbp vbn vdda 0 cro_cell
xload4 ph4 ph4 load4 vbp vbn vdda 0 cro_cell
xhold4 ph4 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp4 ph4 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn4 ph4 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin5 in5_src 0 pulse(0 {vdd} {5*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin5 in5_src in5 1k
xdrv5 in5 in5 ph5 vbp vbn vdda 0 cro_cell
xload5 ph5 ph5 load5 vbp vbn vdda 0 cro_cell
xhold5 ph5 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp5 ph5 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn5 ph5 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin6 in6_src 0 pulse(0 {vdd} {6*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin6 in6_src in6 1k
xdrv6 in6 in6 ph6 vbp vbn vdda 0 cro_cell
xload6 ph6 ph6 load6 vbp vbn vdda 0 cro_cell
xhold6 ph6 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp6 ph6 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn6 ph6 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin7 in7_src 0 pulse(0 {vdd} {7*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin7 in7_src in7 1k
xdrv7 in7 in7 ph7 vbp vbn vdda 0 cro_cell
xload7 ph7 ph7 load7 vbp vbn vdda 0 cro_cell
xhold7 ph7 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp7 ph7 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn7 ph7 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin8 in8_src 0 pulse(0 {vdd} {8*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin8 in8_src in8 1k
xdrv8 in8 in8 ph8 vbp vbn vdda 0 cro_cell
xload8 ph8 ph8 load8 vbp vbn vdda 0 cro_cell
xhold8 ph8 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp8 ph8 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn8 ph8 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin9 in9_src 0 pulse(0 {vdd} {9*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin9 in9_src in9 1k
xdrv9 in9 in9 ph9 vbp vbn vdda 0 cro_cell
xload9 ph9 ph9 load9 vbp vbn vdda 0 cro_cell
xhold9 ph9 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp9 ph9 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn9 ph9 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin10 in10_src 0 pulse(0 {vdd} {10*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin10 in10_src in10 1k
xdrv10 in10 in10 ph10 vbp vbn vdda 0 cro_cell
xload10 ph10 ph10 load10 vbp vbn vdda 0 cro_cell
xhold10 ph10 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp10 ph10 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn10 ph10 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin11 in11_src 0 pulse(0 {vdd} {11*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin11 in11_src in11 1k
xdrv11 in11 in11 ph11 vbp vbn vdda 0 cro_cell
xload11 ph11 ph11 load11 vbp vbn vdda 0 cro_cell
xhold11 ph11 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp11 ph11 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn11 ph11 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin12 in12_src 0 pulse(0 {vdd} {12*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin12 in12_src in12 1k
xdrv12 in12 in12 ph12 vbp vbn vdda 0 cro_cell
xload12 ph12 ph12 load12 vbp vbn vdda 0 cro_cell
xhold12 ph12 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp12 ph12 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn12 ph12 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin13 in13_src 0 pulse(0 {vdd} {13*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin13 in13_src in13 1k
xdrv13 in13 in13 ph13 vbp vbn vdda 0 cro_cell
xload13 ph13 ph13 load13 vbp vbn vdda 0 cro_cell
xhold13 ph13 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp13 ph13 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn13 ph13 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vin14 in14_src 0 pulse(0 {vdd} {14*slot} {node_edge} {node_edge} {period/2-node_edge} {period})
rin14 in14_src in14 1k
xdrv14 in14 in14 ph14 vbp vbn vdda 0 cro_cell
xload14 ph14 ph14 load14 vbp vbn vdda 0 cro_cell
xhold14 ph14 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xinjp14 ph14 vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.252 nrs=0.252 sa=0 sb=0 sd=0
xinjn14 ph14 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* PHASE BUFFERS
* Each output carries four dfxtp_1 D pins, one in each bank, at their Liberty capacitance and 5f of wire.
xbuf0 ph0 en q0 qb0 vdd_buf 0 phase_buf
cq0 q0 0 11.71f
cqb0 qb0 0 11.71f
xbuf1 ph1 en q1 qb1 vdd_buf 0 phase_buf
cq1 q1 0 11.71f
cqb1 qb1 0 11.71f
xbuf2 ph2 en q2 qb2 vdd_buf 0 phase_buf
cq2 q2 0 11.71f
cqb2 qb2 0 11.71f
xbuf3 ph3 en q3 qb3 vdd_buf 0 phase_buf
cq3 q3 0 11.71f
cqb3 qb3 0 11.71f
xbuf4 ph4 en q4 qb4 vdd_buf 0 phase_buf
cq4 q4 0 11.71f
cqb4 qb4 0 11.71f
xbuf5 ph5 en q5 qb5 vdd_buf 0 phase_buf
cq5 q5 0 11.71f
cqb5 qb5 0 11.71f
xbuf6 ph6 en q6 qb6 vdd_buf 0 phase_buf
cq6 q6 0 11.71f
cqb6 qb6 0 11.71f
xbuf7 ph7 en q7 qb7 vdd_buf 0 phase_buf
cq7 q7 0 11.71f
cqb7 qb7 0 11.71f
xbuf8 ph8 en q8 qb8 vdd_buf 0 phase_buf
cq8 q8 0 11.71f
cqb8 qb8 0 11.71f
xbuf9 ph9 en q9 qb9 vdd_buf 0 phase_buf
cq9 q9 0 11.71f
cqb9 qb9 0 11.71f
xbuf10 ph10 en q10 qb10 vdd_buf 0 phase_buf
cq10 q10 0 11.71f
cqb10 qb10 0 11.71f
xbuf11 ph11 en q11 qb11 vdd_buf 0 phase_buf
cq11 q11 0 11.71f
cqb11 qb11 0 11.71f
xbuf12 ph12 en q12 qb12 vdd_buf 0 phase_buf
cq12 q12 0 11.71f
cqb12 qb12 0 11.71f
xbuf13 ph13 en q13 qb13 vdd_buf 0 phase_buf
cq13 q13 0 11.71f
cqb13 qb13 0 11.71f
xbuf14 ph14 en q14 qb14 vdd_buf 0 phase_buf
cq14 q14 0 11.71f
cqb14 qb14 0 11.71f

.control
save v(vdda) i(vbuf) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14)
tran 5p 7n
let half = v(vdda)[0] / 2
let t_meas = 4.5n
let true_delay = vector(15)
let comp_delay = vector(15)

* DELAYS
* A rising node is timed to the q rise, a falling node to the qb rise, both at half the supply.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran node_rise when v(ph$k)=$&half rise=1 from=$&t_meas
  meas tran node_fall when v(ph$k)=$&half fall=1 from=$&t_meas
  meas tran out_rise when v(q$k)=$&half rise=1 from=$&node_rise
  meas tran outb_rise when v(qb$k)=$&half rise=1 from=$&node_fall
  let true_delay[$k] = out_rise - node_rise
  let comp_delay[$k] = outb_rise - node_fall
end

* FIGURES
* The spread is the sample standard deviation over all 30 paths, so a q/qb skew counts in it too.
let true_mean = mean(true_delay)
let comp_mean = mean(comp_delay)
let all_mean = (true_mean + comp_mean) / 2
let squares = 15 * (mean((true_delay - all_mean)^2) + mean((comp_delay - all_mean)^2))
let buffer_delay_ps = all_mean * 1e12
let buffer_spread_ps = sqrt(squares / 29) * 1e12
let buffer_skew_ps = (true_mean - comp_mean) * 1e12
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "buffer_spread_ps = $&buffer_spread_ps"
echo "buffer_skew_ps = $&buffer_skew_ps"
let true_delay_ps = true_mean * 1e12
let comp_delay_ps = comp_mean * 1e12
echo "true_delay_ps = $&true_delay_ps"
echo "comp_delay_ps = $&comp_delay_ps"
let true_spread_ps = sqrt(mean((true_delay - true_mean)^2) * 15 / 14) * 1e12
let comp_spread_ps = sqrt(mean((comp_delay - comp_mean)^2) * 15 / 14) * 1e12
echo "true_spread_ps = $&true_spread_ps"
echo "comp_spread_ps = $&comp_spread_ps"

* NODE EDGE AND POWER
let low_level = half * 0.4
let high_level = half * 1.6
meas tran node_low when v(ph0)=$&low_level rise=1 from=$&t_meas
meas tran node_high when v(ph0)=$&high_level rise=1 from=$&node_low
let node_edge_ps = (node_high - node_low) * 1e12
echo "node_edge_ps = $&node_edge_ps"
let t_end = t_meas + 1.5n
meas tran buffer_current avg i(vbuf) from=$&t_meas to=$&t_end
let buffer_power_uw = -buffer_current * v(vdda)[0] / 15 * 1e6
echo "buffer_power_uw = $&buffer_power_uw"
.endc
.end
