Onevane bias start-up
.include $ROOT/circuit/onevane.sp
.include $ROOT/bench/supply.sp
.param held=0

* the whole channel is the load: 18 base drivers with their base capacitors, the array,
* the input pair and the output stage
xdut in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane
rsp in_p 0 50
rsn in_n 0 50
rlp out_p 0 50
rln out_n 0 50

* state 0, the reset state
.param word_i=73 word_q=292
.include $ROOT/bench/controls.sp

* clamps that hold the core at zero current until 2 us in the held run, 1 us after the
* supply is up
vhold hold 0 pwl(0 {held} 2u {held} 2.01u 0)
sgate vcc xdut.xbias.pgate hold 0 clamp
sbase xdut.xbias.base 0 hold 0 clamp
.model clamp sw vt=0.5 ron=10 roff=1e13

.nodeset v(xdut.xbias.pgate)={vdd-1.0} v(xdut.xbias.base)=0.72
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xbias.ptat_top) v(vcc) v(xdut.vb_on) v(xdut.vb_off) v(xdut.vb_in) v(xdut.vb_tail) vsup#branch

let supply_final = @vsup[dc]
set vdd_final = "$&supply_final"

* supply from 0 V in 1 us
* a 2 ns step keeps the solver from stepping over the tails' turn-on near 0.65 us, where
* a 10 ns step collapsed to 1e-20 s at fast_hot and at ff with slow HBTs at 85 c
* every rail is within 0.1 % of its end value 1.7 us after the ramp starts at the five
* corners, so 5 us leaves it three times over
alterparam held=0
reset
alter @vsup[pwl] = [ 0 0 1u $vdd_final ]
tran 2n 5u uic
let vr = v(xdut.xbias.ptat_top)
let drop_on = v(vcc) - v(xdut.vb_on)
let drop_off = v(vcc) - v(xdut.vb_off)
let drop_in = v(vcc) - v(xdut.vb_in)
wrdata startup_fast_ramp.txt vr drop_on drop_off drop_in

* supply from 0 V in 10 ms, too slow for displacement current to start the core
* the channel's own leakage starts the core in this run even without the start-up device,
* so only the held run below catches a dead start-up
* a 2 us step for the same reason as the 2 ns one above: with 10 us the step collapsed at
* slow_hot in a copy without the start-up device
* gmin 1 nS in this run alone: in that copy at fast_cold the step still collapsed at 7.07 ms,
* in the input pair, where gear, trap, reltol 1e-3 and a 1 us step also failed. with every
* tail off the channel's nodes hang on junctions alone, and at 0.1 nS Newton took 15
* iterations a step there against 5 at 1 nS. 1 nS is 3 nA across a junction at the full
* supply. the held run below keeps the configuration's 0.1 nS, which reset reloads: at
* 1 nS a copy without the start-up device started at fast_hot within 5 us of the release
* at 1 nS the channel's step collapses at fast_hot from about 6.2 ms, and the run took 48
* minutes in a clean-clone sign-off; every other value tried from 0.3 to 2 nS crawled or
* stopped at another corner, and a 1 ms ramp crawled there as well
reset
option gmin=1e-9
alter @vsup[pwl] = [ 0 0 10m $vdd_final ]
tran 2u 10.2m 0 2u uic
let vr = v(xdut.xbias.ptat_top)
let drop_on = v(vcc) - v(xdut.vb_on)
let drop_off = v(vcc) - v(xdut.vb_off)
let drop_in = v(vcc) - v(xdut.vb_in)
wrdata startup_slow_ramp.txt vr drop_on drop_off drop_in

* supply up in 1 us, core held at zero current until 2 us
* every rail is within 0.1 % of its end value 1.1 us after the release at the five corners,
* so 4 us leaves it three times over. a dead core spends the whole run at 15 newton
* iterations a step, so the run is no longer than that
alterparam held=1
reset
alter @vsup[pwl] = [ 0 0 1u $vdd_final ]
tran 2n 6u uic
let vr = v(xdut.xbias.ptat_top)
let drop_on = v(vcc) - v(xdut.vb_on)
let drop_off = v(vcc) - v(xdut.vb_off)
let drop_in = v(vcc) - v(xdut.vb_in)
wrdata startup_held_off.txt vr drop_on drop_off drop_in

* working point, last
* with the channel's whole load plain newton and the stepping from its iterate both fail at
* tt, so the stepping starts from the junction guess (noopiter). that option also stops the
* uic runs above at their first time point, so it is set only here, after them.
alterparam held=0
reset
option noopiter
op
let vr_point = v(xdut.xbias.ptat_top)
let on_point = v(vcc) - v(xdut.vb_on)
let off_point = v(vcc) - v(xdut.vb_off)
let in_point = v(vcc) - v(xdut.vb_in)
let supply_ma = -1e3 * i(vsup)
echo "working point: vr $&vr_point V, vb_on $&on_point V, vb_off $&off_point V and vb_in $&in_point V below vcc"
echo "working point: vb_tail $&v(xdut.vb_tail) V, supply $&supply_ma mA"
set working = $curplot
setplot new
let point = 0
let vr = {$working}.vr_point
let drop_on = {$working}.on_point
let drop_off = {$working}.off_point
let drop_in = {$working}.in_point
wrdata workpoint.txt vr drop_on drop_off drop_in
.endc
.end
