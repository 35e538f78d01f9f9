* mautik in its testbench: supplies, reference current, clocks and static trims

* TIME STEP
* The largest step that the step study in "mautik simulation notes" allows.
.param max_step=5p

.include "$ROOT/spice/trim_table.spice"
.include "$ROOT/spice/cro.spice"
.include "$ROOT/spice/logic.spice"
.include "$ROOT/spice/mautik.spice"

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* REFERENCE CURRENT
* The 10 uA reference comes from its own supply, so the IP's supply currents exclude it.
vrefsup refsup 0 {vdd}
iref refsup iref 10u
cref iref 0 1p

* REFERENCE INPUT
vref_source vref_s 0 0.6
rref vref_s vref 100

* INJECTION CLOCK
* clk is clk_inj divided by 8; inj_delay moves the injection clock against it.
vinj_p inj_p_s 0 pulse(0 {vdd} {inj_delay} 30p 30p {inj_period/2-30p} {inj_period})
vinj_n inj_n_s 0 pulse({vdd} 0 {inj_delay} 30p 30p {inj_period/2-30p} {inj_period})
rinj_p inj_p_s clk_inj_p 50
rinj_n inj_n_s clk_inj_n 50

* CONVERSION CLOCK
* A rising edge 0.1 ns before t_en, so en is launched on it.
vclk clk_s 0 pulse(0 {vdd} {t_en-0.1n} 30p 30p {4*inj_period-30p} {8*inj_period})
rclk clk_s clk 50

* TRIM PINS
* The trim pins carry the bits that the table gives for the deck's process, supply and temperature, as the
* controller applies them.
btr5 tr5 0 v = {vdd} * trim_ring_b5()
btr4 tr4 0 v = {vdd} * trim_ring_b4()
btr3 tr3 0 v = {vdd} * trim_ring_b3()
btr2 tr2 0 v = {vdd} * trim_ring_b2()
btr1 tr1 0 v = {vdd} * trim_ring_b1()
btr0 tr0 0 v = {vdd} * trim_ring_b0()
rtr5 tr5 trim_ring5 1k
rtr4 tr4 trim_ring4 1k
rtr3 tr3 trim_ring3 1k
rtr2 tr2 trim_ring2 1k
rtr1 tr1 trim_ring1 1k
rtr0 tr0 trim_ring0 1k
btg4 tg4 0 v = {vdd} * trim_gain_b4()
btg3 tg3 0 v = {vdd} * trim_gain_b3()
btg2 tg2 0 v = {vdd} * trim_gain_b2()
btg1 tg1 0 v = {vdd} * trim_gain_b1()
btg0 tg0 0 v = {vdd} * trim_gain_b0()
rtg4 tg4 trim_gain4 1k
rtg3 tg3 trim_gain3 1k
rtg2 tg2 trim_gain2 1k
rtg1 tg1 trim_gain1 1k
rtg0 tg0 trim_gain0 1k

* DEVICE
xdut vdda vddd vss vfb vref iref clk_inj_p clk_inj_n clk en
+ trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0
+ trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0
+ code4 code3 code2 code1 code0 valid mautik
