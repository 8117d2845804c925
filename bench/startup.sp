Onevane bias start-up
.param tramp=1u held=0
vcc vcc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vmeter vcc vccbias 0

* channel load
* The kit's self-heating model stalls these npn13G2 in the slow ramp, so each takes selft=0
* with dtemp set to its own dissipation times rth at 27 c.
.subckt tail_unit c b gnd heat=1.1
xq c b e gnd npn13G2 Nx=1 selft=0 dtemp={heat}
xr e gnd gnd rppd w=2u l=2.82u
.ends tail_unit

* input pair on vb_in, 12 tail units
rbasep vb_in basep 2k
rbasen vb_in basen 2k
xpip i_p basep common 0 npn13G2 Nx=1 selft=0 dtemp=6.2
xpqp q_p basep common 0 npn13G2 Nx=1 selft=0 dtemp=6.2
xpin i_n basen common 0 npn13G2 Nx=1 selft=0 dtemp=6.2
xpqn q_n basen common 0 npn13G2 Nx=1 selft=0 dtemp=6.2
vunit common unitc 0
xu1 unitc vb_tail 0 tail_unit
xu2 common vb_tail 0 tail_unit
xu3 common vb_tail 0 tail_unit
xu4 common vb_tail 0 tail_unit
xu5 common vb_tail 0 tail_unit
xu6 common vb_tail 0 tail_unit
xu7 common vb_tail 0 tail_unit
xu8 common vb_tail 0 tail_unit
xu9 common vb_tail 0 tail_unit
xu10 common vb_tail 0 tail_unit
xu11 common vb_tail 0 tail_unit
xu12 common vb_tail 0 tail_unit

* vga devices of each emitter node, four on and eight off
xvip vcc vb_on i_p 0 npn13G2 Nx=4 selft=0 dtemp=3.1
xvin vcc vb_on i_n 0 npn13G2 Nx=4 selft=0 dtemp=3.1
xvqp vcc vb_on q_p 0 npn13G2 Nx=4 selft=0 dtemp=3.1
xvqn vcc vb_on q_n 0 npn13G2 Nx=4 selft=0 dtemp=3.1
xfip vcc vb_off i_p 0 npn13G2 Nx=8 selft=0 $ carries no current
xfin vcc vb_off i_n 0 npn13G2 Nx=8 selft=0 $ carries no current
xfqp vcc vb_off q_p 0 npn13G2 Nx=8 selft=0 $ carries no current
xfqn vcc vb_off q_n 0 npn13G2 Nx=8 selft=0 $ carries no current

* output pair on vb_on, 48 tail units
rbop vb_on outbp 1.1k
rbon vb_on outbn 1.1k
xop vcc outbp outep 0 npn13G2 Nx=6 selft=0 dtemp=16
xon vcc outbn outen 0 npn13G2 Nx=6 selft=0 dtemp=16
xop1 outep vb_tail 0 tail_unit heat=3.0
xop2 outep vb_tail 0 tail_unit heat=3.0
xop3 outep vb_tail 0 tail_unit heat=3.0
xop4 outep vb_tail 0 tail_unit heat=3.0
xop5 outep vb_tail 0 tail_unit heat=3.0
xop6 outep vb_tail 0 tail_unit heat=3.0
xop7 outep vb_tail 0 tail_unit heat=3.0
xop8 outep vb_tail 0 tail_unit heat=3.0
xop9 outep vb_tail 0 tail_unit heat=3.0
xop10 outep vb_tail 0 tail_unit heat=3.0
xop11 outep vb_tail 0 tail_unit heat=3.0
xop12 outep vb_tail 0 tail_unit heat=3.0
xop13 outep vb_tail 0 tail_unit heat=3.0
xop14 outep vb_tail 0 tail_unit heat=3.0
xop15 outep vb_tail 0 tail_unit heat=3.0
xop16 outep vb_tail 0 tail_unit heat=3.0
xop17 outep vb_tail 0 tail_unit heat=3.0
xop18 outep vb_tail 0 tail_unit heat=3.0
xop19 outep vb_tail 0 tail_unit heat=3.0
xop20 outep vb_tail 0 tail_unit heat=3.0
xop21 outep vb_tail 0 tail_unit heat=3.0
xop22 outep vb_tail 0 tail_unit heat=3.0
xop23 outep vb_tail 0 tail_unit heat=3.0
xop24 outep vb_tail 0 tail_unit heat=3.0
xon1 outen vb_tail 0 tail_unit heat=3.0
xon2 outen vb_tail 0 tail_unit heat=3.0
xon3 outen vb_tail 0 tail_unit heat=3.0
xon4 outen vb_tail 0 tail_unit heat=3.0
xon5 outen vb_tail 0 tail_unit heat=3.0
xon6 outen vb_tail 0 tail_unit heat=3.0
xon7 outen vb_tail 0 tail_unit heat=3.0
xon8 outen vb_tail 0 tail_unit heat=3.0
xon9 outen vb_tail 0 tail_unit heat=3.0
xon10 outen vb_tail 0 tail_unit heat=3.0
xon11 outen vb_tail 0 tail_unit heat=3.0
xon12 outen vb_tail 0 tail_unit heat=3.0
xon13 outen vb_tail 0 tail_unit heat=3.0
xon14 outen vb_tail 0 tail_unit heat=3.0
xon15 outen vb_tail 0 tail_unit heat=3.0
xon16 outen vb_tail 0 tail_unit heat=3.0
xon17 outen vb_tail 0 tail_unit heat=3.0
xon18 outen vb_tail 0 tail_unit heat=3.0
xon19 outen vb_tail 0 tail_unit heat=3.0
xon20 outen vb_tail 0 tail_unit heat=3.0
xon21 outen vb_tail 0 tail_unit heat=3.0
xon22 outen vb_tail 0 tail_unit heat=3.0
xon23 outen vb_tail 0 tail_unit heat=3.0
xon24 outen vb_tail 0 tail_unit heat=3.0

* clamps that hold the core at zero current until 5 us in the held run
vhold hold 0 pwl(0 {held} 5u {held} 5.01u 0)
sgate vcc xbias.pgate hold 0 clamp
sbase xbias.base 0 hold 0 clamp
.model clamp sw vt=0.5 ron=10 roff=1e13

* The block comes last. ngspice gives a selft=0 npn13G2 the temperature rise of any
* self-heating one that it evaluated just before, and it evaluates the last instance first.
xbias vccbias 0 vb_tail vb_in vb_on vb_off bias

.nodeset v(xbias.pgate)={vdd-1.0} v(xbias.base)=0.72
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xbias.ptat_top) v(vcc) v(vb_on) v(vb_off) v(vb_tail) v(vb_in) vmeter#branch vunit#branch

* working point
op
let vr_point = v(xbias.ptat_top)
let drop_on = v(vcc) - v(vb_on)
let drop_off = v(vb_on) - v(vb_off)
let gap_in = v(vb_in) - v(vb_tail)
let unit_ua = 1e6 * i(vunit)
let bias_ma = 1e3 * i(vmeter)
echo "working point: vr $&vr_point V, vb_on $&drop_on V below vcc, vb_off $&drop_off V below vb_on"
echo "working point: vb_tail $&v(vb_tail) V, vb_in $&gap_in V above vb_tail, unit tail $&unit_ua uA, bias supply $&bias_ma mA"
setplot new
let point = 0
let vr = op1.vr_point
wrdata workpoint.txt vr

* supply from 0 V in 1 us
* a 2 ns step keeps the solver from stepping over the tails' turn-on near 0.65 us, where
* a 10 ns step collapsed to 1e-20 s at fast_hot and at ff with slow HBTs at 85 c
alterparam tramp=1u
alterparam held=0
reset
tran 2n 20u uic
let vr = v(xbias.ptat_top)
wrdata startup_fast_ramp.txt vr

* supply from 0 V in 10 ms, too slow for displacement current to start the core
* a 2 us step for the same reason as the 2 ns one above: with 10 us the step collapsed at
* slow_hot in a copy without the start-up device
alterparam tramp=10m
reset
tran 2u 10.2m 0 2u uic
let vr = v(xbias.ptat_top)
wrdata startup_slow_ramp.txt vr

* supply up in 1 us, core held at zero current until 5 us
alterparam tramp=1u
alterparam held=1
reset
tran 2n 25u uic
let vr = v(xbias.ptat_top)
wrdata startup_held_off.txt vr
.endc
.end
