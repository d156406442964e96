# Design notes

Each note is a design failure met while building ibamix3, with its cause and its fix. Figures come from schematic runs of the named bench at the named corner.

## Tank tuned to 28 GHz instead of 24.1 GHz

The first mixer runs used the plan's 360 pH tank and gave a conversion gain near 0 dB at typical, about 2 dB under the budget. An AC sweep of the output impedance (mixer bench circuit, LO and baseband at DC, typical) put the tank's peak at 28 GHz. The plan assumed 120 fF on each output node, but the three quads, the bus wiring and the next stage's 50 fF come to about 90 fF. With 485 pH the peak moves to 24.1 GHz and the differential impedance at 24.125 GHz rises from 175 to 343 ohm, while at 8 GHz it rises only from 21 to 28 ohm. The tank is part of the application circuit, so the fix is in the benches and the README's application circuit, not in the macro.

## LO buffer 10-90 % edge of 26 ps

The lobuf bench printed a 10-90 % edge of 25 to 27 ps, where the 3.5 ps load time constant suggests about 8 ps. The tail node follows the higher of the two LO bases, so the pair's current swings between about 4.5 and 6.9 mA over each half period and the output sags before every crossing. The part of the edge that matters to the quad, the time within +-0.1 V of the crossing, is 4.1 to 4.3 ps. Narrowing the tail is not possible at slow_cold, where only 0.1 V is left above its Vdsat. The buffer keeps its sizes, and the lobuf bench now also prints `crossing_ps`, which holds a row of its own.

## Commutation efficiency above 1

The submix bench gives eta3 of 1.04 to 1.06 against an ideal hard-switched mixer with the same Gm. The capacitance on the quad emitters draws a current at each LO crossing that depends on the baseband, and it adds to the third harmonic. More emitter capacitance raised eta3 further. The measurement itself was checked against the baseband tone and a static-LO Gm. The row on eta3 is a floor, so no fix was needed, but the model must not cap the efficiency at 1.

## Sequencer never reset when PD is high from time zero

In the first co-simulation PD was high from t = 0. The asynchronous reset saw no rising edge, so the counter stayed unknown and buf_en never rose, although bias_en did. In silicon the same thing happens if PD is tied low or driven before VDDD is valid, so the port table now requires PD to be held high until both supplies are valid after every power-up. The benches raise PD at 0.2 ns, as at power-up.

## PPF phase error of 7 degrees at typical

The ppf bench gives a worst phase-spacing error of 7.3 degrees at typical and 7.9 degrees at fast_hot, where the plan expected about 7 degrees only at the RC corners. The two-stage ring with this input pattern leaves that error even with nominal parts, and the residual opposite rotation of -22 dB already contains it. The budget of about 10 degrees in all therefore leaves 2 to 3 degrees (under 1 ps) for buffer and route skew. No change was made, because the mixer bench meets 35 dBc at every corner; see the README's table for the figures.

## Bias feeds disturbing one another

With one PMOS diode feeding all three local diodes, the mixer feed starting up pulled the shared PMOS line down by 57 mV and moved the buffer-tail current by 7.5 % (bias bench, typical). Each feed now has its own NMOS copy of IREF (100, 50 and 50 uA) and its own PMOS diode, so an enable on one line no longer kicks another.

## Enable switch starved at slow_cold

An NMOS enable switch in series with each feed lost its overdrive to body effect at ss and -40 C, and the line currents fell to 57 % of nominal (bias bench, slow_cold). The switch now closes each local diode's gate-drain link, where it carries no DC current, and a shunt holds the gate line at VSS while the enable is low.

## Mirror error from the short tails

At L = 0.45 um the tails' output conductance is high, and a diode at VDS = VGS gives 4 % less current than its ratio into a buffer tail at 0.33 to 0.7 V and 9 % less into a mixer tail at 0.47 V (lobuf and submix benches, typical). Longer tails would fix the ratio but put about 8 pF on a gate line, which would not settle in its 20 ns slot. Each local diode in the bias cell is instead resized by its measured error against tails at 0.4 V and sinks at VDD - 0.9 V.

## Power-down bench stuck at its operating point

With the IREF shunt left off (the planted fault), the pdcurrent bench at fast_hot stopped with 'timestep too small' in its operating point. Every bipolar device sits at zero current in power-down, gmin stepping hit the self-heating model's NaN, and the run gave no figure, so the fault was not caught. The bench now ramps VDD and VDDD from zero as at power-up and starts the transient from zero. The power-up leaves a slow tail of junction charging, which reads 4.5 uA from 15 to 45 ns and 1.3 uA from 75 to 105 ns against 0.7 uA from an operating-point start (fast_hot, schematic). The figure is taken over three CLK periods from 75 to 105 ns, so it is slightly pessimistic.

## Polyphase filter held at -22 dB of rotation

The first filter took each node's whole capacitor from the node 60 degrees ahead. Such a stage can reject the opposite sequence by 11.4 dB at best (at omega R C = 1), so two stages sat near -22 dB at every corner (ppf bench, schematic: -22.3, -21.6 and -21.4 dB at typical, slow_cold and fast_hot), and the suppression stayed near 40 dBc whatever the RC spread. Each node's capacitance is now split between the nodes 60 and 120 degrees ahead. The two halves together lead by 90 degrees, so every stage has a true null at omega R C = 2/sqrt(3).

With the same 100 ohm resistors the split filter left only 360 to 375 mV at the buffer inputs, under the ppf_amplitude row of 450 mV. We swept the impedance level and the balun's secondary in the ppf bench (schematic, kit devices, no inner wire loads):

| R | Secondary | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| 100 ohm | 3 nH | 366 mV | 360 mV | 375 mV |
| 200 ohm | 3 nH | 412 mV | 403 mV | 424 mV |
| 200 ohm | 6 nH | 474 mV | 464 mV | 489 mV |
| 250 ohm | 6 nH | 495 mV | 483 mV | |
| 300 ohm | 6 nH | 501 mV | 488 mV | |
| 200 ohm | 12 nH | 447 mV | 436 mV | 462 mV |

The filter now runs at 250 ohm (rppd 4 um by 3.58 um) with halves of 54 fF and 38.6 fF (cap_cmim 5.95 um and 5.02 um square), which keeps the stage nulls at 6.8 and 9.5 GHz, and the application's balun has a 6 nH secondary (turns 1:1.41). The rotation does not depend on the impedance level, because every node is loaded alike. With the estimated inner wire loads back in, the ppf bench gives -43.0, -60.0 and -50.9 dB of rotation, 0.70, 0.10 and 0.28 degrees of phase error and 495, 483 and 511 mV at typical, slow_cold and fast_hot (schematic).

## Schematic gain fell by 4 dB when the core's wire loads went

Once the filter and the sub-mixers became the drawn core, their estimated wire loads had to leave the netlist, because LVS refuses a cparasitic that no layout draws. Without the 20 fF of estimated bus on each output, the 485 pH tank resonates well above 24.1 GHz, and the mixer bench on the schematic core read 3.1 and 3.4 dB at typical (2.6 to 3.5 dB over the corners) against 7.1 dB before. The suppression rose to 57 to 80 dBc with the new filter. The figure that counts is the one with the extracted core, whose drawn bus puts the capacitance back; see the README's table.

## Extracted core four times slower than its schematic

Magic writes every finger of a multi-finger MOS device as a device of its own, so the extracted core holds 312 MOS devices where the schematic holds nine. One mixer run at typical took about 10 min of CPU against 1.8 min on the schematic. `make extracted` now merges the fingers that share gate, bulk, length and the source and drain pair into one device of the summed width with ng fingers (layout/parallel.py, 312 fingers into 10 devices), as LVS merges them, and the sign-off configuration simulates that netlist with every extracted wiring capacitor kept. A mixer run then takes about 2.5 min. The merged devices read slightly pessimistic against the finger-by-finger netlist: 4.79 and 4.43 dB of gain and 59.6 and 59.4 dBc of suppression, against 5.05 and 4.68 dB and 60.0 and 59.5 dBc (mixer bench, typical, 485 pH tank, extracted core, no mismatch). We have not traced the 0.25 dB to one cause.

## Tank detuned by the drawn output bus

With the extracted core, the output nodes carry 34 and 40 fF of drawn wiring (outp and outn) where the schematic had estimated 20 fF, and the 485 pH tank resonated below 24.1 GHz. A sweep of the application tank in the mixer bench (typical, extracted core, merged fingers, f_LO 8.0 and 8.0625 GHz) gave:

| Tank | Gain | Suppression |
|---|---|---|
| 360 pH | 3.8, 4.2 dB | 62.9, 62.9 dBc |
| 380 pH | 5.2, 5.5 dB | 62.9, 63.3 dBc |
| 400 pH | 6.2, 6.3 dB | 60.9, 60.7 dBc |
| 440 pH | 6.3, 6.1 dB | 61.5, 61.1 dBc |
| 485 pH | 4.8, 4.4 dB | 59.6, 59.4 dBc |

The application circuit's tank is now 420 pH, at the peak of the gain. The outn tree is 10 um longer than outp's and carries 5.5 fF more, which the tank sees as a small differential imbalance.

## Level shifters came up active without VDDD

With VDDD at 0 V both pull-downs of each level shifter are off, and on a VDD ramp both latch nodes floated up to VDD. The gate-line shunts and the diode switches were then on together, and the macro drew 153 uA at typical and 162 uA at fast_hot with every enable looking active (powerup bench, schematic). A weak pull-up on lsb (PMOS 0.5 um by 10 um, gate at VSS) and an NMOS on ls gated by lsb (0.5 um by 2 um) leave off as the only state that holds while VDDD is absent, and return the latch to off within about 20 ns if VDDD is lost while it is enabled. A pull-down on ls alone left ls high at ff with a fast ramp. The new devices cost the shifter its margin at ss, -40 C, VDD 2.75 V and VDDD 1.08 V, where it had switched down to 1.05 V of VDDD and then failed at 1.05 V, so the cross-coupled PMOS grew from 0.45 um to 1.8 um long; it now switches down to 0.95 V. The cost is about 10 uA of bias current when enabled and about 1.4 ns more enable delay. The powerup bench now reads 3.9, 3.2 and 4.6 uA at typical, slow_cold and fast_hot (schematic core).

## Wake-up deck stuck at the cold crossing

At ss, -40 C, VDD 2.75 V and VDDD 1.08 V the wakeup deck stopped with "timestep too small" at a follower in its operating point, where every npn13G2 of the powered-down macro sits at zero current. The bench now ramps VDD over 2 ns and VDDD over 1 ns from zero and runs its transient with uic, as the power-down bench does. PD rises with VDDD and is still released 0.5 ns after the CLK edge at 15 ns, and the 100 to 116 ns window is unchanged. The crossing is kept as three rows of the wakeup bench (gain, wake-up time and READY after settling at slow_cold with VDD 2.75 V).

## Mixer-tail probes lost in the extracted core

The wakeup bench probed each mixer tail as a MOS device of the sub-mixer. Magic renumbers the MOS devices of the core, so the tails are now measured as the sum of each quad's four emitter currents, whose npn13G2 keep their names. The extracted core is flat, so those names are xmix0_xq1 and not xmix0.xq1, and the bench uses the extracted form. A `--schematic` run of the wakeup bench therefore fails with "no such vector".

## No figure for the skew between the buffers

The suppression budget leaves about 0.7 ps for skew between the three LO buffers with their routes, but no bench measured it on its own. The skew bench runs the analog top for 1.5 ns with the enables held high, and takes each buffer's delay from its differential input to its output at the quad bases, averaged over four rising and four falling crossings in the last 4.5 LO periods, so that an offset between the edges cancels. The skew is within 0.001 ps of its 6 ns value from 1 ns on. It reads 0.008 ps without mismatch and 0.035 to 0.484 ps over 20 mismatch samples at typical (extracted core), against its row of 0.7 ps.

## rppd bodies near VDD

At fast_hot the r3_cmc model printed "V(i2,c) voltage is greater than specified by vmax" for a filter resistor, whose body sits near VDD while its control node is the substrate. The kit's documents give no voltage rating between an rppd body and the substrate ("SG13G2 Process Specification" Rev. 1.2, section 2.8 Rppd, and "SG13G2 Layout Rules" Rev. 0.4, section 6.3 Rppd, list sheet resistance, matching and current density only), and the kit's r3_cmc source sets vmax to 9.9e9 V by default. The warning is printed once, during the dynamic gmin stepping of the mixer bench's operating point, next to a singular-matrix note, and a transient of one rppd alone at 2.75 V and at 20 V to its substrate prints nothing. We take it for a Newton excursion. No rating was found to check the filter against, so the item stays in signoff/pending.

## Stock power grid too wide for the sequencer

The first flow run stopped in floorplanning with PDN-0185, insufficient width (46.08 um) to add straps on TopMetal1. The platform's own grid puts rings and straps at a 75.6 um pitch, which needs a core more than about 54 um wide, and the sequencer's 38 cells need a core of 46 um. The flow now takes its own grid (flow/pdn.tcl): Metal1 rails under the rows and 2.2 um TopMetal1 stripes at a 20 um pitch as the supply pins, with no ring and a 4 um core margin. The routed block is 54.8 um by 54.8 um with no violation.

## Testbench race at the PD edge

The first run of the sequencer's testbench reported 138 failures, each from a sample taken in the same time step as a rising PD. The time of the rise was stored by a separate process, so a sample in that step could see PD high while the stored time and the outputs were still those of the step before. The testbench now stores the time in the statement that drives PD, and the run reports no failure over 388,795 checks. No fault was found in the sequencer itself.

## Power-down current with the routed sequencer

With the sequencer's routed netlist on the kit's cell netlists in place of its Icarus model, the power-down bench reads 3.36 uA at fast_hot against 1.23 uA before: 1.23 uA from VDD, as before, and 2.13 uA from VDDD, which is the closed clock gate at 100 MHz and the cells' leakage at 105 C. The run grew from about 7 min to about 16 min of CPU, so the IREF-shunt fault is read by the powerup bench (VDD up with VDDD at 0 V, the same bias state), which gives 223 uA with the shunt off at fast_hot in about 1 min.

## Model gain 1.2 dB above the transistors

The first model took the commutation efficiency from each buffer's crossing time alone, as a tanh edge (x / sinh x), plus a first-order quad-emitter term (n omega tau_E)^2 / 2 with tau_E = C_E Vt / I, where C_E was the Gm drain (143 fF) and the extracted emitter wiring (57 fF). It gave eta3 of 1.12, 1.09 and 1.16 and a gain of 7.78, 7.36 and 7.87 dB against the transistors' 6.58, 6.25 and 6.52 dB (model bench, typical, slow_cold, fast_hot), an error of 1.1 to 1.35 dB against the 1.5 dB limit. The emitter node does not follow the LO but slews: at typical the current of one quad half falls from 1.9 mA to 0.25 mA at each crossing, and no closed form that we tried followed the transistors' eta3 (1.07, 1.03, 1.09) over the corners. The buffer deck now steps the baseband by 10 mV a side with the outputs held at VDD and takes harmonic n of each sub-mixer's collector current over its commutated Gm current. The model keeps the crossing-time edge term for each buffer and adds what the transistors give beyond it as the emitter term. It now reads 7.08, 6.80 and 6.89 dB, 0.37 to 0.55 dB above the transistors. About 0.3 dB of what is left comes from the output's differential impedance under switching, 0.2 dB below its static AC value, and from the Gm under switching, 1.2 % below the small-signal formula.

## Buffer delays that differed between edges in the model's deck

In the buffer deck the sines for buffers 1 and 2 started at phases of -120 and -240 degrees, which put those buffers about 0.22 V off their crossing at the operating point. Self-heating held that offset, and their rising and falling delays differed by 0.95 ps either way over the 1.25 ns run. Each sine now starts at VDD and is delayed by a third of a period for each buffer.

## Device currents frozen after reset in ngspice

After `alterparam` and `reset`, the saved `@q[ic]` vectors of the buffer deck kept one value while the node voltages moved. The deck now changes its sources with `alter` and no reset.

## Compression sweep too short under the degeneration fault

With 330 ohm of degeneration the model bench stopped with "the swept transfer curve does not compress by 1 dB", so the degeneration fault gave no model figure. The pair is linear past the first sweep's 1 V. The sweep now covers 1.8 V either way, and the fault gives -6.34 dB at typical.

## A clock-gate slip seen only as an unreadable timing run

With the clock-gate cell's CLK and GATE pins swapped in its synthesised branch, GCLK holds the level that CLK had when PD fell, so the routed sequencer never raises an enable. Every functional check ran the RTL's behavioural branch and passed. The flow bench stopped on OpenSTA's warning of 9 unclocked register pins, so the slip was not silent, but it showed only as a bench that could not be read, not as a failed figure. The flow bench now runs the testbench and the reset test again on the routed netlist with the kit's cell models (178,060 failed checks with the slip), and timing counts the unclocked registers as a figure. OpenSTA's warnings of unclocked pins and of unconstrained endpoints are taken only when that count is above zero, and any other warning still stops the bench.

## Gate-level compile of the routed sequencer

The first compile of the testbench with the routed netlist and the kit's cell models gave 74 errors. Icarus took every module of the cell library as a top level, and the testbench's parameter override did not fit the netlist, which has none. The cell models are now read as libraries (-l), the netlist is instantiated without parameters, and the synthesised delays are passed to the testbench with -P, which Icarus refuses for a parameter that does not exist. Icarus also prints 68 notices that it does not support some of the models' specify paths; it ignores the specify blocks, whose delays are zero, and only that notice from that file is let through.

## Two layout builds at once broke the kit's PCell library

With two faults that rebuild the layout (the degeneration fault on the conversion gain and on the model), the sign-off command ran both builds at once, and one stopped in the kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'". The library writes each preprocessed PCell module under a fixed name in the temp folder and removes it after loading, so the second build removed the first build's file. layout/devices.py now gives each build a temp folder of its own before the library is loaded. Two builds side by side then give the same core as one build, polygon for polygon.

## Sign-off run over CI's time on two cores

The first clean-clone CI job took 41.6 min of wall time on 8 cores. With the sequencer's gate-level checks and the power-up mismatch row added it took 49.6 min and 219 CPU-minutes, and pinned to two cores (`taskset -c 0,1 bash .ci/run`) 97.8 min and 190 CPU-minutes, against CI's limit of 120 min with the drawn buffers, bias and the quadrature pair still to come. The time went to long runs that their figures did not need: the wakeup run went on to 116 ns for a schedule that had READY at 107 ns, the degeneration fault reran six mixer runs, and the power-down run averaged its current from 75 to 105 ns.

Each cut was first checked against that run's figures at one corner (typical, 8.0 GHz, extracted core, no mismatch):

| Change | Figures before | Figures after | CPU per run |
|---|---|---|---|
| Mixer window 2 to 18 ns instead of 6 to 22 ns | 6.5781 dB, 61.35 dBc, spurs 69.5, 70.2, 55.9 dBc | 6.5765 dB, 61.38 dBc, spurs 70.0, 69.7, 55.9 dBc | 3.2 to 2.7 min |
| Mixer maximum step 4 ps instead of 2 ps (not taken) | as above | 6.5764 dB, 61.37 dBc | no change |
| Mixer reltol 1e-3 instead of 1e-4 (not taken) | as above | 5.70 dB, 62.5 dBc | 2.7 to 1.25 min |
| Power-down current from 45 to 65 ns, run to 65 ns (fast_hot) | 3.36 uA | 4.12 uA | 16 to 10 min |
| Power-up ramp of 5 ns, current from 20 to 30 ns (fast_hot) | 4.70 uA | 6.62 uA | 1.3 to 1.0 min |

The step does not bind, because the truncation error already holds it near the LO edges. A looser reltol reads 0.9 dB less gain, so the mixer keeps 1e-4. With the window moved, the nominal 3 f_LO feedthrough reads 62.9 dBc instead of 66.2 dBc, which is its numerical floor; under mismatch it lies 25 to 45 dB higher. The shorter power-down and power-up windows catch more of the junction-charging tail after the supply ramp, so both figures read high, with wide margins to their 20 uA rows. The wakeup run now ends at 76.2 ns and takes its final currents and its coherent window from 60 to 76 ns, for the new schedule below, and the degeneration fault is read by the sub-mixer's Gm row, which it fails in seconds on the schematic cell. The model's own fault still reruns the model bench, because its row is the model's. See the README for the times of the whole run.

A second round of cuts followed. The model bench's own transistor run, which the model is compared with, now stops at 10 ns and takes its window from 2 to 10 ns, one baseband period and 64 LO periods, which is coherent at 8.0 GHz, the only LO frequency that the model bench runs. On the mixer bench's own run at typical the 2 to 10 ns window reads 5.9311 dB against 5.9319 dB from 2 to 18 ns. The wakeup, power-down and power-up benches moved to the trapezoidal rule (next section but one). The wakeup run could not be shortened further: its window from 50 to 66 ns read 5.79 dB against 5.94 dB, because READY rises at 57 ns on the bench's time axis. Pinned to two cores, the CI job on a clean clone of commit 184260a then took 62.5 min and 118.3 CPU-minutes, against 77.4 min before this round.

## Merged fingers are not the pessimistic form

The rows stand on the extracted core with each MOS device's fingers merged (layout/parallel.py), which read 0.25 to 0.27 dB less gain than Magic's finger-by-finger netlist. We traced it with three mixer runs at typical and 8.0 GHz (6 to 22 ns window, 420 pH tank): 6.578 dB merged, 6.848 dB finger by finger, and 6.851 dB with only the three Gm pairs' 240 fingers left unmerged. The whole difference therefore sits in the Gm pairs. At the operating point the merged pair and the sum of its 40 fingers agree to four digits in current, gm, gds and every capacitance, so the difference is dynamic: an AC current into one quad's common emitter sees 33 ohm at -0.24 rad at 24 GHz with the merged pair and 33 ohm at -0.84 rad with its fingers, while the two agree at 4 GHz. PSP's gate resistance is one part of it, because a 34 ohm resistor in series with the fingers' gates moves the fingers' impedance part of the way toward the merged one (-0.77 rad at 24 GHz). We have not traced the rest inside the model. That comparison was made on the earlier cells (420 pH tank, schematic buffers) and no longer holds. The merged netlist, on which every row stands, is the kit's device form and what LVS compares, but it is not the pessimistic form: the kit's MOS card applies its gate-resistance offset once a device instance, so a merged device carries it once where Magic's finger-by-finger netlist carries it once a finger, and that netlist of the same cells reads less gain at 24 GHz.

## Wake-up spent on the schedule

READY rose 91.55 ns after PD release at every corner, while the currents settled by 77 to 78 ns, because the sequencer spent three CLK edges before bias_en and two cycles on each later step. The mirrors need no clock, so bias_en now follows PD at once (bias_en = !PD), and buf_en is the two-flop synchroniser's output, with mix_en and READY one cycle apart after it. With PD released 0.5 ns after a CLK edge, READY rises on the fourth edge, and the wakeup bench at typical reads 41.55 ns with every current within 2 % at 36.96 ns (extracted core, schematic buffers and bias). The routed sequencer shrank from 38 cells to 18.

## Gear integration read the mixer's gain 0.17 dB low

While cutting the sign-off run we compared the mixer bench's integration at typical and 8.0 GHz (2 to 18 ns window, extracted core, the 4 mA buffers) against gear at reltol 1e-5, which gave 5.989 dB and 62.22 dBc in 4.7 min. Gear at 1e-4, the bench's setting until then, read 5.818 dB and 60.83 dBc in 2.7 min, and trapezoidal integration at 1e-4 read 5.932 dB and 62.61 dBc in 1.9 min. Gear's damping of the 24 GHz output accounts for the low reading. The mixer bench now integrates with the trapezoidal rule, and its 20 mismatch samples and both LO frequencies at typical ran with it without a convergence failure. The wakeup, power-down and power-up benches kept gear at first, with which their start from zero supplies had been made to converge. Tried afterwards with the trapezoidal rule, one run each, they converged and read the same currents in less time: wakeup at typical 41.55 ns and 5.941 dB in 5.4 CPU-min against 41.55 ns and 5.827 dB in 6.8 min with gear (the gain again 0.11 dB lower under gear's damping), power-down at fast_hot 3.653 uA in 3.0 min against 3.648 uA in 5.6 min, power-up at typical 5.157 uA in 0.82 min against 5.157 uA in 1.01 min. The wakeup run at slow_cold with VDD 2.75 V, where gear's operating point once failed, and the power-up run at slow_cold also converged with it. All three now integrate with the trapezoidal rule.

## Power at 104.8 mW, with 2.6 mA unnamed

The macro took 104.8 mW at typical, 41.92 mA from VDD, where the netlist's currents added up to 39.35 mA. A scratch copy of the mixer deck with a 0 V ammeter on every VDD branch (typical, 8.0 GHz, enables high, mean from 2 to 4 ns) named the rest: the buffer tails ran 6.65 mA instead of 6.0 mA (+1.97 mA in all), because their drains sit near 0.77 V in the macro while the local diode was sized against 0.4 V and the 0.45 um tails have a high output conductance; the follower sinks ran 1.54 mA (+0.24 mA), the mixer tails 3.06 mA (+0.19 mA), the bias feeds and copies 4.6 to 6.5 % high (+0.18 mA), and the followers' base current through the filter and the level shifters' keepers added 0.025 mA.

| VDD branch at typical | Before | After |
|---|---|---|
| Each buffer's followers | 3.09 mA | 2.03 mA |
| Each buffer's load common-mode resistor (pair and quad bases) | 6.64 mA | 4.06 mA |
| Tanks (quad collectors) | 9.16 mA | 9.17 mA |
| Bias: copies (three PMOS diodes) | 0.21 mA | 0.21 mA |
| Bias: buffer-tail, follower and mixer-tail feeds | 1.88, 0.64, 0.80 mA | 0.84, 0.32, 0.80 mA |
| Filter (follower base current) and level shifters | 0.03 mA | 0.02 mA |
| Total | 41.92 mA, 104.80 mW | 29.62 mA, 74.05 mW |

The buffers now run 4 mA tails and 1 mA followers. Three attempts led there (lobuf bench and mixer bench, typical unless named):

1. The trial's sizes (4 mA tail through the old 400 um device, 96 ohm loads, 37 ohm common-mode resistor) gave a slew margin of 1.254 at slow_cold against 1.2, and a swing of 0.47 V rather than the 0.50 V expected. Narrowing the tail to 320 um cut its drain capacitance, and the margin rose to 1.46 at a swing of 0.46 V.
2. Local diodes at plain width ratios on 1.26 mA and 0.42 mA feeds gave tails of 4.13 mA and sinks of 1.14 mA in the macro, and 77.8 mW. Resizing each diode by its measured error brought it to 74.2 mW, and halving the feeds to 0.84 and 0.32 mA gave 74.05 mW with every line still settled well inside its slot.
3. A buffer-tail diode of 60 um, resized against the bias bench's tails at 0.4 V as before, read 11.98 mA on the bench, but the macro's tails ran 4.41 mA and the macro took 76.7 mW, because their drains sit near 0.85 V at typical. The 66 um diode is resized against the tails in the macro at typical, where the power is judged. Its bias-bench figure, 11.0 mA at 0.4 V, is what the bias_buffer_tails row now holds (9.9 to 12.1 mA), and the buffers' tails read 3.59 mA at slow_cold, as the lobuf bench assumes.

With the smaller buffers the conversion gain at typical fell from 6.58 to 5.82 dB (mixer bench, 6 to 22 ns, gear), and the nominal 3 f_LO feedthrough from 66 to 57 dBc. Single changes did not bring the feedthrough back (25 ohm common-mode resistor 60.2 dBc, 70 ohm loads 54.6 dBc, 5 mA tails 58.4 dBc, 1.5 mA followers 56.8 dBc, twice the gate-line feeds 57.7 dBc), and its cause was not found. It lies 20 dB or more below its level under mismatch.

Gate lines at slow_cold, bias bench with the enables at 10, 20 and 30 ns (the earliest case of the new schedule) and capacitance from a 100 MHz AC run with the enables high:

| Line | Capacitance in the macro | Step | Feed | Within 2 % |
|---|---|---|---|---|
| Buffer tails | 1.81 pF | 0.99 V | 0.81 mA | 4.8 ns after buf_en |
| Follower sinks | 0.41 pF | 1.13 V | 0.31 mA | 4.5 ns after buf_en |
| Mixer tails | 1.16 pF | 1.01 V | 0.79 mA | 6.2 ns after mix_en |

The mixer-tail line carries about 1.2 pF rather than the 1.8 pF that the plan assumed, and the buffer line needs far less than 2 mA of feed. Only the buffer lines gave up current.

## A parallel make broke the sequencer's flow

`make -j 2 all venv` stopped in the flow with "No rule to make target .../2_1_floorplan.sdc", because the flow's own make took the job server of the make above it and ran its stages out of order. flow/run.sh now clears the inherited make settings before it starts the flow, which runs serially as it always did.

## Carrier at 3 f_LO under mismatch

In 20 mismatch samples at typical the carrier at 3 f_LO stood 17.1 to 35.9 dBc under the weaker wanted sideband (mixer bench, extracted core, 6 mA buffers), against 62 to 66 dBc in the nominal runs, and 17.6 to 35.7 dBc with the 4 mA buffers. The three sub-mixers' third harmonics add in phase, so each one's carrier adds too. We separated the terms by switching the kit's draws off device by device (mm_ok = 0) in scratch netlists, first in a deck of one buffer driving one sub-mixer (20 samples, worst sample):

| Draws on | Carrier, worst of 20 |
|---|---|
| All | 14.9 dBc |
| Gm pair only | 16.0 dBc |
| Quad only | 22.5 dBc |
| Degeneration resistors only | 31.2 dBc |
| Buffer only | 69.4 dBc |

In the whole mixer bench with the 6 mA buffers, the Gm pairs' draws alone gave 24.7 dBc and every other draw 24.4 dBc. The Gm pair's term is its DC offset commutated onto every odd LO harmonic. The kit draws L once per instance with a 3 nm sigma whatever the device's area, and at L = 0.45 um the threshold roll-off turns that into about 3.7 mV of input offset, several times the area-scaled threshold draw. The quad's term comes from the npn13G2 area draw, 10 % an instance whatever Nx is. The two halves of a quad then cross at slightly different moments, and the charge that the 3 mA common-mode current moves on the emitter nodes at every crossing no longer cancels between them, which puts that current on the odd harmonics.

Three attempts, each at typical with seeds 1 to 20:

1. A Gm pair at L = 0.9 um and 864 um, at about the same gm/ID, in the one-buffer deck: the Gm pair's term rose from 16.1 to 31.7 dBc in the worst sample.
2. Each quad device split into two Nx = 1 instances, in the same deck: the quad's term rose from 22.5 to 31.9 dBc.
3. Both, with degeneration resistors of four times the area (16 um wide), drawn in layout/submix.py and extracted, with the 6 mA buffers: 28.6 to 49.9 dBc in the mixer bench. The gain fell from 6.58 to 2.14 dB at typical, because the larger devices load the quad emitters and the outputs and detune the tank, the 2 f_LO sideband fell to 26.1 dBc in the worst sample, and the baseband input capacitance grew about four times.

With the tank retuned to 370 pH for the larger core, the third attempt gave 4.66 dB and 60.4 dBc at typical in one run. In its mixer runs with the draws split again (10 samples each), the sub-mixers' own draws and those of the filter, buffers, bias and tails each left a carrier near 41 dBc rms, the buffers alone 43.5 dBc, while one buffer driving one sub-mixer with ideal gate lines showed no carrier from the buffer's draws, so the buffers' part needs the macro's shared gate lines or the filter's drive and is not traced yet. The third attempt still misses 30 dBc and costs more than it buys, so it was not taken, and the row of our own (carrier_feedthrough_mismatch) stands in signoff/pending with 17.6 dBc. The next step is to take the two terms apart in the design: a Gm pair whose length is not at the kit's minimum without the width that loads the quad (a lower current density or a cascode between the pair and the quad), and quad devices of several instances each, with the tank retuned for their capacitance.

## Drawn LO buffer

The buffer is one drawn cell (layout/lobuf.py) that fills each of the core's 45 by 40 um sites, its inputs on Metal5 at the top edge where the filter's phases arrive and its outputs on Metal3 at the bottom edge over the sub-mixer's LO inputs. The followers, their sinks, the pair's two Nx = 2 devices and the load resistors are mirrored about the cell's axis. The 32-finger tail runs across the bottom with a dummy finger at each end, and the two LO outputs run down the axis, crossed once on Metal4 because the left input drives the right output. Its own configuration (signoff/lobuf.toml) holds the crossing time at the quad bases with the drawn cell, 4.48 to 4.65 ps over the corners, and a load resistor drawn at half its width fails its LVS.

LVS refuses the schematic's cparasitic wire estimates as ideal elements, so they left ip/lobuf.spice with the drawing. Every macro bench now simulates the merged extraction, in which the merged MOS devices take their schematic names (layout/parallel.py --schematic), because the buffer bench and the wakeup bench probe the tail and the sinks by name. The buffer bench's slew margin had taken the tail node's capacitance from the devices' operating point plus an estimated 10 fF of wire. The extraction puts 38 fF of wire on that node (22 fF to vss, 9 fF to vgtail, 7 fF to the LO nets), so the bench now adds 38 fF. The margin at slow_cold reads 1.37 against 1.46 on the schematic.

Every current path in the cell was then checked against the kit's ratings ("SG13G2 Process Specification" Rev. 1.2, section 2.15: Metal1 0.36 mA up to 0.36 um and 1 mA/um above, Metal2 to Metal5 2 mA/um, 0.4 mA a via cut) at the largest current its rows allow, with the tail's 4.4 mA taken whole by one half at each LO peak. The first drawing carried a follower sink's 1.1 mA on 0.16 um Metal1 source strips and a 0.38 um Metal1 bar, and a pair half's peak through 6 Via2 cuts and a 1.2 um Metal3 tail line, each over its rating. The sink sources now have Metal2 straps into a 1 um Metal2 bar, the tail line is 2.4 um with 18 cuts at each end, and the tail drain bar has Metal3 over its Metal2. The emitter path from each half to the tail drain, about 4.7 ohm by hand before and 2.4 ohm after (9 ohm a cut, 88 mohm a square), is not in the capacitance-only extraction. Added to each emitter lead of the cell's bench at slow_cold it costs 0.26 ps of crossing time before and 0.13 ps after (4.69 to 4.81 ps against 6 ps), and twice the estimate, the kit's worst via resistance, 0.26 ps.

| Buffer bench, typical | Schematic with estimated wires | Extracted, merged (final drawing) |
|---|---|---|
| Swing | 0.456 V | 0.462 V |
| 10 to 90 % edge | 28.2 ps | 30.4 ps |
| Time within +-0.1 V of the crossing | 4.25 ps | 4.46 ps |
| Delay | 6.14 ps | 6.87 ps |
| Tail headroom | 0.758 V | 0.757 V |

In one mixer run at typical and 8.0 GHz the first drawing of the buffers cost 0.10 dB of gain (5.932 to 5.836 dB), moved the suppression from 62.6 to 61.9 dBc and the power from 74.06 to 74.05 mW, and added 11 % of run time (107 to 119 CPU-seconds a run).

## Drawn bias and its follower line

The bias cell (layout/bias.py, 90.9 by 102.3 um) holds the three level shifters side by side along its bottom edge, their on-drivers above them, then the nmos mirror with the reference and its copies interdigitated between end dummies, the pmos feed mirrors with each diode between the halves of its output device, and at the top the local diodes with their switches and shunts, where the three gate lines leave on Metal5. Each pair of rows shares a Metal2 channel, and the pg, feed and gate-line tracks of each line are separated by supply tracks. Its own configuration (signoff/bias.toml) holds the buffer-tail line's current with its drains at 0.4 V (11.00, 10.51 and 11.42 mA at typical, slow_cold and fast_hot), and a follower copy drawn at half its width fails its LVS.

A first cut lifted every terminal to a Metal4 channel and ran 25 Metal5 spines down one edge, 91.6 by 183.9 um. In the macro's bias bench with its extraction at typical, the follower line settled to 2 % in 15.82 ns against its 15 ns row, where the schematic settles in 4.09 ns. The line had settled by 26 ns and was then kicked when the mixer line started: the mixer shifter's output (mixa) falls by 2.5 V and the mixer feed by 1.75 V within 2 ns, and through 1.2 to 1.9 fF each on shared spines they pulled pgfol down by 35 mV, so the follower sinks ran 6.8 % high at 35 ns. Deleting only those capacitors from the extraction brought the line to 5.79 ns. The redrawn cell keeps mixa in the channel between the shifters and their drivers, and the coupling from the follower nets to the other lines' nets fell from 22.9 fF to 5.4 fF. With the extracted cell the lines settle in 5.81, 5.48 and 5.99 ns at typical (buffer tails, followers, mixer tails) and 6.78, 6.45 and 7.50 ns at slow_cold. The rest of the gap to the schematic (4.3, 4.1 and 5.2 ns at typical) comes from the extracted level shifters, which raise bufon about 2.5 ns later. The mixer-tail line at slow_cold keeps 0.5 ns to its 8 ns row.

The cell is wider than the 60 um we aimed at, because each shifter with its 10 um keeper, its own VDDD well and its spines is about 30 um wide. LVS refuses the schematic's cparasitic wire estimates, so they left ip/bias.spice with the drawing, as the buffer's did.

## Macro floorplan and the output routes

Every port of the core leaves its left edge, so the drawn macro has a 26 um channel on its west side. The first floorplan put the bias and the sequencer under the core, which made the macro 187 by 418 um and then 187 by 320 um with the compact bias, and sent each output 202.85 um down TopMetal2 past the bias to the south edge. By hand that is about 11 fF and 0.15 nH a side, which the function benches did not see, and a tank model put its cost at 1.3 to 3 dB of gain at the 420 pH tank. The bias's ground also returned its 2.3 mA to the core through 7 to 15 ohm of spine, track and the sequencer's stripe, which would have set every gate line 15 to 33 mV above the tails' sources, 10 to 20 % of tail current, and which a capacitance-only extraction can't show.

The macro is now 284.2 by 216.7 um, with the bias and the sequencer in a column east of the core, the core's bottom 5 um from the south edge and its filter near the north edge. The output routes are 84.94 um each, the LO routes 27.82 um each, and the bias's supplies join the core's rails through TopMetal plates of about 0.19 ohm (vss) and 0.27 ohm (vdd) by hand (section 2.13 and 2.14 sheet and via resistances of "SG13G2 Process Specification" Rev. 1.2), about 0.5 mV at the bias's current. The analog top that the function benches simulate now carries the output routes as 7.3 fF on outp and 8.2 fF on outn, their share of the macro's extraction beyond the core's own. With those loads the 420 pH tank read 4.90 and 4.60 dB at 8.0 and 8.0625 GHz (mixer bench, typical, every cell extracted), against 5.80 and 5.72 dB without them. At 380, 390 and 395 pH the weaker of the two read 5.22, 5.34 and 5.29 dB, so the application circuit's tank is now 390 pH. The routes' series inductance, about 0.06 nH a side by hand, is not simulated, because the extraction is capacitance only.

## Mixer-tail line slow at the slow-hot crossing with the drawn bias

`make crossings` on the drawn cells (working tree of commit 795288a) found the mixer-tail line within 2 % only 9.83 ns after mix_en at ss, 105 C, VDD 2.25 V and VDDD 1.08 V, against its 8 ns row, where the bias schematic had read 7.99 ns. The drawn level shifters are slower than the schematic's, by about 2.5 ns on bufon at typical, and at that crossing the 1.08 V enable against the VDD latch is weakest while the hot, slow mirrors leave the least slack. CI holds the row at the three corners (6.04 to 7.54 ns), so the crossing stands in the pending list. A faster shifter, or a boost on the mixer feed for the first cycle after mix_en, would buy the time; either changes the drawn bias. The other crossings met the row (6.03 to 6.79 ns).

## IREF-shunt fault refused once the bias was drawn

The planted fault that leaves the IREF power-down shunt off patched only the bias's netlist. Once the bias was drawn, its extraction held the shunt that the patched netlist did not, so the sign-off command refused the extraction as not this cell's, the power-up runs gave no value, and the fault counted as not caught (two-core CI run on commit 7cb7225). The patch now removes the shunt from the netlist and from layout/bias.py alike, and the fault rebuilds and re-extracts the cells before its runs, as the degeneration fault does; at typical the power-up current then reads 221.2 uA against the 20 uA row.

## Middle of the Gm pair beyond the substrate ties' reach

Each sub-mixer's substrate taps ran along its bottom, up both sides and between the Gm pair and the quad. The inner ends of the two middle units of the lower Gm row, 0.31 by 1.42 um of N+ active in each sub-mixer, lay just over 20 um from all of them, against the kit's latch-up rule LU.b (at most 20 um from any part of N+ active in the p-well to a substrate tie, "SG13G2 Layout Rules" Rev. 0.4, section 7.2), six places in the core and the same six in the macro. The kit's KLayout deck, which the sign-off command runs, reports only N+ active with no part within 20 um of a tie, so it passed both cells. A 0.6 um tap row now runs the width of each sub-mixer between the tail's gate bar and the degeneration resistors, strapped on Metal1 to the side taps, and every part of the N+ active in the core and the macro is within 20 um of a tie, read by growing the taps by 20 um in KLayout's Python module and subtracting them from the N+ active in the p-well. The row adds 5.7 fF to the tails' gate line (vgmix) and 0.9 fF to each tail's drain node in the core's extraction; the mixer bench at typical on the extracted cells reads 5.42 and 5.34 dB of gain and 62.2 and 62.5 dBc of suppression at 8.0 and 8.0625 GHz, the same to the printed digits as the CI run of 486b257 without the row.
