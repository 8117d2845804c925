Onevane bias loop gains
.include $ROOT/bench/supply.sp
.param vac=0 iac=0

* the channel's blocks as the load of the opened loops: the input pair on vb_in, the
* output stage and the base drivers on vb_on, the drivers and the array's dummies on
* vb_off. the 18 drivers switch the array's bases in state 0, and every state puts 6 of
* them on vb_on and 12 on vb_off, so one state stands for all.
xgm in_p in_n i_p i_n qa_p qa_n vcc 0 in vb_tail input_gm
xqw qa_p qa_n q_p q_n 0 quarter_wave
xout sum_p sum_n out_p out_n vcc 0 on vb_tail output_stage
xdi0 ctl_i0 bi0 on off vcc vdd_dig 0 base_driver
xdi1 ctl_i1 bi1 on off vcc vdd_dig 0 base_driver
xdi2 ctl_i2 bi2 on off vcc vdd_dig 0 base_driver
xdi3 ctl_i3 bi3 on off vcc vdd_dig 0 base_driver
xdi4 ctl_i4 bi4 on off vcc vdd_dig 0 base_driver
xdi5 ctl_i5 bi5 on off vcc vdd_dig 0 base_driver
xdi6 ctl_i6 bi6 on off vcc vdd_dig 0 base_driver
xdi7 ctl_i7 bi7 on off vcc vdd_dig 0 base_driver
xdi8 ctl_i8 bi8 on off vcc vdd_dig 0 base_driver
xdq0 ctl_q0 bq0 on off vcc vdd_dig 0 base_driver
xdq1 ctl_q1 bq1 on off vcc vdd_dig 0 base_driver
xdq2 ctl_q2 bq2 on off vcc vdd_dig 0 base_driver
xdq3 ctl_q3 bq3 on off vcc vdd_dig 0 base_driver
xdq4 ctl_q4 bq4 on off vcc vdd_dig 0 base_driver
xdq5 ctl_q5 bq5 on off vcc vdd_dig 0 base_driver
xdq6 ctl_q6 bq6 on off vcc vdd_dig 0 base_driver
xdq7 ctl_q7 bq7 on off vcc vdd_dig 0 base_driver
xdq8 ctl_q8 bq8 on off vcc vdd_dig 0 base_driver
rsp in_p 0 50
rsn in_n 0 50
rlp out_p 0 50
rln out_n 0 50
.param word_i=73 word_q=292
.include $ROOT/bench/controls.sp

* on-chip supply decoupling of the channel
xdec vcc vdd_dig 0 decoupling

* 80 tail units on the opened helper loop, as many as the input and output tails hold,
* collectors near the pair emitters
* the kit's self-heating model lost the operating point of these units at ss mos, bcs hbt
* and -20 c, so each takes selft=0 with dtemp set to its own dissipation times rth at 27 c
.subckt tail_unit c b gnd
xq c b e gnd npn13G2 Nx=1 selft=0 dtemp=1.1
xr e gnd gnd rppd w=2u l=2.82u
.ends tail_unit
vtailc tailc 0 dc 0.5
xtu1 tailc tail 0 tail_unit
xtu2 tailc tail 0 tail_unit
xtu3 tailc tail 0 tail_unit
xtu4 tailc tail 0 tail_unit
xtu5 tailc tail 0 tail_unit
xtu6 tailc tail 0 tail_unit
xtu7 tailc tail 0 tail_unit
xtu8 tailc tail 0 tail_unit
xtu9 tailc tail 0 tail_unit
xtu10 tailc tail 0 tail_unit
xtu11 tailc tail 0 tail_unit
xtu12 tailc tail 0 tail_unit
xtu13 tailc tail 0 tail_unit
xtu14 tailc tail 0 tail_unit
xtu15 tailc tail 0 tail_unit
xtu16 tailc tail 0 tail_unit
xtu17 tailc tail 0 tail_unit
xtu18 tailc tail 0 tail_unit
xtu19 tailc tail 0 tail_unit
xtu20 tailc tail 0 tail_unit
xtu21 tailc tail 0 tail_unit
xtu22 tailc tail 0 tail_unit
xtu23 tailc tail 0 tail_unit
xtu24 tailc tail 0 tail_unit
xtu25 tailc tail 0 tail_unit
xtu26 tailc tail 0 tail_unit
xtu27 tailc tail 0 tail_unit
xtu28 tailc tail 0 tail_unit
xtu29 tailc tail 0 tail_unit
xtu30 tailc tail 0 tail_unit
xtu31 tailc tail 0 tail_unit
xtu32 tailc tail 0 tail_unit
xtu33 tailc tail 0 tail_unit
xtu34 tailc tail 0 tail_unit
xtu35 tailc tail 0 tail_unit
xtu36 tailc tail 0 tail_unit
xtu37 tailc tail 0 tail_unit
xtu38 tailc tail 0 tail_unit
xtu39 tailc tail 0 tail_unit
xtu40 tailc tail 0 tail_unit
xtu41 tailc tail 0 tail_unit
xtu42 tailc tail 0 tail_unit
xtu43 tailc tail 0 tail_unit
xtu44 tailc tail 0 tail_unit
xtu45 tailc tail 0 tail_unit
xtu46 tailc tail 0 tail_unit
xtu47 tailc tail 0 tail_unit
xtu48 tailc tail 0 tail_unit
xtu49 tailc tail 0 tail_unit
xtu50 tailc tail 0 tail_unit
xtu51 tailc tail 0 tail_unit
xtu52 tailc tail 0 tail_unit
xtu53 tailc tail 0 tail_unit
xtu54 tailc tail 0 tail_unit
xtu55 tailc tail 0 tail_unit
xtu56 tailc tail 0 tail_unit
xtu57 tailc tail 0 tail_unit
xtu58 tailc tail 0 tail_unit
xtu59 tailc tail 0 tail_unit
xtu60 tailc tail 0 tail_unit
xtu61 tailc tail 0 tail_unit
xtu62 tailc tail 0 tail_unit
xtu63 tailc tail 0 tail_unit
xtu64 tailc tail 0 tail_unit
xtu65 tailc tail 0 tail_unit
xtu66 tailc tail 0 tail_unit
xtu67 tailc tail 0 tail_unit
xtu68 tailc tail 0 tail_unit
xtu69 tailc tail 0 tail_unit
xtu70 tailc tail 0 tail_unit
xtu71 tailc tail 0 tail_unit
xtu72 tailc tail 0 tail_unit
xtu73 tailc tail 0 tail_unit
xtu74 tailc tail 0 tail_unit
xtu75 tailc tail 0 tail_unit
xtu76 tailc tail 0 tail_unit
xtu77 tailc tail 0 tail_unit
xtu78 tailc tail 0 tail_unit
xtu79 tailc tail 0 tail_unit
xtu80 tailc tail 0 tail_unit

* The array, the block and its opened loops come last. ngspice gives a selft=0 npn13G2 the
* temperature rise of the self-heating one that it evaluated just before, and it evaluates
* the last instance first.
xarray i_p i_n q_p q_n sum_p sum_n vcc 0 on off
+ bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 bi8 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 vga_array

* whole block at its working point, which biases the opened loops and the channel's tails
xbias vcc 0 vb_tail vb_in vb_on vb_off bias
epgate pgate 0 xbias.pgate 0 1
enbias nbias 0 xbias.nbias 0 1
erefon refon 0 xbias.ref_on 0 1
erefoff refoff 0 xbias.ref_off 0 1
erefin refin 0 xbias.ref_in 0 1

* opened loops, each with a probe: vi* in series, ii* into the driven side
xbon vcc 0 nbias refon fbon on switch_rail
vion fbon on dc 0 ac {vac}
iion 0 on dc 0 ac {iac}
xboff vcc 0 nbias refoff fboff off switch_rail
vioff fboff off dc 0 ac {vac}
iioff 0 off dc 0 ac {iac}
xbin vcc 0 nbias refin fbin in rail_buffer
viin fbin in dc 0 ac {vac}
iiin 0 in dc 0 ac {iac}
xbtail vcc 0 pgate nbias basetail tail toptail refin tail_mirror
vitail basetail tail dc 0 ac {vac}
iitail 0 tail dc 0 ac {iac}

* ptat core, opened between xm2 and the gate of xm1
xcore vcc 0 gatecore diodecore basecore topcore ptat_core
vicore gatecore diodecore dc 0 ac {vac}
iicore 0 diodecore dc 0 ac {iac}
xmgates gatesd diodecore vcc vcc sg13_hv_pmos w=279u l=2u ng=28 as=56p ad=53.01p ps=310.2u pd=289.6u $ the other mirror gates on pgate (xmnref and xmfeed)
vgatesd gatesd 0 dc 1.5

* start every loop near its working point
.nodeset v(xbias.pgate)={vdd-1.0} v(xbias.base)=0.72 v(diodecore)={vdd-1.0} v(basecore)=0.72
.nodeset v(on)={vdd-0.26} v(off)={vdd-0.61} v(in)={vdd-1.05} v(tail)=0.92 v(toptail)=1.7
.nodeset v(vb_on)={vdd-0.26} v(vb_off)={vdd-0.61} v(vb_in)={vdd-1.05} v(vb_tail)=0.92
* noopiter: plain newton from the junction guess never converges with the level shifters
* and bias loops, and gmin stepping goes better from the guess than from its last iterate
.options method=gear reltol=1e-4 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(on) v(fbon) v(off) v(fboff) v(in) v(fbin) v(tail) v(basetail) v(diodecore) v(gatecore) vion#branch vioff#branch viin#branch vitail#branch vicore#branch

* voltage injection
alterparam vac=1
alterparam iac=0
reset
ac dec 20 10 20g
let von = v(on)
let fbon = v(fbon)
let voff = v(off)
let fboff = v(fboff)
let vin = v(in)
let fbin = v(fbin)
let vtail = v(tail)
let fbtail = v(basetail)
let vcore = v(diodecore)
let fbcore = v(gatecore)

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 20g
let ion = -i(vion)
let ioff = -i(vioff)
let iin = -i(viin)
let itail = -i(vitail)
let icore = -i(vicore)

* return ratio from both injections
let tv = -ac1.von / ac1.fbon
let ti = (1 - ion) / ion
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_on.txt t
let tv = -ac1.voff / ac1.fboff
let ti = (1 - ioff) / ioff
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_off.txt t
let tv = -ac1.vin / ac1.fbin
let ti = (1 - iin) / iin
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_in.txt t
let tv = -ac1.vtail / ac1.fbtail
let ti = (1 - itail) / itail
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_tail.txt t
let tv = -ac1.vcore / ac1.fbcore
let ti = (1 - icore) / icore
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata core_ptat.txt t
.endc
.end
