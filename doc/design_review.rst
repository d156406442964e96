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
     - Budget stated in squares. The sequencer's leakage is simulated at transistor
       level at 105 C from its routed netlist on the kit's cell netlists.
     - pdcurrent bench at fast_hot with the routed sequencer (``make seqnet``)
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
     - pdcurrent bench with the routed sequencer at transistor level and CLK running
       (2.1 uA from VDDD at fast_hot)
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
     - README port table; the sequencer's reset test (rtl/ibamix3_seq_reset_tb.sv, row
       ``sequencer_unknowns``) starts ten copies from unknown flops

Review of the changed plan
--------------------------

The first-cut circuit changed the plan in five places: one PMOS feed for each gate line
with the enable switch in each local diode's gate-drain link, the device sizes, a 485 pH
application tank, a latch-based clock gate in the sequencer, and the rows that guard
``ready_early`` and the LO crossing time. One reviewer who saw only the specification,
the plan and these changes worked cases through them by hand, in short Python models and
in small single-device ngspice decks. A second reader of the unchanged plan added P1 to
P3. Cases already in the table above are not repeated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - With 485 pH the tank ratio between 3 f_LO and f_LO falls from 23.1 to 21.9 dB.
       At the PPF's RC corner (beta/2 = -27 dB), 1 ps of buffer skew and eta3 = 0.65
       the budget gives 33.2 dBc, and a 26 ps edge leaves only 0.2 dB over 35 dBc.
     - serious
     - The lobuf row on the time within +-0.1 V of the crossing is at most 6 ps, inside
       the 7.7 ps that the budget allows, and the submix bench holds eta3 at 0.9 or more.
       The skew allowance becomes 0.7 ps. Moving about 30 fF into the macro to bring the
       tank back to 360 pH stays open as the lever if the extracted core loses margin.
     - mixer bench ``supp_dbc`` at every corner, ``lobuf_crossing``, ``submix_eta3``;
       skew is listed in signoff/pending
   * - C2
     - At L = 0.45 um the tails reach 98 % of their diode's current only near 0.8 V of
       drain voltage. At slow_cold the buffer tail sits at 0.32 to 0.36 V and the mixer
       tail at 0.36 to 0.39 V, so the tails run 10 to 15 % low.
     - minor
     - Each local diode is resized by its measured error against tails at 0.4 V and
       sinks at VDD - 0.9 V, and the line currents are rows of the bias bench.
     - bias bench current rows, submix ``submix_gm``, lobuf ``lobuf_slew``
   * - C3
     - With VDD up and VDDD still at 0 V, both inputs of each level shifter are low and
       its latch powers up by load asymmetry. An enable can come up active and the macro
       can draw up to about 40 mA until VDDD is valid. PD cannot help, because it lives
       on VDDD.
     - minor
     - Not fixed yet. A defined power-up state for each shifter (a weak long pull-down on
       its enabling output), or a datasheet rule that VDDD comes up no later than VDD.
     - listed in signoff/pending
   * - C4
     - With the clock gate, a release just after the 0.6 V crossing of a CLK edge gives
       bias_en 30.0 ns later, against 29.5 ns for the bench's release 0.5 ns after the
       edge. READY still lands near 90.5 ns.
     - minor
     - None. The 0.5 ns difference is inside the 8 ns left under the 100 ns limit.
     - wakeup bench ``t_wake_ns``
   * - C5
     - The stock OpenROAD configuration for the kit marks the integrated clock-gate cells
       as not to be used, so the RTL latch and AND may be built from separate cells. The
       gate stays glitch-free only if the AND's clock pin does not lag the latch's.
     - minor
     - The RTL's gate is a module that synthesis maps to the kit's integrated cell
       (sg13g2_lgcp_1), so the latch and the AND stay in one cell. The stock list of
       cells not to be used limits only what the mapper picks.
     - flow bench ``clock_gate_cells`` (1) and ``ungated_clock_loads`` (0)
   * - P1
     - A PD pulse shorter than the flops' reset pulse width (0.08 to 0.17 ns) can reset
       some flops and not others, so bias_en can fall while READY stays high.
     - minor
     - A minimum PD pulse width of 1 ns is stated in the README's port table. The
       sequencer's testbench applies PD pulses of 1 to 20 ns at every 0.25 ns of the
       sequence.
     - README port table; sequencer bench (rtl/ibamix3_seq_tb.sv, row
       ``sequencer_bench``)
   * - P2
     - One shared PMOS line kicked by a later feed moves settled lines by 6 to 25 %,
       so READY can rise before the buffer tails are back within 2 %.
     - minor
     - Found in the first cut as well. Each feed now has its own PMOS diode.
     - bias bench settling rows, wakeup ``ready_early``
   * - P3
     - A closed integrated clock gate still draws about 2.1 uA at 100 MHz and 1.32 V, and
       nine flops behind an ungated clock would draw 22 uA.
     - minor
     - The clock gate sits at the CLK input ahead of every flop. Its own current is in
       the power-down figure, from the routed netlist at transistor level.
     - pdcurrent bench at fast_hot (2.1 uA from VDDD)

Review of the first cut
-----------------------

These cases were worked from the netlists and runs of the first cut. Each is fixed in
the circuit or the benches and covered as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Each filter node took its whole capacitor from the node 60 degrees ahead. Such a
       stage rejects the opposite sequence by 11.4 dB at most, so two stages sat at
       -22.3, -21.6 and -21.4 dB (ppf bench) and held the suppression near 40 dBc,
       leaving about 4 dB for the drawn core's wiring and buffer skew.
     - serious
     - Each node's capacitance is split between the nodes 60 and 120 degrees ahead,
       which gives every stage a true null. The impedance level rises to 250 ohm and
       the balun's secondary to 6 nH, which win back the 2 to 3 dB of LO that the
       split costs. The project's own ppf rows are tightened to -38 dB, 2 degrees and
       0.3 dB.
     - ppf bench (``ppf_rotation``, ``ppf_phase``, ``ppf_amplitude``,
       ``ppf_imbalance``), core bench ``core_rotation`` on the extracted core, mixer
       bench ``supp_dbc`` at every corner and in 20 mismatch samples,
       ``core_rotation_mismatch`` in 20 samples
   * - F2
     - The wakeup deck stopped at ss, -40 C, VDD 2.75 V and VDDD 1.08 V with "timestep
       too small" at the operating point of a powered-down macro, whose bipolar devices
       all sit at zero current in the cold.
     - serious
     - The bench, not the circuit, is mended. It ramps both supplies from zero and
       starts its transient from zero, as the power-down bench does, and that crossing
       is kept as rows of its own.
     - wakeup bench rows ``wakeup_crossing_function``, ``wakeup_crossing_time`` and
       ``wakeup_crossing_ready`` at slow_cold with VDD 2.75 V
   * - F3
     - The strongest output product was the 5 f_LO - f_BB sideband at 40 GHz, 31.4 to
       34.2 dBc under the wanted sideband, with no figure to show it. The specification
       sets no limit on it.
     - minor
     - The mixer bench prints the 2 f_LO, 4 f_LO and 5 f_LO sidebands and the 3 f_LO
       feedthrough as figures with no row, for the datasheet's spur table. With the new
       filter the 5 f_LO sideband falls with the phase error, because the three
       sub-mixers' fifth harmonics form an opposite sequence that cancels in the sum.
     - mixer bench ``spur2_dbc``, ``spur4_dbc``, ``spur5_dbc`` and ``feed3_dbc``;
       tests/test_spectrum.py ``test_spur_table``

Review of the redesigned filter and the drawn core
--------------------------------------------------

The filter with split capacitors at 250 ohm, the 1:1.41 balun, the drawn core and its
floorplan, the power-up state of the level shifters, the wake-up run from zero supplies
and the skew row were reviewed by one reviewer who saw only the specification and the
changed plan. The reviewer worked cases by hand, in numpy models of the balun and the
two-stage network, and in small ngspice decks of single kit devices. No project bench
was run in the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The schematic core lost its estimated wire loads when it was drawn, so a
       schematic run detunes the tank (about 21 fF on each output against about 41 fF
       at the tank's peak, 3.4 dB of gain) and differs from the extracted run by about
       2 dB of gain and 1.8 dB of suppression. A model fed from schematic blocks would
       miss the 1.5 dB agreement limit. The specification's mismatch row is written for
       the schematic.
     - serious
     - Every bench that holds the core simulates its extracted netlist, so no
       schematic core without loads is judged. The application tank is retuned to the
       extracted output (420 pH). The mismatch row is judged on the extracted core,
       whose devices are the schematic's with the drawn wiring added, and no separate
       schematic mismatch run is kept. The model must take its output capacitance from
       the extracted core at each corner; it is not built yet and stays listed.
     - mixer bench at every corner and in 20 mismatch samples on the extracted core;
       ``model`` in signoff/pending
   * - D2
     - Skew taken at a single edge moves with the buffers' offset: about 10 mV sigma at
       21 mV/ps gives 0.65 ps sigma between two buffers, so 20 samples would almost
       never meet 0.7 ps, although an offset does not move the fundamental's phase.
     - minor
     - The skew bench averages each buffer's delay over rising and falling crossings,
       which cancels the offset to first order.
     - skew bench ``buffer_skew``, 20 mismatch samples
   * - D3
     - A wake-up run from zero supplies has no stated ramp. A long ramp with the LO
       running holds the time step near 1 ps and could add tens of minutes to CI's
       critical path.
     - minor
     - The supplies ramp in 2 ns, as in the power-down bench, so the run keeps its
       length.
     - wakeup bench run times in the README
   * - D4
     - The core's row sees only the rotation, which equal loads do not change, while
       the LO level falls by about 3 mV for each fF on every output and the drawn
       filter leaves about 12 mV over 450 mV at slow_cold. The follower stand-ins with
       ideal sinks are not the buffers themselves.
     - minor
     - The core bench loads each site with the lobuf schematic, biased from scaled
       diodes, whose outputs drive the core's quads, and the LO amplitude at the sites
       is a row of the core (at least 450 mV, as the ppf bench's row). The lobuf
       schematic carries no estimate for its input route, which the extracted core
       holds, so nothing is counted twice.
     - core bench rows ``core_rotation`` and ``core_amplitude`` on the extracted core
   * - D5
     - The plan quoted the rotation at one LO frequency per corner, while the worst
       case at slow_cold sits at 8.083 GHz.
     - minor
     - None needed. The ppf and core benches take the worst of three frequencies from
       8.0 to 8.083 GHz.
     - ppf bench, core bench
   * - D6
     - Three 45 um sites do not fit over three abutted 43.4 um sub-mixers.
     - minor
     - The sub-mixers sit at a 50 um pitch, with their own full-width strips kept
       apart, and each site is centred over its sub-mixer.
     - layout/core.py, DRC and LVS of the core

Checked and found sound in the same review: the kit values of the filter's resistors and
capacitors and the stage nulls (6.81 and 9.52 GHz), the input pattern and the output
pairs, the balun and filter together (465 to 502 mV at the buffers), filter mismatch
(worst of 5000 draws -40.4 dB and 1.08 degrees), unequal route loads (1 fF on one output
gives -41.8 dB), unextracted wire resistance in the rails and bus (at most 1.3 dB of
rotation), follower stability against the filter's source conductance, follower DC
drop, the buffer tail's slew at ss and -40 C, and Magic's handling of the MIM and
bipolar devices.

Review of the model and the sequencer's flow
--------------------------------------------

The behavioural model, the sequencer's testbench and reset test, its OpenROAD flow, the
routed sequencer in the power-down bench and the move of the IREF-shunt fault to the
power-up bench were reviewed by one reviewer who saw only the specification and the
changed plan. The reviewer worked cases by hand, in Python, and in small ngspice decks of
single kit devices and standard cells (a Gm pair, a level shifter, flops and the clock
gate). No project bench, netlist or code was read or run in the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Every functional check ran the RTL, where the clock gate is a behavioural latch
       and AND, while synthesis takes the kit's integrated cell. A slip in that instance
       (its CLK and GATE pins swapped) leaves GCLK at 0 after release, so READY never
       rises, yet the RTL benches pass, timing sees unclocked flops with no negative
       slack, and the power-down current does not change.
     - serious
     - The flow bench now runs the testbench and the reset test again in Icarus on the
       routed netlist with the kit's standard-cell Verilog models, at the parameters that
       synthesis fixed, and timing counts the registers that no clock reaches. The slip
       is a planted fault: the routed netlist then gave 178,060 failed checks and 9
       unclocked register pins, and with the one-cycle schedule it gives 62,790 failed
       checks and 4, while the RTL benches still pass. The flow bench also
       stopped on OpenSTA's warning of unclocked pins before the count existed, so the
       slip was never silent, but only as a run that could not be read.
     - flow bench rows ``sequencer_gate_bench``, ``sequencer_gate_unknowns`` and
       ``sequencer_unclocked``; fault ``clock_gate_pins_swapped``
   * - G2
     - A plain cross-coupled level shifter with both inputs at 0 V (VDD up, VDDD
       absent) comes up by mismatch: 2 % on one PMOS width or 0.5 fF on one node sends
       an enable to VDD, so a nominal power-up run can pass while a real part comes up
       enabled.
     - minor
     - The shifters are not plain latches. A weak pull-up on lsb and an NMOS on ls
       gated by lsb leave off as the only state that holds while VDDD is absent (see
       the design note on the level shifters). The power-up row is now also held in
       every sample of a 20-sample mismatch run.
     - powerup bench ``powerup_current`` at every corner and
       ``powerup_current_mismatch`` (20 samples)
   * - G3
     - An efficiency above 1 cannot come from commutation alone, and the model takes
       the quad-emitter share from the transistors in its buffer deck. At the deck's
       amplitude the edge term cancels, so an error in the edge formula is invisible to
       the agreement row, and about 0.3 dB of the model's 0.37 to 0.55 dB error sits
       in that share.
     - minor
     - None in the model. The emitter share is measured at the same corner and labelled
       so in the README; it is the baseband-dependent charge of the emitter capacitance
       at each crossing, which the transistors show. The edge formula now has its own
       test against a tanh-switched sine.
     - tests/test_model.py ``test_edge_efficiency_against_a_switched_sine``; model
       bench ``model_agreement``
   * - G4
     - The ten-times degeneration moves the model's gain below -6 dB by a thin margin
       at typical and not at all at fast_hot.
     - minor
     - None; the row sits at the specification's limit and the design is not changed
       to widen the margin. In CI the fault gave -6.34, -6.98 and -5.87 dB at typical,
       slow_cold and fast_hot (transistors -6.74, -7.46 and -6.10 dB, each with the
       model within 0.5 dB), so it is caught at two corners of three.
     - fault ``degeneration_model`` on ``model_gain_floor``
   * - G5
     - The model's output compression comes from the Gm pair alone. At -8 dBm each
       collector swings 0.63 to 0.69 V below VDD, which forward-biases the quads'
       base-collector junctions and would compress the output first.
     - minor
     - None. The figure is a stretch row with no limit, and the datasheet states that it
       is the Gm pair's compression and leaves out the quads and the output swing. A
       whole-mixer sweep of the baseband level was not run.
     - datasheet, electrical characteristics
   * - G6
     - The noise estimate weights the balanced .noise run by the crossings' share of the
       period from the +-0.1 V window, which counts it 2.9 to 4.6 dB too high at 27 C,
       and a fold over |f - n f_LO| alone would miss the upper images (3.1 dB).
     - minor
     - The model folds over odd n from -15 to 15, so both images are in. The balanced
       share is left as it is and overstates the floor, which is labelled as estimated
       from .noise.
     - model bench ``noise_est_nv_rthz``; README, datasheet
   * - G7
     - The power-down run with the routed sequencer takes about 16 min on one core and
       sets CI's critical path. Averaging 75 to 105 ns after the supply ramp is not a
       DC state.
     - minor
     - None. Idle current is taken from a transient because a failed operating point in
       ngspice silently becomes a transient one and leaves latches metastable. The
       figure, 3.36 uA against 20 uA, has a wide margin. CI's time is in the README.
     - pdcurrent bench at fast_hot
   * - G8
     - At about 160 checks a case the testbench runs only tens of cycles after READY, so
       a counter that wraps after 32 or more cycles and drops the enables would pass.
     - minor
     - One case holds PD low for 1,000 cycles after READY and then asserts it. A
       sequencer whose counter wraps at 32 passed the old testbench and fails the new one
       with 1,519 failed checks.
     - sequencer bench ``sequencer_bench``

Checked and found sound in the same review: the factor 2 / (n pi) per sideband and the
three-phase sum (3 for n = 3, 9, 15 and 0 for n = 1, 5, 7, 11, 13), the Gm convention
against Zd / 2, the Gm formula with degeneration and the quad's emitter resistance, the
edge formula against an FFT to four digits, the noise figures' unit conversion, the
mismatch spreads (a 20-sample minimum of about 50.7 dBc predicted against 49.3 dBc run),
the hold corner (fast at -40 C is the faster), the clock gate with PD released near a CLK
edge (a full or a late GCLK pulse and no runt), the PD exceptions in the constraints, the
flops' reset pulse width against the 1 ns minimum PD pulse, and the flops' outputs with
VDDD ramping beside PD (under 71 mV). At ss and 1.08 V the cells are 4.5 % slower at
-40 C than at 125 C, so the slow Liberty corner is not the slowest; against 4.1 ns of
setup slack this costs at most about 0.3 ns and is not checked in the flow.

Review of the drawn core and the model
--------------------------------------

These cases were worked from the landed netlists, layout scripts and a clean-clone CI
run of the drawn core, the model, the sequencer's flow and the datasheet. Each line says
what was done and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - In 20 mismatch samples at typical the carrier at 3 f_LO stood 17.1 to 35.9 dBc
       under the wanted sideband, against 62 to 66 dBc in the nominal runs. The three
       sub-mixers' third-harmonic feedthrough adds in phase, so each one's own imbalance
       lands between the two sidebands.
     - serious
     - Still open and listed. Mismatch runs with the draws switched off device by device
       found two terms of similar size: the Gm pair's length draw (3 nm a device, about
       3.7 mV of input offset at L 0.45 um through the threshold roll-off), commutated onto
       every odd LO harmonic, and the quads' area draws (10 % an instance), which act on
       the 3 mA common-mode current at every crossing. Three attempts are in the design
       notes. The best, a Gm pair at L 0.9 um and 864 um with larger degeneration
       resistors and each quad device split into two instances, read 28.6 dBc in the
       worst sample with 4.4 dB less gain, 26 dBc on the 2 f_LO sideband and four times
       the baseband input capacitance, so it was not taken. The row of our own is in the
       pending list with 17.6 dBc, and the datasheet gives every spur over mismatch.
     - mixer bench ``carrier_feedthrough_mismatch`` (pending); datasheet
   * - M2
     - Pinned to two cores the CI job took 97.8 min and 190 CPU-minutes, 22 min under
       CI's limit before the drawn cells and the quadrature pair add theirs.
     - serious
     - Fixed. The mixer window is 2 to 18 ns and its transient uses the trapezoidal
       rule (closer to a reltol 1e-5 reference than gear, and 30 % faster), the wakeup
       run ends at 76.2 ns for the new schedule, the power-down and power-up runs average
       earlier, and the degeneration fault is read by the sub-mixer's Gm row. A first
       two-core run took 77.4 min. Then the model's own transistor run took its window
       from 2 to 10 ns (one baseband period, 0.0008 dB from the 16 ns window) and the
       wakeup, power-down and power-up benches moved to the trapezoidal rule. Each cut
       was checked at one corner first (design notes). Pinned to two cores, a clean
       clone of commit 184260a took 62.5 min and 118.3 CPU-minutes, green, with layout
       and simulation runs on four of the other six cores.
     - README, CI time and the table of runs
   * - M3
     - The commutation row reads eta3 = 1.04 to 1.06 against ideal hard switching, which
       commutation alone cannot exceed, so the 0.9 floor does not guard what it names.
     - minor
     - Fixed in the row's words. The row now says that it is the third-harmonic sideband
       current over that of an ideal hard-switched quad with the same static Gm, which
       holds the quad emitters' charge at each crossing as well as the commutation. The
       floor guards that figure, which is what the gain depends on.
     - submix bench ``submix_eta3``
   * - M4
     - The merged-finger netlist reads 0.25 dB less gain than Magic's finger-by-finger
       netlist, untraced.
     - minor
     - The merged netlist is the kit's device form, which LVS compares. It reads more
       gain than the finger-by-finger netlist, because the kit's gate-resistance offset
       applies once an instance. The rows stand on it.
     - design notes, three mixer runs at typical; README
   * - M5
     - The model's output compression is the Gm pair's alone.
     - minor
     - Fixed. `make compression` sweeps the baseband level in mixer-bench runs at typical
       and gives the whole mixer's output 1 dB compression, beside the model's figure.
       CI holds no point of it.
     - ``make compression``; datasheet
   * - M6
     - The crossings leave out ss at 105 C with VDD 2.25 V and wcs passives, where the
       gain is about 2 dB under the worst corner.
     - minor
     - Fixed. The crossing is in `make crossings` (corner slow_hot_low_supply), and the
       datasheet gives its minimum and maximum over the corners and the crossings, with
       which is which.
     - ``make crossings``, doc/crossings.md; datasheet
   * - M7
     - The README's results carry the history of earlier CI runs, and `make wakeup` ran
       the typical corner twice and printed nothing for 8 min.
     - minor
     - Fixed. One table of results names its run, and the history is in the design
       notes. `make wakeup` runs typical at 2.5 V once and says how long it takes.
     - README; Makefile

Review of the margin changes
----------------------------

The lower buffer and bias currents, the sequencer's new schedule and the shortened
benches were reviewed by one reviewer who saw only the specification, the plan and a
description of the change. The reviewer worked cases by hand, in Python, and in small
ngspice decks of single kit devices and standard cells, among them an idealised buffer
driving a quad with the old and the new sizes. No project bench, netlist or code was read
or run in the review, and the sub-mixer change for the carrier (M1) was not part of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The description said that the degeneration fault is read by the sub-mixer's Gm
       row. The specification asks for one circuit fault that moves a figure of the
       model, and the IREF-shunt fault reads only a supply current.
     - serious as described
     - Already handled. Two faults apply the same patch: ``degeneration_gm`` on the Gm
       row and ``degeneration_model`` on the model's gain, whose three model runs stay
       in the sign-off run. The description left the second out.
     - faults ``degeneration_gm``, ``degeneration_model``
   * - V2
     - The CI time was not restated. From the plan's per-bench figures the reviewer put
       the two-core run at 69 to 89 min, depending on the cost of reltol 1e-4 at the new
       window, the crossing's wake-up run and the model fault's runs.
     - minor
     - Measured instead of estimated: a mixer run at 18 ns takes 1.9 min with the
       trapezoidal rule against 3.2 min at 22 ns with gear, and the whole run's time on
       two cores is in the README. The crossing's wake-up run and the model fault's three
       runs stay in CI.
     - README, CI time and the table of runs
   * - V3
     - Active power at typical is 74.1 mW against the row of 75 mW, 1.2 % of margin on a
       row that the drawn buffers and bias will load with their wiring.
     - minor
     - None here. The row holds the nominal typical run; the figure over mismatch is in
       the datasheet. The drawn cells' wiring is measured when they are drawn.
     - mixer bench ``power_margin``

Checked and found sound in the same review: the load and common-mode resistors at the
corners (95.7, 104.1 and 87.6 ohm; 0.148 V and 0.144 V of common-mode drop), the tail
mirror (3.95 mA a tail at typical, still saturated at the crossing at slow_cold), the
headroom at slow_cold (tail node at least 0.40 V in the slice, Gm VDS about 0.52 V),
the power sum (29.1 mA by hand against 29.6 mA measured), the gate lines' slew and 2 %
times inside their slots, the sequencer at the latest release (READY at 41.55 ns, at
most about 42.1 ns) and the earliest (bias at least 10 ns before buf_en, READY near 32
ns after the mixer tails settle near 28.4 ns), harmless metastability in the clock gate,
short PD pulses, the LO at the quads with the smaller buffers (swing 13 % lower, time
within +-0.1 V 3.75 to 4.06 ps, about 0.8 dB less third-harmonic efficiency, no class-C
operation, no negative conductance near the load's), the mixer window from 2 ns against
the npn13G2 thermal time constant of about 5 ns, the wake-up window from 60 ns, and the
power-down bench with CLK running.

Review of the drawn macro
-------------------------

The buffer, bias and top layouts, their configurations and the floorplan were reviewed
by one reviewer who saw only the specification, the plan, a description of the change
and the changed files (the three layout scripts, the LEF and black-box scripts, the
cells' netlists, the configurations and the new benches). The reviewer rebuilt the
three layouts from their scripts and measured their shapes, and worked cases by hand,
in Python (a tank model) and in one ngspice deck of a single kit device, with the kit's
current-density, sheet and via resistances. No project bench or make target was run in
the review, and every resistance and inductance figure is a hand estimate, because the
extraction is capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The output routes were 202.85 um each of TopMetal2, about 11 fF and 0.15 nH a
       side by hand, and no function bench simulated them: the benches use the analog
       top, which held no route. A tank model put their cost at 1.3 to 3 dB of gain
       at the 420 pH tank, and outn's extra capacitance at about 1.2 dB of imbalance
       between the outputs.
     - serious
     - Fixed. The bias and the sequencer moved to a column east of the core, so the
       output routes are 84.94 um each and the LO routes 27.82 um each. The analog
       top now carries the routes' share of the macro's extraction (7.3 fF on outp,
       8.2 fF on outn), which cost 0.9 dB at 420 pH, and the application tank is
       retuned to 390 pH (5.42 and 5.34 dB at 8.0 and 8.0625 GHz, typical). The
       routes' inductance, about 0.06 nH a side by hand, stays unsimulated, because
       the extraction is capacitance only.
     - every macro bench through ip/ibamix3.spice; design notes, three tank values
   * - W2
     - The bias's ground returned about 2.3 mA through 7 to 15 ohm of Metal3 spine,
       Metal4 track and the sequencer's stripe, lifting the ground against which
       every gate line is set by 15 to 33 mV above the tails' sources: 10 to 20 %
       more tail current, invisible to a capacitance-only extraction.
     - serious
     - Fixed. The bias's supply path inside the cell is widened (1.9 um pins, 2 um
       spines, Metal2 straps along the taps), and the top joins its vss and vdd to
       the core's rails by TopMetal plates of about 0.19 and 0.27 ohm by hand, about
       0.5 mV at the bias's current.
     - layout/ibamix3.py and layout/bias.py; design notes (hand estimate, no
       resistance extraction)
   * - W3
     - A follower sink's source current (0.67 mA of its 1 mA) ran on a 0.16 um Metal1
       strip rated 0.36 mA, and the whole 1 mA on a 0.38 um Metal1 bar, 2.6 mA/um
       against 1 mA/um.
     - serious
     - Fixed. Every current path of the buffer was checked against the kit's
       ratings at its largest allowed current, the tail's peak taken whole by one
       half. The sink sources have Metal2 straps into a 1 um Metal2 bar; the tail
       line, the emitter bars and their cuts were widened as well.
     - layout/lobuf.py; design notes, table of paths
   * - W4
     - The LEF ports of bbp, bbn and iref were the 0.62 um TopVia1 tile, under
       TopMetal1's minimum width and cut off from the boundary by an obstruction;
       the LO pins were 1.9 um and set back from the edge, and the outp port was the
       whole route.
     - serious
     - Fixed. Every pin is a 3 x 3 um rectangle on its top metal on the boundary,
       with no other shape in its rows, and layout/lef.tcl deletes the LEF if a
       port is not on a top metal, under 2 um either way or off the boundary.
     - signoff/macro.toml, LEF check; `make lef`
   * - W5
     - The top's landing on each of the bias's supply pins had four Via3 cuts, rated
       1.6 mA, against 2.15 mA.
     - minor
     - Fixed with W2: 64 Via3 and 64 Via4 cuts under each landing plate.
     - layout/ibamix3.py
   * - W6
     - The buffer's emitter path to the tail drain, about 4 ohm by hand against r_e
       of 13 ohm, is not in the extraction and lowers the pair's gm at the crossing.
     - minor
     - Measured. Added to each emitter lead of the cell's bench at slow_cold, the
       path cost 0.26 ps of crossing time on the first drawing and 0.13 ps on the
       widened one (4.81 ps against the 6 ps row), 0.26 ps at twice the estimate.
     - design notes; row lobuf_cell_crossing
   * - W7
     - The bias's own row is a settled current, which the drawing cannot change, and
       neither block row would catch its planted fault (LVS does, for the right
       reason).
     - minor
     - None. The drawn bias's dynamic figures, the three lines' settling at every
       corner, are rows of the macro's bias bench, which simulates the cell's
       extraction and caught the first drawing's follower-line miss. The block row
       checks the mirror as drawn.
     - bias bench ``bias_settling_*`` on the extracted cell
   * - W8
     - The analog top's 50 fF gate-line estimates could not be compared with the
       whole-net figures given, and carry no coupling between the lines.
     - minor
     - The top's own share is now printed: 11.7, 11.2 and 19.2 fF (vgbuf, vgfol,
       vgmix) beyond the cells' extractions, so 50 fF stays as a pessimistic load.
       The coupling between neighbouring lines, about 3.5 fF by hand, is not
       modelled; its kick at mix_en decays in about 0.25 ns, before READY.
     - ip/ibamix3.spice; layout/ibamix3.py's printout
   * - W9
     - The buffer bench types in the drawn tail wire's capacitance, which goes stale
       when the cell changes; the power-down row on the macro ends while its VDD
       share still decays; the extra CI time of the drawn cells was not given.
     - minor
     - The tail wire is 38 fF from the final drawing, named in the bench. The
       macro's power-down row reads high over 15 to 35 ns (6.4 uA against 4.0 uA
       over 45 to 65 ns), which is the pessimistic side of its 20 uA limit. The
       two-core CI times before and after the drawn cells are in the README.
     - benches/lobuf.sp; signoff/macro.toml; README
   * - W10
     - The vss rail under the sites drops about 2 to 3.5 mV between neighbouring
       sites, a 2 % step in tail current across the three phases.
     - minor
     - None. By hand the residue leaves the fundamental suppression near 47 dBc
       against 35 dBc, and the extraction is capacitance only, so the gradient is
       not simulated.
     - hand estimate in this review

Checked and found sound in the same review: the three buffers' identical orientation
(a gradient across a cell delays all three alike), heating between the sites (about
0.36 K from a neighbour), the outputs' crossing inside the buffer (0.02 ps), coupling
from the LO and the outputs into the gate lines and enables (about 20 aF a crossing,
mirrored between outp and outn), the followers' negative resistance against the 250
ohm source (about -3.3 kohm at 20 GHz), the top's straps (6 um TopMetal2 and TopMetal1
rated 90 to 96 mA against about 30 mA), the gate lines' settling, where the devices'
gates hold about 2 pF against 147 fF of wire, and the LO routes' match (26.82 um each,
34.2 against 34.4 fF at the time).
