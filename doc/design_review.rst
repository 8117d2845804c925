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
       strobe was timed at slow_cold before the full sequence was written.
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
