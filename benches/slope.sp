* slope: change of the locked phase intervals between -0.5% and +0.5% of clock detune

.param detune = -0.005
.param inj_delay = 0
.param hold_release = 1n

.include "$ROOT/spice/trim_table.spice"
.include "$ROOT/spice/cro.spice"
.include "$ROOT/benches/ring_fixture.spice"

* CONTROLS
* en is high from the start, so the bias begins at its operating point, and hold falls at hold_release.
ven en_src 0 {vdd}
ren en_src en 1k
vinj inj_src 0 {vdd}
rinj inj_src inj_en 1k
vhold hold_src 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release+50p} 0)
rhold hold_src hold 1k

.control
save v(clk_p) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14)
set wr_singlescale
set wr_vecnames
tran 5p 40n 35n
wrdata slope_minus.txt v(clk_p) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14)
alterparam detune = 0.005
reset
tran 5p 40n 35n
wrdata slope_plus.txt v(clk_p) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14)
.endc
.end
