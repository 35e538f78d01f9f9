sampler flops: decision points of the four banks and the order flop

* Each path is a phase buffer loaded like one ring phase, with its input edge placed at x from its bank's detector trip.
* The t paths rise into a true flop and the c paths fall, so their complement flop sees a rising D.
* Paths at to bc are read in banks A and B, paths alt to blc in the late banks A' and B'.
* det_b follows det_a by y. The first detector edge at t_init sets every flop to the path's starting level.
.include "$ROOT/spice/trim_table.spice"
.param x_at = 0
.param x_ac = 0
.param x_bt = 0
.param x_bc = 0
.param x_alt = 0
.param x_alc = 0
.param x_blt = 0
.param x_blc = 0
.param y = 0
.param node_edge = 80p
.param t_init = 0.15n
.param t_test = 1.3n

* SUPPLIES
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}

* RING BIAS
* The late banks' half_delay cells are starved from the ring lines at the corner's trim code.
vref_sup ref_sup 0 {vdd}
iref ref_sup iref 10u
cref iref 0 1p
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
xbias iref vdda trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 vbp vbn vbp_vtc vdda 0 bias
xvtcload 0 vbp_vtc vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Idle ring cells hold the lines with the ring's gate load against the kick of the starved stages.
xring0 0 0 ring0 vbp vbn vdda 0 cro_cell
xring1 0 0 ring1 vbp vbn vdda 0 cro_cell
xring2 0 0 ring2 vbp vbn vdda 0 cro_cell
xring3 0 0 ring3 vbp vbn vdda 0 cro_cell
xring4 0 0 ring4 vbp vbn vdda 0 cro_cell
xring5 0 0 ring5 vbp vbn vdda 0 cro_cell
xring6 0 0 ring6 vbp vbn vdda 0 cro_cell
xring7 0 0 ring7 vbp vbn vdda 0 cro_cell
xring8 0 0 ring8 vbp vbn vdda 0 cro_cell
xring9 0 0 ring9 vbp vbn vdda 0 cro_cell
xring10 0 0 ring10 vbp vbn vdda 0 cro_cell
xring11 0 0 ring11 vbp vbn vdda 0 cro_cell
xring12 0 0 ring12 vbp vbn vdda 0 cro_cell
xring13 0 0 ring13 vbp vbn vdda 0 cro_cell
xring14 0 0 ring14 vbp vbn vdda 0 cro_cell

* PHASE PATHS
vin_at in_at_src 0 pwl(0 0 {t_test+x_at} 0 {t_test+x_at+node_edge} {vdd})
rin_at in_at_src in_at 1k
xbuf_at in_at vdda vdda d_at db_at vdda 0 phase_buf
xfa_at clk_a d_at 0 0 vddd vddd qa_at sky130_fd_sc_hd__dfxtp_1
xfan_at clk_a db_at 0 0 vddd vddd qan_at sky130_fd_sc_hd__dfxtp_1
xfb_at clk_b d_at 0 0 vddd vddd qb_at sky130_fd_sc_hd__dfxtp_1
xfbn_at clk_b db_at 0 0 vddd vddd qbn_at sky130_fd_sc_hd__dfxtp_1
xfal_at clk_a_late d_at 0 0 vddd vddd qal_at sky130_fd_sc_hd__dfxtp_1
xfaln_at clk_a_late db_at 0 0 vddd vddd qaln_at sky130_fd_sc_hd__dfxtp_1
xfbl_at clk_b_late d_at 0 0 vddd vddd qbl_at sky130_fd_sc_hd__dfxtp_1
xfbln_at clk_b_late db_at 0 0 vddd vddd qbln_at sky130_fd_sc_hd__dfxtp_1
cw_at d_at 0 5f
cwb_at db_at 0 5f
vin_ac in_ac_src 0 pwl(0 {vdd} {t_test+x_ac} {vdd} {t_test+x_ac+node_edge} 0)
rin_ac in_ac_src in_ac 1k
xbuf_ac in_ac vdda vdda d_ac db_ac vdda 0 phase_buf
xfa_ac clk_a d_ac 0 0 vddd vddd qa_ac sky130_fd_sc_hd__dfxtp_1
xfan_ac clk_a db_ac 0 0 vddd vddd qan_ac sky130_fd_sc_hd__dfxtp_1
xfb_ac clk_b d_ac 0 0 vddd vddd qb_ac sky130_fd_sc_hd__dfxtp_1
xfbn_ac clk_b db_ac 0 0 vddd vddd qbn_ac sky130_fd_sc_hd__dfxtp_1
xfal_ac clk_a_late d_ac 0 0 vddd vddd qal_ac sky130_fd_sc_hd__dfxtp_1
xfaln_ac clk_a_late db_ac 0 0 vddd vddd qaln_ac sky130_fd_sc_hd__dfxtp_1
xfbl_ac clk_b_late d_ac 0 0 vddd vddd qbl_ac sky130_fd_sc_hd__dfxtp_1
xfbln_ac clk_b_late db_ac 0 0 vddd vddd qbln_ac sky130_fd_sc_hd__dfxtp_1
cw_ac d_ac 0 5f
cwb_ac db_ac 0 5f
vin_bt in_bt_src 0 pwl(0 0 {t_test+y+x_bt} 0 {t_test+y+x_bt+node_edge} {vdd})
rin_bt in_bt_src in_bt 1k
xbuf_bt in_bt vdda vdda d_bt db_bt vdda 0 phase_buf
xfa_bt clk_a d_bt 0 0 vddd vddd qa_bt sky130_fd_sc_hd__dfxtp_1
xfan_bt clk_a db_bt 0 0 vddd vddd qan_bt sky130_fd_sc_hd__dfxtp_1
xfb_bt clk_b d_bt 0 0 vddd vddd qb_bt sky130_fd_sc_hd__dfxtp_1
xfbn_bt clk_b db_bt 0 0 vddd vddd qbn_bt sky130_fd_sc_hd__dfxtp_1
xfal_bt clk_a_late d_bt 0 0 vddd vddd qal_bt sky130_fd_sc_hd__dfxtp_1
xfaln_bt clk_a_late db_bt 0 0 vddd vddd qaln_bt sky130_fd_sc_hd__dfxtp_1
xfbl_bt clk_b_late d_bt 0 0 vddd vddd qbl_bt sky130_fd_sc_hd__dfxtp_1
xfbln_bt clk_b_late db_bt 0 0 vddd vddd qbln_bt sky130_fd_sc_hd__dfxtp_1
cw_bt d_bt 0 5f
cwb_bt db_bt 0 5f
vin_bc in_bc_src 0 pwl(0 {vdd} {t_test+y+x_bc} {vdd} {t_test+y+x_bc+node_edge} 0)
rin_bc in_bc_src in_bc 1k
xbuf_bc in_bc vdda vdda d_bc db_bc vdda 0 phase_buf
xfa_bc clk_a d_bc 0 0 vddd vddd qa_bc sky130_fd_sc_hd__dfxtp_1
xfan_bc clk_a db_bc 0 0 vddd vddd qan_bc sky130_fd_sc_hd__dfxtp_1
xfb_bc clk_b d_bc 0 0 vddd vddd qb_bc sky130_fd_sc_hd__dfxtp_1
xfbn_bc clk_b db_bc 0 0 vddd vddd qbn_bc sky130_fd_sc_hd__dfxtp_1
xfal_bc clk_a_late d_bc 0 0 vddd vddd qal_bc sky130_fd_sc_hd__dfxtp_1
xfaln_bc clk_a_late db_bc 0 0 vddd vddd qaln_bc sky130_fd_sc_hd__dfxtp_1
xfbl_bc clk_b_late d_bc 0 0 vddd vddd qbl_bc sky130_fd_sc_hd__dfxtp_1
xfbln_bc clk_b_late db_bc 0 0 vddd vddd qbln_bc sky130_fd_sc_hd__dfxtp_1
cw_bc d_bc 0 5f
cwb_bc db_bc 0 5f
vin_alt in_alt_src 0 pwl(0 0 {t_test+x_alt} 0 {t_test+x_alt+node_edge} {vdd})
rin_alt in_alt_src in_alt 1k
xbuf_alt in_alt vdda vdda d_alt db_alt vdda 0 phase_buf
xfa_alt clk_a d_alt 0 0 vddd vddd qa_alt sky130_fd_sc_hd__dfxtp_1
xfan_alt clk_a db_alt 0 0 vddd vddd qan_alt sky130_fd_sc_hd__dfxtp_1
xfb_alt clk_b d_alt 0 0 vddd vddd qb_alt sky130_fd_sc_hd__dfxtp_1
xfbn_alt clk_b db_alt 0 0 vddd vddd qbn_alt sky130_fd_sc_hd__dfxtp_1
xfal_alt clk_a_late d_alt 0 0 vddd vddd qal_alt sky130_fd_sc_hd__dfxtp_1
xfaln_alt clk_a_late db_alt 0 0 vddd vddd qaln_alt sky130_fd_sc_hd__dfxtp_1
xfbl_alt clk_b_late d_alt 0 0 vddd vddd qbl_alt sky130_fd_sc_hd__dfxtp_1
xfbln_alt clk_b_late db_alt 0 0 vddd vddd qbln_alt sky130_fd_sc_hd__dfxtp_1
cw_alt d_alt 0 5f
cwb_alt db_alt 0 5f
vin_alc in_alc_src 0 pwl(0 {vdd} {t_test+x_alc} {vdd} {t_test+x_alc+node_edge} 0)
rin_alc in_alc_src in_alc 1k
xbuf_alc in_alc vdda vdda d_alc db_alc vdda 0 phase_buf
xfa_alc clk_a d_alc 0 0 vddd vddd qa_alc sky130_fd_sc_hd__dfxtp_1
xfan_alc clk_a db_alc 0 0 vddd vddd qan_alc sky130_fd_sc_hd__dfxtp_1
xfb_alc clk_b d_alc 0 0 vddd vddd qb_alc sky130_fd_sc_hd__dfxtp_1
xfbn_alc clk_b db_alc 0 0 vddd vddd qbn_alc sky130_fd_sc_hd__dfxtp_1
xfal_alc clk_a_late d_alc 0 0 vddd vddd qal_alc sky130_fd_sc_hd__dfxtp_1
xfaln_alc clk_a_late db_alc 0 0 vddd vddd qaln_alc sky130_fd_sc_hd__dfxtp_1
xfbl_alc clk_b_late d_alc 0 0 vddd vddd qbl_alc sky130_fd_sc_hd__dfxtp_1
xfbln_alc clk_b_late db_alc 0 0 vddd vddd qbln_alc sky130_fd_sc_hd__dfxtp_1
cw_alc d_alc 0 5f
cwb_alc db_alc 0 5f
vin_blt in_blt_src 0 pwl(0 0 {t_test+y+x_blt} 0 {t_test+y+x_blt+node_edge} {vdd})
rin_blt in_blt_src in_blt 1k
xbuf_blt in_blt vdda vdda d_blt db_blt vdda 0 phase_buf
xfa_blt clk_a d_blt 0 0 vddd vddd qa_blt sky130_fd_sc_hd__dfxtp_1
xfan_blt clk_a db_blt 0 0 vddd vddd qan_blt sky130_fd_sc_hd__dfxtp_1
xfb_blt clk_b d_blt 0 0 vddd vddd qb_blt sky130_fd_sc_hd__dfxtp_1
xfbn_blt clk_b db_blt 0 0 vddd vddd qbn_blt sky130_fd_sc_hd__dfxtp_1
xfal_blt clk_a_late d_blt 0 0 vddd vddd qal_blt sky130_fd_sc_hd__dfxtp_1
xfaln_blt clk_a_late db_blt 0 0 vddd vddd qaln_blt sky130_fd_sc_hd__dfxtp_1
xfbl_blt clk_b_late d_blt 0 0 vddd vddd qbl_blt sky130_fd_sc_hd__dfxtp_1
xfbln_blt clk_b_late db_blt 0 0 vddd vddd qbln_blt sky130_fd_sc_hd__dfxtp_1
cw_blt d_blt 0 5f
cwb_blt db_blt 0 5f
vin_blc in_blc_src 0 pwl(0 {vdd} {t_test+y+x_blc} {vdd} {t_test+y+x_blc+node_edge} 0)
rin_blc in_blc_src in_blc 1k
xbuf_blc in_blc vdda vdda d_blc db_blc vdda 0 phase_buf
xfa_blc clk_a d_blc 0 0 vddd vddd qa_blc sky130_fd_sc_hd__dfxtp_1
xfan_blc clk_a db_blc 0 0 vddd vddd qan_blc sky130_fd_sc_hd__dfxtp_1
xfb_blc clk_b d_blc 0 0 vddd vddd qb_blc sky130_fd_sc_hd__dfxtp_1
xfbn_blc clk_b db_blc 0 0 vddd vddd qbn_blc sky130_fd_sc_hd__dfxtp_1
xfal_blc clk_a_late d_blc 0 0 vddd vddd qal_blc sky130_fd_sc_hd__dfxtp_1
xfaln_blc clk_a_late db_blc 0 0 vddd vddd qaln_blc sky130_fd_sc_hd__dfxtp_1
xfbl_blc clk_b_late d_blc 0 0 vddd vddd qbl_blc sky130_fd_sc_hd__dfxtp_1
xfbln_blc clk_b_late db_blc 0 0 vddd vddd qbln_blc sky130_fd_sc_hd__dfxtp_1
cw_blc d_blc 0 5f
cwb_blc db_blc 0 5f

* DETECTOR OUTPUTS
* Replicas of the detector's output inverter, each with two half_delay inputs and a 10f wire estimate.
vdet_a det_a_src 0 pwl(0 {vdd} {t_init} {vdd} {t_init+30p} 0 0.65n 0 {0.65n+30p} {vdd} {t_test} {vdd} {t_test+30p} 0)
rdet_a det_a_src det_a_in 500
vdet_b det_b_src 0 pwl(0 {vdd} {t_init-0.1n} {vdd} {t_init-0.1n+30p} 0 0.65n 0 {0.65n+30p} {vdd} {t_test+y} {vdd} {t_test+y+30p} 0)
rdet_b det_b_src det_b_in 500
xdrva_n det_a det_a_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrva_p det_a det_a_in vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvb_n det_b det_b_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvb_p det_b det_b_in vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdet_a det_a 0 10f
cwdet_b det_b 0 10f

* CLOCK LINES
* Banks A and B take their edges through a half_delay with its starving devices held on, as at the top level.
xdelay_a det_a clk_a 0 vdda vdda 0 half_delay
xdelay_b det_b clk_b 0 vdda vdda 0 half_delay
xdelay_a_late det_a clk_a_late vbp vbn vdda 0 half_delay
xdelay_b_late det_b clk_b_late vbp vbn vdda 0 half_delay
cwclk_a clk_a 0 10f
cwclk_b clk_b 0 10f
cwclk_a_late clk_a_late 0 10f
cwclk_b_late clk_b_late 0 10f

* ORDER FLOP AND THE REST OF THE BANKS
xorder clk_a clk_b 0 0 vddd vddd order sky130_fd_sc_hd__dfxtp_1
xda0 clk_a 0 0 0 vddd vddd dqa0 sky130_fd_sc_hd__dfxtp_1
xda1 clk_a 0 0 0 vddd vddd dqa1 sky130_fd_sc_hd__dfxtp_1
xda2 clk_a 0 0 0 vddd vddd dqa2 sky130_fd_sc_hd__dfxtp_1
xda3 clk_a 0 0 0 vddd vddd dqa3 sky130_fd_sc_hd__dfxtp_1
xda4 clk_a 0 0 0 vddd vddd dqa4 sky130_fd_sc_hd__dfxtp_1
xda5 clk_a 0 0 0 vddd vddd dqa5 sky130_fd_sc_hd__dfxtp_1
xda6 clk_a 0 0 0 vddd vddd dqa6 sky130_fd_sc_hd__dfxtp_1
xda7 clk_a 0 0 0 vddd vddd dqa7 sky130_fd_sc_hd__dfxtp_1
xda8 clk_a 0 0 0 vddd vddd dqa8 sky130_fd_sc_hd__dfxtp_1
xda9 clk_a 0 0 0 vddd vddd dqa9 sky130_fd_sc_hd__dfxtp_1
xda10 clk_a 0 0 0 vddd vddd dqa10 sky130_fd_sc_hd__dfxtp_1
xda11 clk_a 0 0 0 vddd vddd dqa11 sky130_fd_sc_hd__dfxtp_1
xda12 clk_a 0 0 0 vddd vddd dqa12 sky130_fd_sc_hd__dfxtp_1
xda13 clk_a 0 0 0 vddd vddd dqa13 sky130_fd_sc_hd__dfxtp_1
xdb0 clk_b 0 0 0 vddd vddd dqb0 sky130_fd_sc_hd__dfxtp_1
xdb1 clk_b 0 0 0 vddd vddd dqb1 sky130_fd_sc_hd__dfxtp_1
xdb2 clk_b 0 0 0 vddd vddd dqb2 sky130_fd_sc_hd__dfxtp_1
xdb3 clk_b 0 0 0 vddd vddd dqb3 sky130_fd_sc_hd__dfxtp_1
xdb4 clk_b 0 0 0 vddd vddd dqb4 sky130_fd_sc_hd__dfxtp_1
xdb5 clk_b 0 0 0 vddd vddd dqb5 sky130_fd_sc_hd__dfxtp_1
xdb6 clk_b 0 0 0 vddd vddd dqb6 sky130_fd_sc_hd__dfxtp_1
xdb7 clk_b 0 0 0 vddd vddd dqb7 sky130_fd_sc_hd__dfxtp_1
xdb8 clk_b 0 0 0 vddd vddd dqb8 sky130_fd_sc_hd__dfxtp_1
xdb9 clk_b 0 0 0 vddd vddd dqb9 sky130_fd_sc_hd__dfxtp_1
xdb10 clk_b 0 0 0 vddd vddd dqb10 sky130_fd_sc_hd__dfxtp_1
xdb11 clk_b 0 0 0 vddd vddd dqb11 sky130_fd_sc_hd__dfxtp_1
xdb12 clk_b 0 0 0 vddd vddd dqb12 sky130_fd_sc_hd__dfxtp_1
xdb13 clk_b 0 0 0 vddd vddd dqb13 sky130_fd_sc_hd__dfxtp_1
xdal0 clk_a_late 0 0 0 vddd vddd dqal0 sky130_fd_sc_hd__dfxtp_1
xdal1 clk_a_late 0 0 0 vddd vddd dqal1 sky130_fd_sc_hd__dfxtp_1
xdal2 clk_a_late 0 0 0 vddd vddd dqal2 sky130_fd_sc_hd__dfxtp_1
xdal3 clk_a_late 0 0 0 vddd vddd dqal3 sky130_fd_sc_hd__dfxtp_1
xdal4 clk_a_late 0 0 0 vddd vddd dqal4 sky130_fd_sc_hd__dfxtp_1
xdal5 clk_a_late 0 0 0 vddd vddd dqal5 sky130_fd_sc_hd__dfxtp_1
xdal6 clk_a_late 0 0 0 vddd vddd dqal6 sky130_fd_sc_hd__dfxtp_1
xdal7 clk_a_late 0 0 0 vddd vddd dqal7 sky130_fd_sc_hd__dfxtp_1
xdal8 clk_a_late 0 0 0 vddd vddd dqal8 sky130_fd_sc_hd__dfxtp_1
xdal9 clk_a_late 0 0 0 vddd vddd dqal9 sky130_fd_sc_hd__dfxtp_1
xdal10 clk_a_late 0 0 0 vddd vddd dqal10 sky130_fd_sc_hd__dfxtp_1
xdal11 clk_a_late 0 0 0 vddd vddd dqal11 sky130_fd_sc_hd__dfxtp_1
xdal12 clk_a_late 0 0 0 vddd vddd dqal12 sky130_fd_sc_hd__dfxtp_1
xdal13 clk_a_late 0 0 0 vddd vddd dqal13 sky130_fd_sc_hd__dfxtp_1
xdbl0 clk_b_late 0 0 0 vddd vddd dqbl0 sky130_fd_sc_hd__dfxtp_1
xdbl1 clk_b_late 0 0 0 vddd vddd dqbl1 sky130_fd_sc_hd__dfxtp_1
xdbl2 clk_b_late 0 0 0 vddd vddd dqbl2 sky130_fd_sc_hd__dfxtp_1
xdbl3 clk_b_late 0 0 0 vddd vddd dqbl3 sky130_fd_sc_hd__dfxtp_1
xdbl4 clk_b_late 0 0 0 vddd vddd dqbl4 sky130_fd_sc_hd__dfxtp_1
xdbl5 clk_b_late 0 0 0 vddd vddd dqbl5 sky130_fd_sc_hd__dfxtp_1
xdbl6 clk_b_late 0 0 0 vddd vddd dqbl6 sky130_fd_sc_hd__dfxtp_1
xdbl7 clk_b_late 0 0 0 vddd vddd dqbl7 sky130_fd_sc_hd__dfxtp_1
xdbl8 clk_b_late 0 0 0 vddd vddd dqbl8 sky130_fd_sc_hd__dfxtp_1
xdbl9 clk_b_late 0 0 0 vddd vddd dqbl9 sky130_fd_sc_hd__dfxtp_1
xdbl10 clk_b_late 0 0 0 vddd vddd dqbl10 sky130_fd_sc_hd__dfxtp_1
xdbl11 clk_b_late 0 0 0 vddd vddd dqbl11 sky130_fd_sc_hd__dfxtp_1
xdbl12 clk_b_late 0 0 0 vddd vddd dqbl12 sky130_fd_sc_hd__dfxtp_1
xdbl13 clk_b_late 0 0 0 vddd vddd dqbl13 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
tran 5p 2.6n
let half = v(vddd)[0] / 2
let last = length(time) - 1
let t_edge = 0.7n
meas tran det_rise_a when v(det_a)=$&half rise=2
meas tran det_rise_b when v(det_b)=$&half rise=2
meas tran trip_a when v(det_a_in)=$&half fall=2
meas tran trip_b when v(det_b_in)=$&half fall=2
meas tran edge_a when v(clk_a)=$&half rise=2
meas tran edge_b when v(clk_b)=$&half rise=2
meas tran edge_a_late when v(clk_a_late)=$&half rise=2
meas tran edge_b_late when v(clk_b_late)=$&half rise=2
meas tran d_at when v(d_at)=$&half rise=1 from=$&t_edge
meas tran d_ac when v(db_ac)=$&half rise=1 from=$&t_edge
meas tran d_bt when v(d_bt)=$&half rise=1 from=$&t_edge
meas tran d_bc when v(db_bc)=$&half rise=1 from=$&t_edge
meas tran d_alt when v(d_alt)=$&half rise=1 from=$&t_edge
meas tran d_alc when v(db_alc)=$&half rise=1 from=$&t_edge
meas tran d_blt when v(d_blt)=$&half rise=1 from=$&t_edge
meas tran d_blc when v(db_blc)=$&half rise=1 from=$&t_edge
let q_at = v(qa_at)[last] gt half
let q_ac = v(qan_ac)[last] gt half
let q_bt = v(qb_bt)[last] gt half
let q_bc = v(qbn_bc)[last] gt half
let q_alt = v(qal_alt)[last] gt half
let q_alc = v(qaln_alc)[last] gt half
let q_blt = v(qbl_blt)[last] gt half
let q_blc = v(qbln_blc)[last] gt half
let q_order = v(order)[last] gt half
echo "det_rise_a = $&det_rise_a"
echo "det_rise_b = $&det_rise_b"
echo "trip_a = $&trip_a"
echo "trip_b = $&trip_b"
echo "edge_a = $&edge_a"
echo "edge_b = $&edge_b"
echo "edge_a_late = $&edge_a_late"
echo "edge_b_late = $&edge_b_late"
echo "d_at = $&d_at"
echo "d_ac = $&d_ac"
echo "d_bt = $&d_bt"
echo "d_bc = $&d_bc"
echo "d_alt = $&d_alt"
echo "d_alc = $&d_alc"
echo "d_blt = $&d_blt"
echo "d_blc = $&d_blc"
echo "q_at = $&q_at"
echo "q_ac = $&q_ac"
echo "q_bt = $&q_bt"
echo "q_bc = $&q_bc"
echo "q_alt = $&q_alt"
echo "q_alc = $&q_alc"
echo "q_blt = $&q_blt"
echo "q_blc = $&q_blc"
echo "q_order = $&q_order"
.endc
.end
