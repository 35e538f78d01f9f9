mautik transfer at 17 inputs and two overloads
.param inj_period=1.5n
.param inj_delay=0
.param vin_start=-96m
.param vin_step=12m
.param vin_count=17
.param overload=400m
.param warmup=2
.param frame={64*inj_period}
.param first_release={26n+40*inj_period}
.param frame_change={first_release+(warmup+1)*frame-40n}
.include "$ROOT/benches/mautik_fixture.spice"

* INPUT
* Two warm-up frames at the first input let the bias and the lock settle after the wake, which
* the wake bench judges on its own. Then one input a frame, changed 40 ns before each ramp
* release, then +400 and -400 mV.
vfb_source vfb_s 0 pwl(0 {0.6+vin_start}
+ {frame_change} {0.6+vin_start} {frame_change+100p} {0.6+vin_start+vin_step}
+ {frame_change+frame} {0.6+vin_start+vin_step} {frame_change+frame+100p} {0.6+vin_start+2*vin_step}
+ {frame_change+2*frame} {0.6+vin_start+2*vin_step} {frame_change+2*frame+100p} {0.6+vin_start+3*vin_step}
+ {frame_change+3*frame} {0.6+vin_start+3*vin_step} {frame_change+3*frame+100p} {0.6+vin_start+4*vin_step}
+ {frame_change+4*frame} {0.6+vin_start+4*vin_step} {frame_change+4*frame+100p} {0.6+vin_start+5*vin_step}
+ {frame_change+5*frame} {0.6+vin_start+5*vin_step} {frame_change+5*frame+100p} {0.6+vin_start+6*vin_step}
+ {frame_change+6*frame} {0.6+vin_start+6*vin_step} {frame_change+6*frame+100p} {0.6+vin_start+7*vin_step}
+ {frame_change+7*frame} {0.6+vin_start+7*vin_step} {frame_change+7*frame+100p} {0.6+vin_start+8*vin_step}
+ {frame_change+8*frame} {0.6+vin_start+8*vin_step} {frame_change+8*frame+100p} {0.6+vin_start+9*vin_step}
+ {frame_change+9*frame} {0.6+vin_start+9*vin_step} {frame_change+9*frame+100p} {0.6+vin_start+10*vin_step}
+ {frame_change+10*frame} {0.6+vin_start+10*vin_step} {frame_change+10*frame+100p} {0.6+vin_start+11*vin_step}
+ {frame_change+11*frame} {0.6+vin_start+11*vin_step} {frame_change+11*frame+100p} {0.6+vin_start+12*vin_step}
+ {frame_change+12*frame} {0.6+vin_start+12*vin_step} {frame_change+12*frame+100p} {0.6+vin_start+13*vin_step}
+ {frame_change+13*frame} {0.6+vin_start+13*vin_step} {frame_change+13*frame+100p} {0.6+vin_start+14*vin_step}
+ {frame_change+14*frame} {0.6+vin_start+14*vin_step} {frame_change+14*frame+100p} {0.6+vin_start+15*vin_step}
+ {frame_change+15*frame} {0.6+vin_start+15*vin_step} {frame_change+15*frame+100p} {0.6+vin_start+16*vin_step}
+ {frame_change+16*frame} {0.6+vin_start+16*vin_step} {frame_change+16*frame+100p} {0.6+overload}
+ {frame_change+17*frame} {0.6+overload} {frame_change+17*frame+100p} {0.6-overload})
rfb vfb_s vfb 100

* ENABLE
ven en_s 0 pwl(0 0 26.1n 0 26.13n {vdd})
ren en_s en 100

.tran 5p 2022n 0 5p

.control
save en valid code4 code3 code2 code1 code0 vfb vref
run
set wr_singlescale
set wr_vecnames
wrdata transfer.txt en valid code4 code3 code2 code1 code0 vfb vref
.endc
.end
