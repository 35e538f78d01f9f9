mautik logic boundary: wake sequence and one code through d_cosim

* The ring is replaced by fixed levels that move from slot 10 to slot 17 between the detector edges, so the code is 7.
.include "$ROOT/spice/logic.spice"

* SUPPLIES
vddd vddd 0 {vdd}
vss vss 0 0

* CLOCK AND ENABLE
* en is launched 0.3 ns after the rising clk edge at 12 ns, edge 0 of the wake.
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 5.97n 12n)
rclk clk_src clk 500
ven en_src 0 pwl(0 0 12.3n 0 12.33n {vdd})
ren en_src en 500

* DETECTORS
* clk_b leads clk_a by 0.35 ns in every frame, each late line follows its own by 25 ps, and all fall after frame edge 1.
vclk_a clk_a_src 0 pulse(0 {vdd} 73.35n 30p 30p 11.5n 96n)
rclk_a clk_a_src clk_a 500
vclk_b clk_b_src 0 pulse(0 {vdd} 73.0n 30p 30p 11.85n 96n)
rclk_b clk_b_src clk_b 500
vclk_a_late clk_a_late_src 0 pulse(0 {vdd} 73.375n 30p 30p 11.475n 96n)
rclk_a_late clk_a_late_src clk_a_late 500
vclk_b_late clk_b_late_src 0 pulse(0 {vdd} 73.025n 30p 30p 11.825n 96n)
rclk_b_late clk_b_late_src clk_b_late 500

* PHASES
* Every complement input moves with its true input.
vph0 ph0_src 0 pulse({vdd} 0 73.17n 30p 30p 8n 96n)
rph0 ph0_src ph0 500
vph1 ph1_src 0 0
rph1 ph1_src ph1 500
vph2 ph2_src 0 {vdd}
rph2 ph2_src ph2 500
vph3 ph3_src 0 0
rph3 ph3_src ph3 500
vph4 ph4_src 0 pulse(0 {vdd} 73.17n 30p 30p 8n 96n)
rph4 ph4_src ph4 500
vph5 ph5_src 0 0
rph5 ph5_src ph5 500
vph6 ph6_src 0 {vdd}
rph6 ph6_src ph6 500
vph7 ph7_src 0 pulse({vdd} 0 73.17n 30p 30p 8n 96n)
rph7 ph7_src ph7 500
vph8 ph8_src 0 pulse(0 {vdd} 73.17n 30p 30p 8n 96n)
rph8 ph8_src ph8 500
vph9 ph9_src 0 pulse({vdd} 0 73.17n 30p 30p 8n 96n)
rph9 ph9_src ph9 500
vph10 ph10_src 0 {vdd}
rph10 ph10_src ph10 500
vph11 ph11_src 0 pulse({vdd} 0 73.17n 30p 30p 8n 96n)
rph11 ph11_src ph11 500
vph12 ph12_src 0 pulse(0 {vdd} 73.17n 30p 30p 8n 96n)
rph12 ph12_src ph12 500
vph13 ph13_src 0 {vdd}
rph13 ph13_src ph13 500
vph14 ph14_src 0 0
rph14 ph14_src ph14 500
vphb0 phb0_src 0 pulse(0 {vdd} 73.17n 30p 30p 8n 96n)
rphb0 phb0_src phb0 500
vphb1 phb1_src 0 {vdd}
rphb1 phb1_src phb1 500
vphb2 phb2_src 0 0
rphb2 phb2_src phb2 500
vphb3 phb3_src 0 {vdd}
rphb3 phb3_src phb3 500
vphb4 phb4_src 0 pulse({vdd} 0 73.17n 30p 30p 8n 96n)
rphb4 phb4_src phb4 500
vphb5 phb5_src 0 {vdd}
rphb5 phb5_src phb5 500
vphb6 phb6_src 0 0
rphb6 phb6_src phb6 500
vphb7 phb7_src 0 pulse(0 {vdd} 73.17n 30p 30p 8n 96n)
rphb7 phb7_src phb7 500
vphb8 phb8_src 0 pulse({vdd} 0 73.17n 30p 30p 8n 96n)
rphb8 phb8_src phb8 500
vphb9 phb9_src 0 pulse(0 {vdd} 73.17n 30p 30p 8n 96n)
rphb9 phb9_src phb9 500
vphb10 phb10_src 0 0
rphb10 phb10_src phb10 500
vphb11 phb11_src 0 pulse(0 {vdd} 73.17n 30p 30p 8n 96n)
rphb11 phb11_src phb11 500
vphb12 phb12_src 0 pulse({vdd} 0 73.17n 30p 30p 8n 96n)
rphb12 phb12_src phb12 500
vphb13 phb13_src 0 0
rphb13 phb13_src phb13 500
vphb14 phb14_src 0 {vdd}
rphb14 phb14_src phb14 500

* LOGIC
xlogic clk en clk_a clk_b clk_a_late clk_b_late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8 phb9 phb10 phb11 phb12 phb13 phb14
+ win hold ramp_reset code4 code3 code2 code1 code0 valid vddd vss mautik_logic

* Analog blocks behind hold and ramp_reset: one kit input each and a wire estimate
chold_load hold 0 10f
cramp_load ramp_reset 0 10f
* The window line: the 15 phase buffers' window gates (two 4/0.15 nfets and two 0.42/0.15 pfets each) and 20f of wire
cwin_load win 0 280f

.control
set num_threads=1
tran 5p 190n
let half = v(vddd)[0] / 2
meas tran hold_fall when v(hold)=$&half fall=1
meas tran ramp_fall when v(ramp_reset)=$&half fall=1
meas tran valid_rise when v(valid)=$&half rise=1
meas tran valid_fall when v(valid)=$&half fall=1
meas tran valid_rise2 when v(valid)=$&half rise=2
* The window opens at edge 4, at least 10 ns ahead of the ramp release, and closes at edge 6, after the banks are read.
meas tran win_rise when v(win)=$&half rise=1
meas tran win_fall when v(win)=$&half fall=1
let hold_release_ns = (hold_fall - 12n) * 1e9
let ramp_release_ns = (ramp_fall - 12n) * 1e9
let first_code_ns = (valid_rise - 12n) * 1e9
let valid_width_ns = (valid_fall - valid_rise) * 1e9
let frame_ns = (valid_rise2 - valid_rise) * 1e9
let win_open_ns = (win_rise - 12n) * 1e9
let win_close_ns = (win_fall - 12n) * 1e9
let at_code = valid_rise + 1n
meas tran c4 find v(code4) at=at_code
meas tran c3 find v(code3) at=at_code
meas tran c2 find v(code2) at=at_code
meas tran c1 find v(code1) at=at_code
meas tran c0 find v(code0) at=at_code
meas tran hold_early find v(hold) at=23.5n
meas tran ramp_early find v(ramp_reset) at=59.5n
let code = -16 * (c4 gt $&half) + 8 * (c3 gt $&half) + 4 * (c2 gt $&half) + 2 * (c1 gt $&half) + (c0 gt $&half)
let failures = (abs(code - 7) gt 0) + (hold_early lt $&half) + (ramp_early lt $&half) + (abs(first_code_ns - 72) gt 1) + (abs(valid_width_ns - 12) gt 0.2) + (abs(frame_ns - 96) gt 0.2) + (win_open_ns lt 47) + (win_open_ns gt 50) + (win_close_ns lt 72) + (win_close_ns gt 75)
echo "hold_release_ns = $&hold_release_ns"
echo "ramp_release_ns = $&ramp_release_ns"
echo "first_code_ns = $&first_code_ns"
echo "valid_width_ns = $&valid_width_ns"
echo "frame_ns = $&frame_ns"
echo "win_open_ns = $&win_open_ns"
echo "win_close_ns = $&win_close_ns"
echo "code = $&code"
echo "failures = $&failures"
.endc
.end
