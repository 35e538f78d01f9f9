sampler flops: decision points of the bank flops and the order flop

* Each path is a phase buffer loaded like one ring phase, with its input edge placed at x from its bank's detector edge.
* The t paths rise into the true flop and the c paths fall, so their complement flop sees a rising D.
* det_b follows det_a by y. The first detector edge at t_init sets every flop to the path's starting level.
.param x_at = 0
.param x_ac = 0
.param x_bt = 0
.param x_bc = 0
.param y = 0
.param node_edge = 80p
.param t_init = 0.15n
.param t_test = 1.3n

* SUPPLIES
vddd vddd 0 {vdd}

* PHASE PATHS
vin_at in_at_src 0 pwl(0 0 {t_test+x_at} 0 {t_test+x_at+node_edge} {vdd})
rin_at in_at_src in_at 1k
xbuf_at in_at vddd d_at db_at vddd 0 phase_buf
xfa_at det_a d_at 0 0 vddd vddd qa_at sky130_fd_sc_hd__dfxtp_1
xfb_at det_b d_at 0 0 vddd vddd qb_at sky130_fd_sc_hd__dfxtp_1
xfan_at det_a db_at 0 0 vddd vddd qan_at sky130_fd_sc_hd__dfxtp_1
xfbn_at det_b db_at 0 0 vddd vddd qbn_at sky130_fd_sc_hd__dfxtp_1
cw_at d_at 0 5f
cwb_at db_at 0 5f
vin_ac in_ac_src 0 pwl(0 {vdd} {t_test+x_ac} {vdd} {t_test+x_ac+node_edge} 0)
rin_ac in_ac_src in_ac 1k
xbuf_ac in_ac vddd d_ac db_ac vddd 0 phase_buf
xfa_ac det_a d_ac 0 0 vddd vddd qa_ac sky130_fd_sc_hd__dfxtp_1
xfb_ac det_b d_ac 0 0 vddd vddd qb_ac sky130_fd_sc_hd__dfxtp_1
xfan_ac det_a db_ac 0 0 vddd vddd qan_ac sky130_fd_sc_hd__dfxtp_1
xfbn_ac det_b db_ac 0 0 vddd vddd qbn_ac sky130_fd_sc_hd__dfxtp_1
cw_ac d_ac 0 5f
cwb_ac db_ac 0 5f
vin_bt in_bt_src 0 pwl(0 0 {t_test+y+x_bt} 0 {t_test+y+x_bt+node_edge} {vdd})
rin_bt in_bt_src in_bt 1k
xbuf_bt in_bt vddd d_bt db_bt vddd 0 phase_buf
xfa_bt det_a d_bt 0 0 vddd vddd qa_bt sky130_fd_sc_hd__dfxtp_1
xfb_bt det_b d_bt 0 0 vddd vddd qb_bt sky130_fd_sc_hd__dfxtp_1
xfan_bt det_a db_bt 0 0 vddd vddd qan_bt sky130_fd_sc_hd__dfxtp_1
xfbn_bt det_b db_bt 0 0 vddd vddd qbn_bt sky130_fd_sc_hd__dfxtp_1
cw_bt d_bt 0 5f
cwb_bt db_bt 0 5f
vin_bc in_bc_src 0 pwl(0 {vdd} {t_test+y+x_bc} {vdd} {t_test+y+x_bc+node_edge} 0)
rin_bc in_bc_src in_bc 1k
xbuf_bc in_bc vddd d_bc db_bc vddd 0 phase_buf
xfa_bc det_a d_bc 0 0 vddd vddd qa_bc sky130_fd_sc_hd__dfxtp_1
xfb_bc det_b d_bc 0 0 vddd vddd qb_bc sky130_fd_sc_hd__dfxtp_1
xfan_bc det_a db_bc 0 0 vddd vddd qan_bc sky130_fd_sc_hd__dfxtp_1
xfbn_bc det_b db_bc 0 0 vddd vddd qbn_bc sky130_fd_sc_hd__dfxtp_1
cw_bc d_bc 0 5f
cwb_bc db_bc 0 5f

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
xda11 det_a 0 0 0 vddd vddd dqa11 sky130_fd_sc_hd__dfxtp_1
xdb11 det_b 0 0 0 vddd vddd dqb11 sky130_fd_sc_hd__dfxtp_1
xda12 det_a 0 0 0 vddd vddd dqa12 sky130_fd_sc_hd__dfxtp_1
xdb12 det_b 0 0 0 vddd vddd dqb12 sky130_fd_sc_hd__dfxtp_1
xda13 det_a 0 0 0 vddd vddd dqa13 sky130_fd_sc_hd__dfxtp_1
xdb13 det_b 0 0 0 vddd vddd dqb13 sky130_fd_sc_hd__dfxtp_1
xda14 det_a 0 0 0 vddd vddd dqa14 sky130_fd_sc_hd__dfxtp_1
xdb14 det_b 0 0 0 vddd vddd dqb14 sky130_fd_sc_hd__dfxtp_1
xda15 det_a 0 0 0 vddd vddd dqa15 sky130_fd_sc_hd__dfxtp_1
xdb15 det_b 0 0 0 vddd vddd dqb15 sky130_fd_sc_hd__dfxtp_1
xda16 det_a 0 0 0 vddd vddd dqa16 sky130_fd_sc_hd__dfxtp_1
xdb16 det_b 0 0 0 vddd vddd dqb16 sky130_fd_sc_hd__dfxtp_1
xda17 det_a 0 0 0 vddd vddd dqa17 sky130_fd_sc_hd__dfxtp_1
xdb17 det_b 0 0 0 vddd vddd dqb17 sky130_fd_sc_hd__dfxtp_1
xda18 det_a 0 0 0 vddd vddd dqa18 sky130_fd_sc_hd__dfxtp_1
xdb18 det_b 0 0 0 vddd vddd dqb18 sky130_fd_sc_hd__dfxtp_1
xda19 det_a 0 0 0 vddd vddd dqa19 sky130_fd_sc_hd__dfxtp_1
xdb19 det_b 0 0 0 vddd vddd dqb19 sky130_fd_sc_hd__dfxtp_1
xda20 det_a 0 0 0 vddd vddd dqa20 sky130_fd_sc_hd__dfxtp_1
xdb20 det_b 0 0 0 vddd vddd dqb20 sky130_fd_sc_hd__dfxtp_1
xda21 det_a 0 0 0 vddd vddd dqa21 sky130_fd_sc_hd__dfxtp_1
xdb21 det_b 0 0 0 vddd vddd dqb21 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
tran 5p 2.3n
let half = v(vddd)[0] / 2
let last = length(time) - 1
let t_edge = 0.7n
meas tran clk_a when v(det_a)=$&half rise=2
meas tran clk_b when v(det_b)=$&half rise=2
meas tran trip_a when v(det_a_in)=$&half fall=2
meas tran trip_b when v(det_b_in)=$&half fall=2
meas tran d_at when v(d_at)=$&half rise=1 from=$&t_edge
meas tran d_ac when v(db_ac)=$&half rise=1 from=$&t_edge
meas tran d_bt when v(d_bt)=$&half rise=1 from=$&t_edge
meas tran d_bc when v(db_bc)=$&half rise=1 from=$&t_edge
let q_at = v(qa_at)[last] gt half
let q_ac = v(qan_ac)[last] gt half
let q_bt = v(qb_bt)[last] gt half
let q_bc = v(qbn_bc)[last] gt half
let q_order = v(order)[last] gt half
echo "clk_a = $&clk_a"
echo "clk_b = $&clk_b"
echo "trip_a = $&trip_a"
echo "trip_b = $&trip_b"
echo "d_at = $&d_at"
echo "d_ac = $&d_ac"
echo "d_bt = $&d_bt"
echo "d_bc = $&d_bc"
echo "q_at = $&q_at"
echo "q_ac = $&q_ac"
echo "q_bt = $&q_bt"
echo "q_bc = $&q_bc"
echo "q_order = $&q_order"
.endc
.end
