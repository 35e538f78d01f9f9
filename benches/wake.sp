mautik wake from power-down
.param inj_period=1.5n
.param inj_delay=0
.param vin=40m
.include "$ROOT/benches/mautik_fixture.spice"

* INPUT
vfb_source vfb_s 0 {0.6+vin}
rfb vfb_s vfb 100

* ENABLE
* en is launched just after the clk edge at 26 ns, so the first code is due at 98 ns.
ven en_s 0 pwl(0 0 26.1n 0 26.13n {vdd})
ren en_s en 100

.tran 5p 102n 0 5p

.control
save en clk_inj_p valid code4 code3 code2 code1 code0
+ xdut.pb0 xdut.pb1 xdut.pb2 xdut.pb3 xdut.pb4 xdut.pb5 xdut.pb6 xdut.pb7
+ xdut.pb8 xdut.pb9 xdut.pb10 xdut.pb11 xdut.pb12 xdut.pb13 xdut.pb14 xdut.vbn_ring xdut.vbp_ring
run
let pb0 = v(xdut.pb0)
let pb1 = v(xdut.pb1)
let pb2 = v(xdut.pb2)
let pb3 = v(xdut.pb3)
let pb4 = v(xdut.pb4)
let pb5 = v(xdut.pb5)
let pb6 = v(xdut.pb6)
let pb7 = v(xdut.pb7)
let pb8 = v(xdut.pb8)
let pb9 = v(xdut.pb9)
let pb10 = v(xdut.pb10)
let pb11 = v(xdut.pb11)
let pb12 = v(xdut.pb12)
let pb13 = v(xdut.pb13)
let pb14 = v(xdut.pb14)
let vbn_ring = v(xdut.vbn_ring)
let vbp_ring = v(xdut.vbp_ring)
set wr_singlescale
set wr_vecnames
wrdata wake.txt en clk_inj_p valid code4 code3 code2 code1 code0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 vbn_ring vbp_ring
.endc
.end
