onevane supply impedance of vcc and vdd_dig on chip, 0.1 to 100 ghz, state 0
.include $ROOT/circuit/onevane.sp
.include $ROOT/bench/supply.sp

* 100 ohm differential source and load
vsp sp 0 dc 0
vsn sn 0 dc 0
rsp sp in_p 50
rsn sn in_n 50
rlp out_p 0 50
rln out_n 0 50

xdut in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane

* state 0, the reset state
.param word_i=73 word_q=292
.include $ROOT/bench/controls.sp

* 1 a into each rail in turn, so the node voltage reads as its impedance
ivcc 0 vcc dc 0 ac 1
ivdig 0 vdd_dig dc 0 ac 0

* noopiter: plain newton from the junction guess never converges with the level shifters
* and bias loops, and gmin stepping goes better from the guess than from its last iterate
.options method=gear reltol=1e-4 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save vcc vdd_dig

* 1000 points a decade resolve a tank of q = 100 (the undamped vdd_dig had 22), and the
* post step fails on a peak narrower than the grid
ac dec 1000 1e8 1e11
let z = v(vcc)
wrdata z_vcc.txt z
destroy
setplot const

alter @ivcc[acmag] = 0
alter @ivdig[acmag] = 1
ac dec 1000 1e8 1e11
let z = v(vdd_dig)
wrdata z_vdig.txt z
.endc
.end
