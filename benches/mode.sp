* mode: phase of V(1,3) against V(0,0) with the Cyc-CRO started in k=1 and in k=2

.param detune = 0
.param inj_delay = 0

.include "$ROOT/spice/trim_table.spice"
.include "$ROOT/spice/cro.spice"
.include "$ROOT/benches/ring_fixture.spice"

* CONTROLS
* The bias and buffers run while the injection cell's en is low, so its injectors are off and load
* every injected node alike in either mode.
ven en_src 0 {vdd}
ren en_src en 1k
vinj inj_src 0 0
rinj inj_src inj_en 1k
vhold hold_src 0 0
rhold hold_src hold 1k

* START IN ONE MODE
* The k=2 start swaps the levels of rings 1 and 2.
.param mode = 1
.ic v(ph0) = {mode == 1 ? vdd : vdd}
.ic v(ph1) = {mode == 1 ? vdd : vdd}
.ic v(ph2) = {mode == 1 ? 0 : 0}
.ic v(ph3) = {mode == 1 ? vdd : vdd}
.ic v(ph4) = {mode == 1 ? 0 : 0}
.ic v(ph5) = {mode == 1 ? vdd : 0}
.ic v(ph6) = {mode == 1 ? 0 : vdd}
.ic v(ph7) = {mode == 1 ? vdd : vdd}
.ic v(ph8) = {mode == 1 ? 0 : 0}
.ic v(ph9) = {mode == 1 ? 0 : vdd}
.ic v(ph10) = {mode == 1 ? 0 : vdd}
.ic v(ph11) = {mode == 1 ? vdd : 0}
.ic v(ph12) = {mode == 1 ? vdd : vdd}
.ic v(ph13) = {mode == 1 ? 0 : 0}
.ic v(ph14) = {mode == 1 ? vdd : 0}

.control
save v(ph0) v(ph8) v(mid)
foreach start 1 2
  alterparam mode = $start
  reset
  tran 5p 12n
  meas tran t_ref when v(ph0)=v(mid) rise=1 from=6n
  meas tran t_next when v(ph0)=v(mid) rise=2 from=6n
  meas tran t_pair when v(ph8)=v(mid) rise=1 from=t_ref
  let phase = 360 * (t_pair - t_ref) / (t_next - t_ref)
  if $start = 1
    echo "mode_k1_phase_deg = $&phase"
  else
    echo "mode_k2_phase_deg = $&phase"
  end
  destroy all
end
.endc
.end
