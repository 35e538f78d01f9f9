vtc input-referred offset by bisection
.include "$ROOT/spice/trim_table.spice"
.param vin=0
.param release=1n

* SUPPLIES
* The vtc has a supply of its own so that its current is seen apart from the bias block.
vdda vdda 0 {vdd}
vdda_vtc vdda_vtc 0 {vdd}
vss vss 0 0

* BIAS
iref 0 iref 10u
ven en_s 0 {vdd}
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
save v(det_a) v(det_b)

* BISECTION
* The input is found where both detectors fire together; det_a late means vin is above the offset.
* The bracket ends are run first, so an offset outside +/-50 mV fails instead of pinning to an end.
set low = -0.05
set high = 0.05
set failed = 0
set count = 0
set bracket = 0
while $count < 12
  if $count = 0
    set vin = $low
  else
    if $count = 1
      set vin = $high
    else
      let middle = ($low + $high)/2
      set vin = "$&middle"
    end
  end
  alterparam vin = $vin
  reset
  tran 1p 4n 0 5p
  meas tran t_a when v(det_a)=0.9 rise=1
  meas tran t_b when v(det_b)=0.9 rise=1
  if (t_a < 1n) | (t_b < 1n)
    set failed = 1
  end
  let late = t_a - t_b
  if $count = 0
    if late > 0
      set bracket = 1
    end
  else
    if $count = 1
      if late < 0
        set bracket = 1
      end
    else
      if late > 0
        set high = $vin
      else
        set low = $vin
      end
    end
  end
  let count_next = $count + 1
  set count = "$&count_next"
end

if $failed > 0
  echo "offset: a detector edge is missing"
  quit 1
end
if $bracket > 0
  echo "offset: the offset lies outside +/-50 mV"
  quit 1
end
let offset = ($low + $high)/2*1000
echo "offset_mv = $&offset"
.endc
.end
