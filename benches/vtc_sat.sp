vtc pair saturation, full steering, gain and ramp time
.include "$ROOT/spice/trim_table.spice"
.param vin=0
.param enable=1
.param release=1n

* SUPPLIES
* The vtc has a supply of its own so that its current is seen apart from the bias block.
vdda vdda 0 {vdd}
vdda_vtc vdda_vtc 0 {vdd}
vss vss 0 0

* BIAS
iref 0 iref 10u
ven en_s 0 {vdd*enable}
ren en_s en 1k
* The trim pins carry the bits that the table gives for the deck's process, supply and temperature, as the
* controller applies them.
bgain4 g4_s 0 v = {vdd} * trim_gain_b4()
bgain3 g3_s 0 v = {vdd} * trim_gain_b3()
bgain2 g2_s 0 v = {vdd} * trim_gain_b2()
bgain1 g1_s 0 v = {vdd} * trim_gain_b1()
bgain0 g0_s 0 v = {vdd} * trim_gain_b0()
rgain4 g4_s g4 1k
rgain3 g3_s g3 1k
rgain2 g2_s g2 1k
rgain1 g1_s g1 1k
rgain0 g0_s g0 1k
bring5 r5_s 0 v = {vdd} * trim_ring_b5()
bring4 r4_s 0 v = {vdd} * trim_ring_b4()
bring3 r3_s 0 v = {vdd} * trim_ring_b3()
bring2 r2_s 0 v = {vdd} * trim_ring_b2()
bring1 r1_s 0 v = {vdd} * trim_ring_b1()
bring0 r0_s 0 v = {vdd} * trim_ring_b0()
rring5 r5_s r5 1k
rring4 r4_s r4 1k
rring3 r3_s r3 1k
rring2 r2_s r2 1k
rring1 r1_s r1 1k
rring0 r0_s r0 1k
xbias iref en r5 r4 r3 r2 r1 r0 g4 g3 g2 g1 g0 vbp_ring vbn_ring vbp_vtc vdda vss bias

* INPUTS AND RESET
vfb_source vfb_s 0 {0.6+vin}
rfb vfb_s vfb 500
vref_source vref_s 0 0.6
rref vref_s vref 500
vreset reset_s 0 pwl(0 {vdd} {release} {vdd} {release+30p} 0 {release+12n} 0 {release+12.03n} {vdd})
rreset reset_s ramp_reset 200

xdut vfb vref ramp_reset vbp_vtc det_a det_b vdda_vtc vss vtc

* LOADS
* Sampler pins from the kit Liberty as at the top level: det_a clocks 31 flops (1.794 fF each), det_b 30 and one D pin (1.678 fF), each with a 10 fF wire estimate.
cdet_a det_a 0 65.61f
cdet_b det_b 0 65.5f

.control
save v(det_a) v(det_b) v(ramp_reset) v(xdut.cs) v(xdut.ramp_a) v(xdut.ramp_b) i(vdda_vtc)
+ @m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
set failed = 0
set margin = 1

* TRANSFER POINTS
* Each run stops soon after the second detector edge, except the zero-input run, which covers a whole 12 ns ramp window for the supply current.
foreach v -0.4 -0.12 -0.008 0 0.008 0.12 0.4
  alterparam vin = $v
  reset
  if $v = 0
    tran 1p 15n 0 5p
  else
    tran 1p 5n 0 5p
  end
  meas tran t_a when v(det_a)=0.9 rise=1
  meas tran t_b when v(det_b)=0.9 rise=1
  meas tran t_release when v(ramp_reset)=0.9 fall=1
  if (t_a < 1n) | (t_b < 1n) | (t_release < 1n)
    echo "vtc_sat: a detector edge is missing at vin = $v"
    set failed = 1
  end
  let delay = (t_a - t_b) * 1e12
  if $v = -0.4
    let lsb = delay/50
    set steer_neg = "$&lsb"
  end
  if $v = 0.4
    let lsb = delay/50
    set steer_pos = "$&lsb"
  end
  if $v = -0.008
    set minus8 = "$&delay"
  end
  if $v = 0.008
    set plus8 = "$&delay"
  end
  if $v = 0
    let t0 = ((t_a + t_b)/2 - t_release)*1e9
    set t0_ns = "$&t0"
    meas tran i_ramp avg i(vdda_vtc) from=1n to=13n
    meas tran i_reset avg i(vdda_vtc) from=13.5n to=15n
    let ramp_ua = -i_ramp*1e6
    let reset_ua = -i_reset*1e6
    set ramp_ua = "$&ramp_ua"
    set reset_ua = "$&reset_ua"
  end
  if abs($v) = 0.12
    let t_second = max(t_a, t_b)
    let ma = v(xdut.cs) - v(xdut.ramp_a) - abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mb = v(xdut.cs) - v(xdut.ramp_b) - abs(@m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    meas tran min_a min ma from=1n to=$&t_second
    meas tran min_b min mb from=1n to=$&t_second
    let side_min = min(min_a, min_b)
    let lowest = min(side_min, $margin)
    set margin = "$&lowest"
    let ma_mv = min_a*1000
    let mb_mv = min_b*1000
    echo "vin = $v: margin of A $&ma_mv mV, of B $&mb_mv mV"
  end
  echo "vin = $v: t_a - t_b = $&delay ps"
end

* POWER-DOWN
* Bias off and ramps held, from a transient since a failed operating point would pass silently.
alterparam enable = 0
alterparam release = 100n
reset
tran 10p 20n 0 50p
meas tran i_down avg i(vdda_vtc) from=15n to=20n

if $failed > 0
  echo "vtc_sat: a run failed"
  quit 1
end
let gain = ($plus8 - $minus8)/16
let margin_mv = $margin*1000
let full_min = min(abs($steer_neg), abs($steer_pos))
let full_max = max(abs($steer_neg), abs($steer_pos))
let supply = mean(v(vdda_vtc))
let frame_uw = ($ramp_ua*12 + $reset_ua*84)/96*supply
let down_na = -i_down*1e9
echo "gain_ps_per_mv = $&gain"
echo "t0_ns = $t0_ns"
echo "vtc_sat_margin_mv = $&margin_mv"
echo "fullsteer_neg_lsb = $steer_neg"
echo "fullsteer_pos_lsb = $steer_pos"
echo "fullsteer_min_lsb = $&full_min"
echo "fullsteer_max_lsb = $&full_max"
echo "vtc_ramp_ua = $ramp_ua"
echo "vtc_reset_ua = $reset_ua"
echo "vtc_frame_uw = $&frame_uw"
echo "vtc_powerdown_na = $&down_na"
.endc
.end
