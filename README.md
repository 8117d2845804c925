# Onevane

Onevane is a 4-bit vector-sum phase shifter for one receive channel of a 60 GHz
phased-array radio, designed at transistor level on IHP SG13G2. It sits between the
channel's LNA and an active combiner, with a 100 ohm differential source and load, and
sets the phase of the channel in 16 steps of 22.5 degrees with no trim.

The input pair's current is split into an I and a Q half. The Q half passes a lumped
quarter-wave pi section, and each half feeds a common-base current-steering VGA of three
unit cells and a dummy. Each cell steers its share of the current straight, crossed or to
the supply, so the I/Q weights 3/0, 3/1, 2/2, 1/3 and their rotations give the 16
states while every emitter node keeps four conducting devices. The sum nodes drive a
degenerated common-emitter output stage. The principle follows the vector-sum phase
shifter with a constant-load current-steering VGA of "A 60 GHz Phase Shifter Integrated
With LNA and PA ... for Phased Array Systems" (IEEE Journal of Solid-State Circuits,
vol. 45, no. 9, 2010), Sections II-A and II-B.

```
            vb_in vb_tail                                         vb_on vb_tail
              |    |                                                |    |
in_p,n --> [input_gm] --i_p,n-----------------> [vga_array] --sum_p,n--> [output_stage] --> out_p,n
                     \--qa_p,n--> [quarter_wave] --q_p,n--> [ I | Q ]
                                                               ^ 18 bases
                                            [base_driver] x18 -+
                                                   ^ ctl_i[8:0], ctl_q[8:0]
clk rst_n load next_state[3:0] strobe --> [decoder]       [bias] --> vb_tail vb_in vb_on vb_off
```

## Design

Every part that silicon adds to the schematic is in the signed-off view. Each spiral is
circuit/inductor.sp built from its drawn geometry on TopMetal2, after the equivalent
circuit of "Frequency-Independent Equivalent-Circuit Model for On-Chip Spiral Inductors"
(IEEE Journal of Solid-State Circuits, 2003). The series branch carries the current-sheet
inductance of "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE Journal
of Solid-State Circuits, 1999) and the track's own loss, its DC resistance from the sheet
resistance and a skin-effect ladder from the metal's thickness, which reaches 2.9 to 3.1
times the DC resistance at 60 GHz. Each end carries the oxide and edge capacitance of half
the track to the substrate in series with a substrate resistance, and the underpass adds
a capacitance across the ends. The substrate resistance takes the rest of the loss for
Q = 15 at 60 GHz in the connection in which the spiral is used: across both ends for the
emitter shunts, and with the far end at AC ground for the others (the pi section's far
end, the sum node's centre tap, the collector load's supply end). Of the two resistances
that give that Q, the lower is taken, which keeps the oxide a capacitance at 60 GHz. The
one-turn sum-node spirals have too little oxide to carry the rest, so their substrate
branch takes its most and a current-crowding resistance in the track the remainder. A
parameter (spiral_form = 1) puts the whole loss into a square-root series ladder instead,
as the released channel had it, and `make records` runs the stability bench in both forms.
Every RF MIM of 7 um or more is the kit's cap_rfcmim, with its plate inductance and
bottom-plate path. Each RF route between blocks is a TopMetal1 pi section
(circuit/route.sp, 0.5 pH/um, the kit's area and edge capacitance and sheet resistance)
with its length from the floor plan below. The benches feed vcc and vdd_dig through
0.5 nH and 0.2 ohm of bond wire and pad (bench/supply.sp), against the damped decoupling
described under Supply network.

| spiral | block | outer (um) | width (um) | spacing (um) | turns | L at 1 GHz (pH) | L at 60 GHz (pH) | C to substrate, each end (fF) | substrate (ohm) | Q at 60 GHz | connection |
|---|---|---|---|---|---|---|---|---|---|---|---|
| emitter shunt, I and Q | onevane | 72 | 6 | 2 | 2 | 361 | 353 | 15.7 | 10 | 15 | across both ends |
| pi section, each side | quarter_wave | 60 | 8 | 2 | 1 | 98 | 95 | 7.6 | 171 | 15 | far end grounded |
| sum node, each side | output_stage | 37 | 8 | 2 | 1 | 43 | 42 | 4.2 | 626 | 15 | far end grounded |
| output collector, each side | output_stage | 54 | 8 | 2 | 2 | 156 | 152 | 10.5 | 37 | 15 | far end grounded |

The inductance is that of the series branch (the admittance between the ends) and the Q
that of the impedance in the connection, both from measure/inductor.py, which
tests/test_inductor.py checks against the subcircuit in ngspice. The sum-node spirals
carry 0.42 ohm of crowding resistance, and the two-turn spirals 0.5 and 0.8 fF across
their ends from the underpass. In the series form the same spirals read 40 % more
inductance at 1 GHz and a Q in their connection of 8.7, 13.5, 14.6 and 11.3 at 60 GHz.

### Supply network

Each bond wire rings with the capacitance on chip, so each rail keeps a small undamped
part and puts a bulk about four times larger behind a resistor (circuit/decoupling.sp).
The resistor is near the value that gives the least peak for the wire against the
undamped part and the channel's own load.

| rail | undamped | damped bulk | damping |
|---|---|---|---|
| vcc | 3 pF, five 20 um cap_rfcmim under the output stage, resonant near 60 GHz with their own plate inductance | 30 pF, four 71 um cap_cmim | 5.4 ohm rsil, 10 um wide |
| vdd_dig | 0.5 pF, one 18 um cap_cmim | 2 pF, one 36 um cap_cmim | 22 ohm rsil, 2 um wide |

On the schematic with the array extracted (`signoff sim signoff/onevane.toml
supply_impedance` at the five corners, state 0, in `make records`), vcc peaks at 5.7 to
6.5 ohm between 1.35 and 1.95 GHz and reads 0.11 to 0.25 ohm at 60 GHz. vdd_dig peaks at
25 to 28 ohm between 5.0 and 7.2 GHz with a Q of 0.73 to 1.10. In the function bench at tt a strobe moves the
on-chip vcc by 12.3 mV peak to peak (vcc_ripple_mv), and under 0.05 mV remains from 2 ns
after it to the state's tone.

### Common mode

A differential tank is a tank in common mode too, and the released output stage
oscillated there with a floating load. Each port and tank is therefore damped in common
mode. The input termination is two 50 ohm halves to a centre decoupled by 0.6 pF, which
also feeds the base bias. The two sum-node spirals meet at a centre tap fed from vcc
through 10 ohm, which damps the tank in common mode and carries no differential current.
A capacitive tail gives the output pair a negative common-mode resistance. The base
coupling capacitors' plate inductance and the feed routes ring against it near 140 GHz,
seen at the collectors through Cbc and the cross-coupled neutralisation, which add in
common mode. The pair's emitters therefore meet at their own node, damped by 5 ohm
through 0.6 pF, and the tail devices sit behind 25 ohm so that their collector
capacitance does not short the damper. The collector spirals meet at a common end fed
from vcc through 3 ohm, which damps the output's common mode below the band, where the
port sees only the spirals through the coupling capacitors. 3.6 ohm base stoppers and
600 ohm base bias resistors damp the bases. None of these carries differential current.

The stability bench judges the common-mode two-port referred to 25 ohm as well as the
differential one, so the channel is stable with any passive common-mode termination, a
floating load included. Its least values lie at 1 GHz, where the coupling capacitors
leave the ports nearly lossless, so it also prints the least of each from 10 GHz up on a
grid of 100 points a decade. The common-mode figure there is held to 1.2 in both spiral
forms (doc/records.rst). The differential figure from 10 GHz up lies at 10 GHz itself
(about 1.08), where the output port looks through the coupling capacitors into the
collector spirals alone.

### Gain over the corners

The HBT corner sets most of the gain spread. Probes of state 0 at 60 GHz put 3.4 dB of
the spread between slow_hot and fast_cold in the input pair's transconductance, about
6 dB in the common-base stage and the sum node, and 3 dB in the output stage, and
changing only the resistor or capacitor corner moves the gain by under 0.7 dB. The
tanks are centred in the band instead of tilted against the corner: the sum-node tank
sits near 61 GHz at tt with the extracted array and the routes, so that the average
gain at 57, 60 and 64 GHz lies within 1.6 dB at every corner. The gain
is lowest at slow_hot and highest at fast_cold, where the output stage compresses first,
so the output pair runs at 8 mA a side (Nx = 8, 3.5 ohm degeneration) to hold both rows.
The self-heating npn13G2 of the input pair and the output stage take selft = 0 with
their own temperature rise at tt, because the kit's self-heating model sent the
operating point to NaN during gmin stepping at some corners and states, and the device's
5 ns thermal time constant is long against every RF run.

### Floor plan

The drawn array (40 x 57 um) is the reference. The input pair and the pi section sit
above it, on the side of its emitter buses, and the output stage to its right, with its
two sum-node spirals at the array's top and bottom right corners, where sum_p and sum_n
leave the array 53 um apart. The base drivers stand in a column on the array's left, with
the vdd_dig decoupling beside them. The bias block and the damped vcc bulk lie below the
array, and the undamped vcc MIMs in a row between the bulk and the output stage's lower
spirals, close to the collectors' return. Coordinates are of each block's centre, in um,
from the array's lower left corner.

| block | centre (x, y) | size |
|---|---|---|
| vga_array (drawn) | 20, 28 | 40 x 57 |
| input_gm | 10, 100 | 40 x 30 |
| quarter_wave, both sides | 75, 110 | 130 x 60 |
| emitter shunt spirals, I and Q | -45, 95 and 150, 95 | 72 x 72 each |
| output_stage, pair and back terminations | 95, 28 | 40 x 40 |
| sum-node spirals | 70, 75 and 70, -20 | 37 x 37 each |
| output collector spirals | 140, 60 and 140, -5 | 54 x 54 each |
| base drivers, 18 | -30, 28 | 30 x 120 |
| bias | -5, -102 | 110 x 80 |
| vcc decoupling, undamped MIMs | 125, -50 | 108 x 20 |
| vcc decoupling, damped bulk | 126, -134 | 144 x 144 |
| vdd_dig decoupling | -76, -12 | 58 x 40 |

| route | from, to | length (um) |
|---|---|---|
| in_p, in_n | port to input_gm | 20 each |
| i_p, i_n | input_gm to the array's I buses | 40 each |
| qa_p, qa_n | input_gm to the pi section | 30 each |
| q_p, q_n | pi section to the array's Q buses | 40 each |
| sh_i, sh_q | emitter buses to the shunt spirals | 20 each side |
| sum_p | array top edge to its sum-node spiral | 30 |
| sum_n | array bottom edge to its sum-node spiral | 20 |
| feed_p, feed_n | sum-node spirals to the output pair's coupling capacitors (inside output_stage) | 30 each |
| out_p, out_n | output coupling to the port | 20 each |

The base tracks carry 2 fF each, and the nets inside input_gm and output_stage, which are
not drawn, carry estimated loads in those files.

### Headroom and bias

Headroom at the low supply is set by the input pair, whose collectors sit a steering
Vbe under vb_on. Its base reference vb_in is therefore taken from vb_on too, through an
npn13G2 follower at a tenth of the steering devices' current density, and buffered.
The input pair's base then sits 50 to 70 mV above its collectors at every supply and
temperature. The vb_on drop is 0.26 V at 27 C (PTAT, 0.22 to 0.32 V over temperature),
which holds every npn13G2 under 1.45 V at 2.625 V. The input tail is four Nx = 2 devices
at twice the unit's current density with 73 ohm each, so that its Vbe takes part of the
degeneration and the tail keeps 0.35 V of Vce at 2.375 V. Each rail's pass device is
short and wide (160/0.5 um on vb_in, 640/0.5 um on vb_on and vb_off), so that its gate
stays within 1 V of vcc and the error amplifier's input pair stays saturated at the
smallest drop.

The start-up and stability benches load the bias with the whole channel through the
supply network.

### Beam switching

A strobe moves each switching base's 0.6 pF by 0.35 V, so a jump of three cells in each
path (state 8 to 12) draws about 1.3 pC from vb_on and returns as much to vb_off within a
nanosecond, far faster than any bias loop. Both rails therefore come from switch_rail
(circuit/bias.sp), whose two output devices are tied to the rail above the loop's
bandwidth and answer the kick as diodes would. The 640/0.5 um pass device follows the rail
through its 4 pF Miller capacitor, and a 600/0.5 um NMOS sink through 2 pF on its gate,
which 59 kohm holds at 60 times a replica's current (1.2 mA) below a few MHz. The loop
only holds the level. The base drivers' level shifters and gate inverters are sized for
speed, because their delay adds to every switch. The beam-switching time is then set by
the drivers' break-before-make and the rails' recovery together. From the strobe's clock
edge the output's phase is within 1 degree and its gain within 0.1 dB of their final
values in 1.85 to 3.48 ns over the five corners after the largest jump (state 8 to 12,
three cells a path, switching bench in `make records`, array extracted).

The function bench holds each state one clock period (5 ns at 200 MHz), with load and
strobe high on every edge, which strobes the state loaded on the edge before and loads
the next. Its base-settling check stays, and a base still moving when the state's tone
starts fails the bench.

Every resistor stays within the kit's current limit per width (rsil 2 mA/um, rppd
1.2 mA/um, rhigh 0.6 mA/um, from the PCells), the output degeneration being the closest
at 67 % at fast_hot. The r3_cmc warnings about jmax and vmax in the logs come from the
model's default limits, which the kit's cards leave unset, and appear only in the
iterates of the operating-point search, never in a transient.

## Results

The figures below are from one `signoff run signoff/onevane.toml` of this design
(SIGNOFF PASS) at the specification's five corners, with the drawn steering array
extracted (capacitance only, layout/vga_array.py) and every other block at transistor
level from its schematic, with the spirals from their geometry, the RF MIMs, the routes
of the floor plan and the supply network. The lowest Vce at 2.375 V is from
`signoff sim signoff/onevane.toml operating --at vdd=2.375` at the five corners. The
corners are those of the specification's lock: slow_cold (ss, wcs, 2.375 V, -20 C),
fast_hot (ff, bcs, 2.625 V, 85 C), slow_hot (ss, wcs, 2.375 V, 85 C) and fast_cold
(ff, bcs, 2.625 V, -20 C).

| row | specification | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| RMS phase error at 60 GHz | at most 11.25 deg | 2.95 | 2.92 | 3.62 | 2.94 | 3.46 |
| RMS phase error at 57 GHz | at most 14 deg | 3.35 | 4.03 | 3.61 | 3.53 | 3.77 |
| RMS phase error at 64 GHz | at most 14 deg | 4.79 | 4.99 | 5.21 | 5.62 | 4.70 |
| RMS gain error at 60 GHz | at most 1.7 dB | 0.41 | 0.42 | 0.54 | 0.41 | 0.51 |
| average insertion gain at 60 GHz | at least -4 dB | 3.38 | 1.11 | 5.26 | -2.19 | 8.24 |
| average gain at 57 and 64 GHz |  | 2.73, 2.47 | 0.90, -0.22 | 4.23, 4.85 | -2.12, -3.43 | 6.64, 8.31 |
| input P1dB, 45 degree state (dBm) | at least -14 dBm | -7.4 | -9.1 | -5.7 | -3.8 | -11.2 |
| power at tt (mW) | at most 65 mW | 61.5 |  |  |  |  |
| highest Vce at 2.625 V (V) | at most 1.5 V | 1.28 | 1.39 | 1.25 | 1.17 | 1.40 |
| lowest Vce at 2.375 V (V) |  | 0.39 | 0.37 | 0.41 | 0.37 | 0.39 |
| states in place through the decoder | 16 | 16 | 16 | 16 | 16 | 16 |
| base settling after a strobe, worst of 18 nets (ns) |  | 2.68 | 3.22 | 2.44 | 3.85 | 1.83 |
| beam switching time, state 8 to 12 (ns, `make records`) |  | 2.42 | 2.74 | 2.21 | 3.48 | 1.85 |
| start-up ratio, worst of three runs and four quantities | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| least bias loop phase margin (deg) | at least 45 deg | 77.5 | 78.1 | 76.6 | 81.8 | 74.4 |
| least mu, 1 to 200 GHz, 16 states | at least 1 | 1.0016 | 1.0019 | 1.0013 | 1.0019 | 1.0013 |
| least common-mode mu, 1 to 200 GHz, 16 states | at least 1 | 1.0179 | 1.0217 | 1.0145 | 1.0233 | 1.0138 |
| least mu from 10 GHz up |  | 1.077 | 1.077 | 1.076 | 1.078 | 1.076 |
| least common-mode mu from 10 GHz up (GHz) |  | 1.415 (10) | 1.411 (10) | 1.385 (138) | 1.487 (10) | 1.332 (138) |
| model against transistors, worst state (deg) | at most 3 deg | 0.86 | 0.72 | 0.90 | 0.78 | 0.78 |

Phase figures are in degrees and gains in dB unless the row says otherwise. The least mu
over 1 to 200 GHz lies at 1 GHz in both modes, where the ports are nearly lossless through
the coupling capacitors, and the differential mu from 10 GHz up lies at 10 GHz itself.
From 50 to 70 GHz the common-mode mu is 3.2 or more. The I/Q phase difference between
states 4 and 0 is 88.5 to 91.5 degrees over the corners and the I/Q amplitude ratio
-0.18 to +1.00 dB. The fixed-seed mismatch run (30 samples at tt, same run) gives 2.41
to 6.27 degrees of RMS phase error at 60 GHz against the 13 degrees of its row. The base
row is the function bench's, through the decoder with one clock period a state, and the
switching row is the output's phase within 1 degree and gain within 0.1 dB after the
largest jump. The floating-load kick's
common-mode ring (`make records`) falls to under 1e-5 of itself in 1 ns at four corners
in states 0 and 8; at slow_hot the record held no ring larger than the rest of it, so
that bench gave no ratio there, and doc/records.rst lists it as a failure of the run.
The common-mode mu from 10 GHz up in the series spiral form and the supply's peak
impedance at each corner are in the same record. The stretch row, 7 degrees at 60 GHz at
tt, is met. The plan's design target of 0 dB gain at every corner is not met at slow_hot
(-2.19 dB), and the power is over its 35 mW target.

## Ports

| port | direction | level | use |
|---|---|---|---|
| in_p, in_n | in | RF | input, 100 ohm differential, AC coupled and terminated |
| out_p, out_n | out | RF | output into 100 ohm differential, AC coupled |
| vcc | supply | 2.375 to 2.625 V | analog |
| vdd_dig | supply | 1.08 to 1.32 V | decoder and level-shifter inputs |
| gnd | ground | | |
| clk | in | vdd_dig | decoder clock, up to 200 MHz |
| rst_n | in | vdd_dig | asynchronous reset to state 0, low active |
| load | in | vdd_dig | writes next_state into the shadow register |
| next_state[3:0] | in | vdd_dig | phase state for the next strobe |
| strobe | in | vdd_dig | moves the shadow state to the 18 cell controls |

State k delays the output by k x 22.5 degrees. The SPICE top cell `onevane` takes the
decoder's 18 registered outputs (ctl_i0 to ctl_i8, ctl_q0 to ctl_q8) as its control
ports, and the decoder runs beside it in the benches through ngspice's d_cosim.

## Files

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top cell onevane.sp |
| rtl/ | decoder.sv |
| model/ | the channel's Verilog-A model for OpenVAF, and the script behind `make records` |
| flow/ | the decoder's settings and constraints for the stock OpenROAD flow, and the script that runs it |
| layout/ | the gdstk script that draws the steering array, its picture script, and the step that gives the extracted array the schematic's thermal setting |
| bench/ | ngspice decks, one a bench, the control levels they share, the model bench's block decks, and the decoder's testbench |
| measure/ | Python measurements run after each bench, the model's fit, the datasheet plots and the Touchstone export |
| signoff/ | sign-off configurations, locked limits and the pending list |
| corners/ | the crossed-corner configuration and the script that records it |
| tests/ | unit tests of the measurements, the benches' state tables and instance order, and the planted faults |
| doc/ | datasheet, design review, design failures, the crossed-corner and model records, and the plots |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, and
ngspice with d_cosim, Icarus Verilog, OpenVAF, the OpenROAD flow scripts under
`$FLOW_HOME` (with Yosys, OpenROAD and KLayout) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list, `signoff/pending`, which also lists the parts not
built yet.

Every bench at the typical corner, with the results table (installs what it needs):

    make setup results

The tests:

    make setup test

The drawn array and its extraction are built by `make layout` and `make extract`
(both part of `make all`). `make extract` runs Magic's extraction through
`signoff extract layout/magic.toml vga_array` and writes the netlist that both sign-off
configurations simulate, with the schematic's selft = 0 and dtemp on every device,
because the extraction keeps sizes but not those instance parameters. `make layout-plot`
redraws doc/vga_array_layout.png with KLayout.

The crossings of device and passive corners run outside CI with `make crossed`, which
rewrites doc/crossed_corners.rst.

The model bench (`signoff sim signoff/onevane.toml model --corner tt`) simulates the
input pair, the steering array with the quarter-wave section, and the output stage on
their own at the corner, fits model/onevane.va to them, compiles it with OpenVAF and
compares its 16 states at 60 GHz with the transistor channel. `make records` runs it at
the five corners and takes the fitted model over 50 to 70 GHz and through an input power
sweep of every state, into doc/records.rst. It also runs the kick bench (bench/kick.sp)
in states 0 and 8 at the five corners: the channel on a floating 100 ohm load with 20 fF a
side, a common-mode current kick into both outputs, and the ratio of the ring's envelope
1 ns later to its start, which must show a decaying ring. The same target runs the
stability bench at the five corners in both spiral forms, the split one of the sign-off
and the whole-series one (spiral_form = 1 on a copy of the configuration), and the
supply and switching benches below. `python3 model/records.py --section kick` (or
`stability`, `supply` or `switching`) reruns one section alone. The kick, supply and
switching benches have no row, so `signoff run` leaves them out.

The supply bench (`signoff sim signoff/onevane.toml supply_impedance --corner tt`) drives
1 A into the on-chip vcc and then into vdd_dig, from 0.1 to 100 GHz in state 0, and prints
each rail's peak impedance and its frequency, vcc's impedance at 60 GHz and vdd_dig's Q,
taken as the peak's frequency over its half-power bandwidth. It takes about 30 s a
corner.

The switching bench (`signoff sim signoff/onevane.toml switching --corner tt`) runs a
continuous 60 GHz tone at the function bench's level through the channel while the
decoder strobes it from state 0 to 8 (three cells of the I path), 8 to 12 (three cells of
each path) and 12 to 13 (one cell), holding each state 10 ns. measure/switching.py fits
the output against the source over a sliding window of six periods and prints, for each
transition, the time from the strobe's clock edge until the phase stays within 1 degree
and the gain within 0.1 dB of the values that end the hold (switch_time_ns is the
worst). It takes about 15 minutes a corner.

`make datasheet` redraws the plots in doc/ from runs at tt with the array extracted, and
`make touchstone` writes one .s2p file a state, 1 to 200 GHz at 100 ohm differential,
into build/touchstone. `make flow` takes rtl/decoder.sv through the stock OpenROAD flow
for ihp-sg13g2 into build/flow. The decoder's testbench runs with
`python3 bench/logic.py build/logic`.

The full sign-off over corners and the mismatch run, as CI runs it, is `bash .ci/run`.
It signs off signoff/onevane.toml (every row, with the array extracted) and
signoff/vga_array.toml (the drawn array's DRC, LVS and its row).
It prints the number of cores and each configuration's wall and CPU time. The start-up
bench at fast_hot sets the wall time: its 10 ms ramp crawls there and took 48 minutes
in a clean-clone sign-off (doc/failures.rst), against about 3 minutes at the other
corners.
