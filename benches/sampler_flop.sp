sampler flops: decision points of the bank flops and the order flop

* Each phase path is a phase buffer loaded like one ring phase, with its edge placed at x from its bank's detector edge.
* det_b follows det_a by y. The first detector edge at t_init sets every flop to the path's starting level.
.param x_ar = 0
.param x_af = 0
.param x_br = 0
.param x_bf = 0
.param y = 0
.param node_edge = 80p
.param t_init = 0.15n
.param t_test = 1.3n

* SUPPLIES
vddd vddd 0 {vdd}

* PHASE PATHS
vin_ar in_ar_src 0 pwl(0 0 {t_test+x_ar} 0 {t_test+x_ar+node_edge} {vdd})
rin_ar in_ar_src in_ar 1k
xbuf_ar in_ar vddd d_ar vddd 0 phase_buf
xfa_ar det_a d_ar 0 0 vddd vddd qa_ar sky130_fd_sc_hd__dfxtp_1
xfb_ar det_b d_ar 0 0 vddd vddd qb_ar sky130_fd_sc_hd__dfxtp_1
cw_ar d_ar 0 5f
vin_af in_af_src 0 pwl(0 {vdd} {t_test+x_af} {vdd} {t_test+x_af+node_edge} 0)
rin_af in_af_src in_af 1k
xbuf_af in_af vddd d_af vddd 0 phase_buf
xfa_af det_a d_af 0 0 vddd vddd qa_af sky130_fd_sc_hd__dfxtp_1
xfb_af det_b d_af 0 0 vddd vddd qb_af sky130_fd_sc_hd__dfxtp_1
cw_af d_af 0 5f
vin_br in_br_src 0 pwl(0 0 {t_test+y+x_br} 0 {t_test+y+x_br+node_edge} {vdd})
rin_br in_br_src in_br 1k
xbuf_br in_br vddd d_br vddd 0 phase_buf
xfa_br det_a d_br 0 0 vddd vddd qa_br sky130_fd_sc_hd__dfxtp_1
xfb_br det_b d_br 0 0 vddd vddd qb_br sky130_fd_sc_hd__dfxtp_1
cw_br d_br 0 5f
vin_bf in_bf_src 0 pwl(0 {vdd} {t_test+y+x_bf} {vdd} {t_test+y+x_bf+node_edge} 0)
rin_bf in_bf_src in_bf 1k
xbuf_bf in_bf vddd d_bf vddd 0 phase_buf
xfa_bf det_a d_bf 0 0 vddd vddd qa_bf sky130_fd_sc_hd__dfxtp_1
xfb_bf det_b d_bf 0 0 vddd vddd qb_bf sky130_fd_sc_hd__dfxtp_1
cw_bf d_bf 0 5f

* DETECTOR OUTPUTS
* Replicas of the detector's output inverter, each with its sampler pins and a 10f wire estimate.
vdet_a det_a_src 0 pwl(0 {vdd} {t_init} {vdd} {t_init+30p} 0 0.65n 0 {0.65n+30p} {vdd} {t_test} {vdd} {t_test+30p} 0)
rdet_a det_a_src det_a_in 500
vdet_b det_b_src 0 pwl(0 {vdd} {t_init-0.1n} {vdd} {t_init-0.1n+30p} 0 0.65n 0 {0.65n+30p} {vdd} {t_test+y} {vdd} {t_test+y+30p} 0)
rdet_b det_b_src det_b_in 500
xdrva_n det_a det_a_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva_p det_a det_a_in vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb_n det_b det_b_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb_p det_b det_b_in vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdet_a det_a 0 10f
cwdet_b det_b 0 10f

* ORDER FLOP AND THE REST OF BOTH BANKS
xorder det_a det_b 0 0 vddd vddd order sky130_fd_sc_hd__dfxtp_1
xda0 det_a 0 0 0 vddd vddd dqa0 sky130_fd_sc_hd__dfxtp_1
xdb0 det_b 0 0 0 vddd vddd dqb0 sky130_fd_sc_hd__dfxtp_1
xda1 det_a 0 0 0 vddd vddd dqa1 sky130_fd_sc_hd__dfxtp_1
xdb1 det_b 0 0 0 vddd vddd dqb1 sky130_fd_sc_hd__dfxtp_1
xda2 det_a 0 0 0 vddd vddd dqa2 sky130_fd_sc_hd__dfxtp_1
xdb2 det_b 0 0 0 vddd vddd dqb2 sky130_fd_sc_hd__dfxtp_1
xda3 det_a 0 0 0 vddd vddd dqa3 sky130_fd_sc_hd__dfxtp_1
xdb3 det_b 0 0 0 vddd vddd dqb3 sky130_fd_sc_hd__dfxtp_1
xda4 det_a 0 0 0 vddd vddd dqa4 sky130_fd_sc_hd__dfxtp_1
xdb4 det_b 0 0 0 vddd vddd dqb4 sky130_fd_sc_hd__dfxtp_1
xda5 det_a 0 0 0 vddd vddd dqa5 sky130_fd_sc_hd__dfxtp_1
xdb5 det_b 0 0 0 vddd vddd dqb5 sky130_fd_sc_hd__dfxtp_1
xda6 det_a 0 0 0 vddd vddd dqa6 sky130_fd_sc_hd__dfxtp_1
xdb6 det_b 0 0 0 vddd vddd dqb6 sky130_fd_sc_hd__dfxtp_1
xda7 det_a 0 0 0 vddd vddd dqa7 sky130_fd_sc_hd__dfxtp_1
xdb7 det_b 0 0 0 vddd vddd dqb7 sky130_fd_sc_hd__dfxtp_1
xda8 det_a 0 0 0 vddd vddd dqa8 sky130_fd_sc_hd__dfxtp_1
xdb8 det_b 0 0 0 vddd vddd dqb8 sky130_fd_sc_hd__dfxtp_1
xda9 det_a 0 0 0 vddd vddd dqa9 sky130_fd_sc_hd__dfxtp_1
xdb9 det_b 0 0 0 vddd vddd dqb9 sky130_fd_sc_hd__dfxtp_1
xda10 det_a 0 0 0 vddd vddd dqa10 sky130_fd_sc_hd__dfxtp_1
xdb10 det_b 0 0 0 vddd vddd dqb10 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
tran 5p 2.6n
let half = v(vddd)[0] / 2
let last = length(time) - 1
let t_edge = 0.7n
meas tran clk_a when v(det_a)=$&half rise=2
meas tran clk_b when v(det_b)=$&half rise=2
meas tran trip_a when v(det_a_in)=$&half fall=2
meas tran trip_b when v(det_b_in)=$&half fall=2
meas tran d_ar when v(d_ar)=$&half rise=1 from=$&t_edge
meas tran d_af when v(d_af)=$&half fall=1 from=$&t_edge
meas tran d_br when v(d_br)=$&half rise=1 from=$&t_edge
meas tran d_bf when v(d_bf)=$&half fall=1 from=$&t_edge
let q_ar = v(qa_ar)[last] gt half
let q_af = v(qa_af)[last] gt half
let q_br = v(qb_br)[last] gt half
let q_bf = v(qb_bf)[last] gt half
let q_order = v(order)[last] gt half
echo "clk_a = $&clk_a"
echo "clk_b = $&clk_b"
echo "trip_a = $&trip_a"
echo "trip_b = $&trip_b"
echo "d_ar = $&d_ar"
echo "d_af = $&d_af"
echo "d_br = $&d_br"
echo "d_bf = $&d_bf"
echo "q_ar = $&q_ar"
echo "q_af = $&q_af"
echo "q_br = $&q_br"
echo "q_bf = $&q_bf"
echo "q_order = $&q_order"
.endc
.end
