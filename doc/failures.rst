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
