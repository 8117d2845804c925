onevane common-mode ring of a floating 100 ohm load after a current kick
.include $ROOT/circuit/onevane.sp
.include $ROOT/bench/supply.sp

* 100 ohm differential source
rsp in_p 0 50
rsn in_n 0 50

* floating load
* the load has no dc path of its own, so 10 gohm holds each output at ground for the
* operating point, which is a time constant of milliseconds against the ring
rload out_p out_n 100
cload_p out_p 0 20f
cload_n out_n 0 20f
rhold_p out_p 0 10g
rhold_n out_n 0 10g

* common-mode kick, 0.5 ma into each output for 2 ps
ikick_p 0 out_p pulse(0 0.5m 10p 1p 1p 1p)
ikick_n 0 out_n pulse(0 0.5m 10p 1p 1p 1p)

xdut in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane

* state 0, then state 8 below
.param word_i=73 word_q=292
.include $ROOT/bench/controls.sp

* trapezoidal integration, because gear's numerical damping at 0.25 ps is 1.4 % per
* 100 ps at 70 ghz, as large as the growth that the bench must see
* noopiter: with the switching rails plain newton and the stepping from its iterate failed
* at tt in state 0, and the transient operating point with them; gmin stepping from the
* junction guess is what the other operating-point decks take
.options method=trap reltol=1e-4 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save out_p out_n

tran 0.25p 1.25n 0 0.25p
let vcm = (v(out_p) + v(out_n)) / 2
wrdata kick_0.txt vcm
destroy

alterparam word_i = 146
alterparam word_q = 292
reset
tran 0.25p 1.25n 0 0.25p
let vcm = (v(out_p) + v(out_n)) / 2
wrdata kick_8.txt vcm
.endc
.end
