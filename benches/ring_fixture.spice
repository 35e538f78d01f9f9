* Cyc-CRO with its bias and loaded phase buffers: supplies, reference current, injection clock and trim pins

* SUPPLIES
vring vdd_ring 0 {vdd}
vbuf vdd_buf 0 {vdd}
vbias vdd_bias 0 {vdd}
vvtc vdd_vtc 0 {vdd}

* REFERENCE CURRENT
vref_sup ref_sup 0 {vdd}
iref ref_sup iref 10u
cref iref 0 1p
vmid mid 0 {vdd/2}

* INJECTION CLOCK
* detune scales the frequency from 666.67 MHz, inj_delay moves the first edge.
.param inj_period = {1.5n/(1+detune)}
vclkp clkp_src 0 pulse(0 {vdd} {inj_delay+inj_period/2} 30p 30p {inj_period/2-30p} {inj_period})
rclkp clkp_src clk_p 500
vclkn clkn_src 0 pulse({vdd} 0 {inj_delay+inj_period/2} 30p 30p {inj_period/2-30p} {inj_period})
rclkn clkn_src clk_n 500

* TRIM PINS
* The trim pins carry the bits of trim_ring_bN() and trim_gain_bN(): the table's for the deck's process, supply and
* temperature, as the controller applies them, or the code that a trim search sets.
br5 r5 0 v = {vdd} * trim_ring_b5()
rr5 r5 trim_ring5 1k
br4 r4 0 v = {vdd} * trim_ring_b4()
rr4 r4 trim_ring4 1k
br3 r3 0 v = {vdd} * trim_ring_b3()
rr3 r3 trim_ring3 1k
br2 r2 0 v = {vdd} * trim_ring_b2()
rr2 r2 trim_ring2 1k
br1 r1 0 v = {vdd} * trim_ring_b1()
rr1 r1 trim_ring1 1k
br0 r0 0 v = {vdd} * trim_ring_b0()
rr0 r0 trim_ring0 1k
bg4 g4 0 v = {vdd} * trim_gain_b4()
rg4 g4 trim_gain4 1k
bg3 g3 0 v = {vdd} * trim_gain_b3()
rg3 g3 trim_gain3 1k
bg2 g2 0 v = {vdd} * trim_gain_b2()
rg2 g2 trim_gain2 1k
bg1 g1 0 v = {vdd} * trim_gain_b1()
rg1 g1 trim_gain1 1k
bg0 g0 0 v = {vdd} * trim_gain_b0()
rg0 g0 trim_gain0 1k

* BIAS AND CORE
* The VTC's bias line is loaded by a copy of its tail input.
xbias iref en trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 vbp vbn vbp_vtc vdd_bias 0 bias
xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 vbp vbn clk_p clk_n inj_en hold vdd_ring 0 cro
xvtcload 0 vbp_vtc vdd_vtc vdd_vtc sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE BUFFERS
* Each output carries four flop D pins, one in each bank, and 5 fF of wire: 11.71 fF, as on the top level's phase lines.
xbuf0 ph0 en en q0 qb0 vdd_buf 0 phase_buf
cwq0 q0 0 11.71f
cwqb0 qb0 0 11.71f
xbuf1 ph1 en en q1 qb1 vdd_buf 0 phase_buf
cwq1 q1 0 11.71f
cwqb1 qb1 0 11.71f
xbuf2 ph2 en en q2 qb2 vdd_buf 0 phase_buf
cwq2 q2 0 11.71f
cwqb2 qb2 0 11.71f
xbuf3 ph3 en en q3 qb3 vdd_buf 0 phase_buf
cwq3 q3 0 11.71f
cwqb3 qb3 0 11.71f
xbuf4 ph4 en en q4 qb4 vdd_buf 0 phase_buf
cwq4 q4 0 11.71f
cwqb4 qb4 0 11.71f
xbuf5 ph5 en en q5 qb5 vdd_buf 0 phase_buf
cwq5 q5 0 11.71f
cwqb5 qb5 0 11.71f
xbuf6 ph6 en en q6 qb6 vdd_buf 0 phase_buf
cwq6 q6 0 11.71f
cwqb6 qb6 0 11.71f
xbuf7 ph7 en en q7 qb7 vdd_buf 0 phase_buf
cwq7 q7 0 11.71f
cwqb7 qb7 0 11.71f
xbuf8 ph8 en en q8 qb8 vdd_buf 0 phase_buf
cwq8 q8 0 11.71f
cwqb8 qb8 0 11.71f
xbuf9 ph9 en en q9 qb9 vdd_buf 0 phase_buf
cwq9 q9 0 11.71f
cwqb9 qb9 0 11.71f
xbuf10 ph10 en en q10 qb10 vdd_buf 0 phase_buf
cwq10 q10 0 11.71f
cwqb10 qb10 0 11.71f
xbuf11 ph11 en en q11 qb11 vdd_buf 0 phase_buf
cwq11 q11 0 11.71f
cwqb11 qb11 0 11.71f
xbuf12 ph12 en en q12 qb12 vdd_buf 0 phase_buf
cwq12 q12 0 11.71f
cwqb12 qb12 0 11.71f
xbuf13 ph13 en en q13 qb13 vdd_buf 0 phase_buf
cwq13 q13 0 11.71f
cwqb13 qb13 0 11.71f
xbuf14 ph14 en en q14 qb14 vdd_buf 0 phase_buf
cwq14 q14 0 11.71f
cwqb14 qb14 0 11.71f
