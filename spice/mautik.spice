* mautik top level

.subckt mautik vdda vddd vss vfb vref iref clk_inj_p clk_inj_n clk en
+ trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0
+ trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ code4 code3 code2 code1 code0 valid

* BIAS
xbias iref en trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0
+ trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 vbp_ring vbn_ring vbp_vtc vdda vss bias

* RING AND INJECTION
xcro ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ vbp_ring vbn_ring clk_inj_p clk_inj_n en hold vdda vss cro

* PHASE BUFFERS
xbuf0 ph0 en win pb0 pbn0 vdda vss phase_buf
xbuf1 ph1 en win pb1 pbn1 vdda vss phase_buf
xbuf2 ph2 en win pb2 pbn2 vdda vss phase_buf
xbuf3 ph3 en win pb3 pbn3 vdda vss phase_buf
xbuf4 ph4 en win pb4 pbn4 vdda vss phase_buf
xbuf5 ph5 en win pb5 pbn5 vdda vss phase_buf
xbuf6 ph6 en win pb6 pbn6 vdda vss phase_buf
xbuf7 ph7 en win pb7 pbn7 vdda vss phase_buf
xbuf8 ph8 en win pb8 pbn8 vdda vss phase_buf
xbuf9 ph9 en win pb9 pbn9 vdda vss phase_buf
xbuf10 ph10 en win pb10 pbn10 vdda vss phase_buf
xbuf11 ph11 en win pb11 pbn11 vdda vss phase_buf
xbuf12 ph12 en win pb12 pbn12 vdda vss phase_buf
xbuf13 ph13 en win pb13 pbn13 vdda vss phase_buf
xbuf14 ph14 en win pb14 pbn14 vdda vss phase_buf

* VOLTAGE TO TIME
xvtc vfb vref ramp_reset vbp_vtc det_a det_b vdda vss vtc

* HALF-SLOT DELAYS
* Banks A and B are clocked through a half_delay whose starving devices are held fully on, so each late line
* trails its bank's line by the starved part alone. A driver of 30 flop clocks takes several times half a slot.
xdelay_a det_a clk_a vss vdda vdda vss half_delay
xdelay_b det_b clk_b vss vdda vdda vss half_delay
xdelay_a_late det_a clk_a_late vbp_ring vbn_ring vdda vss half_delay
xdelay_b_late det_b clk_b_late vbp_ring vbn_ring vdda vss half_delay

* LOGIC AND SAMPLER
xlogic clk en clk_a clk_b clk_a_late clk_b_late pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14
+ pbn0 pbn1 pbn2 pbn3 pbn4 pbn5 pbn6 pbn7 pbn8 pbn9 pbn10 pbn11 pbn12 pbn13 pbn14
+ win hold ramp_reset code4 code3 code2 code1 code0 valid vddd vss mautik_logic

.ends mautik
