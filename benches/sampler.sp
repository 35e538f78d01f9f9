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

* BIAS AND CORE
xbias iref en trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 vbp vbn vbp_vtc vdd_bias 0 bias
xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 vbp vbn clk_p clk_n en hold vdd_ring 0 cro
* VTC bias input: one tail gate
xvtcload 0 vbp_vtc vdd_vtc vdd_vtc sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE BUFFERS AND SAMPLER BANKS
xbuf0 ph0 en q0 vdd_buf 0 phase_buf
xfa0 det_a q0 0 0 vddd vddd qa0 sky130_fd_sc_hd__dfxtp_1
xfb0 det_b q0 0 0 vddd vddd qb0 sky130_fd_sc_hd__dfxtp_1
cwq0 q0 0 5f
xbuf1 ph1 en q1 vdd_buf 0 phase_buf
xfa1 det_a q1 0 0 vddd vddd qa1 sky130_fd_sc_hd__dfxtp_1
xfb1 det_b q1 0 0 vddd vddd qb1 sky130_fd_sc_hd__dfxtp_1
cwq1 q1 0 5f
xbuf2 ph2 en q2 vdd_buf 0 phase_buf
xfa2 det_a q2 0 0 vddd vddd qa2 sky130_fd_sc_hd__dfxtp_1
xfb2 det_b q2 0 0 vddd vddd qb2 sky130_fd_sc_hd__dfxtp_1
cwq2 q2 0 5f
xbuf3 ph3 en q3 vdd_buf 0 phase_buf
xfa3 det_a q3 0 0 vddd vddd qa3 sky130_fd_sc_hd__dfxtp_1
xfb3 det_b q3 0 0 vddd vddd qb3 sky130_fd_sc_hd__dfxtp_1
cwq3 q3 0 5f
xbuf4 ph4 en q4 vdd_buf 0 phase_buf
xfa4 det_a q4 0 0 vddd vddd qa4 sky130_fd_sc_hd__dfxtp_1
xfb4 det_b q4 0 0 vddd vddd qb4 sky130_fd_sc_hd__dfxtp_1
cwq4 q4 0 5f
xbuf5 ph5 en q5 vdd_buf 0 phase_buf
xfa5 det_a q5 0 0 vddd vddd qa5 sky130_fd_sc_hd__dfxtp_1
xfb5 det_b q5 0 0 vddd vddd qb5 sky130_fd_sc_hd__dfxtp_1
cwq5 q5 0 5f
xbuf6 ph6 en q6 vdd_buf 0 phase_buf
xfa6 det_a q6 0 0 vddd vddd qa6 sky130_fd_sc_hd__dfxtp_1
xfb6 det_b q6 0 0 vddd vddd qb6 sky130_fd_sc_hd__dfxtp_1
cwq6 q6 0 5f
xbuf7 ph7 en q7 vdd_buf 0 phase_buf
xfa7 det_a q7 0 0 vddd vddd qa7 sky130_fd_sc_hd__dfxtp_1
xfb7 det_b q7 0 0 vddd vddd qb7 sky130_fd_sc_hd__dfxtp_1
cwq7 q7 0 5f
xbuf8 ph8 en q8 vdd_buf 0 phase_buf
xfa8 det_a q8 0 0 vddd vddd qa8 sky130_fd_sc_hd__dfxtp_1
xfb8 det_b q8 0 0 vddd vddd qb8 sky130_fd_sc_hd__dfxtp_1
cwq8 q8 0 5f
xbuf9 ph9 en q9 vdd_buf 0 phase_buf
xfa9 det_a q9 0 0 vddd vddd qa9 sky130_fd_sc_hd__dfxtp_1
xfb9 det_b q9 0 0 vddd vddd qb9 sky130_fd_sc_hd__dfxtp_1
cwq9 q9 0 5f
xbuf10 ph10 en q10 vdd_buf 0 phase_buf
xfa10 det_a q10 0 0 vddd vddd qa10 sky130_fd_sc_hd__dfxtp_1
xfb10 det_b q10 0 0 vddd vddd qb10 sky130_fd_sc_hd__dfxtp_1
cwq10 q10 0 5f
xbuf11 ph11 en q11 vdd_buf 0 phase_buf
xfa11 det_a q11 0 0 vddd vddd qa11 sky130_fd_sc_hd__dfxtp_1
xfb11 det_b q11 0 0 vddd vddd qb11 sky130_fd_sc_hd__dfxtp_1
cwq11 q11 0 5f
xbuf12 ph12 en q12 vdd_buf 0 phase_buf
xfa12 det_a q12 0 0 vddd vddd qa12 sky130_fd_sc_hd__dfxtp_1
xfb12 det_b q12 0 0 vddd vddd qb12 sky130_fd_sc_hd__dfxtp_1
cwq12 q12 0 5f
xbuf13 ph13 en q13 vdd_buf 0 phase_buf
xfa13 det_a q13 0 0 vddd vddd qa13 sky130_fd_sc_hd__dfxtp_1
xfb13 det_b q13 0 0 vddd vddd qb13 sky130_fd_sc_hd__dfxtp_1
cwq13 q13 0 5f
xbuf14 ph14 en q14 vdd_buf 0 phase_buf
xfa14 det_a q14 0 0 vddd vddd qa14 sky130_fd_sc_hd__dfxtp_1
xfb14 det_b q14 0 0 vddd vddd qb14 sky130_fd_sc_hd__dfxtp_1
cwq14 q14 0 5f

* DETECTOR OUTPUTS
* Both detectors stay low here, so the banks load the buffers without being clocked.
* Each net carries its sampler pins and a 10f wire estimate behind a replica of the detector's output inverter.
vdet_src det_src 0 {vdd}
rdet det_src det_in 500
xdrva_n det_a det_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva_p det_a det_in vdd_vtc vdd_vtc sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb_n det_b det_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb_p det_b det_in vdd_vtc vdd_vtc sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xorder det_a det_b 0 0 vddd vddd order sky130_fd_sc_hd__dfxtp_1
cwdet_a det_a 0 10f
cwdet_b det_b 0 10f

.control
set num_threads=1
tran 5p 50n
let half = v(vddd)[0] / 2
let t_edges = 46.5n
let t_check = t_edges + 1.5n
meas tran rise0 when v(q0)=$&half rise=1 from=$&t_edges
meas tran fall0 when v(q0)=$&half fall=1 from=$&t_edges
echo "edge_rise0 = $&rise0"
echo "edge_fall0 = $&fall0"
meas tran rise1 when v(q1)=$&half rise=1 from=$&t_edges
meas tran fall1 when v(q1)=$&half fall=1 from=$&t_edges
echo "edge_rise1 = $&rise1"
echo "edge_fall1 = $&fall1"
meas tran rise2 when v(q2)=$&half rise=1 from=$&t_edges
meas tran fall2 when v(q2)=$&half fall=1 from=$&t_edges
echo "edge_rise2 = $&rise2"
echo "edge_fall2 = $&fall2"
meas tran rise3 when v(q3)=$&half rise=1 from=$&t_edges
meas tran fall3 when v(q3)=$&half fall=1 from=$&t_edges
echo "edge_rise3 = $&rise3"
echo "edge_fall3 = $&fall3"
meas tran rise4 when v(q4)=$&half rise=1 from=$&t_edges
meas tran fall4 when v(q4)=$&half fall=1 from=$&t_edges
echo "edge_rise4 = $&rise4"
echo "edge_fall4 = $&fall4"
meas tran rise5 when v(q5)=$&half rise=1 from=$&t_edges
meas tran fall5 when v(q5)=$&half fall=1 from=$&t_edges
echo "edge_rise5 = $&rise5"
echo "edge_fall5 = $&fall5"
meas tran rise6 when v(q6)=$&half rise=1 from=$&t_edges
meas tran fall6 when v(q6)=$&half fall=1 from=$&t_edges
echo "edge_rise6 = $&rise6"
echo "edge_fall6 = $&fall6"
meas tran rise7 when v(q7)=$&half rise=1 from=$&t_edges
meas tran fall7 when v(q7)=$&half fall=1 from=$&t_edges
echo "edge_rise7 = $&rise7"
echo "edge_fall7 = $&fall7"
meas tran rise8 when v(q8)=$&half rise=1 from=$&t_edges
meas tran fall8 when v(q8)=$&half fall=1 from=$&t_edges
echo "edge_rise8 = $&rise8"
echo "edge_fall8 = $&fall8"
meas tran rise9 when v(q9)=$&half rise=1 from=$&t_edges
meas tran fall9 when v(q9)=$&half fall=1 from=$&t_edges
echo "edge_rise9 = $&rise9"
echo "edge_fall9 = $&fall9"
meas tran rise10 when v(q10)=$&half rise=1 from=$&t_edges
meas tran fall10 when v(q10)=$&half fall=1 from=$&t_edges
echo "edge_rise10 = $&rise10"
echo "edge_fall10 = $&fall10"
meas tran rise11 when v(q11)=$&half rise=1 from=$&t_edges
meas tran fall11 when v(q11)=$&half fall=1 from=$&t_edges
echo "edge_rise11 = $&rise11"
echo "edge_fall11 = $&fall11"
meas tran rise12 when v(q12)=$&half rise=1 from=$&t_edges
meas tran fall12 when v(q12)=$&half fall=1 from=$&t_edges
echo "edge_rise12 = $&rise12"
echo "edge_fall12 = $&fall12"
meas tran rise13 when v(q13)=$&half rise=1 from=$&t_edges
meas tran fall13 when v(q13)=$&half fall=1 from=$&t_edges
echo "edge_rise13 = $&rise13"
echo "edge_fall13 = $&fall13"
meas tran rise14 when v(q14)=$&half rise=1 from=$&t_edges
meas tran fall14 when v(q14)=$&half fall=1 from=$&t_edges
echo "edge_rise14 = $&rise14"
echo "edge_fall14 = $&fall14"
meas tran period_a when v(q0)=$&half rise=1 from=$&t_edges
meas tran period_b when v(q0)=$&half rise=1 from=$&t_check
let ring_period_ps = (period_b - period_a) * 1e12
echo "ring_period_ps = $&ring_period_ps"
let low_level = half * 0.4
let high_level = half * 1.6
meas tran node_lo when v(ph0)=$&low_level rise=1 from=$&t_edges
meas tran node_hi when v(ph0)=$&high_level rise=1 from=$&t_edges
let node_edge_ps = (node_hi - node_lo) * 1e12
echo "node_edge_ps = $&node_edge_ps"
.endc
.end
