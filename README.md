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

All figures are from the schematic (transistor level, kit models, estimated wire loads),
with the VGA array not yet drawn. The tt column is from `make results`, which runs
`signoff sim signoff/onevane.toml` on every bench with `--corner tt --samples 0`. The
corner columns are from the same command with `--corner slow_cold,fast_hot`, and the
mismatch row from `signoff sim signoff/onevane.toml sparam --corner tt --samples 30`.

| row | specification | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| RMS phase error at 60 GHz | at most 11.25 deg | 3.44 deg | 2.93 deg | 5.66 deg |
| RMS phase error at 57 GHz | at most 14 deg | 3.71 deg | 3.08 deg | 6.46 deg |
| RMS phase error at 64 GHz | at most 14 deg | 3.83 deg | 3.45 deg | 5.47 deg |
| RMS gain error at 60 GHz | at most 1.7 dB | 0.49 dB | 0.45 dB | 0.94 dB |
| average insertion gain at 60 GHz | at least -4 dB | 0.01 dB | -3.52 dB | 3.11 dB |
| input P1dB, 45 degree state | at least -14 dBm | -8.4 dBm | -9.0 dBm | -8.4 dBm |
| worst RMS phase error, 30 mismatch samples | at most 13 deg | 7.19 deg | | |
| power | at most 65 mW at tt | 34.8 mW | 24.9 mW | 49.0 mW |
| highest Vce at 2.625 V | at most 1.5 V | 1.39 V | 1.41 V | 1.40 V |
| states in place through the decoder | 16 | 16 | 16 | 16 |
| start-up ratio, worst of three runs | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 |
| least bias loop phase margin | at least 45 deg | 76.1 deg | 76.5 deg | 75.5 deg |
| least mu, 1 to 200 GHz, 16 states | at least 1 | 1.005 | 1.006 | 1.004 |
| model against transistors | at most 3 deg | not built | | |
| decoder bench, reset test and flow | 0 failures, slack at least 0 | not built | | |

The I/Q phase difference between states 4 and 0 is 88.6 degrees at tt (90.6 at
slow_cold, 84.3 at fast_hot), and the I/Q amplitude ratio 0.65 dB (-0.46 and 2.02 dB).
The function bench's own RMS phase error over the 16 strobed states is 3.39 degrees at tt.
The switched base nets settle within 5 mV in 8.8 ns at tt after a strobe. The design
target of 0 dB gain at every corner is not met at slow_cold.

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
| bench/ | ngspice decks, one a bench |
| measure/ | Python measurements run after each bench |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests of the measurements and of the benches' state tables |
| doc/ | design review and design failures |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, and
ngspice with d_cosim, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list, `signoff/pending`, which also lists the parts not
built yet.

Every bench at the typical corner, with the results table (installs what it needs):

    make setup results

The tests:

    make setup test

The full sign-off over corners and the mismatch run, as CI runs it, is `bash .ci/run`.
