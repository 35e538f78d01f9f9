.subckt mautik_logic clk en clk_a clk_b clk_a_late clk_b_late pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14
+ pbn0 pbn1 pbn2 pbn3 pbn4 pbn5 pbn6 pbn7 pbn8 pbn9 pbn10 pbn11 pbn12 pbn13 pbn14 win hold ramp_reset code4 code3 code2 code1 code0 valid vddd vss

* INPUT BRIDGES
* Every input crosses at half the supply with the same delay, so the sampler keeps the analog edge order.
ain [%vd(clk vss) %vd(en vss) %vd(clk_a vss) %vd(clk_b vss) %vd(clk_a_late vss) %vd(clk_b_late vss)
+ %vd(pb14 vss) %vd(pb13 vss) %vd(pb12 vss) %vd(pb11 vss) %vd(pb10 vss) %vd(pb9 vss) %vd(pb8 vss) %vd(pb7 vss) %vd(pb6 vss) %vd(pb5 vss) %vd(pb4 vss) %vd(pb3 vss) %vd(pb2 vss) %vd(pb1 vss) %vd(pb0 vss)
+ %vd(pbn14 vss) %vd(pbn13 vss) %vd(pbn12 vss) %vd(pbn11 vss) %vd(pbn10 vss) %vd(pbn9 vss) %vd(pbn8 vss) %vd(pbn7 vss) %vd(pbn6 vss) %vd(pbn5 vss) %vd(pbn4 vss) %vd(pbn3 vss) %vd(pbn2 vss) %vd(pbn1 vss) %vd(pbn0 vss)]
+ [clk_d en_d clk_a_d clk_b_d clk_a_late_d clk_b_late_d ph14_d ph13_d ph12_d ph11_d ph10_d ph9_d ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d
+ phb14_d phb13_d phb12_d phb11_d phb10_d phb9_d phb8_d phb7_d phb6_d phb5_d phb4_d phb3_d phb2_d phb1_d phb0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL
* The first node of each vector is the most significant bit of the port.
* The RTL has no delays of its own, so the output delay stands for a kit flop's clock to output.
alogic [clk_d en_d clk_a_d clk_b_d clk_a_late_d clk_b_late_d ph14_d ph13_d ph12_d ph11_d ph10_d ph9_d ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d
+ phb14_d phb13_d phb12_d phb11_d phb10_d phb9_d phb8_d phb7_d phb6_d phb5_d phb4_d phb3_d phb2_d phb1_d phb0_d]
+ [win_d hold_d ramp_reset_d code4_d code3_d code2_d code1_d code0_d valid_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mautik_gates.vvp" "+vcd"] delay=300p queue_size=512

* OUTPUT BRIDGES
aout [win_d hold_d ramp_reset_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [%vd(win_q vss) %vd(hold_q vss) %vd(ramp_reset_q vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(valid vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p input_load=1f

* BUFFERS TO THE ANALOG BLOCKS
* The window line drives the gates of all 15 phase buffers, so it takes a buf_4.
xhold hold_q vss vss vddd vddd hold sky130_fd_sc_hd__buf_2
xramp_reset ramp_reset_q vss vss vddd vddd ramp_reset sky130_fd_sc_hd__buf_2
xwin win_q vss vss vddd vddd win sky130_fd_sc_hd__buf_4

* PIN LOADS
* Liberty pin capacitance at tt plus an estimated wire load on each pin.
* Phase inputs: four dfxtp_1 D pins, one in each bank, and 5f of wire
cph0 pb0 vss 11.71f
cph1 pb1 vss 11.71f
cph2 pb2 vss 11.71f
cph3 pb3 vss 11.71f
cph4 pb4 vss 11.71f
cph5 pb5 vss 11.71f
cph6 pb6 vss 11.71f
cph7 pb7 vss 11.71f
cph8 pb8 vss 11.71f
cph9 pb9 vss 11.71f
cph10 pb10 vss 11.71f
cph11 pb11 vss 11.71f
cph12 pb12 vss 11.71f
cph13 pb13 vss 11.71f
cph14 pb14 vss 11.71f
cphb0 pbn0 vss 11.71f
cphb1 pbn1 vss 11.71f
cphb2 pbn2 vss 11.71f
cphb3 pbn3 vss 11.71f
cphb4 pbn4 vss 11.71f
cphb5 pbn5 vss 11.71f
cphb6 pbn6 vss 11.71f
cphb7 pbn7 vss 11.71f
cphb8 pbn8 vss 11.71f
cphb9 pbn9 vss 11.71f
cphb10 pbn10 vss 11.71f
cphb11 pbn11 vss 11.71f
cphb12 pbn12 vss 11.71f
cphb13 pbn13 vss 11.71f
cphb14 pbn14 vss 11.71f
* clk_a: 31 dfxtp_1 CLK pins (bank A and the order flop) and 10f of wire
cclk_a clk_a vss 65.61f
* clk_b: 30 dfxtp_1 CLK pins, the order flop's D pin and 10f of wire
cclk_b clk_b vss 65.5f
* clk_a_late, clk_b_late: 30 dfxtp_1 CLK pins each and 10f of wire
cclk_a_late clk_a_late vss 63.82f
cclk_b_late clk_b_late vss 63.82f
* clk: the or2b_1 clock root and 5f of wire
cclk clk vss 6.73f
* en: the clock root and 15 reset or set pins of dfrtp_1 and dfstp_1, and 10f of wire
cen en vss 65f
* Outputs: one kit input pin and 5f of wire at the receiver
ccode4 code4 vss 6.73f
ccode3 code3 vss 6.73f
ccode2 code2 vss 6.73f
ccode1 code1 vss 6.73f
ccode0 code0 vss 6.73f
cvalid valid vss 6.73f
.ends
