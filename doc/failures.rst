Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and the fix
that was taken. Figures are from ``signoff sim signoff/onevane.toml BENCH --corner tt``
on the schematic unless stated.

First-cut insertion gain of -13.8 dB
------------------------------------

The first cut, with 150 pH sum-node inductors and a 380 ohm differential sum resistor,
gave an average gain of -13.8 dB at 60 GHz. Probing each node showed a sum-node
impedance of only 39 - j54 ohm differential. The output stage's base capacitance, about
64 fF a side, was left unresonated, and the sum resistor took much of the steered
current. The sum inductors were cut to 90 pH so that the node resonates with the output
base, the resistor was raised to 1.1 kohm as a damper only, and the emitter degeneration
of both stages was reduced. The gain rose to -2.7 dB.

Gain and compression at I_h = 0.75 mA
-------------------------------------

With the smaller degeneration the input pair was driven past its bias current near
-9 dBm, and the average gain was still -2.7 dB. The input tail was raised from 12 to 16
bias units (I_h = 1 mA), which also raises the common-base fT. The gain rose to -0.9 dB
and the 45 degree state compresses at -8.9 dBm.

Quarter-wave section off 90 degrees after the current change
------------------------------------------------------------

At I_h = 1 mA the common-base load fell to 37.5 ohm and the section, still sized for
the old load, gave 99.4 degrees between states 4 and 0. A sweep of L, C and the shunt
inductor on the sparam bench set 105 pH and 55 fF, for 88.2 degrees and 0.03 dB, and
3.0 degrees RMS phase error at 60 GHz. The weight approximation alone accounts for
2.9 degrees of that.

Transient gain 1.4 dB low
-------------------------

The compression bench first used a 0.5 ps step with Gear integration, and its
small-signal gain in state 2 was 1.4 dB below the AC result. Gear integration damps a
60 GHz tone at 33 points a cycle. With a 0.2 ps step, or with trapezoidal integration
at 0.5 ps, the two agree within 0.1 dB. The compression bench uses the latter, which
runs in a third of the time.

Rail buffer margin with added rail capacitance
----------------------------------------------

The first rail buffer, with a 2 pF Miller capacitor and a 40 uA output sink, had 47 to
54 degrees of phase margin, and 31 to 44 degrees with 20 pF more on the rail. The Miller
capacitor was raised to 4 pF with a 16-square rppd zero resistor, the sink to 100 uA and
the pass device to 80 um. The margin is now 92 to 95 degrees, and 60 to 70 degrees with
the extra 20 pF.

Beta-helper loop with a negative return ratio
---------------------------------------------

The helper loop's return ratio was negative at DC (-3600 at tt). The replica device's
self-heating gave the high-impedance node above it a negative conductance. The vb_in
divider was tied from that node to ground, which loads it, and the loop now has a
positive return ratio of about 110 with 76 degrees of margin.

Replica hotter than the tails
-----------------------------

The tail replica sat at 1.5 V Vce against 0.4 V for the tails and ran about 4.5 K
hotter, so the tails carried more current than the replica. A cascode device with its
base on the vb_in reference now holds the replica near the tails' Vce.

Self-heating stalls in the bias block
-------------------------------------

The kit's self-heating model stalled zero-current operating points and slow supply
ramps, in turn in each device of the core, the copy and the cascode. Every npn13G2 of
the bias block takes selft = 0 with dtemp set to its own dissipation times rth at 27 C.
At tt the reference moves by less than 0.01 % against the self-heating model.

Wrong temperature of selft = 0 devices in ngspice
-------------------------------------------------

In ngspice 45 a npn13G2 with selft = 0 takes the temperature rise of the self-heating
instance listed after it in the netlist. Two devices reproduce it, a hot one and a cold
one with selft = 0, whose Vbe moves by 42 mV when the order is swapped. In the channel
this ran the bias block too hot (PTAT voltage +2.1 %, vb_on drop +10 mV at tt). The
bias block is therefore instantiated after every other npn13G2 in onevane.sp and in
each bench.

Held start by initial conditions
--------------------------------

The first run of the start-up bench that held the core at zero current used ``.ic``.
Its operating point failed, and with the start-up device removed the 10 ms ramp
stalled. The bench now holds the core at zero current with switches that it opens after
the supply is up.

Start-up by leakage hides a dead start-up circuit
-------------------------------------------------

With the start-up device removed from a local copy, the 1 us and the 10 ms supply ramps
both still started the core at every corner, because leakage in the model is enough to
leave the zero-current state. Only the run that holds the core at zero current with the
supply up and then releases it showed the fault, with a ratio below 1e-6. That run
stays in the bench and is the one the ratio is judged on when the others pass.

Base nets settling on the rails
-------------------------------

In the function bench the switched base nets took 11.7 ns to settle within 5 mV at tt,
against 2.3 ns with ideal rails. Each base that moves from vb_on to vb_off dumps about
0.21 pC into vb_off, and the rail buffer could sink only its 100 uA bias. The buffer's
output sink was raised to 400 uA, which cut the settling to 8.8 ns. The rest is the
buffer loop's own recovery, and every state is still in place with 11 ns to spare.

Operating point lost in mismatch samples
----------------------------------------

In the fixed-seed mismatch run of the sparam bench, some samples found no operating
point in some states. Gmin and source stepping failed, and the transient operating
point then ran for minutes or stopped on a too-small time step. With the steering
devices' self-heating turned off, the same sample converged in 2 s. The 32 off devices
of the array carry no current, which is the kit's self-heating stall. Every steering
device now takes selft = 0 with dtemp = 3.7 K, the rise of an on device. The typical
sparam run with and without self-heating in the array gave 3.440 and 3.439 degrees RMS
phase error and 0.017 and 0.007 dB average gain. The array is placed after every
self-heating device in onevane.sp because of the ordering fault above.

Degeneration resistors too narrow
---------------------------------

The first degeneration resistors were rsil 1 um wide carrying 2 mA and 4 mA. They were
widened to 3 um and 4 um at the same resistance.

No reset at time zero through d_cosim
-------------------------------------

The Icarus interface of d_cosim writes 0 to every decoder input at the start, so a
``rst_n`` that is low from time zero gives no falling edge, and the decoder stayed
unknown until a clock edge. The function bench now pulses ``rst_n`` low from 1 to
4 ns. Before the reset the decoder's outputs are 0, which puts every base on vb_off,
a safe state.

Function bench run time
-----------------------

The XSPICE bridges lower ngspice's truncation tolerance to 1, and the function bench at
tt took 324 s. Setting ``xtrtol=7`` restores the analog default and gives 202 s, with the
state phases moved by 0.2 degrees at most. A first base driver with a NOR latch for
break-before-make had 22 MOS devices, and the 18 drivers' MOS evaluation dominated the
run. The cross-coupled level shifter already breaks before it makes, so the latch was
removed and the driver has 12 MOS devices.

Average gain under the limit at the slow hot corner
---------------------------------------------------

The first landing gave -5.8 dB average gain at 60 GHz at ss, wcs, 2.375 V and 85 C, and
+5.5 dB at ff, bcs, 2.625 V and -20 C. State 0 was probed from the input to the emitter
node, to the sum node and to the output at each corner, and the HBT corner alone was
then moved at 27 C. It accounted for -3.8 and +3.6 dB, and the temperature for -1.4 and
+1.0 dB, while the MOS, resistor and MIM corners moved the gain by 0.1 dB or less. Most
of it lay in the stage from the emitter node into the sum node, whose real part was the
output pair's input, and in the output stage, whose Miller load also follows the HBT
corner. The sum node was given 1.1 kohm output bias resistors and a 2.7 kohm
differential resistor, its tank was tuned above the band so that the slow corner's
larger collector capacitance pulls it toward 60 GHz, and the output pair was neutralised
and given 6 mA a side. The average gain now spans -1.4 to +5.0 dB over the five corners
with the array extracted.

Output pair over-neutralised at the fast corner
-----------------------------------------------

The first neutralisation used 16 fF, the pair's full base-collector capacitance at tt.
At ff, bcs and -20 C it over-neutralised the pair, the magnitude of S22 reached 1.7 near 70 GHz and the
least mu from 20 to 120 GHz was 0.59 in state 0. With 12 fF and a 130 ohm back
termination the least mu in that range is 1.33 at all five corners, and 1.21 at ff MOS,
bcs HBT, wcs MIM and -20 C.

Input pair forward biased at the low supply
-------------------------------------------

vb_in was a tap of the tail mirror's replica, 0.44 V above vb_tail, while the input
pair's collectors sit a steering Vbe under vb_on. The two followed different rails, and
at 2.375 V the pair's base-collector junction was forward biased by 0.29 V at -20 C and
0.28 V at 85 C. vb_in is now taken from vb_on through an npn13G2 follower at a tenth of
the steering current density. The base-collector voltage is 0.05 to 0.07 V at every
corner and at both supply ends.

Rail buffer offset at a small drop
----------------------------------

With the vb_on drop cut from 0.47 to 0.30 V, vb_on still sat 0.53 V under vcc at
slow_hot. The 80/1 um pass device needed 1.3 to 1.4 V of gate drive, which pushed the
error amplifier's NMOS input pair into triode, with its gate only 0.3 V under vcc. A
160/0.5 um pass device with the same gate area needs 0.9 to 1.0 V, and the drop now
follows the string within 2 mV at every corner.

Output Vce set by base current
------------------------------

The output pair's Vce reached 1.51 V at slow_hot, because its base current flowed in
3.2 kohm bias resistors and pulled the emitters down. The bias resistors are now
1.1 kohm, and the sum resistor was raised to keep the node's load.

Operating point lost at fast_hot
--------------------------------

After the headroom changes the rf_stability bench at fast_hot found no operating point
in one of its 32 runs, every node going to NaN, and the start-up bench's fast ramp
stopped on a too-small time step at 0.6 us. Each passed with any one of a 1 pF capacitor
on the vb_in reference, a self-heating follower, the old pass device or a smaller gmin,
so no single instance was at fault. The reference now has its 1 pF, which also keeps
vb_on's switching steps off vb_in, and the pass device is 160/0.5 um rather than the
320/0.5 um first tried. Both benches pass at every corner.

Self-heating in the extracted array
-----------------------------------

Magic's extraction of the array keeps the devices' sizes but not the schematic's
selft = 0 and dtemp = 3.7 K, so the 32 off devices of the extracted array ran the
kit's self-heating model from zero current. The operating point of the rf_stability
deck at fast_cold was then lost. layout/extracted.py writes the extracted netlist again
with the schematic's setting on every device, and both sign-off configurations simulate
that netlist through their ``extracted`` key. LVS and the capacitance check of the pex
item still run on Magic's own extraction.

Quarter-wave phase with the array extracted
-------------------------------------------

The extracted emitter nets carry 15.5 fF each against the 6 fF estimate, and the I/Q
phase difference fell from 90.5 to 82.3 degrees at tt. The shunt inductors were cut from
400 to 350 pH and the section's capacitors raised from 60 to 64 fF, which gives
89.8 degrees at tt and 85.4 to 93.0 degrees over the corners. The section had gone from
55 fF and 105 pH to 60 fF and 95 pH earlier, when the schematic was centred between the
MIM corners.

Stability bench loop left floating
----------------------------------

When vb_in moved to the follower, the tail mirror's ``ref_in`` became an input, and the
stability bench's opened helper loop left it floating. The operating point failed at
three corners. The opened mirror's cascode base now takes the block's own reference.

Temperature limiting message
----------------------------

Every bench with a self-heating npn13G2 logs "The temperature limiting function received
NaN" once, at its first operating point. A search that replaced each block in turn by
ideal parts found no single instance behind it. The thermal node of the device is NaN
after the first Newton step from the all-zero start, and ngspice resets it and
converges. A nodeset of all 442 nodes at the converged point removes the message, and
the operating bench's figures agree with and without it to six digits. The nodeset was
not kept, because it would need renewing at every retune.

Emitter buses outside the first drawn array
-------------------------------------------

The first draft of the array ran every row's emitter strap out to buses beside the
array, and each emitter net carried 20 fF of wiring. The extra capacitance on the I path
pulled the I/Q phase difference to 82.6 degrees, for 4.7 degrees RMS phase error at tt.
The buses were moved onto Metal5 over the array, each strap was cut to three devices,
and the collector and base vias were moved off the emitter pin. The emitter nets fell to
15.5 fF and the error to 4.1 degrees, before the section was retuned.

Unequal coupling from the emitter buses to the sum lines
--------------------------------------------------------

In the second draft the I bus ran beside a sum_p strap and the Q bus beside a sum_n
strap. About 1 fF of differential coupling a pair fed the sum voltage back into the
emitters and cost 0.4 degrees of RMS phase error. The collector straps were placed so
that each I bus lies midway between a sum_p and a sum_n strap and each Q bus is 4.3 um
from the nearest one, and every emitter strap crosses one strap of each sum line. The
I buses' couplings to sum_p and sum_n now agree within 0.03 fF.

Mismatch worst case from the I/Q split
--------------------------------------

With the array extracted, the fixed-seed mismatch run gave a worst RMS phase error of
9.3 degrees at 60 GHz, over the plan's 9 degrees, and sample 16 had an I/Q amplitude
ratio of -4.2 dB. The same sample with the input pair's mismatch turned off gave
3.8 degrees, and separate emitter resistors for the two halves of a side changed it by
less than 0.1 degree. The current of each half follows the area of its one device, which
the kit draws with 10 % sigma for each instance, and a Q half that runs low also raises
the common-base load behind the pi section. Each half is now two instances. The total
device area doubled and the pair's own emitter resistance halved, so the external
degeneration went from 12 to 20 ohm to keep the gain and the compression point. The
worst of the 30 samples is now 6.4 degrees.

Start-up runs stopped on a collapsed time step
----------------------------------------------

After vb_in moved to the follower, the start-up bench's 1 us ramp stopped on a time step
of 1e-20 s near 0.65 us at fast_hot and at ff MOS with slow HBTs at 85 C, and the 10 ms
ramp of a copy without the start-up device stopped at 2.2 ms at slow_hot, each with
trouble at the input pair's base. A crash is no catch, so the planted start-up fault was
lost at that corner. The runs now take a 2 ns step in the 1 us ramps and a 2 us step in
the 10 ms ramp. Every run completes at the five corners and the four crossings, the
clean channel gives a ratio of 1.00 and the copy without the start-up device 1.7e-7 to
7.0e-7. For a similar reason the stability bench's load devices now take selft = 0 with
dtemp, after its operating point was lost at ss MOS, bcs HBT and -20 C.

Model block runs lost in source stepping
----------------------------------------

The first array block of the model bench fed the emitter nodes from ideal DC current
sources. Its operating point failed at once without a node guess, and with one, 12 of 20
operating points still needed source stepping, so each AC run of the block took 5 to
16 s at tt. The input pair's own collectors now bias the array through 1 H feeds, which
are open at 60 GHz, and the drives are AC only. Each operating point then converges by
gmin stepping, as in the channel, and the bench's block runs take about a minute.

Model block runs lost at the hot corners
----------------------------------------

The output-stage block, with the bias block listed first, lost its transient operating
point at fast_hot and slow_hot. The bias block's selft = 0 devices took the temperature
rise of a self-heating device evaluated after them, as found before in the channel. The
bias block and the array now come last in every block deck, and the instance-order test
reads the model's decks too.

Model compression 4 dB early with a tanh law
--------------------------------------------

The first compression law was a tanh on the input pair's half current and on the output
stage's side current, with those DC currents as the limits. The model's 45 degree state
compressed at -11.7 dBm against the transistors' -7.7 dBm at tt. A tone sweep of the
input pair block showed a softer knee than a tanh, and at the deepest drive a
fundamental of 1.7 times the DC half current, which no limiter at that current can pass.
The cause of the higher limit was not traced. Each law is now a soft limiter,
``x / (1 + |x|^2p)^(1/2p)``, whose sharpness p and limit are both fitted to a tone sweep
of its own block. The model then gives -7.3 dBm at tt.

Common-mode oscillation of the released output stage
----------------------------------------------------

A mixed-mode run of the released channel (four 50 ohm single-ended ports, fast_cold,
state 0) gave the common-mode two-port a negative mu from 40 to 200 GHz, although the
differential mu was 1.0042. With an ideal vcc and a floating 100 ohm load a common-mode
kick grew by about 2 % per 100 ps. The input termination and the sum-node resistor were
differential only, the two sum-node inductors to vcc formed the same tank in common
mode, and the output pair's tail is a capacitance at RF. The input termination is now
two halves to a decoupled centre and the sum-node spirals meet at a centre tap fed
through 10 ohm. The first such run gave a least common-mode mu of 1.006, at 1 GHz, at the
five corners.

Spiral capacitance pulled the I/Q phase to 97 degrees
-----------------------------------------------------

With each spiral built from its geometry, the 350 pH emitter shunt spirals carry 16 fF
to the substrate at each end and the pi section's spirals 8 fF, against 2 fF before. The
I/Q phase at tt rose to 97.0 degrees and the RMS phase error at 64 GHz to 5.5 degrees.
The pi section's MIMs were cut from 6.5 to 6.3 um (about 59 fF), which gives 89.3 to
91.8 degrees over the five corners.

Sum route between the array and its tank
----------------------------------------

The first floor plan placed the sum-node spirals at the output pair, 66 and 75 um of
route from the array. The array's collector capacitance then sat behind 33 to 38 pH of
route, which formed a second resonance with the tank, and the average gain at 60 GHz
spread over 12.6 dB across the corners with its peak near 55 GHz. The spirals now sit at
the array's corners, 20 and 30 um from its sum exits, and 30 um feeds inside
output_stage carry the signal to the pair's coupling capacitors.

Operating points lost to NaN in the self-heating model
------------------------------------------------------

After the passives were made real, some states lost their AC operating point at some
corners (state 6 at fast_cold in one trial, state 12 at slow_hot in another), after
minutes of gmin stepping, with 'the temperature limiting function received NaN' and
singular matrices at the rail buffers' compensation nodes. A gmin of 1e-10 S in every
sign-off run settled the first case, and the self-heating devices of the input pair and
the output stage now take selft = 0 with their own rise at tt, which settled the second.
The first clean-clone sign-off then lost mismatch sample 25 at state 8: its operating
point, started from state 7's solution, fell through every stepping method into a
transient operating point that had not finished after 25 minutes. With gmin at 1e-9 S
and 100 Gohm from every node to ground the same sample ran its 16 states in 43 s, but a
whole sign-off with those options lost the operating point in 15 of the 30 mismatch
samples and in the stability bench at fast_cold, which had converged with 1e-10 S. The
sign-off keeps 1e-10 S. The cause was found later (next entry). The thermal time
constant of these devices is about 5 ns, long against every RF run, and their rise moves
by up to 6 K over the corners, which the fixed value leaves out.

Common-mode resonance near 150 GHz
----------------------------------

With the real spirals and the routes, the damped channel still gave a least common-mode
mu of 0.60 at 142 GHz at fast_cold, with |Scc22| of 1.63. A 10 ohm, 0.6 pF damper from
the output pair's tail to ground raised it to 0.955. 3.6 ohm base stoppers and 600 ohm
base bias resistors, which damp the bases in common mode, took it to above 1 at every
frequency, with the least value at 1 GHz.

Gain at slow_hot after the damping
----------------------------------

The base stoppers and the lower base bias resistors cost 1.6 dB, and the average gain at
slow_hot fell to -3.05 dB, 0.95 dB above the row. The output pair now runs at 8 mA a side
(Nx = 8, 3.5 ohm degeneration, a 64-unit tail and 16 fF neutralisation), and the
sum-node spirals were cut to 37 um to centre the tank again.

Compression fitted before the couplings settled
-----------------------------------------------

The compression bench switched on its full tone at time zero and fitted 150 to 300 ps
later, while the coupling capacitors and the base bias settle in 0.7 to 1.3 ns. The tone
now rises over a 1 ns raised-cosine ramp, each level runs 3.25 ns and the fit takes the
last 250 ps. At 1 ps steps with trapezoidal integration a level costs about 20 s.

Operating points behind a failed plain Newton start
---------------------------------------------------

Every state of the S-parameter deck first ran plain Newton from the simulator's junction
guess, which never converged with the 18 base drivers' level shifters and the bias loops
in the circuit; the gmin stepping that followed started from the iterate that Newton had
left, and at some states and mismatch draws fell through to source stepping or the
transient operating point, 2 to 16 minutes a run. A run of the 16 operating points alone
at tt took 94 s that way (eight states by dynamic gmin stepping, six by true gmin
stepping, one by source stepping, one by the transient operating point). With the
simulator's noopiter option the stepping starts from the guess itself: the same 16 took
22 to 34 s at each of the five corners, every one by dynamic gmin stepping, and the 30
mismatch samples ran in 26 to 54 s each. The decks that judge only operating points and
AC (sparam, rf_stability, stability and the model's array deck) take the option, and so
does the model's output deck, whose short transients found their first point with it at
every corner. With the option in every run the start-up bench stopped at its first time
point at all five corners, so the other transient decks keep plain Newton first.

Node set of the model's output deck
-----------------------------------

The model's output-stage deck carried a node set from before the self-heating devices
took a fixed rise, with the tail, emitter and base levels of the first output stage.
After the retune it pointed the operating point away from the solution: every one of
its 18 operating points fell to a failed transient operating point at tt, the bench gave
no value and the planted wiring fault could catch nothing. The node set was removed; the
deck now starts from the simulator's guess with stepping first, at every corner.

Factoring time at the cold corners
----------------------------------

In two sign-off runs the compression bench took 614 and 844 s at slow_cold against 602
and 738 s at tt. In a 0.6 ns trial of its first level the matrix factoring took 5.0 s at
slow_cold against 0.87 s at tt, for 1719 and 1730 iterations. The likely cause is that
at -20 C some pivots fall under the sparse solver's absolute pivot threshold of 1e-13,
so that it orders the matrix again: with pivtol = 1e-20 the same trial factored in
0.67 s, and its waveforms agreed with the first within 0.2 pV. Every sign-off run now
takes pivtol = 1e-20.

Repeated time points in the function record
-------------------------------------------

The function bench's post step failed at tt in one sign-off with "time does not rise":
the simulator had written the same time point six times while it settled the decoder's
events at 182.266 ns. The base-settling check now takes the last sample of each repeated
time point and fails only where time falls; a test feeds it a record with repeats.

Start-up runs longer than their settling
----------------------------------------

The fast-ramp and held start-up runs ran 20 and 25 us at a 2 ns step, while every rail
is within 0.1 % of its end value 1.7 us after the ramp starts and 1.1 us after the
release at the five corners. They now run 5 and 10 us, which took the bench from 170 to
300 s a corner to about 135 s with eight runs at once, as before, and the planted dead start-up still
reads 9.5e-6 to 1.5e-5 in the held run. A pacer with corners every 2 ns through the ramp
was tried first and made it slower: the simulator cuts its step after every corner.

Compression levels past the 1 dB point
--------------------------------------

The compression bench ran all nine drive levels at every corner, though the 1 dB point
lies at -11.2 dBm at fast_cold, and the levels above it, whose strong harmonics take the
most time points, only fed a curve that the post step does not read past its first
crossing. The sweep now stops at the first level whose gain, estimated in the deck, lies
1.1 dB under the small-signal gain; the post step still finds the 1 dB point from the
files and fails if no level reaches it. fast_cold runs five levels, slow_cold six, tt
seven, fast_hot eight and slow_hot all nine, and the five P1dB figures did not move.
A test runs the deck's sweep on a tanh limiter whose compression is known.

Supply resonance of the bond wires
----------------------------------

The first supply network held 24 pF of cap_cmim on vcc and 2 pF on vdd_dig, undamped,
behind the 0.5 nH and 0.2 ohm of each bond wire. The supply_impedance bench (1 A into the
on-chip rail, state 0, schematic with the array extracted, five corners) read a vcc peak
of 37.0 to 39.9 ohm at 1.27 to 1.40 GHz (38.5 ohm at 1.33 GHz at tt), and a vdd_dig peak
of 311 to 407 ohm near 5 GHz with a Q of 19 to 27. In the function bench at tt each
strobe rang vcc at 1.33 GHz with 9.3 mV peak to peak, still 2 mV from 4 to 8 ns after the
strobe. vcc read 0.11 ohm at 60 GHz only because cap_cmim has no plate inductance. The
same four plates as cap_rfcmim with their widest feed read 2.7 ohm there.

A run with the decoupling removed gave the channel's own load on vcc, about 70 ohm and
4 pF near 1.3 GHz, falling to about 4 ohm at 60 GHz. Candidate networks were combined with
that load by superposition in scratch runs outside the repository. A bulk of 22 pF behind
5 ohm still peaked at 7.4 ohm at tt and 7.9 ohm at fast_cold, and 30 pF was taken. Each
rail now keeps a small undamped part and puts a bulk about four times larger behind a
resistor near the least-peak value for its wire and undamped part (3 pF and 30 pF behind
5.4 ohm on vcc, 0.5 pF and 2 pF behind 22 ohm on vdd_dig). The undamped vcc part is five
20 um cap_rfcmim, which resonate near 60 GHz with their own plate inductance. The same
bench now reads a vcc peak of 5.8 to 6.6 ohm at 1.4 to 2.0 GHz, 0.11 to 0.25 ohm at
60 GHz, and a vdd_dig Q of 0.75 to 1.14 (peak 26 to 30 ohm). The strobe ripple on vcc at
tt fell to 6.0 mV, and under 0.1 mV remains 2 ns after the strobe. At tt the sparam
figures did not move in their fourth digit, and the least common-mode mu above 10 GHz in
the rf_stability bench rose from 1.072 at 10 GHz to 1.176 at 129 GHz.

The first bulk put half of its 30 pF in 84 thick-oxide NMOS devices under four 50 um
MIMs, which halved its area for about the same impedance. The start-up bench's 10 ms ramp
then cut its time step from about 1.8 V of supply on and had not finished after
20 minutes, against 71 s with the first network. In scratch runs of that ramp alone up to
1.9 V, the bulk in MIM alone took 41 s, the NMOS bulk 140 s, and PMOS devices in place of
the NMOS had not finished after 170 s. The bulk is now MIM alone, at 20,000 um2.

Spiral inductance above its geometry below the band
---------------------------------------------------

The released spiral subcircuit put the whole loss for Q = 15 at 60 GHz into a series
square-root ladder, whose branch inductances add below their corners. The emitter shunt
spiral read 496 pH at 1 GHz and 388 pH at 10 GHz against its current-sheet 353 pH, and
every spiral about 40 % more at 1 GHz. A TopMetal2 track's own skin loss at 60 GHz is only
2.9 to 3.1 times its DC resistance (a 0.37 um skin depth round a 3 um thick cross-section),
where Q = 15 asks for 12.6 times in the emitter shunt. The ladder now carries only the
track's skin loss, fitted to the strip's resistance from 10 to 200 GHz within 2.5 %, and a
substrate branch at each end (the oxide in series with a resistance) carries the rest,
sized for Q = 15 in the spiral's own connection. Every spiral now reads within 4.5 % of its
current-sheet value at 1 GHz and exactly that value at 60 GHz (measure/inductor.py,
checked in ngspice by tests/test_inductor.py).

Of the two substrate resistances that give Q = 15, the higher one (1.3 kohm for the
emitter shunt, 1.2 kohm for the collector spiral) would leave the oxide capacitance as a
resistance in series at 60 GHz, so that the 15.7 fF at each end of the emitter shunt
would act as about 0.3 fF. The lower one (10 and 37 ohm) keeps it a capacitance, as the
geometry gives it, and is taken. The one-turn sum-node spirals have only 4.2 fF at each
end, whose branch can lower Q to no less than about 25, so their substrate branch takes
its most (626 ohm) and 0.42 ohm of crowding resistance in the track the rest. The
released ladder is kept as the series form (spiral_form = 1), and the records run the
stability bench in both forms.

In its own connection the released emitter shunt had a Q of 8.7, lowered by its own
capacitance near its 93 GHz self-resonance, and the collector spiral 11.3. With both at
15 the sparam bench at tt (schematic, array extracted) read 86.7 degrees between states
4 and 0 and 3.25 degrees of RMS phase error at 60 GHz, against 90.6 and 2.97 before.
The pi section's MIMs went from 6.3 to 6.5 um, which gave 90.0 degrees, 0.21 dB between
the paths and 2.95 degrees at tt, and 2.92 to 3.62 degrees over the five corners. A
larger pi spiral (61 to 61.5 um) met 90 degrees too, but with 0.43 to 0.52 dB between the
paths.

Common-mode resonance of the output near 140 GHz
------------------------------------------------

On a grid of 100 points a decade the least common-mode mu of the released channel above
10 GHz was 1.0295 at 138 GHz at fast_cold and 1.103 at 135 GHz at fast_hot (rf_stability
in the series spiral form, schematic with the array extracted), with the output's
common-mode reflection near 0.96. Scratch decks of state 0 at fast_cold traced it to the
output pair. In common mode the emitters are held only by the tail node, which is mostly
the collector capacitance of the eight Nx = 8 tail devices and swamps the 10 ohm damper,
so the pair's base shows a negative resistance. The base coupling capacitor's plate
inductance (about 14 pH) and the 30 um feed route (about 15 pH) ring against the base
capacitance there, and the collectors see it through Cbc and the cross-coupled
neutralisation, which add in common mode. An ideal current source in place of the tail
devices lifted the minimum to 1.37, and an ideal base coupling capacitor or a feed route
without inductance moved the dip to 163 to 166 GHz, where it fell below 1.02.

The pair's emitters now meet at their own node, damped by 5 ohm through 0.6 pF, and the
tail devices sit behind 25 ohm, which costs them 0.4 V of their 0.9 V Vce at slow_hot. The
collector spirals meet at a common end fed from vcc through 3 ohm, which damps the
output's common mode below the band, where the least common-mode mu had been 1.07 to 1.13
at 10 GHz. The least common-mode mu from 10 GHz up is now 1.33 or more at every corner
with the split spirals and 1.30 or more in the series form (``make records``), and the
in-band figures moved by at most 0.11 dB of average gain. A larger common-end resistance
lowers the collectors further, and their added Cbc moves the neutralisation off at
60 GHz.

8 ohm at the collector spirals' common end with 0.47 pF across it also lifted the
differential mu at 10 to 14 GHz from 1.08 to 1.31 or more in state-0 scratch decks, but
cost 0.10 to 0.19 dB of gain at 60 GHz and 0.14 to 0.21 dB at 64 GHz, and was not taken.

Start-up working point lost at tt
---------------------------------

With the damped supply, the common-mode damping of the output and the split spirals in
place, the start-up bench's working point at tt failed: plain Newton, gmin stepping from
Newton's last iterate, source stepping and the transient operating point all gave up
after 8 minutes, so the bench wrote no working point and the row gave no value in the
sign-off. The operating bench's operating point at tt fell back to the transient one in
the same run. Gmin stepping from the junction guess (noopiter) converged in 6 s to the
same point (55 mW, vb_on 0.264 V below vcc). The start-up bench now takes its working
point after its three supply runs, with noopiter set only there, because the option
also stops uic runs at their first time point. The operating bench takes noopiter, and
its figures at tt moved by under 0.01 mW.

The same sign-off ran the start-up bench's held run in 4.5 to 5 minutes a corner with
eight runs at once, against about 1.5 minutes before, and the slow ramp at tt in 10
minutes. In scratch runs of the held run at slow_cold, the split spirals took 58,000
Newton iterations for 5,700 time points, the series form 12,500, and small changes to
the split ladder (its weights, three times its loss, or none of it) 14,000 to 18,500.
Replacing any one of three kit resistors of the output stage by an ideal one cut the
slow ramp's iterations twelvefold. No element was found that the solver's difficulty
follows, so the bench's settings were left as they are, and the time is the cost.

Dead start-up not caught at fast_cold
-------------------------------------

The first clean-clone sign-off of the channel above ran the planted dead start-up (the
start-up device removed) at the five corners, and at fast_cold its slow ramp stopped at
7.07 ms with 'Timestep too small' at a device of the input pair. The run gave no value,
so the sign-off could not count the fault as caught, though the held run that catches it
read 1e-4 or less at the other four corners. Gear with a 1 us step, trapezoidal
integration and reltol 1e-3 stopped the same way in scratch runs of that deck; a gmin of
1 nS in the slow ramp alone ran it in 55 s. With every tail off, the channel's nodes hang
on junctions alone: a held run cut at 3 us, all of it with the core off, took 15.5 Newton
iterations a time point at the configuration's 0.1 nS and 5.4 at 1 nS. The slow ramp now
sets 1 nS. The held run keeps 0.1 nS, because with 1 nS there the copy without the
start-up device started at fast_hot within 5 us of the release: the raised gmin is a
leakage that the silicon need not have.

The held run of a dead core is all off-state time points, and that sign-off spent 10 to
19 minutes a corner on it. The hold now ends at 2 us, 1 us after the supply is up, and
the run at 6 us, four times the 1.1 us the rails take to settle after the release.
In scratch runs of the start-up bench at the five corners with ten runs at once (plain
and without the start-up device, `signoff sim signoff/onevane.toml startup --corner C`),
the channel reads 1.00 in all three runs at every corner, the copy without the start-up
device reads 9.5e-6 to 1.5e-5 in the held run and 1.00 in both ramps, and that copy's
held run took 4 to 10 minutes a corner.

No ring to measure in the kick at slow_hot
------------------------------------------

With the output's common mode damped as above, the records run of the floating-load kick
gave no ratio at slow_hot in either state: the fit of the strongest tone from 20 to
150 GHz found none larger than what remained around it, in windows starting at 20, 30,
40 and 60 ps, while the common mode's peak-to-peak fell from 22 mV in the first 20 ps
to 0.16 mV from 60 to 160 ps and 1.3 uV at 1.06 ns. At the other four corners the ring
falls to 2.7e-6 to 8.5e-6 of itself in 1 ns. The measurement still refuses a record with
no ring rather than report one, so doc/records.rst lists the run as a failure.

Start-up slow ramp stalls at one crossing
-----------------------------------------

With the slow ramp at 1 nS, ``make crossed`` lost the start-up bench at
fast_devices_slow_passives: ngspice had not finished after its 30 minute time-out. In
scratch runs of that crossing's slow ramp alone, 0.1 nS ran it in 67 s at its 2 us step
throughout. At 1 nS the step was cut again and again from about 5.5 ms, where the core
has been running since about 5 ms, and the run reached 7.4 ms after 13 minutes. 0.3 nS,
2 nS, trapezoidal integration and a 1 us step at 1 nS had not finished there after 5 to
16 minutes, and a transient iteration limit of 40 changed no iteration count. The deck without the start-up device at fast_cold, which stops at
7.07 ms at 0.1 nS, ran at 0.3, 1 and 2 nS in 63 to 85 s. At 0.1 nS, vntol 1e-5 ran the
crossing in 61 s but stopped that deck at 6.98 ms, and abstol 1e-10 stopped it at 4.6 ms
(at 4.7 ms with 1 nS). No setting was found that runs both. The sign-off's five corners,
with and without the start-up device, run at 1 nS, so the bench keeps 1 nS, and
doc/crossed_corners.rst lists that crossing's start-up as not measured.

One transient for the compression levels
----------------------------------------

The compression bench ran each drive level as its own 3.25 ns transient from a cold
start, and took 592 to 1022 s a corner in a sign-off of a clean clone. It now runs one
transient. The first level is the old one (1 ns raised-cosine ramp, fit from 3.0 to 3.25 ns), and each later level follows a
100 ps raised-cosine edge and is held 0.5 ns, with the fit over its last 250 ps. The
simulator pauses at the end of every level, and the sweep stops after the same level as
before. The post step reads the record with the deck's schedule of levels, and fails where
a level's drive differs from the schedule or its fit starts less than 150 ps after its
edge.

At tt, holds of 0.5, 0.75 and 2.35 ns gave -7.393, -7.398 and -7.403 dBm, and at
slow_cold 0.5 and 2.35 ns gave -9.099 and -9.110 dBm, so the bias still drifts by about
0.01 dB in the 2 ns after an edge. With the 0.5 ns hold the five corners read -7.39 (tt),
-9.10 (slow_cold), -5.66 (fast_hot), -3.76 (slow_hot) and -11.22 dBm (fast_cold), 0.011 to
0.021 dB above that sign-off's -7.41, -9.11, -5.67, -3.77 and -11.24 dBm, in 195 to 274 s
a corner. These runs were ``signoff sim signoff/onevane.toml compression --corner CORNER
-j 1`` (the hold trials with ``--at hold=...``), with the array extracted and the other
cells as schematics.

Beam switching held by the rails' recovery
------------------------------------------

The function bench gave a base settling of 8.6 to 10.9 ns after a strobe, so each state
was held 15 ns. A scratch deck of the channel with its controls stepped directly (no
tone, states 0, 8, 12, 0 and 1 for 15 ns each, at tt) showed the cause. A jump of six
cells pulled vb_on down by 175 mV and pushed vb_off up by 99 mV, and the bases followed
the rails back for 11.3 ns (9.5 ns for the three cells of 0 to 8). Both rails came from
the Miller-compensated rail_buffer, whose pass device answered a kick with the gm of its
400 uA alone, while its sink was a fixed 400 uA, so vb_off slewed back.

Each attempt was run in that deck at tt:

- A 20 pF reservoir on each rail, a 1 mA sink and a 1.5 pF Miller capacitor halved the
  kick but left 10.3 to 11.5 ns.
- A current-mirror amplifier with a tenfold output mirror (500 uA) and 20 pF gave 8.9 to
  11.0 ns, with vb_on 33 mV under its reference from the mirror's unequal drain voltages.
- Tying both output devices to the rail above the loop's bandwidth, the pass device by its
  Miller capacitor and an NMOS sink by 2 pF on its gate, gave 3.4 to 3.7 ns with 480 um of
  pass device and 0.8 mA of sink. A 640 um pass device and a 1.2 mA sink gave 3.0 to
  3.4 ns, base drivers of four times the width 2.7 to 2.9 ns, and a 0.6 pF reservoir in
  place of 4 pF 2.6 to 2.8 ns. 10 pF lengthened it to 3.8 to 4.3 ns.
- Halving vb_on's sink to save 2.5 mW left its pass device too little gm, and six cells
  took 7.6 ns.

The rails are now switch_rail, the last form above. In the same deck at the five corners
(tt, slow_cold, fast_hot, slow_hot, fast_cold), counted from the control edge without the
decoder, the bases settle in 2.59, 3.20, 2.32, 3.93 and 1.76 ns after 0 to 8, in 2.83,
3.47, 2.52, 4.22 and 1.99 ns after a jump of six cells, and in 2.00 to 3.33 ns after a
step of one cell. The bias loops' least phase margin is unchanged (74.4 to 81.8 degrees,
the rails' own 79.3 to 84.2). The power at tt rose from 54.8 to 61.5 mW, and the strobe's
ripple on the on-chip vcc at tt from 6.0 to 12.3 mV. The function bench now holds each
state one clock period. The switching bench, which times the output's phase and gain
rather than the bases, read 3.04, 3.79, 2.84, 4.30 and 2.53 ns (worst of its three
transitions) on the released rails and 2.42, 2.74, 2.21, 3.48 and 1.85 ns on these, at
the five corners in the order above.

Start-up slow ramp that crawls at fast_hot
------------------------------------------

With the switching rails and the wider base drivers, the start-up bench's 10 ms ramp at
fast_hot cut its step from 2 us to a few nanoseconds from about 6.2 ms (1.6 V of supply)
on. In a clean-clone sign-off that corner's bench took 48 minutes, where it had taken
under 3, and scratch copies of the same deck took 15 to 22 minutes. No oscillation lies
behind it: the channel held at 1.65 V with steps of 0.2 ns or less settled without one
(a scratch run of 2 us at fast_hot). Copies with the released base drivers, or with the
sink's gate tied to its replica, ran the same ramp in under 2.5 minutes, but each of
those gives up part of the switching speed.

The slow ramp alone was run in scratch decks at the five corners, on the channel and on
the copy without the start-up device, at several values of gmin. Each value crawled or
stopped early in exactly one of the ten:

- 0.3 nS: the copy at slow_hot crawled.
- 0.5 and 0.7 nS: the copy at fast_hot crawled.
- 1 nS: the channel at fast_hot crawled and finished.
- 1.2 nS: the channel at fast_hot and at slow_hot had not finished after 4 minutes.
- 1.5 nS: the channel at fast_cold stopped at 2.49 ms.
- 2 nS: the channel at slow_hot crawled.

At 1 nS, gear of order one, reltol 1e-3 and a 1 us step crawled at fast_hot as well, and
a 1 ms ramp had not ended there after 5 minutes. A 1 pS shunt on every node ran fast_hot
in under 2 minutes but made tt crawl on the channel and on the copy. A run that stops
early voids the sign-off's run, while one that crawls still finishes, so the ramp keeps
10 ms and 1 nS and the bench's time-out is raised to 80 minutes. At the other four
corners the whole bench took 2.4 to 2.7 minutes. The root cause in the solver was not
found, and that corner's bench sets the sign-off's wall time.
