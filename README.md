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
| READY | output | 1.2 V | High once every tail current is within 2 % of its final value |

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

KLayout's DRC finds no error and LVS matches 65 devices and 21 ports (`signoff run signoff/core.toml`). The extraction is capacitance only. Magic writes every finger of a MOS device on its own, so `make extracted` merges the fingers of each device into one with ng fingers (layout/parallel.py, 312 fingers into 10 devices), and every row stands on that netlist with every extracted wiring capacitor. It is the form that LVS compares, a mixer run on it takes a quarter of the time, and it is the pessimistic one: it reads 0.27 dB less gain than the finger-by-finger netlist (mixer bench at typical, 8.0 GHz), all of it from the Gm pairs, whose merged devices match their fingers' operating point to four digits but load the quad emitters differently at 14 to 24 GHz (see the design notes). The merged form also draws each device's length and width mismatch once, which the kit does not scale with area, where the finger-by-finger netlist would average a draw a finger. Density fill is not drawn, and the density rules are not run on the core.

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

Every figure below comes from one CI job, `taskset -c 0,1 bash .ci/run` on a clean clone of commit 176f934 with an empty HOME, unless its row names another run. Every bench that holds the core simulates its extracted layout (capacitance only, fingers merged, see above), while the three buffers and the bias are schematics with estimated wire loads, which is why the sign-off command labels those runs "on the schematic". The block benches (ppf, lobuf, submix, bias) simulate their schematics. The model's figures come from the model bench of the same run, with its parameters from block simulations of the extracted core, the buffers and the bias at each corner, and its transistor comparison from one mixer transient at that corner. The sequencer's figures come from Icarus (RTL) and from the OpenROAD flow that the flow bench runs from source. In that run `signoff run` on signoff/ibamix3.toml met 50 of its 51 rows, the carrier row being pending, and failed one of its five faults (see below), and signoff/core.toml ended with SIGNOFF PASS. The same job on the other six cores, on commit 86a39a9, ended green: SIGNOFF OPEN on signoff/ibamix3.toml with every fault caught and only the pending carrier row missed (the same 17.6 dBc), and SIGNOFF PASS on signoff/core.toml.

| Figure | Limit | typical | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| Conversion gain after wake-up, weaker sideband | at least -6 dB | 5.83 dB | 5.45 dB | 5.73 dB | extracted core | wakeup |
| Wake-up time, PD release to currents within 2 % and READY | at most 100 ns (ours 50 ns) | 41.55 ns | 41.55 ns | 41.55 ns | extracted core | wakeup |
| Currents within 2 %, after PD release | | 36.95 ns | 38.13 ns | 37.21 ns | extracted core | wakeup |
| READY before the currents settled | 0 | 0 | 0 | 0 | extracted core | wakeup |
| Conversion gain, f_LO 8.0 and 8.0625 GHz | at least -6 dB | 5.93, 5.85 dB | 5.59, 5.45 dB | 5.84, 5.80 dB | extracted core | mixer |
| Fundamental suppression, f_LO 8.0 and 8.0625 GHz | at least 35 dBc | 62.6, 63.0 dBc | 66.6, 64.5 dBc | 75.6, 81.7 dBc | extracted core | mixer |
| Fundamental suppression, 20 mismatch samples, untrimmed | at least 30 dBc | 50.2 to 66.5 dBc | | | extracted core | mixer, seeds 1 to 20 |
| Carrier at 3 f_LO, same 20 samples (ours, pending) | at least 30 dBc | 17.6 to 35.7 dBc | | | extracted core | mixer, seeds 1 to 20 |
| Conversion gain, same 20 samples | | 5.60 to 6.12 dB | | | extracted core | mixer, seeds 1 to 20 |
| Active power, both supplies | at most 115 mW at typical (ours 75 mW) | 74.1 mW | 61.5 mW | 87.2 mW | extracted core | mixer |
| Power-down current, both supplies | at most 20 uA at fast_hot | | | 3.65 uA | extracted core, routed sequencer on the kit's cell netlists | pdcurrent |
| Model against transistors on conversion gain | at most 1.5 dB | 0.39 dB | 0.43 dB | 0.28 dB | model against extracted core | model |
| Conversion gain, f_LO 8.0 GHz (stretch: at least 0 dB) | | 6.32 dB | 6.01 dB | 6.12 dB | model | model |
| Output 1 dB compression, into the next stage's 25 ohm resistors (stretch, no limit) | | -8.91 dBm | -9.41 dBm | -8.64 dBm | model, Gm pair only | model |
| Output 1 dB compression of the whole mixer, same power | | -10.1 dBm | | | extracted core | `make compression`, outside CI |
| Fundamental suppression, f_LO 8.0 GHz | | 63.7 dBc | 67.1 dBc | 73.5 dBc | model | model |
| Output noise floor, estimated from .noise | | 19.4 nV/rtHz | 17.6 nV/rtHz | 20.9 nV/rtHz | model | model |
| Sequencer testbench and reset test, failed checks | 0 | 0 of 175,327 checks | | | RTL | sequencer |
| Sequencer outputs unknown after PD from unknown flops | 0 | 0 | | | RTL | sequencer |
| Route violations after detailed routing | 0 | 0 | | | routed sequencer, 18 cells | flow |
| Worst setup or hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.754 ns (slow), 0.299 ns (fast), both hold | | | routed sequencer | flow |
| Testbench and reset test on the routed netlist, failed checks and unknown outputs | 0 | 0 of 175,327 and 0 | | | routed sequencer, kit cell models | flow |
| Flip-flops that no clock reaches | 0 | 0 | | | routed sequencer | flow |

The wake-up run at ss, -40 C, VDD 2.75 V and VDDD 1.08 V, the level shifters' worst case, gives 6.17 dB, 41.55 ns and READY after the currents settled (36.67 ns), each held by a row of our own. Our other rows:

| Row | Limit | Least to greatest over the corners (worst) | Netlist |
|---|---|---|---|
| Core: rotation at the buffer sites | at most -35 dB | -59.6 to -43.8 dB (typical) | extracted core, buffers in their sites |
| Core: smallest LO at a buffer input | at least 450 mV | 526 to 538 mV (slow_cold) | extracted core, buffers in their sites |
| Core: rotation, 20 mismatch samples | at most -35 dB | -45.7 to -42.3 dB | extracted core, buffers in their sites |
| Filter rotation | at most -38 dB | -60.0 to -43.0 dB (typical) | ppf schematic |
| Filter phase error | at most 2 degrees | 0.10 to 0.70 (typical) | ppf schematic |
| Smallest LO at a buffer input | at least 450 mV | 469 to 498 mV (slow_cold) | ppf schematic |
| Buffer skew with routes and loads, 20 mismatch samples | at most 0.7 ps | 0.014 to 0.444 ps | extracted core |
| Buffer tail-node slew margin, slow_cold | at least 1.2 | 1.46 | lobuf schematic |
| Buffer's time within +-0.1 V of the crossing | at most 6 ps | 4.25 to 4.36 ps (slow_cold) | lobuf schematic |
| Supply current with VDD up and VDDD at 0 V | at most 20 uA | 4.31 to 6.17 uA (fast_hot) | extracted core |
| Supply current with VDD up and VDDD at 0 V, 20 mismatch samples | at most 20 uA | 5.13 to 5.17 uA | extracted core |
| Mixer-tail line within 2 % after mix_en | at most 8 ns | 5.23 to 6.18 ns (slow_cold) | bias schematic |
| Wake-up time, every corner | at most 50 ns | 41.55 ns | extracted core |
| Active power at typical | at most 75 mW | 74.1 mW | extracted core |
| Carrier at 3 f_LO, 20 mismatch samples (pending) | at least 30 dBc | 17.6 to 35.7 dBc | extracted core |
| Model's gain at the specification's limit | at least -6 dB | 6.01 to 6.32 dB (slow_cold) | model |

The lobuf, submix and bias rows are in spec/table.md of the run and were all met at every corner. Each is re-centred on the 4 mA buffers where it holds a current (bias_buffer_tails 9.9 to 12.1 mA, bias_followers 5.4 to 6.6 mA, lobuf_current at most 6.6 mA, bias_supply at most 2.5 mA), and the mixer-tail line must settle within 8 ns of mix_en, because READY follows one cycle later. The mixer bench also prints the spurs, each the weaker wanted sideband over the stronger spur (no limit):

| Spur | typical, 8.0 and 8.0625 GHz | slow_cold | fast_hot | 20 mismatch samples, typical, 8.0 GHz |
|---|---|---|---|---|
| 2 f_LO +- f_BB | 69.8, 69.4 dBc | 69.6, 69.4 dBc | 70.9, 69.5 dBc | 34.2 to 59.5 dBc |
| 4 f_LO +- f_BB | 71.0, 71.1 dBc | 72.0, 73.2 dBc | 69.2, 69.4 dBc | 32.8 to 55.5 dBc |
| 5 f_LO +- f_BB | 56.3, 56.7 dBc | 61.1, 59.5 dBc | 69.5, 74.2 dBc | 48.4 to 74.2 dBc |
| 3 f_LO carrier | 55.7, 56.0 dBc | 56.2, 55.8 dBc | 56.2, 56.5 dBc | 17.6 to 35.7 dBc |

Each block's shortest bench and the mixer bench were also run once, outside CI, at the crossings of the specification's ranges (ff at 2.25 V and 105 C, typical transistors with wcs and with bcs passives, ss at -40 C with VDD 2.75 V and VDDD 1.08 V, and ss at 105 C with VDD 2.25 V and wcs passives) by `make crossings` on commit 176f934, whose tables are in doc/crossings.md. Two rows were missed there. The sub-mixer's Gm reads 8.37 mS at ss, 105 C and 2.25 V against 8.5 mS, and stands in the pending list, while the mixer there still gives 3.47 dB of gain, the lowest over the corners and crossings. Our 75 mW power row, which holds the typical corner, reads 82.4 mW at ss, -40 C and 2.75 V. The spectrum of the mixer bench's window at typical and 8.0 GHz in the CI run is in doc/mixer_spectrum.png, drawn by ibamix3/plots.py from the run's window.txt, and the core's layout is in doc/core_layout.png (layout/plot.py); `make plots` makes both afresh.

Planted faults, each a patch under tests/faults/ that the sign-off command applies to a copy, were caught in that run:

| Fault | Caught by | Figure with the fault |
|---|---|---|
| IREF power-down shunt left off (bias cell) | powerup_current | 221 to 225 uA at the three corners |
| Sub-mixer degeneration at ten times its value, netlist and layout alike | submix_gm | 1.97 to 2.27 mS at the three corners |
| The same, on the model | model_gain_floor | -6.96, -7.57 and -6.53 dB at typical, slow_cold and fast_hot (transistors -7.19, -7.89 and -6.65 dB; six-core run) |
| buf_en and mix_en in swapped order (RTL) | sequencer_bench | 20,673 failed checks |
| The clock gate's CLK and GATE pins swapped in its synthesised branch | sequencer_gate_bench | 62,790 failed checks on the routed netlist and 4 unclocked flip-flops (the RTL benches still pass) |
| One filter resistor drawn short (layout) | LVS of the core | no match |

In the two-core run below, the model bench under the degeneration fault stopped at fast_hot: a note that ngspice wrote to stderr landed inside a value that the bench was reading from the same log, so the fault's row had no value there and the sign-off command failed the fault. The bench now reads values from stdout alone (design notes), and the six-core run below, on that commit, caught the fault at all three corners: -6.96, -7.57 and -6.53 dB at typical, slow_cold and fast_hot (transistors -7.19, -7.89 and -6.65 dB).

## Time of the sign-off run

The CI job pinned to two cores (`taskset -c 0,1 bash .ci/run`, clean clone of commit 176f934, empty HOME) took 77.4 min of wall time and 137.9 CPU-minutes (135.9 user, 2.1 system): 2.2 min to install and build from source, 0.25 min of tests, 66.5 min for the macro's 51 rows and 8.3 min for its five faults, with the core's own run (DRC, LVS, extraction, its rows and its layout fault, 5.4 min of runs) beside them. That is over the 75 min aimed at. Another CI run and the crossing, compression and model sweeps were running on the other six cores at the same time, which this measurement does not separate out. The same job pinned to the other six cores (`taskset -c 2-7 bash .ci/run`, clean clone of commit 86a39a9, empty HOME) took 32.1 min of wall time (0.1 min install, 2.1 min build, 0.3 min tests, 29.7 min sign-off) and ended green; its CPU time was not recorded. The job was not timed on eight cores.

The runs of the two-core job, from the times of their log files (`python3 -m ibamix3.runtimes`); each run has one core to itself, and a fault's runs follow its own patch and build:

| Bench | Runs | Minutes, added up | Longest run |
|---|---|---|---|
| mixer (6 corner and LO points, 20 mismatch samples) | 26 | 48.0 | 2.8 |
| wakeup (3 corners, the level-shifter crossing) | 4 | 29.2 | 8.6 |
| powerup (3 corners, 20 mismatch samples) | 23 | 26.3 | 2.2 |
| model (3 corners) | 3 | 12.6 | 5.1 |
| pdcurrent (fast_hot) | 1 | 6.5 | 6.5 |
| skew (20 mismatch samples) | 20 | 6.0 | 0.4 |
| flow, sequencer | 2 | 1.6 | 1.5 |
| ppf, lobuf, submix, bias (3 corners each) | 12 | 1.7 | 0.3 |
| fault degeneration_model: build, then model at 3 corners | 3 | 13.9 | 6.3 |
| fault iref_shunt_off: powerup at 3 corners | 3 | 5.2 | 2.1 |
| fault clock_gate_pins_swapped: flow | 1 | 1.7 | 1.7 |
| faults degeneration_gm and enable_order_swapped | 4 | 0.8 | 0.3 |
| core: its rows at 3 corners and 20 mismatch samples, layout fault | 24 | 3.9 | 0.8 |

The cuts that brought the run here from 97.8 min are in the design notes. The next cuts are the model fault's three model runs, which could take the model's gain from the block decks alone, and the 23 power-up runs.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
- ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (`iverilog`, `vvp`, and ngspice's ivlng bridge).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, Magic and netgen, which the sign-off command runs for the drawn cells' DRC, LVS and extraction. Magic also writes the macro's LEF abstract, and Yosys its Verilog black box.
- The OpenROAD flow scripts at `$FLOW_HOME` (default /opt/orfs/flow) with their ihp-sg13g2 platform, OpenROAD with OpenSTA (`openroad`, `sta`) and Yosys with its built-in slang front end, for the sequencer's flow.
- Python 3 with venv. numpy, pytest, gdstk and KLayout's Python module are installed into `.venv` from requirements.txt by the make targets.

## Use

The main job wakes the whole macro from power-down with its sequencer at the typical corner, 2.5 V, and prints the wake-up time and the conversion gain. It builds the sequencer, the core's layout and its extraction first (about 3 min), then runs one transient of about 7 min on one core:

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
