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

The gain over the five corners is set by the sum node and the output stage, because
every state shares them. Their design follows from probes of state 0 at 60 GHz, which
placed most of the first landing's 11 dB spread of average gain in the common-base stage
into the sum node and in the output stage, and almost all of it in the HBT corner and
the temperature.

The sum node is loaded by 53 pH inductors to vcc and a 2.7 kohm differential rppd
resistor. The output bases hang on it through 0.6 pF coupling capacitors and 1.1 kohm
rppd bias resistors to vb_on. The node's real part is about 240 ohm differential at its
peak, shared between these resistors, the inductors' loss, the output pair's input and
the array. The tank is tuned above
the band, to 65 GHz at tt with the array extracted. The slow HBT corner adds collector
capacitance and pulls it toward 60 GHz, which makes up for part of that corner's lower
fT, and the fast corner pushes it away.

The output stage is a pair of Nx = 6 npn13G2 at 6 mA a side with 4.7 ohm rsil
degeneration, 150 pH collector inductors and a 130 ohm back termination a side. Two
cross-coupled 12 fF MIM capacitors neutralise most of the pair's base-collector
capacitance, so the sum node sees no Miller load that follows the HBT corner. The full
16 fF over-neutralises the fast corner, where it gave |S22| of 1.7 near 70 GHz.

Headroom at the low supply is set by the input pair, whose collectors sit a steering
Vbe under vb_on. Its base reference vb_in is therefore taken from vb_on too, through an
npn13G2 follower at a tenth of the steering devices' current density, and buffered.
The input pair's base then sits 50 to 70 mV above its collectors at every supply and
temperature. The vb_on drop is 0.30 V at 27 C (PTAT, 0.25 to 0.36 V over temperature),
which holds every npn13G2 under 1.45 V at 2.625 V. The rail buffer's pass device is
160/0.5 um, so that its gate stays within 1 V of vcc and the error amplifier's input
pair stays saturated at the smallest drop.

## Results

The figures below are from `signoff run signoff/onevane.toml` on this design, with the
drawn steering array extracted (capacitance only, layout/vga_array.py) and every other
block at transistor level from its schematic, with the estimated wire loads of
onevane.sp. `bash .ci/run` gives the same figures. The corners are those of the
specification's lock: slow_cold (ss, wcs, 2.375 V, -20 C), fast_hot (ff, bcs, 2.625 V,
85 C), slow_hot (ss, wcs, 2.375 V, 85 C) and fast_cold (ff, bcs, 2.625 V, -20 C). The
datasheet, doc/datasheet.rst, holds these figures with the schematic view and the model
beside them.

| row | specification | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| RMS phase error at 60 GHz | at most 11.25 deg | 2.94 | 3.68 | 3.69 | 3.60 | 3.63 |
| RMS phase error at 57 GHz | at most 14 deg | 3.39 | 4.33 | 4.38 | 3.89 | 4.38 |
| RMS phase error at 64 GHz | at most 14 deg | 3.66 | 3.93 | 4.02 | 4.44 | 3.56 |
| RMS gain error at 60 GHz | at most 1.7 dB | 0.42 | 0.58 | 0.59 | 0.55 | 0.55 |
| average insertion gain at 60 GHz | at least -4 dB | 2.27 | 0.90 | 3.22 | -1.36 | 5.00 |
| input P1dB, 45 degree state (dBm) | at least -14 dBm | -7.7 | -9.3 | -6.3 | -4.0 | -11.5 |
| worst RMS phase error, 30 mismatch samples | at most 13 deg | 6.38 | | | | |
| power (mW), tt at 2.5 V, the other corners at 2.625 V | at most 65 mW at tt | 44.9 | 35.8 | 63.5 | 53.5 | 42.2 |
| highest Vce at 2.625 V (V) | at most 1.5 V | 1.31 | 1.39 | 1.28 | 1.23 | 1.42 |
| states in place through the decoder | 16 | 16 | 16 | 16 | 16 | 16 |
| start-up ratio, worst of three runs | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| least bias loop phase margin (deg) | at least 45 deg | 76.8 | 77.3 | 76.0 | 80.7 | 74.2 |
| least mu, 1 to 200 GHz, 16 states | at least 1 | 1.005 | 1.006 | 1.004 | 1.006 | 1.004 |
| model against transistors, worst state (deg) | at most 3 deg | 1.23 | 1.28 | 1.02 | 1.50 | 0.73 |
| decoder bench failures and unknown outputs after reset | 0 | 0 and 0 | | | | |
| decoder flow: routing violations, slack slow and fast (ns) | 0, at least 0 | 0, 0.096, 0.159 | | | | |

Phase figures are in degrees and gains in dB unless the row says otherwise. The I/Q
phase difference between states 4 and 0 is 89.8 degrees at tt and 85.4 to 93.0 degrees
over the corners, and the I/Q amplitude ratio -0.18 dB at tt and -1.10 to +1.00 dB. The
least mu lies at 1 GHz, where the output is nearly lossless through its coupling
capacitor, and from 50 to 70 GHz it is 2.63 or more. The function bench's own RMS phase
error over the 16 strobed states is 2.94 degrees at tt, and the switched base nets
settle within 5 mV in 4.4 to 7.2 ns after a strobe. The input pair's base-collector
voltage is 0.05 to 0.07 V at every corner and both supply ends. The stretch row, 7
degrees at 60 GHz at tt, is met. The design target of 0 dB gain at every corner is not
met at slow_hot (-1.36 dB), and the power is over the plan's 35 mW target.

The same benches with `--schematic`, where the array has no wiring at all because its
estimated loads left onevane.sp when it was drawn, give 4.1 to 6.3 degrees RMS phase
error at 60 GHz, an average gain of -4.4 dB at slow_hot, and 14 states in place at
slow_cold and slow_hot. The emitter and sum nodes are tuned for the extracted
capacitance (15.5 fF on each emitter net and 19 fF on each sum net), so the unwired
schematic is off tune and is not the signed-off view.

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
sweep of every state, into doc/records.rst.

`make datasheet` redraws the plots in doc/ from runs at tt with the array extracted, and
`make touchstone` writes one .s2p file a state, 1 to 200 GHz at 100 ohm differential,
into build/touchstone. `make flow` takes rtl/decoder.sv through the stock OpenROAD flow
for ihp-sg13g2 into build/flow. The decoder's testbench runs with
`python3 bench/logic.py build/logic`.

The full sign-off over corners and the mismatch run, as CI runs it, is `bash .ci/run`.
It signs off signoff/onevane.toml (every row, with the array extracted) and
signoff/vga_array.toml (the drawn array's DRC, LVS and its row).
