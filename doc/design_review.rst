Design review of the ibamix3 plan
=================================

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand and in short
Python models. Nothing was simulated in the review itself. A second review of the plan
added cases S1 to S3. Each line names the test or run that now covers the finding. A
run named here has been made only where the README's table of results gives its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The mixer bench drove PD and CLK, so the sequencer was still asleep during its
       6 to 22 ns window. Gain read a numerical floor and power a few mW of bias.
     - serious
     - The analog top takes the three enables as ports. The mixer bench holds them high
       through the sequencer's bridges, and the whole macro with its sequencer is judged
       in the wakeup bench, whose window is 100 to 116 ns.
     - wakeup bench (``function_typical``, ``function``), mixer bench
   * - R2
     - The suppression budget used the unloaded tank and an ideal square wave. Loaded,
       suppression is 37.7 to 41.8 dBc, and 27 degrees of error on one phase gives 26.5
       to 30.2 dBc.
     - serious
     - Budget redone with the loaded tank. Buffer and route skew under 1 ps, sharp LO
       edges for a high eta3, and a smaller tank inductor as the lever for margin.
     - ppf bench (``beta_db``, ``phase_err_deg``), lobuf bench (``delay_ps``), mixer
       bench ``supp_dbc`` at every corner
   * - R3
     - A 1.7 mm buffer tail put 0.95 pF on the pair's common emitter. That node slews
       6.3 mV/ps against an LO crossing of 14 mV/ps, so the pair ran class C.
     - serious
     - Tail at a Vdsat near 0.25 V, 0.4 mm wide. The slew margin
       I_tail / (C_E 2 pi f_LO A) is a lobuf row at slow_cold.
     - lobuf bench ``slew_margin`` at slow_cold
   * - R4
     - The buffer-tail gate line (10 to 44 pF) charged from 0.5 to 1 mA took 12 to 100 ns
       to reach 2 %, against a 20 ns slot, so READY rose before the tails settled.
     - serious
     - Each line is fed in proportion to its gate capacitance, about 2 mA on the
       buffer-tail line. The wakeup bench prints ``ready_early``.
     - bias bench settling rows, wakeup bench ``ready_early`` and ``ready_after_settling``
   * - R5
     - A ten-times degeneration in one sub-mixer cost 2.5 dB and still met -6 dB, and a
       gate-line shunt left off floated at nA of leakage. Neither fault failed a row.
     - serious
     - The degeneration slip is planted in the submix cell, so all three sub-mixers
       lose about 12 dB. The power-down slip is IREF's shunt left off, which lets
       200 uA flow from VDD.
     - ``[[fault]]`` entries, each added with the part that it tests (see
       signoff/pending for the ones not yet added)
   * - R6
     - The wake-up run was costed at 2 to 4 min, but once the buffers switch the LO
       edges hold the step near 1 to 2 ps, so it takes 5 to 15 min.
     - minor
     - The run ends at 116 ns. CI is planned from measured run times.
     - README, CPU time of each bench
   * - R7
     - A fixed PD-to-CLK phase missed the synchroniser's worst case, and no corner ran
       the level shifters' weakest point.
     - minor
     - PD is released 0.5 ns after a rising CLK edge. The crossing ss, -40 C, VDDD
       1.08 V, VDD 2.75 V is one of the crossing runs.
     - wakeup bench, bias bench at the level-shifter crossing
   * - R8
     - The power-down budget counted 2 mm of off devices instead of about 7 mm, and took
       the sequencer's leakage from a Liberty corner characterised at -40 C.
     - minor
     - Budget stated in squares. The sequencer's leakage is to be simulated at
       transistor level at 105 C once its routed netlist exists.
     - pdcurrent bench; the sequencer's own share is listed in signoff/pending
   * - R9
     - A reference current fed from VDD would add 100 uA to the power-down current.
     - minor
     - IREF comes from its own bench supply. The datasheet states that the reference
       still flows in power-down.
     - every bench's IREF source, README port table
   * - R10
     - R = 100 ohm with C = 200 fF put both PPF stages at 7.96 GHz.
     - minor
     - C = 227 fF and 173 fF (7.0 and 9.2 GHz).
     - ppf bench
   * - S1
     - In power-down at fast_hot the sequencer's clock tree and flop clock inverters
       keep switching at 100 MHz. About 200 fF at 1.32 V draws 26 uA, over the 20 uA
       limit, while a static operating point would report a few uA.
     - serious
     - A latch-based clock gate at the sequencer's CLK input is closed while PD is high,
       with no extra wake-up cycle. The pdcurrent bench averages both supplies over three
       whole CLK periods from a transient with CLK running.
     - pdcurrent bench; the sequencer's own current is listed in signoff/pending until
       its netlist is simulated
   * - S2
     - At slow_cold READY could rise by count before the tails settle. ``t_wake_ns``
       would still pass, and no row read ``ready_early``.
     - serious
     - A binding row of our own, ``ready_after_settling`` (wakeup ``ready_early``
       at most 0), at every corner.
     - wakeup bench
   * - S3
     - PD is the sequencer's only reset. With PD tied low at power-up the counter and
       output flops start in arbitrary states, and READY with every enable can be high
       before any bias line has settled.
     - serious
     - PD must be held high until VDD and VDDD are valid after every power-up, as the
       README's port table states. No power-on reset is added.
     - README port table; the sequencer's reset test will start from an unknown state
