* lockrange: injection lock of the Cyc-CRO with the clock detuned from 666.67 MHz at the tabulated trim code

.param inj_delay = 0

.include "$ROOT/spice/trim_table.spice"
.include "$ROOT/spice/cro.spice"
.include "$ROOT/benches/ring_fixture.spice"

* CONTROLS
* en is high from the start, so the bias begins at its operating point, and hold falls at 1 ns.
ven en_src 0 {vdd}
ren en_src en 1k
vinj inj_src 0 {vdd}
rinj inj_src inj_en 1k
vhold hold_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rhold hold_src hold 1k

.control
save v(ph0) v(clk_p) v(mid)
tran 5p 45n
meas tran r_first when v(ph0)=v(mid) rise=1 from=32n
meas tran r_last when v(ph0)=v(mid) rise=6 from=32n
meas tran c_first when v(clk_p)=v(mid) rise=1 from=r_first
meas tran c_last when v(clk_p)=v(mid) rise=6 from=r_first
let ring_period = (r_last - r_first) / 5
let clock_period = (c_last - c_first) / 5
let period_error = abs(ring_period / clock_period - 1)
let drift = abs((c_last - r_last) - (c_first - r_first))
let locked = (period_error lt 1e-3) and (drift lt 5e-12)
let period_ppm = period_error * 1e6
let drift_ps = drift * 1e12
echo "period_error_ppm = $&period_ppm"
echo "phase_drift_ps = $&drift_ps"
echo "locked = $&locked"
.endc
.end
