.subckt ptat_core vcc gnd gate diode base ptat_top

* delta-vbe pair
* every npn13G2 of the block stalls the kit's self-heating model from zero current, so each
* takes selft = 0 with dtemp set to its own dissipation times rth at 27 c. a deck must place
* the block after every self-heating npn13G2, because ngspice hands a selft = 0 device the
* temperature rise of the self-heating device listed after it.
xm1 base gate vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ long channel, so vsd barely moves the 1:1 ratio
xm2 diode diode vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ same as xm1
xq1 base base gnd gnd npn13G2 Nx=1 selft=0 dtemp=0.18 $ unit emitter
xq2 drop base ptat_top gnd npn13G2 Nx=8 selft=0 dtemp=0.05 $ area ratio 8 puts vt*ln8 across xr1
xrdrop diode drop gnd rppd w=1u l=46u $ 12 kohm, 0.25 v keeps xq2 under 1.5 v vce at 2.625 v
xr1 ptat_top gnd gnd rppd w=1u l=10u $ 2.6 kohm, 21 ua at 27 c

* start-up
xmsense sense diode vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ half the core current, lifts sense to vcc once running
xmpull sense vcc gnd gnd sg13_hv_nmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 2 ua, holds sense low while the core is off
xminject base sense vcc vcc sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ kicks the pair while sense is low, off once running
.ends ptat_core

.subckt rail_buffer vcc gnd nbias ref fb out

* input pair and mirror
xmfb x fb tail gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ weak inversion for gm
xmref g ref tail gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ same as xmfb
xmload x x vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ low vsg keeps the pair saturated with its gates 0.4 v below vcc
xmout g x vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ same as xmload
xmtail tail nbias gnd gnd sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 10 ua

* output stage
xmpass out g vcc vcc sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166u $ short and wide, so its gate sits within 1 v of vcc and the error amplifier's nmos pair stays saturated at the 0.22 v drop of the cold corner
xmsink out nbias gnd gnd sg13_hv_nmos w=200u l=2u ng=20 as=42p ad=40p ps=244.2u pd=224u $ 400 ua through the pass device sets the rail's output conductance
xrz out comp gnd rppd w=1u l=16u $ moves the miller zero into the left half-plane
xcc comp g cap_cmim w=52u l=52u $ 4 pf, margin holds with 20 pf more on the rail
xcd out gnd cap_cmim w=52u l=52u $ 4 pf decoupling
.ends rail_buffer

.subckt switch_rail vcc gnd nbias ref fb out

* input pair and mirror
xmfb x fb tail gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as in rail_buffer
xmref g ref tail gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ same as xmfb
xmload x x vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ low vsg keeps the pair saturated with its gates 0.22 v or more below vcc
xmout g x vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ same as xmload
xmtail tail nbias gnd gnd sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 10 ua

* output stage
* a strobe draws up to 1.3 pc from vb_on and returns as much to vb_off within a nanosecond,
* far faster than the loop. both output devices are therefore tied to the rail by a
* capacitor above the loop's bandwidth and answer the kick as diodes would, the pass device
* sourcing and the sink sinking, with the gm of their 1.2 ma. the loop only holds the level.
xmpass out g vcc vcc sg13_hv_pmos w=640u l=0.5u ng=64 as=124.6p ad=121.6p ps=684.9u pd=664.3u $ wide for gm near weak inversion, gate within 1 v of vcc at the 0.22 v drop of the cold corner
xrz out comp gnd rppd w=1u l=16u $ moves the miller zero into the left half-plane
xcc comp g cap_cmim w=52u l=52u $ 4 pf, about three times the pass gate, so the gate follows the rail above the loop's bandwidth
xcd out gnd cap_cmim w=20u l=20u $ 0.6 pf; a larger reservoir lengthens the recovery more than it shrinks the kick

* sink
xmrep pd nbias gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 20 ua, as xmnref
xmpd pd pd vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpf sb pd vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same as xmpd
xmsb sb sb gnd gnd sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ replica of one sink unit
xrb sb sg gnd rhigh w=0.5u l=20u $ 59 kohm, with xcs 120 ns: long against a strobe's recovery
xcs out sg cap_cmim w=36u l=36u $ 2 pf, above the sink gate's 1.4 pf, ties the gate to the rail
xmsink out sg gnd gnd sg13_hv_nmos w=600u l=0.5u ng=60 as=117p ad=114p ps=643.4u pd=622.8u $ 60 units, 1.2 ma
.ends switch_rail

.subckt tail_mirror vcc gnd pgate nbias base out top ref_in

xmfeed top pgate vcc vcc sg13_hv_pmos w=259u l=2u ng=26 as=52.2p ad=49.21p ps=289.4u pd=268.9u $ 13 times the core current, the load of top included
xqcas top ref_in mid gnd npn13G2 Nx=1 selft=0 dtemp=3.3 $ holds the replica near the vce of the tails, so both heat alike
xqrep mid base emit gnd npn13G2 Nx=1 selft=0 dtemp=1.24 $ replica of one tail unit
xrrep emit gnd gnd rppd w=2u l=2.82u $ 400 ohm, drawn as in every tail unit
xqhelp drop top out gnd npn13G2 Nx=1 selft=0 dtemp=1.4 $ beta helper
xrdrop vcc drop gnd rppd w=1u l=18u $ 4.7 kohm, about 0.4 v keeps xqhelp under 1.45 v vce at 2.625 v and -20 c
xmsink out nbias gnd gnd sg13_hv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 60 ua keeps the helper emitter low-ohmic
xch top gnd cap_cmim w=58u l=58u $ 5 pf, dominant pole of the helper loop
xcd out gnd cap_cmim w=36u l=36u $ 2 pf decoupling
xrtop top gnd gnd rppd w=1u l=300u $ 80 kohm dc load of top
.ends tail_mirror

.subckt bias vcc gnd vb_tail vb_in vb_on vb_off

xcore vcc gnd pgate pgate base ptat_top ptat_core

* ptat copy into the rail string
xqcopy drop base copy gnd npn13G2 Nx=8 selft=0 dtemp=0.06 $ copy of xq2 at nearly the same vce
xrdrop ref_off drop gnd rppd w=1u l=148u $ 0.8 v more keeps xqcopy under 1.45 v vce at 2.625 v and -20 c
xrcopy copy gnd gnd rppd w=1u l=10u $ same as xr1
xron vcc ref_on gnd rppd w=1u l=48u $ 0.26 v drop at 27 c (0.22 to 0.32 v over temperature), low enough for 0.35 v across the input tail at 2.375 v
xroff ref_on ref_off gnd rppd w=1u l=64u $ 0.35 v below vb_on
xcon vcc ref_on cap_cmim w=26u l=26u $ 1 pf, filters the string noise
xcoff vcc ref_off cap_cmim w=26u l=26u $ same as xcon

* nmos bias
xmnref nbias pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 20 ua, same as xm1
xmndiode nbias nbias gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ vgs near 0.9 v leaves the sinks in saturation

* vb_in reference
* the input pair's collectors sit a steering vbe under vb_on, so its bases are referred
* to vb_on as well: a follower at a tenth of the steering density puts them 50 to 70 mv
* above the collectors at every supply and temperature
xqin vcc vb_on ref_in gnd npn13G2 Nx=1 selft=0 dtemp=0.5
xmin ref_in nbias gnd gnd sg13_hv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 24 ua
xcin ref_in gnd cap_cmim w=26u l=26u $ 1 pf, keeps vb_on's switching steps off vb_in

* rails
xon vcc gnd nbias ref_on vb_on vb_on switch_rail
xoff vcc gnd nbias ref_off vb_off vb_off switch_rail
xin vcc gnd nbias ref_in vb_in vb_in rail_buffer

xtail vcc gnd pgate nbias vb_tail vb_tail top ref_in tail_mirror
.ends bias
