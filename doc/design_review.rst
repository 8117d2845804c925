Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were
given only the requirements and the plan. They worked concrete cases by hand and no
circuit was simulated for the review itself. A second reading of the plan added the last
row. The table keeps each finding, the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Each VGA emitter node carries about 40 fF of device capacitance into a 42 ohm
       load. With nothing to absorb it, the I path lags 23 to 33 degrees at 60 GHz while
       the pi section lags 90 degrees, for 10.7 to 14.6 degrees RMS phase error.
     - serious
     - A differential shunt inductor of equal value across the I and the Q emitter pair
       resonates each node at 60 GHz, so both paths see the same real load.
     - ``sparam`` prints ``iq_phase_60_deg`` and ``iq_gain_60_db`` at every corner.
   * - 2
     - Setting the pi section's Z0 to VT/I_h ignores the 28.5 ohm emitter resistance of
       each Nx = 1 device, which puts Q/I at -1.5 dB at tt and -3.1 dB at slow_cold.
     - serious
     - The section is sized from the simulated real load at 60 GHz (37.5 ohm at
       I_h = 1 mA) and set by simulation for 0 dB and 90 degrees between states 4 and 0.
       The bias current is PTAT and flows in rppd.
     - ``iq_gain_60_db`` at every corner, and the crossed-corner runs of passives
       against transistors.
   * - 3
     - npn followers for the base rails stay a Vbe below vcc, so a common-base device
       sees Vce of 1.59 to 1.69 V at 2.625 V and the input pair saturates at 2.375 V.
     - serious
     - vb_on is vcc minus a PTAT drop in rppd, buffered by a thick-oxide PMOS loop.
       The output stage bases sit on vb_on. The buffer loops are in the stability row.
     - ``operating`` prints ``vce_max_v`` and ``vb_on_drop_v`` at 2.625 V at every
       corner, and the input pair's base-collector voltage.
   * - 4
     - An NMOS switch to vb_off has too little gate drive with its body at ground at
       slow_cold, so an off base takes microseconds to settle and is not low-impedance.
     - serious
     - Both base switches are thick-oxide PMOS, to vb_on and to vb_off, with gates
       swinging from 0 to vcc.
     - ``function`` at slow_cold, and ``base_settle_ns`` printed by ``function``.
   * - 5
     - The start-up bench starts every HBT at zero current, and slow_cold runs at
       -20 C, both of which stall the kit's self-heating model. Starting from the
       operating point instead would never test start-up.
     - serious
     - Start-up keeps the all-zero start. An instance that stalls takes selft = 0 with
       dtemp set to its own dissipation times rth. These are the bias block's devices
       and the steering array, whose off devices stalled the operating point of
       mismatch samples. One typical sparam run compared the array with and without
       self-heating.
     - ``startup`` at every corner, and the planted fault ``dead_startup``, which
       removes the start-up device and must give ``ref_ratio`` below 0.9.
   * - 6
     - Two clocks plus thermal settling at 20 points a cycle for every state gives about
       5e5 time points, 17 to 40 minutes a corner for the function bench.
     - serious
     - Each state is held 20 ns and the tone runs only in the last 0.5 ns of it. One
       strobe was timed at slow_cold before the full sequence was written. Since the
       review of the release each state is held 15 ns, as long as its base nets needed,
       and with the switching rails of finding 36 one clock period (5 ns).
     - ``function`` prints its own wall time, which must stay at or below 10 minutes.
   * - 7
     - Referencing the function window to state 0 adds state 0's own error to every
       state. A set with 4.2 degrees RMS error puts two states outside 11.25 degrees.
     - minor
     - The same circular mean as the RMS phase error.
     - Unit test of ``states_in_place`` on that set of 16 phases.
   * - 8
     - A start-up ratio against VT ln N passes 1.1 for a properly started cell above
       about 110 uA a branch, because of nf = 1.018 and the emitter resistance.
     - minor
     - The ratio is taken to the working point found with ``.nodeset`` in the same
       bench.
     - ``startup`` at slow_cold.
   * - 9
     - The Delta-Vbe core's own loop is positive with a gain of about 0.32 and never
       crosses 0 dB, so its phase margin is undefined.
     - minor
     - The margin is taken over the loops that cross 0 dB, and the core's largest loop
       gain is printed as ``core_gain_max``.
     - Unit tests of the margin on a curve with no crossing and on one with a 30 degree
       margin, which comes out below the 45 degree row.
   * - 10
     - A degeneration of 0.05 V suits only a matched input. Into a high-impedance input
       the pair compresses at -15.5 dBm.
     - minor
     - The input is terminated in 100 ohm, and I_h was raised to 1 mA so that the
       degeneration can stay small for gain. The 45 degree state compresses at
       -8.4 dBm at tt and -9.0 dBm at slow_cold.
     - ``compression`` at every corner.
   * - 11
     - A 1 us supply ramp carries 2.5 uA of displacement current through 1 pF in the
       PTAT core and kicks it out of its zero-current state even with a dead or weak
       start-up circuit. A real supply that rises in 10 ms gives 0.25 nA.
     - serious
     - The start-up bench adds a 10 ms ramp and a start from the core's zero-current
       state with vcc already at full value, and ``ref_ratio`` is the worst of all runs.
     - ``startup`` at every corner, runs ``fast_ramp``, ``slow_ramp`` and ``held_off``.
       With the start-up device removed from a local copy, the slow ramp still started
       the core by leakage at every corner, and only ``held_off`` fell (ratio below
       1e-6).

Review of the first landing
---------------------------

The landed channel was run at further points of the specification's range and probed
stage by stage in state 0, which gave the first four rows below. The changes that fixed
them are described in the README's design section. One reviewer, given only the
specification, the plan and that description, then worked cases through the change by
hand, after the changed circuit had first been simulated. Rows 16 to 20 are that
reviewer's. Figures are from ``signoff sim signoff/onevane.toml BENCH`` at the five
locked corners with the array extracted, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - At ss, wcs, 2.375 V and 85 C the average gain at 60 GHz was -5.8 dB, under the
       -4 dB limit, and over seven points it spanned -5.8 to +5.5 dB. The HBT corner and
       the temperature moved it, through the sum node's real part (the output pair's
       input) and the output stage.
     - serious
     - slow_hot and fast_cold were added to the corners. Resistor-loaded sum node tuned
       above the band, neutralised output pair at 6 mA a side. -1.36 dB at slow_hot,
       +5.00 dB at fast_cold, +2.27 dB at tt.
     - ``sparam`` at the five corners, ``gain_avg_60_db``.
   * - 13
     - The 45 degree state compressed at -13.2 dBm at ff, bcs, 2.625 V and -20 C, where
       the gain is highest and the output stage compresses first.
     - serious
     - Follows the gain fix, and the output pair carries 6 mA a side. -11.5 dBm at
       fast_cold, -4.0 to -9.3 dBm at the other corners.
     - ``compression`` at the five corners, ``p1db_in_dbm``.
   * - 14
     - The vb_on drop is PTAT, so at ss, wcs, 85 C and 2.375 V the input pair's
       base-collector junction was forward biased by 0.27 V, and at 2.625 V vce_max was
       1.481 V, 19 mV from the limit.
     - serious
     - vb_in taken from vb_on through a follower, vb_on drop cut to 0.30 V at 27 C with
       a wider pass device in its buffer, smaller output bias resistors. Vbc 0.05 to
       0.07 V, vce_max at 2.625 V 1.23 to 1.42 V.
     - ``operating`` at the five corners, ``vbc_input_max_v`` and ``vce_max_v``.
   * - 15
     - The worst RMS phase error at 60 GHz was 5.7 degrees at fast_hot, from an I/Q
       amplitude ratio of +2.0 dB and 84.3 degrees between states 4 and 0.
     - minor
     - The quarter-wave section and the shunt inductors were set, with the array
       extracted, to centre the I/Q phase between the MIM corners. 2.9 to 3.7 degrees
       at the five corners, I/Q phase 85.4 to 93.0 degrees, I/Q ratio -1.1 to +1.0 dB.
     - ``sparam`` at the five corners, ``phase_rms_60_deg``, ``iq_phase_60_deg`` and
       ``iq_gain_60_db``.
   * - 16
     - The least mu, 1.004, lay at 1 GHz, where the output is nearly lossless through
       its coupling capacitor, and the figure did not show the band.
     - minor
     - ``rf_stability`` also prints the frequency of the least mu and the least mu from
       50 to 70 GHz. 1.004 at 1 GHz, 2.63 to 2.75 in band.
     - ``rf_stability`` at the five corners.
   * - 17
     - By hand, with the kit's base-collector capacitance, 12 fF of MIM over-neutralises
       the output pair at every HBT corner, and at bcs HBT with wcs MIM by 3.4 fF, which
       the reviewer put at an S22 magnitude of 1.16.
     - serious
     - None taken. Simulated in state 0 from 20 to 120 GHz at ff MOS, bcs HBT, wcs MIM
       and passives, 27 C and -20 C, the least mu is 1.25 and 1.21 and the S22 magnitude at most
       0.83. The crossing is in the crossed-corner record.
     - ``make crossed``, crossing ``fast_devices_slow_passives``.
   * - 18
     - An npn13G2 sink under the vb_in follower would sit at 1.59 V Vce at 2.625 V.
     - serious
     - None needed. The follower's sink is a thick-oxide NMOS.
     - ``operating``, ``vce_max_v`` over every npn13G2 the bench lists.
   * - 19
     - The output tail's collector lies at vb_on less a Vbe, 1.42 to 1.45 V above
       ground at 2.625 V, close to the Vce target.
     - minor
     - None needed. Each tail device has 67 mV of rppd degeneration, and its Vce is at
       most 1.33 V, at fast_cold.
     - ``operating``, ``vce_output_tail*``.
   * - 20
     - The channel draws about 45 mW at tt, over the plan's 35 mW target, and about
       60 mW at fast_hot.
     - minor
     - Kept. The output pair's 6 mA a side holds the compression row at fast_cold. The
       specification's 65 mW at typical is met with 44.9 mW, and fast_hot draws
       63.5 mW.
     - ``operating``, ``power_mw`` at tt.
   * - 21
     - The sum node's real part is only about a fifth rppd. Inductor loss, the output
       pair's input and the array's own losses make up the rest, and the last two follow
       the HBT corner.
     - minor
     - None taken. The README no longer claims that rppd sets it. The gain spread over
       the five corners is 6.4 dB, and its low end, -1.36 dB, is above the plan's -2.5 dB
       floor.
     - ``sparam`` at the five corners, ``gain_avg_60_db``.
   * - 22
     - ``ref_ratio`` would not catch a stuck vb_on or vb_in after the ramp.
     - minor
     - Not yet taken. The start-up bench echoes the working point of every rail, but
       no figure is judged on it.
     - none

Review of the release
---------------------

The released channel was read block by block, its extracted array compared with its
schematic, and the doubtful points run in ngspice at one corner each. The rows below are
its findings. The changes that fixed them are described in the README's design section
and in the design failures. Figures are from ``signoff sim signoff/onevane.toml BENCH``
or from copies of the same decks at the five locked corners with the array extracted,
unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 23
     - The output stage oscillates in common mode. Its common-mode output conductance is
       negative from 61.5 to 74 GHz, a common-mode kick grows by about 2 % per 100 ps
       with a floating 100 ohm load at fast_cold, and the differential mu cannot see it.
     - serious
     - Split input termination with a decoupled centre, a centre-tapped sum node fed
       through 10 ohm, a 10 ohm, 0.6 pF tail damper, 3.6 ohm base stoppers and 600 ohm
       base bias resistors. The lock's rf_stability_cm row judges the common-mode
       two-port referred to 25 ohm.
     - ``rf_stability`` prints ``mu_cm_min`` at the five corners; the kick run in
       doc/records.rst (``make records``).
   * - 24
     - Every spiral has 4 fF and a loss flat in frequency. A 350 pH spiral carries 20
       to 30 fF, and 24 fF on the emitter shunt inductors moves the I/Q phase from 89.8
       to 83.3 degrees at tt.
     - serious
     - circuit/inductor.sp from each spiral's geometry on TopMetal2, with Q = 15 at
       60 GHz and the track's oxide and edge capacitance; the pi section and the sum
       node retuned.
     - tests/test_inductor.py; ``sparam`` at the five corners.
   * - 25
     - The RF MIMs are cap_cmim. As cap_rfcmim the average gain at tt moves from 2.27
       to 3.81 dB.
     - serious
     - Every RF MIM of 7 um or more is cap_rfcmim, with its bottom plate on the quieter
       side. Retuned with the other changes.
     - ``sparam`` and ``compression`` at the five corners.
   * - 26
     - No route has inductance, the nets inside the undrawn stages have no load, and
       sum_p and sum_n leave the array 53 um apart with equal loads.
     - serious
     - A floor plan in the README, a TopMetal1 route model (circuit/route.sp) on every
       RF route with its length, sum_p and sum_n at 30 and 20 um as drawn, and loads on
       the nets inside input_gm and output_stage.
     - ``sparam`` at the five corners.
   * - 27
     - The benches feed vcc from an ideal source, although vcc is the RF return of the
       sum, output and dump collectors, and the IP has no decoupling.
     - serious
     - bench/supply.sp (0.5 nH and 0.2 ohm on vcc and vdd_dig) in every bench, and
       24 pF of MIM decoupling on vcc inside the IP.
     - ``rf_stability``, ``stability``, ``sparam`` and ``function`` at the five corners.
   * - 28
     - The input tail runs at Vce 0.32 V with its base-collector junction 0.54 V forward
       at slow_cold and 2.375 V, and ``operating`` prints only the highest Vce and leaves
       the vb_in follower out.
     - serious
     - The input tail is four Nx = 2 devices at twice the unit's current density with
       73 ohm each, and the vb_on drop is 0.26 V at 27 C (0.22 to 0.32 V). ``operating``
       prints ``vce_min_v`` over every npn13G2, the follower and the bias block included:
       0.368 to 0.407 V at 2.375 V and 0.616 to 0.655 V at 2.625 V, always the input tail,
       with the highest Vce at most 1.408 V and the input pair's Vbc at most 0.072 V.
     - ``operating`` at the five corners and both supply ends, ``vce_min_v``.
   * - 29
     - Compression is fitted 150 to 300 ps after a full-amplitude tone starts, while the
       couplings settle in 0.7 to 1.3 ns.
     - serious
     - The tone rises over a 1 ns raised-cosine ramp and each level is fitted from 3.0 to
       3.25 ns. At fast_cold a fit from 4.0 to 4.25 ns moves the input P1dB by 0.0002 dB
       (-11.172 dBm either way).
     - ``compression`` at the five corners.
   * - 30
     - The start-up and stability benches load the bias with a replica instead of the
       18 base drivers, and start-up judges only the PTAT current, so a stuck vb_on
       passes.
     - minor
     - Both benches load the bias with the whole channel: the 18 base drivers with their
       base capacitors, the array, the input pair and the output stage, through the
       supply network. ``ref_ratio`` is the worst of the PTAT current and the drops of
       vb_on, vb_off and vb_in below vcc, each over its working point. With the whole
       channel as load the fast and slow ramps start even without the start-up device,
       so the held run catches the planted fault.
     - ``startup`` and ``stability`` at the five corners.
   * - 31
     - The sum-node tank is tuned to 65 GHz, so the average gain at tt runs from -0.14 dB
       at 57 GHz to +4.61 dB at 64 GHz, and over the corners from -3.25 to +8.40 dB.
     - serious
     - The tanks are centred in the band. ``sparam`` prints the average gain at 57 and
       64 GHz, and its three values lie within 1.6 dB of each other at every corner.
     - ``sparam`` at the five corners, ``gain_avg_57_db`` and ``gain_avg_64_db``.

Review of the silicon channel
-----------------------------

The channel with real passives, routes and supply was read block by block and run
outside its benches: another state order through the decoder, a floating source and load
with longer supply wires, the stability benches at 400 points a decade, an AC current
into the supply, and the spiral subcircuit against its own equations. A second reading
of the fixes proposed for those findings added rows 38 and 39. The rows keep the review's
numbers. Figures are from ``signoff sim`` or ``signoff run`` of signoff/onevane.toml at
the five locked corners, transistor-level with the array extracted, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 32
     - The supply resonates. At tt in state 0 the on-chip vcc reads 38 ohm at 1.33 GHz:
       24 pF of undamped decoupling and the 0.5 nH bond wire form a tank of Q about 11.
       vdd_dig's 2 pF peaks at 311 to 407 ohm near 5 GHz. A strobe rings vcc by 9.3 mV.
     - serious
     - circuit/decoupling.sp: each rail keeps a small undamped part and puts a bulk four
       times larger behind a resistor sized from its own wire and undamped part (vcc 3 pF
       of RF MIMs and 30 pF behind 5.4 ohm, vdd_dig 0.5 pF and 2 pF behind 22 ohm). vcc
       peaks at 5.7 to 6.5 ohm and reads 0.11 to 0.25 ohm at 60 GHz, vdd_dig's Q is 0.73
       to 1.10 (with the switching rails), and the strobe moved vcc by 6.0 mV at tt with under 0.1 mV left after 2 ns
       (12.3 mV and under 0.05 mV with the switching rails of finding 36).
     - ``supply_impedance`` at the five corners (``make records``, doc/records.rst);
       ``function`` prints ``vcc_ripple_mv``.
   * - 33
     - The spiral subcircuit puts the whole loss for Q = 15 into a series square-root
       ladder, whose inductances add below the band: the emitter shunt reads 496 pH at
       1 GHz against its current-sheet 353 pH, every spiral about 40 % more. The track's
       own skin loss is only about 3 times its DC resistance at 60 GHz.
     - serious
     - The ladder carries the track's skin loss from its sheet resistance and thickness,
       and a substrate branch at each end the rest of the loss, as in the frequency-
       independent spiral model of the Journal of Solid-State Circuits (2003). Every
       spiral reads within 4.5 % of its current-sheet value at 1 GHz and exactly it at
       60 GHz. The pi section's MIMs were retuned from 6.3 to 6.5 um.
     - tests/test_inductor.py (L at 1 and 60 GHz, Q at 60 GHz, and every term doubled in
       turn); ``sparam`` and ``rf_stability`` at the five corners.
   * - 34
     - ``mu_cm_min`` reads 1.0045 at 1 GHz, where the ports are nearly lossless, and hides
       the output's common-mode resonance: 1.029 at 138 GHz at fast_cold on a fine grid,
       with the common-mode output reflection at 0.96.
     - serious
     - ``rf_stability`` runs at 100 points a decade and also prints the least mu and
       mu_cm from 10 GHz up with their frequencies. The output pair's emitters meet at a
       node damped by 5 ohm through 0.6 pF, with the tail devices behind 25 ohm, and the
       collector spirals meet at a common end fed through 3 ohm. The least common-mode
       mu from 10 GHz up is 1.33 or more at every corner (1.30 or more in the series
       spiral form). The differential figure from 10 GHz up is 1.08, at 10 GHz itself.
     - ``rf_stability`` at the five corners; its record in both spiral forms
       (``make records``).
   * - 35
     - The crossed-corner record and the datasheet's plots are of the released channel,
       before its passives, routes and supply were made real.
     - minor
     - Both were made again on this circuit, each figure naming its run.
     - ``make crossed``, ``make records``, ``make datasheet``.
   * - 36
     - The CI time does not close. From the bench times the sign-off of this channel costs
       149 to 173 CPU-minutes, a 5-bit version with 15 ns holds 101 to 132 and the
       receiver 85 to 112, 356 to 438 in all. This channel's run keeps only 4.4 to 6.4 of
       8 cores busy, so all three take 56 to 100 minutes on 8 cores and over the
       120-minute limit on 2.
     - serious
     - The switching rails bring every base within 5 mV in 1.8 to 3.9 ns of a strobe, so
       the function bench holds each state one clock period (5 ns), and compression runs
       one transient a corner (215 to 311 s against 592 to 1022 s). .ci/run prints the
       number of cores and each configuration's wall and CPU time. The later versions get
       budgets of their own (about 110 CPU-minutes for this channel, 90 for the 5-bit
       version and 90 for the receiver), with their costly rows at tt and their tightest
       corners in CI and at every corner in recorded make targets. The time does not close
       yet: the start-up bench's slow ramp at fast_hot crawls since the switching rails
       came in (48 minutes in a clean-clone sign-off, doc/failures.rst), and that one run
       sets this channel's wall time.
     - The wall and CPU time that .ci/run prints for each configuration.
   * - 38
     - With the loss split, only Q at 60 GHz pins the substrate branch. Two resistances
       give Q = 15 (58 ohm or 1.1 kohm for the collector spiral), which damp the output's
       common mode near 140 GHz 11.5 or 2.9 times more than the series form, and shunt
       loss makes Q depend on the connection.
     - serious
     - Q = 15 holds in each spiral's own connection (across both ends for the emitter
       shunts, the far end at AC ground for the others), through a parameter of the
       subcircuit. The lower resistance is taken, which keeps the oxide a capacitance at
       60 GHz. The whole-series form stays as spiral_form = 1, and the common-mode aim is
       held on the lower of the two forms.
     - tests/test_inductor.py (Q in both connections); ``rf_stability`` in both forms at
       the five corners (``make records``).
   * - 39
     - The damped supply cannot reach 5 ohm: with the circuit's own load, half of 24 pF
       behind 4.6 ohm still peaks at about 15 ohm and the best split of 24 pF at about
       6.7 ohm. Four 64 um MIMs already overfill the 200 x 80 um bias block, and
       vdd_dig's 2 pF and 0.5 nH have a characteristic impedance of 15.8 ohm.
     - serious
     - vcc held to 8 ohm with 30 pF of bulk, vdd_dig damped from its own L and C. The
       floor plan gives the bias block 110 x 80 um and the vcc bulk its own 144 x 144 um,
       with the undamped RF MIMs in a row beside the output stage. MOS decoupling under
       the MIMs halved the bulk's area but slowed the start-up bench's slow ramp from
       about a minute to over 20 minutes, and was not kept.
     - ``supply_impedance`` at the five corners; the floor plan in the README.
