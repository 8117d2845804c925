Onevane bias loop gains
.param vac=0 iac=0
vcc vcc 0 {vdd}

* the kit's self-heating model lost the operating point of these loads at ss mos, bcs hbt
* and -20 c, so each takes selft=0 with dtemp set to its own dissipation times rth at 27 c
.subckt tail_unit c b gnd
xq c b e gnd npn13G2 Nx=1 selft=0 dtemp=1.1
xr e gnd gnd rppd w=2u l=2.82u
.ends tail_unit

* on vga devices, on the opened vb_on loop
xvip vcc on i_p 0 npn13G2 Nx=4 selft=0 dtemp=3.1
xvin vcc on i_n 0 npn13G2 Nx=4 selft=0 dtemp=3.1
xvqp vcc on q_p 0 npn13G2 Nx=4 selft=0 dtemp=3.1
xvqn vcc on q_n 0 npn13G2 Nx=4 selft=0 dtemp=3.1
xip1 i_p vb_tail 0 tail_unit
xip2 i_p vb_tail 0 tail_unit
xip3 i_p vb_tail 0 tail_unit
xin1 i_n vb_tail 0 tail_unit
xin2 i_n vb_tail 0 tail_unit
xin3 i_n vb_tail 0 tail_unit
xqp1 q_p vb_tail 0 tail_unit
xqp2 q_p vb_tail 0 tail_unit
xqp3 q_p vb_tail 0 tail_unit
xqn1 q_n vb_tail 0 tail_unit
xqn2 q_n vb_tail 0 tail_unit
xqn3 q_n vb_tail 0 tail_unit

* output pair on the opened vb_on loop
rbop on outbp 1.1k
rbon on outbn 1.1k
xop vcc outbp outep 0 npn13G2 Nx=6 selft=0 dtemp=16
xon vcc outbn outen 0 npn13G2 Nx=6 selft=0 dtemp=16
xope1 outep vb_tail 0 tail_unit
xope2 outep vb_tail 0 tail_unit
xope3 outep vb_tail 0 tail_unit
xope4 outep vb_tail 0 tail_unit
xope5 outep vb_tail 0 tail_unit
xope6 outep vb_tail 0 tail_unit
xope7 outep vb_tail 0 tail_unit
xope8 outep vb_tail 0 tail_unit
xope9 outep vb_tail 0 tail_unit
xope10 outep vb_tail 0 tail_unit
xope11 outep vb_tail 0 tail_unit
xope12 outep vb_tail 0 tail_unit
xope13 outep vb_tail 0 tail_unit
xope14 outep vb_tail 0 tail_unit
xope15 outep vb_tail 0 tail_unit
xope16 outep vb_tail 0 tail_unit
xope17 outep vb_tail 0 tail_unit
xope18 outep vb_tail 0 tail_unit
xope19 outep vb_tail 0 tail_unit
xope20 outep vb_tail 0 tail_unit
xope21 outep vb_tail 0 tail_unit
xope22 outep vb_tail 0 tail_unit
xope23 outep vb_tail 0 tail_unit
xope24 outep vb_tail 0 tail_unit
xone1 outen vb_tail 0 tail_unit
xone2 outen vb_tail 0 tail_unit
xone3 outen vb_tail 0 tail_unit
xone4 outen vb_tail 0 tail_unit
xone5 outen vb_tail 0 tail_unit
xone6 outen vb_tail 0 tail_unit
xone7 outen vb_tail 0 tail_unit
xone8 outen vb_tail 0 tail_unit
xone9 outen vb_tail 0 tail_unit
xone10 outen vb_tail 0 tail_unit
xone11 outen vb_tail 0 tail_unit
xone12 outen vb_tail 0 tail_unit
xone13 outen vb_tail 0 tail_unit
xone14 outen vb_tail 0 tail_unit
xone15 outen vb_tail 0 tail_unit
xone16 outen vb_tail 0 tail_unit
xone17 outen vb_tail 0 tail_unit
xone18 outen vb_tail 0 tail_unit
xone19 outen vb_tail 0 tail_unit
xone20 outen vb_tail 0 tail_unit
xone21 outen vb_tail 0 tail_unit
xone22 outen vb_tail 0 tail_unit
xone23 outen vb_tail 0 tail_unit
xone24 outen vb_tail 0 tail_unit

* input pair on the opened vb_in loop
rbasep in basep 2k
rbasen in basen 2k
xpip vcc basep common 0 npn13G2 Nx=1 selft=0 dtemp=6.2
xpqp vcc basep common 0 npn13G2 Nx=1 selft=0 dtemp=6.2
xpin vcc basen common 0 npn13G2 Nx=1 selft=0 dtemp=6.2
xpqn vcc basen common 0 npn13G2 Nx=1 selft=0 dtemp=6.2
xpair1 common vb_tail 0 tail_unit
xpair2 common vb_tail 0 tail_unit
xpair3 common vb_tail 0 tail_unit
xpair4 common vb_tail 0 tail_unit
xpair5 common vb_tail 0 tail_unit
xpair6 common vb_tail 0 tail_unit
xpair7 common vb_tail 0 tail_unit
xpair8 common vb_tail 0 tail_unit
xpair9 common vb_tail 0 tail_unit
xpair10 common vb_tail 0 tail_unit
xpair11 common vb_tail 0 tail_unit
xpair12 common vb_tail 0 tail_unit

* 60 tail units on the opened helper loop, collectors near the pair emitters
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

* off vga devices on the opened vb_off loop
xfip vcc off i_p 0 npn13G2 Nx=8 selft=0 $ carries no current
xfin vcc off i_n 0 npn13G2 Nx=8 selft=0 $ carries no current
xfqp vcc off q_p 0 npn13G2 Nx=8 selft=0 $ carries no current
xfqn vcc off q_n 0 npn13G2 Nx=8 selft=0 $ carries no current

* The block and its opened loops come last. ngspice gives a selft=0 npn13G2 the temperature
* rise of the self-heating one that it evaluated just before, and it evaluates the last instance first.

* whole block at its working point, which biases the opened loops and the loads
xbias vcc 0 vb_tail vb_in vb_on vb_off bias
epgate pgate 0 xbias.pgate 0 1
enbias nbias 0 xbias.nbias 0 1
erefon refon 0 xbias.ref_on 0 1
erefoff refoff 0 xbias.ref_off 0 1
erefin refin 0 xbias.ref_in 0 1

* opened loops, each with a probe: vi* in series, ii* into the driven side
xbon vcc 0 nbias refon fbon on rail_buffer
vion fbon on dc 0 ac {vac}
iion 0 on dc 0 ac {iac}
xboff vcc 0 nbias refoff fboff off rail_buffer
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
.nodeset v(on)={vdd-0.3} v(off)={vdd-0.65} v(in)={vdd-1.15} v(tail)=0.92 v(toptail)=1.7
.options method=gear reltol=1e-4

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
