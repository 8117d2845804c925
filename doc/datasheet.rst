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
     - 2.97
     - 2.92
     - 3.78
     - 2.97
     - 3.56
   * - RMS phase error at 57 GHz (deg)
     - at most 14
     - 3.17
     - 3.82
     - 3.66
     - 3.40
     - 3.72
   * - RMS phase error at 64 GHz (deg)
     - at most 14
     - 4.67
     - 4.62
     - 5.31
     - 5.24
     - 4.79
   * - RMS gain error at 60 GHz (dB)
     - at most 1.7
     - 0.41
     - 0.42
     - 0.56
     - 0.42
     - 0.53
   * - Average gain at 60 GHz (dB)
     - at least -4
     - 3.28
     - 0.90
     - 5.28
     - -2.33
     - 8.28
   * - Average gain at 57 GHz (dB)
     -
     - 2.71
     - 0.78
     - 4.28
     - -2.22
     - 6.73
   * - Average gain at 64 GHz (dB)
     -
     - 2.31
     - -0.50
     - 4.82
     - -3.59
     - 8.21
   * - I/Q phase, state 4 against state 0 (deg)
     -
     - 90.6
     - 89.6
     - 90.9
     - 91.8
     - 89.2
   * - I/Q amplitude ratio (dB)
     -
     - 0.23
     - -0.26
     - 1.11
     - -0.20
     - 0.96
   * - Input P1dB, 45 degree state (dBm)
     - at least -14
     - -7.4
     - -9.1
     - -5.7
     - -3.8
     - -11.2
   * - Power at the corner's supply (mW)
     - at most 65 at tt
     - 55.2
     -
     -
     -
     -
   * - Highest Vce of any npn13G2 at 2.625 V (V)
     - at most 1.5
     - 1.34
     - 1.39
     - 1.30
     - 1.26
     - 1.41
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
     - 3.05
     - 2.91
     - 3.84
     - 3.13
     - 3.58
   * - Base-net settling after a strobe, worst of 18 nets (ns)
     -
     - 8.6
     - 9.6
     - 7.6
     - 10.9
     - 6.6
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
     - 1.0017
     - 1.0020
     - 1.0014
     - 1.0020
     - 1.0014
   * - Least common-mode mu, 1 to 200 GHz, 16 states
     - at least 1
     - 1.0064
     - 1.0091
     - 1.0045
     - 1.0092
     - 1.0045
   * - Least common-mode mu, 50 to 70 GHz
     -
     - 3.64
     - 3.58
     - 3.74
     - 3.74
     - 3.14

The least mu over 1 to 200 GHz lies at 1 GHz in every corner, in both modes, where the
ports are nearly lossless through their coupling capacitors. The input pair's
base-collector voltage is at most 0.072 V at every corner. The lowest Vce is always the
input tail's.

Mismatch
--------

The fixed-seed mismatch run (30 samples at tt, in the same ``signoff run
signoff/onevane.toml``, extracted array) gave an RMS phase error at 60 GHz of 2.84 to
7.84 degrees, 3.96 degrees on average, against the specification's 13 degrees for the
worst sample. The released channel, before its passives, routes and supply were made
real, gave 2.28 to 6.38 degrees; the plot below is of that run and was not redrawn. The
kit draws each npn13G2 instance's area with a 10 % sigma whatever its size, so the
input pair's I/Q split and the steering cells' shares set the spread.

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
     - 4.69
     - 5.02
     - 4.72
     - 5.42
     - 4.22
   * - RMS phase error at 57 GHz (deg)
     - at most 14
     - 3.86
     - 4.87
     - 3.62
     - 4.93
     - 3.28
   * - RMS phase error at 64 GHz (deg)
     - at most 14
     - 6.61
     - 6.56
     - 6.84
     - 7.28
     - 6.23
   * - RMS gain error at 60 GHz (dB)
     - at most 1.7
     - 0.62
     - 0.74
     - 0.62
     - 0.77
     - 0.56
   * - Average gain at 60 GHz (dB)
     - at least -4
     - 1.91
     - 0.10
     - 3.39
     - -3.05
     - 5.95
   * - Average gain at 57 GHz (dB)
     -
     - 0.63
     - -0.94
     - 1.96
     - -3.67
     - 4.16
   * - Average gain at 64 GHz (dB)
     -
     - 2.38
     - 0.06
     - 4.31
     - -3.34
     - 7.52
   * - I/Q phase, state 4 against state 0 (deg)
     -
     - 99.2
     - 98.3
     - 98.9
     - 100.3
     - 97.5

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
     - 0.80
     - 0.66
     - 0.87
     - 0.73
     - 0.74
   * - RMS phase error, model (deg)
     -
     - 2.96
     - 2.91
     - 3.76
     - 2.94
     - 3.58
   * - RMS gain error, model (dB)
     -
     - 0.42
     - 0.41
     - 0.59
     - 0.41
     - 0.55
   * - Average gain, model (dB)
     -
     - 3.34
     - 1.01
     - 5.26
     - -2.20
     - 8.24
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
are recorded in doc/records.rst, which lists no failure in that run.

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

The curves below are from ``make datasheet``, which runs the sparam, compression and
mismatch benches at tt with the array extracted. Each plot names its run. They were drawn
on the released channel, before its passives, routes and supply were made real, and
have not been redrawn for this design.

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
