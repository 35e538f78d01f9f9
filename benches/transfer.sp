mautik transfer, one part of the input sequence
* The transfer command writes the part's .param lines (inj_delay, frames, vin1 to vin5) above this text.
.param inj_period=1.5n
.param t_en=8.1n
.param frame={64*inj_period}
.param first_release={t_en+40*inj_period}
.param input_change={first_release-40n}
* The last code is registered 12 ns after its ramp release.
.param t_stop={first_release+(frames-1)*frame+15n}
.include "$ROOT/benches/mautik_fixture.spice"

* INPUT
* The first input stands from the start, and each later one is applied 40 ns before its ramp release.
vfb_source vfb_s 0 pwl(0 {0.6+vin1}
+ {input_change+frame} {0.6+vin1} {input_change+frame+100p} {0.6+vin2}
+ {input_change+2*frame} {0.6+vin2} {input_change+2*frame+100p} {0.6+vin3}
+ {input_change+3*frame} {0.6+vin3} {input_change+3*frame+100p} {0.6+vin4}
+ {input_change+4*frame} {0.6+vin4} {input_change+4*frame+100p} {0.6+vin5})
rfb vfb_s vfb 100

* ENABLE
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
ren en_s en 100

.csparam t_stop={t_stop}
.csparam max_step={max_step}

.control
save en valid code4 code3 code2 code1 code0 vfb vref
tran $&max_step $&t_stop 0 $&max_step
rusage tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata transfer.txt en valid code4 code3 code2 code1 code0 vfb vref
.endc
.end
