# ibamix3

ibamix3 is a hard macro for a 24 GHz ISM transmitter on IHP SG13G2. It is a 3x subharmonic up-conversion mixer that takes a differential baseband to 24.0 to 24.25 GHz from an LO of 8.00 to 8.083 GHz. Three identical Gilbert sub-mixers are driven by LO phases 120 degrees apart. Their products at the LO fundamental sum to zero on the shared output, while their third harmonics (0, 360 and 720 degrees) add in phase, so no band-pass filter is needed after the mixer. The technique is the fundamental frequency rejection of Lee, Myeong and Min, "A 26GHz CMOS 3x Subharmonic Mixer With a Fundamental Frequency Rejection Technique" (IEEE Access, 2020), Sections II and III-B.

```
            LOP,LON (balun)        BBP,BBN (DC, 1.4 V common mode)
                 |                        |
          +------v------+   ph0   +-------v---------+
          | ppf         |-------->| lobuf -> submix |--+
          | 2-stage,    |   ph120 |                 |  |   OUTP,OUTN
          | six nodes   |-------->| lobuf -> submix |--+--> tank (L to VDD)
          | rppd, cmim  |   ph240 |                 |  |    + next-stage input
          +-------------+-------->| lobuf -> submix |--+
                                  +--------^--------+
   IREF --> bias (sg13_hv mirrors, PD switches, level shifters)
                 ^ bias_en, buf_en, mix_en (1.2 V)
   PD, CLK --> seq (SystemVerilog, 1.2 V) --> READY
```

| Block | File | Contents |
|---|---|---|
| ppf | ip/ppf.spice | Two-stage six-node RC polyphase filter, 250 ohm rppd, each node's capacitance split between the nodes 60 and 120 degrees ahead (2 x 54 fF and 2 x 38.6 fF cap_cmim) |
| lobuf | ip/lobuf.spice, layout/lobuf.py | npn13G2 emitter followers (1 mA) into an npn13G2 limiting pair with a 4 mA tail and 96 ohm loads, drawn as one cell for the core's 45 by 40 um sites |
| submix | ip/submix.spice | sg13_hv NMOS Gm pair with 33 ohm rppd degeneration and a 3 mA tail, npn13G2 quad |
| core | ip/core.spice, layout/core.py | The drawn and matched cell: the filter, three sub-mixers, their LO routes, output bus and baseband feed, with three open buffer sites |
| bias | ip/bias.spice, layout/bias.py | IREF mirrors, one PMOS feed per gate line, power-down shunts, level shifters held off while VDDD is absent, drawn as one cell |
| analog top | ip/ibamix3.spice | The core, three lobuf in its sites and the bias, enables as 1.2 V inputs, which every macro bench simulates |
| macro | ip/ibamix3_macro.spice, layout/ibamix3.py | The drawn macro: the core, three buffers, the bias and the routed sequencer, with its pins, LEF abstract and Verilog black box |
| seq | rtl/ibamix3_seq.sv | Wake-up sequencer with a clock gate closed in power-down |

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.25 to 2.75 V | Analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | Sequencer and level-shifter input supply |
| LOP, LON | input | RF | Differential LO from the balun, 5 dBm available from 50 ohm. DC is set inside the macro at VDD. |
| BBP, BBN | input | analog | Differential baseband, DC-coupled, common mode 1.4 V from the driver |
| OUTP, OUTN | output | RF | Open collectors. The tank inductor returns them to VDD, and the next stage's input hangs on them. |
| IREF | input | analog | 100 uA reference current sunk into the macro. In power-down it is shunted to VSS and still flows. |
| PD | input | 1.2 V | Power-down, active high, asynchronous. PD must be held high until VDD and VDDD are valid after every power-up, because it is the sequencer's only reset. A PD pulse must last at least 1 ns. |
| CLK | input | 1.2 V | 100 MHz sequencer clock. It may run in power-down, where a clock gate stops it inside the macro. |
| READY | output | 1.2 V | High once every tail current is within 2 % of its final value at the three corners; at ss, 105 C and VDD 2.25 V the mixer tails can still be settling when READY rises (see the pending list) |

bias_en follows PD at once, because the bias mirrors need no clock. After PD is released, a two-flop synchroniser passes the release, and buf_en rises on the second CLK edge, mix_en on the third and READY on the fourth. READY therefore rises 3 to 4 CLK periods after release, and about 41.6 ns after it when PD falls just after a CLK edge.

## Application circuit

Every bench uses the same application circuit. The LO is a 50 ohm source at 5 dBm into a lumped balun (3 nH primary, 6 nH secondary, k = 0.95, turns 1:1.41), which raises the LO at the 250 ohm filter. Each output has a tank inductor of 390 pH to VDD with Q = 10 at 24.125 GHz, which resonates with the extracted core's output capacitance, the drawn macro's output routes and the next stage's input near 24.1 GHz, and the next stage's input model of 25 ohm in series with 50 fF. The baseband source is 50 ohm per side around 1.4 V. IREF comes from its own 100 uA source with 1 Mohm in parallel, from a supply that is neither VDD nor VDDD. CLK and PD come through 50 ohm with 100 ps edges. The shared parts are in benches/application.inc.

## The drawn core

The core (layout/core.py, with layout/ppf.py and layout/submix.py) is 155.4 um by 201.4 um, and `make layout` writes it to build/gds/core.gds from the kit's PCells and its fixed npn13G2 cell. From the bottom up it holds the three sub-mixers in a row, identical and in the same orientation at a 50 um pitch, a channel for the output tree, three empty buffer sites of 45 um by 40 um (one centred over each sub-mixer, with the ph pins on Metal5 at its top edge, the lo pins on Metal3 at its bottom edge, VDD above and VSS below), a shielded channel of six Metal4 LO tracks, and the filter, centred over the middle sub-mixer.

| Matched part | How it is drawn |
|---|---|
| Filter | Six identical sections at 8.6 um pitch; the inner nodes ride a six-track Metal5 bus that steps up by one in every section, so each node runs the whole row once, the wrap from node 5 to nodes 0 and 1 included |
| LO routes, filter to sites | All six 66.0 um, L-shaped with the same metal split; the middle pair is meandered back; each track crosses every vdd shield once |
| LO routes, site to quad | All six 19.0 um of Metal3, the same by construction |
| Output bus | An equal-length TopMetal2 tree, 62.0 um from each sub-mixer to its junction; the outn trunk is 10 um longer than the outp trunk |
| Baseband feed and mixer-tail line | Equal-length Metal5 trees (52.9 um for bbp and vgmix, 54.9 um for bbn) |
| Gm pair | Each device in four units of ten fingers, ABBA over BAAB, with a shorted dummy finger at each row end |
| Quad | 2 x 2, each emitter pair on a diagonal, both LO bases of a column joined |
| Substrate taps | In each sub-mixer, rows along the bottom, below the degeneration resistors and between the Gm pair and the quad, and columns up both sides, joined on Metal1; every part of the N+ active is within 20 um of a tap (latch-up rule LU.b, read as doc/design_notes.md says) |

KLayout's DRC finds no error and LVS matches 65 devices and 21 ports (`signoff run signoff/core.toml`). The extraction is capacitance only. Magic writes every finger of a MOS device on its own, so `make extracted` merges the fingers of each device into one with ng fingers (layout/parallel.py, 312 fingers into 10 devices), and every row stands on that netlist with every extracted wiring capacitor. It is the form that LVS compares, and a mixer run on it takes a quarter of the time. It is not the pessimistic form. The kit's MOS card applies its gate-resistance offset once a device instance, so a merged device carries it once where Magic's finger-by-finger netlist carries it once a finger, and that netlist of the same cells reads less gain at 24 GHz. The merged form also draws each device's length and width mismatch once, which the kit does not scale with area, where the finger-by-finger netlist would average a draw a finger. Density fill is not drawn, and the density rules are not run on the core.

![core layout](doc/core_layout.png)

## The drawn macro

The whole macro is drawn by layout/ibamix3.py and measures 284.2 um by 216.7 um. `make layout` writes it to build/gds/ibamix3.gds with the core, the buffer and the bias that it places. The core sits 5 um above the south edge with a 26 um channel on its west side, because every port of the core leaves its left edge. A buffer cell fills each of the core's three sites, all in the same orientation. The bias and the sequencer's routed layout (from the OpenROAD flow's 6_final.gds) stand in a column east of the core, the bias mirrored so that its gate-line pins face the buffer row. The bias's supplies join the core's VSS rail under the sites and its VDD rail over them through TopMetal plates of about 0.2 to 0.3 ohm, so the ground against which every gate line is set sits within about 0.5 mV of the tails' sources.

| Pin | Edge | Layer | Position from the south-west corner |
|---|---|---|---|
| VSS, LON, LOP, VSS | north, ground-signal-signal-ground at 6 um pitch | TopMetal2 | x = 6, 12, 18, 24 um |
| OUTP, OUTN | south | TopMetal2 | x = 17.5, 78.9 um |
| IREF, BBP, BBN | west | TopMetal1 | y = 9.7, 28.7, 42.1 um |
| VSS, VDDD, VDD, READY, PD, CLK | east | TopMetal1 (VDD TopMetal2) | y = 77.9, 107.3, 120.9, 131.4, 149.0, 156.0 um |

Each pin is a 3 um square on its metal at the boundary. The matched routes are printed by the script each time it runs: LOP and LON 27.82 um each, OUTP and OUTN 84.94 um each of 2 um TopMetal2 (OUTN makes up OUTP's longer way out of the core along the south edge). The gate lines run 105.7 um (vgbuf), 110.1 um (vgfol) and 206.8 um (vgmix, under the core and up the west channel into the core's trunk). The supply straps are 6 um of TopMetal2 (VDD) and TopMetal1 (VSS) at the east edge, rated about 90 mA at the kit's 15 to 16 mA/um ("SG13G2 Process Specification" Rev. 1.2, section 2.15) against the macro's 29.4 mA.

The buffer (layout/lobuf.py, 45 by 40 um) mirrors its followers, their sinks, the pair's two Nx = 2 devices and its two load resistors about its vertical axis, with the 32-finger tail across its bottom between dummy fingers, and every current path sized for its largest allowed current at the kit's ratings. The bias (layout/bias.py, 90.9 by 102.3 um) holds its three level shifters side by side, the nmos mirror with the reference and the copies interdigitated between end dummies, the pmos feeds with each diode between the halves of its output device, and the local diodes, switches and shunts where the gate lines leave. Both are leaf cells of the macro's configuration, so every macro bench simulates their merged extractions at every corner. Each has a configuration of its own with one row on the block alone and a layout fault that its LVS fails: signoff/lobuf.toml (the time within +-0.1 V of the crossing at the quad bases, one load resistor drawn at half its width) and signoff/bias.toml (the buffer-tail line's current, one mirror copy drawn at half its width).

signoff/macro.toml runs KLayout's DRC and LVS of the whole macro with the sequencer's standard cells (its schematic is ip/ibamix3_macro.spice, the blocks and the routed sequencer's cell netlist under the pins' names, because the analog top that the benches simulate takes the enables as ports and carries estimated wire loads), checks the LEF abstract against the layout, and holds the power-down current on the macro's flat extraction at fast_hot with CLK and the LO running, which is where the top's own enables, gate lines and straps are simulated. `make lef` writes the LEF abstract with Magic's `lef write` (layout/lef.tcl, which refuses a port that is not a top-metal rectangle of at least 2 um on the boundary) to build/lef/ibamix3.lef, and a Verilog black box that Yosys writes from that LEF's pins (layout/blackbox.tcl) to build/lef/ibamix3.v. Density fill is not drawn, and the density and antenna rules are not run on the macro.

![macro layout](doc/ibamix3_layout.png)

## The model

ibamix3/model.py predicts the conversion gain and the fundamental products from block simulations at the same corner, and `python3 -m ibamix3.model_bench` is the `model` bench that makes those simulations, runs the model and compares it with one whole mixer transient. The filter is solved as a linear network at each frequency: the 50 ohm source and the balun, each rppd as its measured two-port, each cap_cmim as its measured admittance, the wiring capacitances read from the extracted core, and each buffer's measured large-signal input admittance at the amplitude that the network gives it. That gives each phase pair's phasor and the opposite-sequence residue. Each buffer moves its phase by its measured crossing delay, and its crossing time gives the commutation efficiency of a tanh edge, x / sinh(x). The quad-emitter capacitance adds to the efficiency at each crossing (eta3 above 1), and the model takes that share from a baseband step in the buffer deck and never caps the sum at 1. Each sub-mixer's Gm is gm / (1 + (gm + gmb + gds) Rs + gds r_e) from its devices' operating point and the degeneration in the netlist. The products, each sub-mixer contributing Gm (2 / n pi) eta_n at n times its switching phase, drive the core's measured 2 x 2 output admittance in parallel with the tank and the next stage.

The model also gives the output-referred 1 dB compression, from a DC sweep of the Gm pair's differential input through which it passes a sine, stated as the real power into the next stage's two 25 ohm resistors. Its noise floor is estimated from .noise, because ngspice has no periodic noise analysis: the core's output current noise with the quads steered is folded from every odd LO harmonic up to the 15th with weight (2 / n pi)^2, the noise with the quads balanced is added for the crossings' share of the period, and the tank loss and the next stage's resistor add theirs. The same run checks that one filter rppd gives 4kTR within 5 % before the floor is printed. `make model-mismatch` draws the filter's R and C, the buffers' delays and the sub-mixers' Gm from spreads measured in fixed-seed block runs (20 samples each) and gives the distribution of suppression, `make model-load` sweeps the next stage's capacitance and the buffer sites' route capacitance, and `make model-band` sweeps the LO band.

## The sequencer

rtl/ibamix3_seq.sv is checked by a self-checking testbench around its own cycle-level reference model (rtl/ibamix3_seq_tb.sv): PD released at every 0.25 ns of the CLK period and 1 ps either side of both edges, PD pulses of 1 to 20 ns starting in every state, a wake-up held for 1,000 cycles after READY (long enough to see a counter that wraps and drops an enable), and every output compared with the model five times a cycle, with the order, the count of each enable and the clearing by PD checked on every edge. The reset test (rtl/ibamix3_seq_reset_tb.sv) starts ten copies from unknown flops and fails on any unknown output once PD has been asserted. The `sequencer` bench runs both in Icarus and prints their failures and unknown outputs.

flow/run.sh takes the sequencer through the stock OpenROAD flow on the ihp-sg13g2 platform (flow/config.mk, flow/constraint.sdc), with the slow and fast Liberty corners repaired together, its own small power grid and filler cells only. The clock gate is a module that synthesis maps to the kit's integrated clock-gate cell, so its latch and AND stay in one cell. The `flow` bench runs the flow in its own folder, reads the router's violation count, and times the routed netlist with its extracted parasitics at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corner, each alone, with a 5 % derate. Timing also counts the flip-flops that no clock reaches, as a miswired clock gate would leave them. Because the RTL benches only see the behavioural clock gate, the bench runs the testbench and the reset test again in Icarus on the routed netlist (6_final.v), on the kit's standard-cell Verilog models, and prints their failures and unknown outputs as gate_failures and gate_unknown_outputs. Synthesis fixes the enable delays (BufDelay, MixDelay, ReadyDelay) at the RTL's defaults, so the bench reads those defaults and sets the testbench's parameters to them, and `GATE_LEVEL` makes the testbench instantiate the netlist without parameters. The models' specify delays are zero and Icarus ignores them. The netlist holds no filler cells. `make seqnet` runs the same flow into build/flow and writes the routed netlist on the kit's cell netlists, which the power-down bench simulates at transistor level in place of the Icarus model.

## Results

Every figure below comes from one CI job, `taskset -c 0,1 bash .ci/run` on a clean clone of commit 6f3a8d4 with an empty HOME, unless its row names another run. Every macro bench simulates the merged extractions (capacitance only, fingers merged, see above) of the three drawn cells, the core, the buffer and the bias, which the table calls "extracted cells", with the analog top's estimated gate lines and output routes between them. The block benches simulate the extracted buffer and bias and the schematics of the filter and the sub-mixer. The model's figures come from the model bench of the same run, with its parameters from block simulations with the extracted cells at each corner and its transistor comparison from one mixer transient at that corner. The sequencer's figures come from Icarus (RTL) and from the OpenROAD flow that the flow bench runs from source. In that run `signoff run` on signoff/ibamix3.toml met 50 of its 51 rows, the carrier row being pending, and caught its five faults, and signoff/core.toml, signoff/lobuf.toml, signoff/bias.toml and signoff/macro.toml ended with SIGNOFF PASS.

| Figure | Limit | typical | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| Conversion gain after wake-up, weaker sideband | at least -6 dB | 5.43 dB | 5.03 dB | 5.28 dB | extracted cells | wakeup |
| Wake-up time, PD release to currents within 2 % and READY | at most 100 ns (ours 50 ns) | 41.55 ns | 41.55 ns | 41.55 ns | extracted cells | wakeup |
| Currents within 2 %, after PD release | | 37.74 ns | 39.41 ns | 37.73 ns | extracted cells | wakeup |
| READY before the currents settled | 0 | 0 | 0 | 0 | extracted cells | wakeup |
| Conversion gain, f_LO 8.0 and 8.0625 GHz | at least -6 dB | 5.42, 5.34 dB | 5.02, 4.87 dB | 5.27, 5.31 dB | extracted cells | mixer |
| Fundamental suppression, f_LO 8.0 and 8.0625 GHz | at least 35 dBc | 62.2, 62.5 dBc | 66.5, 64.5 dBc | 77.9, 85.5 dBc | extracted cells | mixer |
| Fundamental suppression, 20 mismatch samples, untrimmed | at least 30 dBc | 49.4 to 67.8 dBc | | | extracted cells | mixer, seeds 1 to 20 |
| Carrier at 3 f_LO, same 20 samples (ours, pending) | at least 30 dBc | 17.7 to 37.1 dBc | | | extracted cells | mixer, seeds 1 to 20 |
| Conversion gain, same 20 samples | | 5.07 to 5.69 dB | | | extracted cells | mixer, seeds 1 to 20 |
| Active power, both supplies | at most 115 mW at typical (ours 75 mW) | 73.4 mW | 60.3 mW | 87.1 mW | extracted cells | mixer |
| Active power, same 20 samples | | 71.6 to 77.6 mW | | | extracted cells | mixer, seeds 1 to 20 |
| Power-down current, both supplies | at most 20 uA at fast_hot | | | 3.72 uA | extracted cells, routed sequencer on the kit's cell netlists | pdcurrent |
| Power-down current on the drawn macro's flat extraction (ours) | at most 20 uA at fast_hot | | | 6.42 uA | whole macro extracted, sequencer included | macro_pd (signoff/macro.toml) |
| Model against transistors on conversion gain | at most 1.5 dB | 0.34 dB | 0.41 dB | 0.23 dB | model against extracted cells | model |
| Conversion gain, f_LO 8.0 GHz (stretch: at least 0 dB) | | 5.76 dB | 5.43 dB | 5.50 dB | model | model |
| Output 1 dB compression, into the next stage's 25 ohm resistors (stretch, no limit) | | -9.57 dBm | -10.21 dBm | -9.29 dBm | model, Gm pair only | model |
| Output 1 dB compression of the whole mixer, same power | | -10.9 dBm | | | extracted cells | `make compression` on the working tree of commit 795288a, outside CI |
| Fundamental suppression, f_LO 8.0 GHz | | 63.8 dBc | 67.2 dBc | 73.5 dBc | model | model |
| Output noise floor, estimated from .noise | | 18.6 nV/rtHz | 16.8 nV/rtHz | 19.9 nV/rtHz | model | model |
| Sequencer testbench and reset test, failed checks | 0 | 0 of 175,327 checks | | | RTL | sequencer |
| Sequencer outputs unknown after PD from unknown flops | 0 | 0 | | | RTL | sequencer |
| Route violations after detailed routing | 0 | 0 | | | routed sequencer, 18 cells | flow |
| Worst setup or hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.754 ns (slow), 0.299 ns (fast), both hold | | | routed sequencer | flow |
| Testbench and reset test on the routed netlist, failed checks and unknown outputs | 0 | 0 of 175,327 and 0 | | | routed sequencer, kit cell models | flow |
| Flip-flops that no clock reaches | 0 | 0 | | | routed sequencer | flow |

The wake-up run at ss, -40 C, VDD 2.75 V and VDDD 1.08 V, the level shifters' worst case, gives 5.74 dB, 41.55 ns and READY after the currents settled (37.74 ns), each held by a row of our own. Our other rows:

| Row | Limit | Least to greatest over the corners (worst) | Netlist |
|---|---|---|---|
| Core: rotation at the buffer sites | at most -35 dB | -59.6 to -43.8 dB (typical) | extracted core, buffers in their sites (signoff/core.toml) |
| Core: smallest LO at a buffer input | at least 450 mV | 526 to 538 mV (slow_cold) | extracted core, buffers in their sites (signoff/core.toml) |
| Core: rotation, 20 mismatch samples | at most -35 dB | -45.7 to -42.2 dB | extracted core, buffers in their sites (signoff/core.toml) |
| Buffer cell: time within +-0.1 V of the crossing at the quad bases | at most 6 ps | 4.51 to 4.68 ps (slow_cold) | extracted buffer, Magic's finger-by-finger netlist (signoff/lobuf.toml) |
| Bias cell: buffer-tail line's current, drains at 0.4 V | 9.9 to 12.1 mA | 10.51 to 11.42 mA | extracted bias, Magic's finger-by-finger netlist (signoff/bias.toml) |
| Filter rotation | at most -38 dB | -60.0 to -43.0 dB (typical) | ppf schematic |
| Filter phase error | at most 2 degrees | 0.10 to 0.70 (typical) | ppf schematic |
| Smallest LO at a buffer input | at least 450 mV | 469 to 498 mV (slow_cold) | ppf schematic |
| Buffer skew with routes and loads, 20 mismatch samples | at most 0.7 ps | 0.104 to 0.536 ps | extracted cells |
| Buffer tail-node slew margin, slow_cold | at least 1.2 | 1.37 | extracted buffer |
| Buffer's time within +-0.1 V of the crossing | at most 6 ps | 4.46 to 4.60 ps (slow_cold) | extracted buffer |
| Supply current with VDD up and VDDD at 0 V | at most 20 uA | 4.87 to 6.58 uA (fast_hot) | extracted cells |
| Supply current with VDD up and VDDD at 0 V, 20 mismatch samples | at most 20 uA | 5.52 to 5.58 uA | extracted cells |
| Gate lines within 2 % after their enables: buffer tails, followers, mixer tails | at most 15, 15, 8 ns | 5.54 to 6.80, 5.16 to 6.47, 6.00 to 7.54 ns (slow_cold) | extracted bias |
| Wake-up time, every corner | at most 50 ns | 41.55 ns | extracted cells |
| Active power at typical | at most 75 mW | 73.4 mW | extracted cells |
| Carrier at 3 f_LO, 20 mismatch samples (pending) | at least 30 dBc | 17.7 to 37.1 dBc | extracted cells |
| Model's gain at the specification's limit | at least -6 dB | 5.43 to 5.76 dB (slow_cold) | model |

The lobuf, submix and bias rows are in spec/table.md of the run and were all met at every corner. Each is centred on the 4 mA buffers where it holds a current (bias_buffer_tails 9.9 to 12.1 mA, bias_followers 5.4 to 6.6 mA, lobuf_current at most 6.6 mA, bias_supply at most 2.5 mA), and the mixer-tail line must settle within 8 ns of mix_en, because READY follows one cycle later. The mixer bench also prints the spurs, each the weaker wanted sideband over the stronger spur (no limit):

| Spur | typical, 8.0 and 8.0625 GHz | slow_cold | fast_hot | 20 mismatch samples, typical, 8.0 GHz |
|---|---|---|---|---|
| 2 f_LO +- f_BB | 70.4, 70.2 dBc | 69.7, 69.5 dBc | 71.5, 71.2 dBc | 32.6 to 47.7 dBc |
| 4 f_LO +- f_BB | 73.0, 71.3 dBc | 73.7, 74.8 dBc | 70.7, 70.6 dBc | 33.1 to 46.5 dBc |
| 5 f_LO +- f_BB | 56.2, 56.7 dBc | 61.2, 59.9 dBc | 72.4, 75.4 dBc | 46.1 to 62.5 dBc |
| 3 f_LO carrier | 56.0, 56.7 dBc | 56.9, 56.6 dBc | 55.7, 55.4 dBc | 17.7 to 37.1 dBc |

Each block's shortest bench and the mixer bench were also run once, outside CI, at the crossings of the specification's ranges (ff at 2.25 V and 105 C, typical transistors with wcs and with bcs passives, ss at -40 C with VDD 2.75 V and VDDD 1.08 V, and ss at 105 C with VDD 2.25 V and wcs passives) by `make crossings` on the working tree of commit 795288a, with the drawn cells extracted; the tables are in doc/crossings.md. Three rows were missed there. The sub-mixer's Gm reads 8.37 mS at ss, 105 C and 2.25 V against 8.5 mS, and the mixer-tail line settles in 9.83 ns there against 8 ns; both stand in the pending list. The mixer there still gives 2.83 dB of gain, the lowest over the corners and crossings. Our 75 mW power row, which holds the typical corner, reads 80.9 mW at ss, -40 C and 2.75 V. The spectrum of the mixer bench's window at typical and 8.0 GHz in the CI run is in doc/mixer_spectrum.png, drawn by ibamix3/plots.py from the run's window.txt, and the layouts are in doc/core_layout.png and doc/ibamix3_layout.png (layout/plot.py); `make plots` makes them afresh.

Planted faults, each a patch under tests/faults/ that the sign-off command applies to a copy, were caught in that run:

| Fault | Caught by | Figure with the fault |
|---|---|---|
| IREF power-down shunt left off, bias netlist and layout alike | powerup_current | 217.9 to 224.9 uA at the three corners |
| Sub-mixer degeneration at ten times its value, netlist and layout alike | submix_gm | 1.97 to 2.27 mS at the three corners |
| The same, on the model | model_gain_floor | -8.07 to -7.18 dB at the three corners |
| buf_en and mix_en in swapped order (RTL) | sequencer_bench | 20,673 failed checks |
| The clock gate's CLK and GATE pins swapped in its synthesised branch | sequencer_gate_bench | 62,790 failed checks on the routed netlist and 4 unclocked flip-flops (the RTL benches still pass) |
| One filter resistor drawn short (layout) | LVS of the core | no match |
| One buffer load resistor drawn at half its width (layout) | LVS of the buffer | XR1 at W = 4 um against 8 um |
| One bias mirror copy drawn at half its width (layout) | LVS of the bias | XMCOPYFOL at W = 2.5 um against 5 um |

## Time of the sign-off run

Pinned to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME), the CI job took 33.6 min of wall time and 63.5 CPU-minutes (62.2 user, 1.3 system) on commit 5ad9b17, with the drawn buffer and bias extracted in every macro bench and the configurations of the core, the buffer, the bias and the whole macro run beside the macro's: 1.3 min to install and build from source (the sequencer's flow, the four layouts, three extractions and the LEF), 0.1 min of tests and 32.2 min of sign-off. Its layouts are those of commit 6f3a8d4, whose run printed the same figures and took 31.1 min and 58.5 CPU-minutes. On commit 486b257, with the same benches and configurations but no tap row below the sub-mixers' resistors, the same job took 55.6 min and 105.7 CPU-minutes; we have not traced why that run took about twice as long. Before the buffer and the bias were drawn, the same job took 62.5 min and 118.3 CPU-minutes on commit 184260a, while layout and simulation runs kept four of the other six cores busy. The job was not timed on eight cores.

Each drawn cell was measured on one mixer run at typical and 8.0 GHz before it went into every macro row: 107 CPU-seconds with the schematic buffers and bias, 119 s with the extracted buffer (+11 %) and 121 s with the extracted bias as well (+2 %). The whole macro's own configuration adds one power-down transient on its flat extraction, 4.5 min of wall time in the run of 6f3a8d4, on cores shared with the other runs.

The runs of the two-core job on commit 6f3a8d4, from the times of their log files (`python3 -m ibamix3.runtimes`), and a fault's runs follow its own patch and build. Each time is a run's wall time. The runs and the cell configurations shared the two cores, so the minutes add up to 65.7, more than the 59.4 core-minutes of the sign-off's 29.7 min on two cores:

| Bench | Runs | Minutes, added up | Longest run |
|---|---|---|---|
| mixer (6 corner and LO points, 20 mismatch samples) | 26 | 21.4 | 1.8 |
| wakeup (3 corners, the level-shifter crossing) | 4 | 13.1 | 4.2 |
| powerup (3 corners, 20 mismatch samples) | 23 | 7.4 | 0.4 |
| skew (20 mismatch samples) | 20 | 3.5 | 0.2 |
| model (3 corners) | 3 | 3.3 | 1.2 |
| pdcurrent (fast_hot) | 1 | 1.2 | 1.2 |
| flow, sequencer | 2 | 0.8 | 0.8 |
| ppf, lobuf, submix, bias (3 corners each) | 12 | 0.4 | 0.1 |
| fault degeneration_model: build, then model at 3 corners | 3 | 5.9 | 2.4 |
| fault iref_shunt_off: build, then powerup at 3 corners | 3 | 1.6 | 0.7 |
| fault clock_gate_pins_swapped: flow | 1 | 0.8 | 0.8 |
| faults degeneration_gm and enable_order_swapped | 4 | 0.3 | 0.1 |
| signoff/core.toml, lobuf.toml, bias.toml: DRC, LVS, extraction, rows, layout faults | | 4.1 | |
| signoff/macro.toml: DRC, LVS, LEF, extraction, the power-down row | | 5.4 | 4.5 |

The cell configurations' times are the sums of their checks' times in their logs.

The cuts that brought the run from 97.8 min to 62.5 min are in the design notes.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
- ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (`iverilog`, `vvp`, and ngspice's ivlng bridge).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, Magic and netgen, which the sign-off command runs for the drawn cells' DRC, LVS and extraction. Magic also writes the macro's LEF abstract, and Yosys its Verilog black box.
- The OpenROAD flow scripts at `$FLOW_HOME` (default /opt/orfs/flow) with their ihp-sg13g2 platform, OpenROAD with OpenSTA (`openroad`, `sta`) and Yosys with its built-in slang front end, for the sequencer's flow.
- Python 3 with venv. numpy, pytest, gdstk and KLayout's Python module are installed into `.venv` from requirements.txt by the make targets.

## Use

The main job wakes the whole macro from power-down with its sequencer at the typical corner, 2.5 V, and prints the wake-up time and the conversion gain. It builds the sequencer and its routed layout, the four layouts and the three extractions first (about 2 to 3 min), then runs one transient of about 6 min on one core:

    make wakeup

The tests of the measurement code:

    make test

`make seqtest` runs the sequencer's testbench and reset test, and `make seqnet` routes the sequencer through the OpenROAD flow into build/flow and writes its netlist on the kit's cell netlists for the power-down bench. `make model-band`, `make model-load` and `make model-mismatch` run the model at typical and write its sweeps to build/model, and `make plots` (after `make signoff`) draws the datasheet's plots from that run and the model. `make layout` writes the GDS of the core, the buffer, the bias and the whole macro to build/gds/, `make extracted` the merged extractions of the core, the buffer and the bias, and `make lef` the macro's LEF abstract and Verilog black box to build/lef/. `make signoff` runs `signoff run` on every configuration in signoff/, as CI does, and `bash .ci/run` is the whole CI job. `make crossings` runs the crossing benches into doc/crossings.md, `make compression` sweeps the baseband level in mixer-bench runs at typical for the whole mixer's output 1 dB compression (about 15 min on two cores), and `make tables` remakes the sizing tables in char/ from ngspice sweeps of the kit models. The wakeup bench probes the quads by their names in the extracted core, so it needs `make extracted` and does not run with `--schematic`. `python3 -m ibamix3.runtimes build/signoff/ibamix3` tables the runs and run times of a sign-off run.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, the core, the analog top and the drawn macro's netlist |
| layout/ | The gdstk scripts of the core, the buffer, the bias and the macro, the kit's devices, the finger merge, the layout plot, and the LEF and black-box scripts |
| rtl/ | The sequencer, its self-checking testbench and its reset test |
| flow/ | The sequencer's OpenROAD flow configuration, constraints, power grid and timing script |
| benches/ | ngspice benches and the application circuit |
| char/ | Device sweeps and the sizing tables that they generate |
| ibamix3/ | Python: the spectrum and wake-up measurements, the behavioural model and its bench, the sequencer's and the flow's report readers, the plots |
| tests/ | pytest tests, with tests/cases/ for our own inputs and tests/faults/ for the planted faults |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design notes, crossings and plots |
