Onevane datasheet
=================

Onevane is a 4-bit vector-sum phase shifter for one receive channel of a 60 GHz
phased-array radio on IHP SG13G2. It sits between the channel's LNA and an active
combiner, with a 100 ohm differential source and load, and sets the channel's phase in
16 steps of 22.5 degrees with no trim. The input pair's current is split into an I and
a Q half. The Q half passes a lumped quarter-wave pi section, and each half feeds a
common-base current-steering array of three unit cells and a dummy, so that every
emitter node keeps four conducting devices in every state. The sum nodes drive a
neutralised common-emitter output stage. A decoder with a shadow register loads the next
state and switches all 18 cell controls on one strobe.

The IP is delivered as hand-written SPICE subcircuits (circuit/), the drawn steering
array (layout/vga_array.py), the decoder (rtl/decoder.sv) and a Verilog-A model of the
channel (model/onevane.va). ``make touchstone`` writes the S-parameters of the 16 states
at tt, 1 to 200 GHz between 100 ohm differential ports, as one Touchstone file a state.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 20 50

   * - Port
     - Direction
     - Level
     - Use
   * - in_p, in_n
     - in
     - RF
     - input, 100 ohm differential, AC coupled and terminated
   * - out_p, out_n
     - out
     - RF
     - output into 100 ohm differential, AC coupled
   * - vcc
     - supply
     - 2.375 to 2.625 V
     - analog supply
   * - vdd_dig
     - supply
     - 1.08 to 1.32 V
     - decoder and level-shifter inputs
   * - gnd
     - ground
     -
     -
   * - clk
     - in
     - vdd_dig
     - decoder clock, up to 200 MHz
   * - rst_n
     - in
     - vdd_dig
     - asynchronous reset to state 0, active low
   * - load
     - in
     - vdd_dig
     - synchronous, writes next_state into the shadow register
   * - next_state[3:0]
     - in
     - vdd_dig
     - phase state for the next strobe
   * - strobe
     - in
     - vdd_dig
     - synchronous, moves the shadow state to the 18 cell controls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - vcc (V)
     - 2.375
     - 2.5
     - 2.625
   * - vdd_dig (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - Source and load impedance (ohm, differential)
     -
     - 100
     -
   * - Clock frequency (MHz)
     -
     -
     - 200
   * - Frequency band (GHz)
     - 57
     - 60
     - 64

The sign-off corners are tt (2.5 V, 27 C), slow_cold (ss MOS, wcs passives and HBT,
2.375 V, -20 C), fast_hot (ff, bcs, 2.625 V, 85 C), slow_hot (ss, wcs, 2.375 V, 85 C) and
fast_cold (ff, bcs, 2.625 V, -20 C). vdd_dig follows the supply at 1.08, 1.2 and
1.32 V.

Phase states
------------

State k delays the output by k x 22.5 degrees. Its quadrant is k[3:2] and its step
k[1:0]. The step sets the first-quadrant weights below, and each quadrant turns
(wI, wQ) into (-wQ, wI). The sign of a weight steers its cells straight or crossed, and
its size sets how many of the three cells steer to the output, in order. The other
cells steer to the supply.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Step k[1:0]
     - 0
     - 1
     - 2
     - 3
   * - wI / wQ in the first quadrant
     - 3 / 0
     - 3 / 1
     - 2 / 2
     - 1 / 3

The decoder holds next_state in its shadow register on a clock edge with load high, and
moves the decoded state to its 18 control flip-flops on a clock edge with strobe high.
Load and strobe on the same edge move the previous shadow state. Reset gives state 0.
Bit 3(n-1) of ctl_i or ctl_q steers cell n straight, bit 3(n-1)+1 crossed and bit
3(n-1)+2 to the supply.

Performance
-----------

The figures below are from one ``signoff run signoff/onevane.toml`` of the final design
(SIGNOFF PASS), with the drawn steering array extracted (capacitance only) and every
other block at transistor level from its schematic, with the spirals modelled from their
geometry, the kit's RF MIMs, the routes of the floor plan and the supply network of bond
wires and on-chip decoupling. This is the signed-off view, marked extracted. The lowest
Vce at 2.375 V is from ``signoff sim signoff/onevane.toml operating --at vdd=2.375`` at
the five corners, on the same circuit. Gains are the magnitude of S21 between 100 ohm
differential ports, and phase and gain errors are over the 16 states after the mean
offset is removed.

.. list-table:: Extracted array, rest schematic
   :header-rows: 1
   :widths: 34 14 10 10 10 10 10

   * - Parameter
     - Specification
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_cold
   * - RMS phase error at 60 GHz (deg)
     - at most 11.25
     - 2.95
     - 2.92
     - 3.62
     - 2.94
     - 3.46
   * - RMS phase error at 57 GHz (deg)
     - at most 14
     - 3.35
     - 4.03
     - 3.61
     - 3.53
     - 3.77
   * - RMS phase error at 64 GHz (deg)
     - at most 14
     - 4.79
     - 4.99
     - 5.21
     - 5.62
     - 4.70
   * - RMS gain error at 60 GHz (dB)
     - at most 1.7
     - 0.41
     - 0.42
     - 0.54
     - 0.41
     - 0.51
   * - Average gain at 60 GHz (dB)
     - at least -4
     - 3.38
     - 1.11
     - 5.26
     - -2.19
     - 8.24
   * - Average gain at 57 GHz (dB)
     -
     - 2.73
     - 0.90
     - 4.23
     - -2.12
     - 6.64
   * - Average gain at 64 GHz (dB)
     -
     - 2.47
     - -0.22
     - 4.85
     - -3.43
     - 8.31
   * - I/Q phase, state 4 against state 0 (deg)
     -
     - 90.0
     - 89.1
     - 90.3
     - 91.5
     - 88.5
   * - I/Q amplitude ratio (dB)
     -
     - 0.21
     - -0.18
     - 1.00
     - -0.13
     - 0.85
   * - Input P1dB, 45 degree state (dBm)
     - at least -14
     - -7.4
     - -9.1
     - -5.7
     - -3.8
     - -11.2
   * - Power at the corner's supply (mW)
     - at most 65 at tt
     - 61.5
     -
     -
     -
     -
   * - Highest Vce of any npn13G2 at 2.625 V (V)
     - at most 1.5
     - 1.28
     - 1.39
     - 1.25
     - 1.17
     - 1.40
   * - Lowest Vce of any npn13G2 at 2.375 V (V)
     -
     - 0.39
     - 0.37
     - 0.41
     - 0.37
     - 0.39
   * - States in place through the decoder
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - RMS phase error through the decoder (deg)
     -
     - 3.13
     - 2.96
     - 3.79
     - 3.31
     - 3.50
   * - Base-net settling after a strobe, worst of 18 nets (ns)
     -
     - 2.68
     - 3.22
     - 2.44
     - 3.85
     - 1.83
   * - Ripple on the on-chip vcc after a strobe (mV peak to peak)
     -
     - 12.3
     - 5.4
     - 16.7
     - 5.0
     - 20.7
   * - Start-up ratio, worst of three runs
     - 0.9 to 1.1
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - Least bias loop phase margin (deg)
     - at least 45
     - 77.5
     - 78.1
     - 76.6
     - 81.8
     - 74.4
   * - Least mu, 1 to 200 GHz, 16 states
     - at least 1
     - 1.0016
     - 1.0019
     - 1.0013
     - 1.0019
     - 1.0013
   * - Least common-mode mu, 1 to 200 GHz, 16 states
     - at least 1
     - 1.0179
     - 1.0217
     - 1.0145
     - 1.0233
     - 1.0138
   * - Least mu, 10 to 200 GHz
     -
     - 1.077
     - 1.077
     - 1.076
     - 1.078
     - 1.076
   * - Least common-mode mu, 10 to 200 GHz
     -
     - 1.415
     - 1.411
     - 1.385
     - 1.487
     - 1.332
   * - Least common-mode mu, 50 to 70 GHz
     -
     - 3.97
     - 4.02
     - 3.92
     - 4.41
     - 3.24

The least mu over 1 to 200 GHz lies at 1 GHz in every corner, in both modes, where the
ports are nearly lossless through their coupling capacitors, and the differential mu
from 10 GHz up lies at 10 GHz, where the output port looks into the collector spirals
alone. The common-mode mu from 10 GHz up lies at 138 GHz (the output's common-mode
resonance) or at 10 GHz. The same bench with the whole spiral loss in the series
form, and the supply's peak impedance at each corner, are in doc/records.rst. The input
pair's base-collector voltage is at most 0.072 V at every corner. The lowest Vce is
always the input tail's.

Beam switching
--------------

A strobe switches all 18 cell controls on one clock edge, and the rails that feed the
switching bases recover from the strobe's kick within a few nanoseconds. The switching
bench (bench/switching.sp) runs a continuous 60 GHz tone at -33 dBm available through the
channel while the decoder strobes it, and fits the output against the source over a
sliding window of six periods. The switching time runs from the strobe's clock edge until
the phase stays within 1 degree and the gain within 0.1 dB of the values that end a 10 ns
hold. The table is from ``make records`` (``signoff sim signoff/onevane.toml switching``
at the five corners, array extracted, rest schematic).

.. list-table:: Switching time (ns), extracted array, rest schematic
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Transition
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_cold
   * - 0 to 8, three cells of the I path
     - 2.33
     - 2.69
     - 2.12
     - 3.33
     - 1.77
   * - 8 to 12, three cells of each path
     - 2.42
     - 2.74
     - 2.21
     - 3.48
     - 1.85
   * - 12 to 13, one cell
     - 1.78
     - 2.08
     - 1.63
     - 2.60
     - 1.36

.. figure:: switching.png

   Phase and gain against their final values after each strobe of the switching bench at
   tt (``make datasheet``, extracted array, rest schematic). The dashed lines are 1 degree
   and 0.1 dB.

Mismatch
--------

The fixed-seed mismatch run (30 samples at tt, in the same ``signoff run
signoff/onevane.toml``, extracted array) gave an RMS phase error at 60 GHz of 2.41 to
6.27 degrees against the specification's 13 degrees for the worst sample. The plot below
is from ``make datasheet``, whose 30 samples gave the same figures. The kit draws each
npn13G2 instance's area with a 10 % sigma whatever its size, so the input pair's I/Q
split and the steering cells' shares set the spread.

.. figure:: mismatch_phase_rms.png

   RMS phase error at 60 GHz over the 30 mismatch samples at tt.

Schematic view
--------------

The table below is from ``signoff sim signoff/onevane.toml sparam --schematic --corner
tt,slow_cold,fast_hot,slow_hot,fast_cold --samples 0``. It simulates the steering array
from its schematic, which has no wiring at all, because the array's estimated wire loads
left onevane.sp when the array was drawn. The emitter and sum nodes are tuned for the
extracted capacitance, so this view is off tune and is not the signed-off one.

.. list-table:: Schematic, array without wiring
   :header-rows: 1
   :widths: 34 14 10 10 10 10 10

   * - Parameter
     - Specification
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_cold
   * - RMS phase error at 60 GHz (deg)
     - at most 11.25
     - 4.56
     - 4.90
     - 4.44
     - 5.31
     - 3.95
   * - RMS phase error at 57 GHz (deg)
     - at most 14
     - 3.85
     - 4.91
     - 3.36
     - 4.92
     - 3.08
   * - RMS phase error at 64 GHz (deg)
     - at most 14
     - 6.60
     - 6.66
     - 6.67
     - 7.42
     - 6.04
   * - RMS gain error at 60 GHz (dB)
     - at most 1.7
     - 0.61
     - 0.73
     - 0.58
     - 0.76
     - 0.52
   * - Average gain at 60 GHz (dB)
     - at least -4
     - 1.90
     - 0.15
     - 3.36
     - -3.02
     - 5.89
   * - Average gain at 57 GHz (dB)
     -
     - 0.65
     - -0.91
     - 2.00
     - -3.63
     - 4.14
   * - Average gain at 64 GHz (dB)
     -
     - 2.39
     - 0.18
     - 4.23
     - -3.30
     - 7.45
   * - I/Q phase, state 4 against state 0 (deg)
     -
     - 98.6
     - 97.9
     - 98.3
     - 99.9
     - 96.8

The compression bench and the other benches were not run on this view for the datasheet.

Model
-----

model/onevane.va is a differential two-port for OpenVAF. Its equations follow the
circuit: the input match, the input pair's transconductance with its excess phase, the I
path as the resonated emitter node and one unit cell's common-base transfer, the Q path
through the pi section into the same node, the state's weights from the four state pins
(above v_th, 0.6 V by default), the residual of dumped cells, the sum node, and the
output stage as a transconductance into its output network. The input pair and the
output stage each compress by a soft limiter, ``x / (1 + |x|^2p)^(1/2p)``. A series
branch in front of the input match and in front of the output tank stands for the routes
and the RF MIMs' plate inductance, and the lags of the input pair and the output stage
are second order. It is continuous in time and holds no event functions.

The model bench fits every parameter at the corner from three block simulations (the
input pair into held collectors, the steering array with the quarter-wave section and
the base drivers, and the output stage with the sum-node load), never from the
channel's 16 states. The parameters in the file are the fit at tt. The table below is
from ``make records`` on this design, which runs the model bench, where the bench also
simulates the transistor channel and compares the two, and the compression bench at
each corner.

.. list-table:: Model against the transistors at 60 GHz
   :header-rows: 1
   :widths: 34 14 10 10 10 10 10

   * - Parameter
     - Specification
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_cold
   * - Worst state's phase difference (deg)
     - at most 3
     - 0.86
     - 0.72
     - 0.90
     - 0.78
     - 0.78
   * - RMS phase error, model (deg)
     -
     - 2.96
     - 2.92
     - 3.62
     - 2.91
     - 3.52
   * - RMS gain error, model (dB)
     -
     - 0.42
     - 0.41
     - 0.56
     - 0.40
     - 0.53
   * - Average gain, model (dB)
     -
     - 3.45
     - 1.23
     - 5.28
     - -2.04
     - 8.26
   * - Input P1dB, 45 degree state, model (dBm)
     -
     - -7.0
     - -8.9
     - -4.9
     - -3.4
     - -10.9
   * - Input P1dB, 45 degree state, transistors (dBm)
     - at least -14
     - -7.4
     - -9.1
     - -5.7
     - -3.8
     - -11.2

The P1dB rows are from ``make records``, which fits the model at each corner through the
same bench, runs it through an input power sweep of every state by transient and runs
the transistors' compression bench beside it. The model's compression point lies 0.2 to
0.8 dB above the transistors', so it reads optimistic for the 1 dB point, most at
fast_hot. Its RMS phase error over 50 to 70 GHz and its gain over the band at each corner
are recorded in doc/records.rst. That run lists one failure, outside the model: at
slow_hot the floating-load kick's common mode held no ring larger than the rest of the
record, so the kick bench gave no ratio there.

Decoder
-------

The decoder's self-checking testbench (bench/decoder_tb.sv) runs every state through
load and strobe, load without strobe, strobe without load, both on one edge, a reset in
the middle of a sequence and 2000 fixed-seed random cycles against a reference model
written apart from the RTL, and checks that exactly one control a cell is set after
every edge. In ``signoff run`` it gave 0 failures and 0 unknown outputs after reset in
Icarus. The stock OpenROAD flow for ihp-sg13g2 (flow/run.sh), with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty files, a 5 % derate and a 5 ns clock,
routes the 96 synthesised cells with no violation. The worst slack is hold at both
corners, 0.096 ns slow and 0.159 ns fast, and setup has 2.94 ns slow and 3.59 ns fast.

Curves
------

The curves below are from ``make datasheet`` on this design, which runs the sparam,
compression and mismatch benches at tt with the array extracted. Each plot names its run.

.. figure:: phase_states.png

   Phase delay of the 16 states from state 0, 57 to 64 GHz, tt.

.. figure:: gain_states.png

   Gain of the 16 states, 57 to 64 GHz, tt.

.. figure:: polar_states.png

   The 16 states at 60 GHz, magnitude over the mean and phase from state 0, tt.

.. figure:: compression_45.png

   Output power and gain of the 45 degree state against available input power at
   60 GHz, tt, by transient.

Layout
------

The steering array and its dummies are drawn by layout/vga_array.py with gdstk from the
kit's npn13G2 cell, eight cells in common-centroid order (I Q Q I I Q Q I), each cell's
six devices in a row. The block is 2247 um2. Magic's extraction, capacitance only, gives
143.9 fF of wiring, 15.5 fF on each emitter net and about 19 fF on each sum net. The
drawn block passes DRC and LVS in ``signoff run signoff/vga_array.toml``. The
quarter-wave section, the shunt inductors, the base drivers and the other blocks are not
drawn.

.. figure:: vga_array_layout.png

   The drawn steering array, from ``make layout-plot``.
