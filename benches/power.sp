mautik supply power converting, in power-down and on a second wake
.param inj_period=1.5n
.param inj_delay=0
.param vin=40m
.param t_en=8.1n
.param active_start=92n
.param active_stop=188n
.param down_start=232n
.param down_stop=272n
.include "$ROOT/benches/mautik_fixture.spice"

* INPUT
vfb_source vfb_s 0 {0.6+vin}
rfb vfb_s vfb 100

* ENABLE
* On at t_en, off 16 clk cycles later and on again after 8 more, each just after a clk edge. Both clocks keep running.
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd} {t_en+192n} {vdd} {t_en+192.03n} 0 {t_en+288n} 0 {t_en+288.03n} {vdd})
ren en_s en 100

* SAMPLER FLOPS ON TRANSISTORS
* The logic runs in d_cosim and draws nothing, and Liberty gives a dfxtp_1 D pin one energy a cycle whatever
* its clock does, while a master latch that follows its D with the clock low draws several times that.
* These are the eight kit flops that phase 0 feeds, one in each bank on pb0 and on pbn0, on their own supply;
* every phase toggles alike, so the 120 bank flops draw 15 times their power. Their D pins add about 6.7 fF
* to pb0 and pbn0 beside the pin load that the logic boundary already carries.
vflop vdd_flop 0 {vdd}
xflop_a xdut.clk_a xdut.pb0 0 0 vdd_flop vdd_flop qflop_a sky130_fd_sc_hd__dfxtp_1
xflop_an xdut.clk_a xdut.pbn0 0 0 vdd_flop vdd_flop qflop_an sky130_fd_sc_hd__dfxtp_1
xflop_b xdut.clk_b xdut.pb0 0 0 vdd_flop vdd_flop qflop_b sky130_fd_sc_hd__dfxtp_1
xflop_bn xdut.clk_b xdut.pbn0 0 0 vdd_flop vdd_flop qflop_bn sky130_fd_sc_hd__dfxtp_1
xflop_a_late xdut.clk_a_late xdut.pb0 0 0 vdd_flop vdd_flop qflop_a_late sky130_fd_sc_hd__dfxtp_1
xflop_an_late xdut.clk_a_late xdut.pbn0 0 0 vdd_flop vdd_flop qflop_an_late sky130_fd_sc_hd__dfxtp_1
xflop_b_late xdut.clk_b_late xdut.pb0 0 0 vdd_flop vdd_flop qflop_b_late sky130_fd_sc_hd__dfxtp_1
xflop_bn_late xdut.clk_b_late xdut.pbn0 0 0 vdd_flop vdd_flop qflop_bn_late sky130_fd_sc_hd__dfxtp_1

.tran {max_step} 372n 0 {max_step}

.control
save en clk_inj_p valid code4 code3 code2 code1 code0 vdda#branch vddd#branch vflop#branch
+ xdut.pb0 xdut.pb1 xdut.pb2 xdut.pb3 xdut.pb4 xdut.pb5 xdut.pb6 xdut.pb7
+ xdut.pb8 xdut.pb9 xdut.pb10 xdut.pb11 xdut.pb12 xdut.pb13 xdut.pb14
+ xdut.pbn0 xdut.pbn1 xdut.pbn2 xdut.pbn3 xdut.pbn4 xdut.pbn5 xdut.pbn6 xdut.pbn7
+ xdut.pbn8 xdut.pbn9 xdut.pbn10 xdut.pbn11 xdut.pbn12 xdut.pbn13 xdut.pbn14 xdut.win xdut.ph0
run
rusage tranpoints trantime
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
let pbn0 = v(xdut.pbn0)
let pbn1 = v(xdut.pbn1)
let pbn2 = v(xdut.pbn2)
let pbn3 = v(xdut.pbn3)
let pbn4 = v(xdut.pbn4)
let pbn5 = v(xdut.pbn5)
let pbn6 = v(xdut.pbn6)
let pbn7 = v(xdut.pbn7)
let pbn8 = v(xdut.pbn8)
let pbn9 = v(xdut.pbn9)
let pbn10 = v(xdut.pbn10)
let pbn11 = v(xdut.pbn11)
let pbn12 = v(xdut.pbn12)
let pbn13 = v(xdut.pbn13)
let pbn14 = v(xdut.pbn14)
let win = v(xdut.win)
let ph0 = v(xdut.ph0)
let ianalog = -vdda#branch
let idigital = -vddd#branch
let iflop = -vflop#branch
set wr_singlescale
set wr_vecnames
wrdata power.txt en clk_inj_p win ph0 valid code4 code3 code2 code1 code0 ianalog idigital iflop pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pbn0 pbn1 pbn2 pbn3 pbn4 pbn5 pbn6 pbn7 pbn8 pbn9 pbn10 pbn11 pbn12 pbn13 pbn14
.endc
.end
