sampler ring: buffered phase edges of the locked ring into the sampler banks

.include "$ROOT/spice/trim_table.spice"
.include "$ROOT/spice/cro.spice"
.param t_en = 0.5n
.param t_release = 15n
.param t_edges = 46.5n
.param inj_period = 1.5n
.param node_edge = 30p

* SUPPLIES
vring vdd_ring 0 {vdd}
vbuf vdd_buf 0 {vdd}
vbias vdd_bias 0 {vdd}
vlogic vddd 0 {vdd}
vvtc vdd_vtc 0 {vdd}

* REFERENCE CURRENT
vref_sup ref_sup 0 {vdd}
iref ref_sup iref 10u
cref iref 0 1p

* CONTROLS
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})
ren en_src en 1k
vhold hold_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0)
rhold hold_src hold 1k
vclkp clkp_src 0 pulse(0 {vdd} {inj_period/2} {node_edge} {node_edge} {inj_period/2-node_edge} {inj_period})
rclkp clkp_src clk_p 500
vclkn clkn_src 0 pulse({vdd} 0 {inj_period/2} {node_edge} {node_edge} {inj_period/2-node_edge} {inj_period})
rclkn clkn_src clk_n 500

* TRIM PINS
* The trim pins carry the bits that the table gives for the deck's process, supply and temperature, as the
* controller applies them.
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
xbias iref en trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 vbp vbn vbp_vtc vdd_bias 0 bias
xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 vbp vbn clk_p clk_n en hold vdd_ring 0 cro
* VTC bias input: one tail gate
xvtcload 0 vbp_vtc vdd_vtc vdd_vtc sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE BUFFERS AND SAMPLER BANKS
* Each output carries four dfxtp_1 D pins, one in each bank, at their Liberty capacitance and 5f of wire.
* The 120 bank flops would cost several times the rest of this run, and their decisions come from the flop runs.
* The buffers' window is held open, as it is while the banks sample.
xbuf0 ph0 en en q0 qn0 vdd_buf 0 phase_buf
cq0 q0 0 11.71f
cqn0 qn0 0 11.71f
xbuf1 ph1 en en q1 qn1 vdd_buf 0 phase_buf
cq1 q1 0 11.71f
cqn1 qn1 0 11.71f
xbuf2 ph2 en en q2 qn2 vdd_buf 0 phase_buf
cq2 q2 0 11.71f
cqn2 qn2 0 11.71f
xbuf3 ph3 en en q3 qn3 vdd_buf 0 phase_buf
cq3 q3 0 11.71f
cqn3 qn3 0 11.71f
xbuf4 ph4 en en q4 qn4 vdd_buf 0 phase_buf
cq4 q4 0 11.71f
cqn4 qn4 0 11.71f
xbuf5 ph5 en en q5 qn5 vdd_buf 0 phase_buf
cq5 q5 0 11.71f
cqn5 qn5 0 11.71f
xbuf6 ph6 en en q6 qn6 vdd_buf 0 phase_buf
cq6 q6 0 11.71f
cqn6 qn6 0 11.71f
xbuf7 ph7 en en q7 qn7 vdd_buf 0 phase_buf
cq7 q7 0 11.71f
cqn7 qn7 0 11.71f
xbuf8 ph8 en en q8 qn8 vdd_buf 0 phase_buf
cq8 q8 0 11.71f
cqn8 qn8 0 11.71f
xbuf9 ph9 en en q9 qn9 vdd_buf 0 phase_buf
cq9 q9 0 11.71f
cqn9 qn9 0 11.71f
xbuf10 ph10 en en q10 qn10 vdd_buf 0 phase_buf
cq10 q10 0 11.71f
cqn10 qn10 0 11.71f
xbuf11 ph11 en en q11 qn11 vdd_buf 0 phase_buf
cq11 q11 0 11.71f
cqn11 qn11 0 11.71f
xbuf12 ph12 en en q12 qn12 vdd_buf 0 phase_buf
cq12 q12 0 11.71f
cqn12 qn12 0 11.71f
xbuf13 ph13 en en q13 qn13 vdd_buf 0 phase_buf
cq13 q13 0 11.71f
cqn13 qn13 0 11.71f
xbuf14 ph14 en en q14 qn14 vdd_buf 0 phase_buf
cq14 q14 0 11.71f
cqn14 qn14 0 11.71f

* DETECTOR OUTPUTS
* Both detectors stay low here. The late lines' half_delay cells load the ring's bias lines as at the top level.
vdet_src det_src 0 {vdd}
rdet det_src det_in 500
xdrva_n det_a det_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva_p det_a det_in vdd_vtc vdd_vtc sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb_n det_b det_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb_p det_b det_in vdd_vtc vdd_vtc sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdet_a det_a 0 10f
cwdet_b det_b 0 10f
xdelay_a det_a clk_a 0 vdd_vtc vdd_vtc 0 half_delay
xdelay_b det_b clk_b 0 vdd_vtc vdd_vtc 0 half_delay
xdelay_a_late det_a clk_a_late vbp vbn vdd_vtc 0 half_delay
xdelay_b_late det_b clk_b_late vbp vbn vdd_vtc 0 half_delay
cclk_a clk_a 0 65.61f
cclk_b clk_b 0 65.5f
cclk_a_late clk_a_late 0 63.82f
cclk_b_late clk_b_late 0 63.82f

.control
set num_threads=1
tran 5p 52n
let half = v(vddd)[0] / 2
let t_edges = 46.5n
* Each buffered edge is taken after its own ring crossing, so a period that wanders before lock cannot pair it with another cycle.
meas tran node_rise0 when v(ph0)=$&half rise=1 from=$&t_edges
meas tran node_fall0 when v(ph0)=$&half fall=1 from=$&t_edges
meas tran rise0 when v(q0)=$&half rise=1 from=$&node_rise0
meas tran riseb0 when v(qn0)=$&half rise=1 from=$&node_fall0
echo "node_rise0 = $&node_rise0"
echo "node_fall0 = $&node_fall0"
echo "edge_rise0 = $&rise0"
echo "edge_riseb0 = $&riseb0"
meas tran node_rise1 when v(ph1)=$&half rise=1 from=$&t_edges
meas tran node_fall1 when v(ph1)=$&half fall=1 from=$&t_edges
meas tran rise1 when v(q1)=$&half rise=1 from=$&node_rise1
meas tran riseb1 when v(qn1)=$&half rise=1 from=$&node_fall1
echo "node_rise1 = $&node_rise1"
echo "node_fall1 = $&node_fall1"
echo "edge_rise1 = $&rise1"
echo "edge_riseb1 = $&riseb1"
meas tran node_rise2 when v(ph2)=$&half rise=1 from=$&t_edges
meas tran node_fall2 when v(ph2)=$&half fall=1 from=$&t_edges
meas tran rise2 when v(q2)=$&half rise=1 from=$&node_rise2
meas tran riseb2 when v(qn2)=$&half rise=1 from=$&node_fall2
echo "node_rise2 = $&node_rise2"
echo "node_fall2 = $&node_fall2"
echo "edge_rise2 = $&rise2"
echo "edge_riseb2 = $&riseb2"
meas tran node_rise3 when v(ph3)=$&half rise=1 from=$&t_edges
meas tran node_fall3 when v(ph3)=$&half fall=1 from=$&t_edges
meas tran rise3 when v(q3)=$&half rise=1 from=$&node_rise3
meas tran riseb3 when v(qn3)=$&half rise=1 from=$&node_fall3
echo "node_rise3 = $&node_rise3"
echo "node_fall3 = $&node_fall3"
echo "edge_rise3 = $&rise3"
echo "edge_riseb3 = $&riseb3"
meas tran node_rise4 when v(ph4)=$&half rise=1 from=$&t_edges
meas tran node_fall4 when v(ph4)=$&half fall=1 from=$&t_edges
meas tran rise4 when v(q4)=$&half rise=1 from=$&node_rise4
meas tran riseb4 when v(qn4)=$&half rise=1 from=$&node_fall4
echo "node_rise4 = $&node_rise4"
echo "node_fall4 = $&node_fall4"
echo "edge_rise4 = $&rise4"
echo "edge_riseb4 = $&riseb4"
meas tran node_rise5 when v(ph5)=$&half rise=1 from=$&t_edges
meas tran node_fall5 when v(ph5)=$&half fall=1 from=$&t_edges
meas tran rise5 when v(q5)=$&half rise=1 from=$&node_rise5
meas tran riseb5 when v(qn5)=$&half rise=1 from=$&node_fall5
echo "node_rise5 = $&node_rise5"
echo "node_fall5 = $&node_fall5"
echo "edge_rise5 = $&rise5"
echo "edge_riseb5 = $&riseb5"
meas tran node_rise6 when v(ph6)=$&half rise=1 from=$&t_edges
meas tran node_fall6 when v(ph6)=$&half fall=1 from=$&t_edges
meas tran rise6 when v(q6)=$&half rise=1 from=$&node_rise6
meas tran riseb6 when v(qn6)=$&half rise=1 from=$&node_fall6
echo "node_rise6 = $&node_rise6"
echo "node_fall6 = $&node_fall6"
echo "edge_rise6 = $&rise6"
echo "edge_riseb6 = $&riseb6"
meas tran node_rise7 when v(ph7)=$&half rise=1 from=$&t_edges
meas tran node_fall7 when v(ph7)=$&half fall=1 from=$&t_edges
meas tran rise7 when v(q7)=$&half rise=1 from=$&node_rise7
meas tran riseb7 when v(qn7)=$&half rise=1 from=$&node_fall7
echo "node_rise7 = $&node_rise7"
echo "node_fall7 = $&node_fall7"
echo "edge_rise7 = $&rise7"
echo "edge_riseb7 = $&riseb7"
meas tran node_rise8 when v(ph8)=$&half rise=1 from=$&t_edges
meas tran node_fall8 when v(ph8)=$&half fall=1 from=$&t_edges
meas tran rise8 when v(q8)=$&half rise=1 from=$&node_rise8
meas tran riseb8 when v(qn8)=$&half rise=1 from=$&node_fall8
echo "node_rise8 = $&node_rise8"
echo "node_fall8 = $&node_fall8"
echo "edge_rise8 = $&rise8"
echo "edge_riseb8 = $&riseb8"
meas tran node_rise9 when v(ph9)=$&half rise=1 from=$&t_edges
meas tran node_fall9 when v(ph9)=$&half fall=1 from=$&t_edges
meas tran rise9 when v(q9)=$&half rise=1 from=$&node_rise9
meas tran riseb9 when v(qn9)=$&half rise=1 from=$&node_fall9
echo "node_rise9 = $&node_rise9"
echo "node_fall9 = $&node_fall9"
echo "edge_rise9 = $&rise9"
echo "edge_riseb9 = $&riseb9"
meas tran node_rise10 when v(ph10)=$&half rise=1 from=$&t_edges
meas tran node_fall10 when v(ph10)=$&half fall=1 from=$&t_edges
meas tran rise10 when v(q10)=$&half rise=1 from=$&node_rise10
meas tran riseb10 when v(qn10)=$&half rise=1 from=$&node_fall10
echo "node_rise10 = $&node_rise10"
echo "node_fall10 = $&node_fall10"
echo "edge_rise10 = $&rise10"
echo "edge_riseb10 = $&riseb10"
meas tran node_rise11 when v(ph11)=$&half rise=1 from=$&t_edges
meas tran node_fall11 when v(ph11)=$&half fall=1 from=$&t_edges
meas tran rise11 when v(q11)=$&half rise=1 from=$&node_rise11
meas tran riseb11 when v(qn11)=$&half rise=1 from=$&node_fall11
echo "node_rise11 = $&node_rise11"
echo "node_fall11 = $&node_fall11"
echo "edge_rise11 = $&rise11"
echo "edge_riseb11 = $&riseb11"
meas tran node_rise12 when v(ph12)=$&half rise=1 from=$&t_edges
meas tran node_fall12 when v(ph12)=$&half fall=1 from=$&t_edges
meas tran rise12 when v(q12)=$&half rise=1 from=$&node_rise12
meas tran riseb12 when v(qn12)=$&half rise=1 from=$&node_fall12
echo "node_rise12 = $&node_rise12"
echo "node_fall12 = $&node_fall12"
echo "edge_rise12 = $&rise12"
echo "edge_riseb12 = $&riseb12"
meas tran node_rise13 when v(ph13)=$&half rise=1 from=$&t_edges
meas tran node_fall13 when v(ph13)=$&half fall=1 from=$&t_edges
meas tran rise13 when v(q13)=$&half rise=1 from=$&node_rise13
meas tran riseb13 when v(qn13)=$&half rise=1 from=$&node_fall13
echo "node_rise13 = $&node_rise13"
echo "node_fall13 = $&node_fall13"
echo "edge_rise13 = $&rise13"
echo "edge_riseb13 = $&riseb13"
meas tran node_rise14 when v(ph14)=$&half rise=1 from=$&t_edges
meas tran node_fall14 when v(ph14)=$&half fall=1 from=$&t_edges
meas tran rise14 when v(q14)=$&half rise=1 from=$&node_rise14
meas tran riseb14 when v(qn14)=$&half rise=1 from=$&node_fall14
echo "node_rise14 = $&node_rise14"
echo "node_fall14 = $&node_fall14"
echo "edge_rise14 = $&rise14"
echo "edge_riseb14 = $&riseb14"
meas tran period_a when v(q0)=$&half rise=1 from=$&t_edges
meas tran period_b when v(q0)=$&half rise=2 from=$&t_edges
let ring_period_ps = (period_b - period_a) * 1e12
echo "ring_period_ps = $&ring_period_ps"
let low_level = half * 0.4
let high_level = half * 1.6
meas tran node_lo when v(ph0)=$&low_level rise=1 from=$&t_edges
meas tran node_hi when v(ph0)=$&high_level rise=1 from=$&node_lo
let node_edge_ps = (node_hi - node_lo) * 1e12
echo "node_edge_ps = $&node_edge_ps"
* Supply power of one buffer over one ring period
let t_power = period_a + ring_period_ps * 1e-12
meas tran buffer_current avg i(vbuf) from=$&period_a to=$&t_power
let buffer_power_uw = -buffer_current * v(vdd_buf)[0] / 15 * 1e6
echo "buffer_power_uw = $&buffer_power_uw"
.endc
.end
