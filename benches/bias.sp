bias start: ring bias lines after enable, with the ring, injection and phase buffers as load
.include "$ROOT/spice/trim_table.spice"
.include "$ROOT/spice/cro.spice"
.param inj_period=1.5n
.param t_en=6n
.param hold_delay=24n

* SUPPLIES
* The bias block has a supply of its own, so its current is seen apart from its loads.
vbias vdd_bias 0 {vdd}
vring vdd_ring 0 {vdd}
vbuf vdd_buf 0 {vdd}
vvtc vdd_vtc 0 {vdd}

* REFERENCE CURRENT
vref_sup ref_sup 0 {vdd}
iref ref_sup iref 10u
cref iref 0 1p

* ENABLE AND HOLD
* hold falls 24 ns after en, as the logic releases it at edge 2.
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
ren en_s en 100
vhold hold_s 0 pwl(0 {vdd} {t_en+hold_delay} {vdd} {t_en+hold_delay+80p} 0)
rhold hold_s hold 300

* INJECTION CLOCK
vinj_p inj_p_s 0 pulse(0 {vdd} 0 30p 30p {inj_period/2-30p} {inj_period})
vinj_n inj_n_s 0 pulse({vdd} 0 0 30p 30p {inj_period/2-30p} {inj_period})
rinj_p inj_p_s clk_p 50
rinj_n inj_n_s clk_n 50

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

* BIAS
xbias iref en trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0
+ trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 vbp_ring vbn_ring vbp_vtc vdd_bias 0 bias

* RING AND INJECTION
xcro ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ vbp_ring vbn_ring clk_p clk_n en hold vdd_ring 0 cro

* VTC
* The ramps stay in reset, as they do until the first conversion.
vfb_source vfb_s 0 0.6
rfb vfb_s vfb 100
vref_source vref_s 0 0.6
rref vref_s vref 100
vreset reset_s 0 {vdd}
rreset reset_s ramp_reset 300
xvtc vfb vref ramp_reset vbp_vtc det_a det_b vdd_vtc 0 vtc
cdet_a det_a 0 65.61f
cdet_b det_b 0 65.5f

* PHASE BUFFERS
* Each output carries four flop D pins, one in each bank, and 5 fF of wire: 11.71 fF, as on the top level's phase lines.
* Their window is held open, as it is while the banks sample.
xbuf0 ph0 en en q0 qb0 vdd_buf 0 phase_buf
cq0 q0 0 11.71f
cqb0 qb0 0 11.71f
xbuf1 ph1 en en q1 qb1 vdd_buf 0 phase_buf
cq1 q1 0 11.71f
cqb1 qb1 0 11.71f
xbuf2 ph2 en en q2 qb2 vdd_buf 0 phase_buf
cq2 q2 0 11.71f
cqb2 qb2 0 11.71f
xbuf3 ph3 en en q3 qb3 vdd_buf 0 phase_buf
cq3 q3 0 11.71f
cqb3 qb3 0 11.71f
xbuf4 ph4 en en q4 qb4 vdd_buf 0 phase_buf
cq4 q4 0 11.71f
cqb4 qb4 0 11.71f
xbuf5 ph5 en en q5 qb5 vdd_buf 0 phase_buf
cq5 q5 0 11.71f
cqb5 qb5 0 11.71f
xbuf6 ph6 en en q6 qb6 vdd_buf 0 phase_buf
cq6 q6 0 11.71f
cqb6 qb6 0 11.71f
xbuf7 ph7 en en q7 qb7 vdd_buf 0 phase_buf
cq7 q7 0 11.71f
cqb7 qb7 0 11.71f
xbuf8 ph8 en en q8 qb8 vdd_buf 0 phase_buf
cq8 q8 0 11.71f
cqb8 qb8 0 11.71f
xbuf9 ph9 en en q9 qb9 vdd_buf 0 phase_buf
cq9 q9 0 11.71f
cqb9 qb9 0 11.71f
xbuf10 ph10 en en q10 qb10 vdd_buf 0 phase_buf
cq10 q10 0 11.71f
cqb10 qb10 0 11.71f
xbuf11 ph11 en en q11 qb11 vdd_buf 0 phase_buf
cq11 q11 0 11.71f
cqb11 qb11 0 11.71f
xbuf12 ph12 en en q12 qb12 vdd_buf 0 phase_buf
cq12 q12 0 11.71f
cqb12 qb12 0 11.71f
xbuf13 ph13 en en q13 qb13 vdd_buf 0 phase_buf
cq13 q13 0 11.71f
cqb13 qb13 0 11.71f
xbuf14 ph14 en en q14 qb14 vdd_buf 0 phase_buf
cq14 q14 0 11.71f
cqb14 qb14 0 11.71f

.tran 5p 200n 0 5p

.control
save en vbn_ring vbp_ring vbp_vtc vbias#branch
run

* SUPPLY CURRENT
* The power-down figure is taken from the transient, ahead of en, with the reference current flowing.
meas tran ibias_down avg vbias#branch from=1n to=5n
meas tran ibias_on avg vbias#branch from=190n to=199n
let down_na = -ibias_down * 1e9
let on_ua = -ibias_on * 1e6
echo "bias_powerdown_na = $&down_na"
echo "bias_active_ua = $&on_ua"

set wr_singlescale
set wr_vecnames
wrdata bias.txt en vbn_ring vbp_ring vbp_vtc
.endc
.end
