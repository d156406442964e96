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
| lobuf | ip/lobuf.spice | npn13G2 emitter followers (1 mA) into an npn13G2 limiting pair with a 4 mA tail and 96 ohm loads |
| submix | ip/submix.spice | sg13_hv NMOS Gm pair with 33 ohm rppd degeneration and a 3 mA tail, npn13G2 quad |
| core | ip/core.spice, layout/core.py | The drawn and matched cell: the filter, three sub-mixers, their LO routes, output bus and baseband feed, with three open buffer sites |
| bias | ip/bias.spice | IREF mirrors, one PMOS feed per gate line, power-down shunts, level shifters held off while VDDD is absent |
| analog top | ip/ibamix3.spice | The core, three lobuf in its sites and the bias, enables as 1.2 V inputs |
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

Every bench uses the same application circuit. The LO is a 50 ohm source at 5 dBm into a lumped balun (3 nH primary, 6 nH secondary, k = 0.95, turns 1:1.41), which raises the LO at the 250 ohm filter. Each output has a tank inductor of 420 pH to VDD with Q = 10 at 24.125 GHz, which resonates with the extracted core's output capacitance and the next stage's input near 24.1 GHz, and the next stage's input model of 25 ohm in series with 50 fF. The baseband source is 50 ohm per side around 1.4 V. IREF comes from its own 100 uA source with 1 Mohm in parallel, from a supply that is neither VDD nor VDDD. CLK and PD come through 50 ohm with 100 ps edges. The shared parts are in benches/application.inc.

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

KLayout's DRC finds no error and LVS matches 65 devices and 21 ports (`signoff run signoff/core.toml`). The extraction is capacitance only. Magic writes every finger of a MOS device on its own, so `make extracted` merges the fingers of each device into one with ng fingers (layout/parallel.py, 312 fingers into 10 devices), and every row stands on that netlist with every extracted wiring capacitor. It is the form that LVS compares, a mixer run on it takes a quarter of the time, and it is the pessimistic one: it reads 0.27 dB less gain than the finger-by-finger netlist (mixer bench at typical, 8.0 GHz), all of it from the Gm pairs, whose merged devices match their fingers' operating point to four digits but load the quad emitters differently at 14 to 24 GHz (see the design notes). The merged form also draws each device's length and width mismatch once, which the kit does not scale with area, where the finger-by-finger netlist would average a draw a finger. The buffers and the bias are not drawn yet and are simulated as schematics with estimated wire loads. Density fill is not drawn, and the density rules are not run on the core.

![core layout](doc/core_layout.png)

## The model

ibamix3/model.py predicts the conversion gain and the fundamental products from block simulations at the same corner, and `python3 -m ibamix3.model_bench` is the `model` bench that makes those simulations, runs the model and compares it with one whole mixer transient. The filter is solved as a linear network at each frequency: the 50 ohm source and the balun, each rppd as its measured two-port, each cap_cmim as its measured admittance, the wiring capacitances read from the extracted core, and each buffer's measured large-signal input admittance at the amplitude that the network gives it. That gives each phase pair's phasor and the opposite-sequence residue. Each buffer moves its phase by its measured crossing delay, and its crossing time gives the commutation efficiency of a tanh edge, x / sinh(x). The quad-emitter capacitance adds to the efficiency at each crossing (eta3 above 1), and the model takes that share from a baseband step in the buffer deck and never caps the sum at 1. Each sub-mixer's Gm is gm / (1 + (gm + gmb + gds) Rs + gds r_e) from its devices' operating point and the degeneration in the netlist. The products, each sub-mixer contributing Gm (2 / n pi) eta_n at n times its switching phase, drive the core's measured 2 x 2 output admittance in parallel with the tank and the next stage.

The model also gives the output-referred 1 dB compression, from a DC sweep of the Gm pair's differential input through which it passes a sine, stated as the real power into the next stage's two 25 ohm resistors. Its noise floor is estimated from .noise, because ngspice has no periodic noise analysis: the core's output current noise with the quads steered is folded from every odd LO harmonic up to the 15th with weight (2 / n pi)^2, the noise with the quads balanced is added for the crossings' share of the period, and the tank loss and the next stage's resistor add theirs. The same run checks that one filter rppd gives 4kTR within 5 % before the floor is printed. `make model-mismatch` draws the filter's R and C, the buffers' delays and the sub-mixers' Gm from spreads measured in fixed-seed block runs (20 samples each) and gives the distribution of suppression, `make model-load` sweeps the next stage's capacitance and the buffer sites' route capacitance, and `make model-band` sweeps the LO band.

## The sequencer

rtl/ibamix3_seq.sv is checked by a self-checking testbench around its own cycle-level reference model (rtl/ibamix3_seq_tb.sv): PD released at every 0.25 ns of the CLK period and 1 ps either side of both edges, PD pulses of 1 to 20 ns starting in every state, a wake-up held for 1,000 cycles after READY (long enough to see a counter that wraps and drops an enable), and every output compared with the model five times a cycle, with the order, the count of each enable and the clearing by PD checked on every edge. The reset test (rtl/ibamix3_seq_reset_tb.sv) starts ten copies from unknown flops and fails on any unknown output once PD has been asserted. The `sequencer` bench runs both in Icarus and prints their failures and unknown outputs.

flow/run.sh takes the sequencer through the stock OpenROAD flow on the ihp-sg13g2 platform (flow/config.mk, flow/constraint.sdc), with the slow and fast Liberty corners repaired together, its own small power grid and filler cells only. The clock gate is a module that synthesis maps to the kit's integrated clock-gate cell, so its latch and AND stay in one cell. The `flow` bench runs the flow in its own folder, reads the router's violation count, and times the routed netlist with its extracted parasitics at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corner, each alone, with a 5 % derate. Timing also counts the flip-flops that no clock reaches, as a miswired clock gate would leave them. Because the RTL benches only see the behavioural clock gate, the bench runs the testbench and the reset test again in Icarus on the routed netlist (6_final.v), on the kit's standard-cell Verilog models, and prints their failures and unknown outputs as gate_failures and gate_unknown_outputs. Synthesis fixes the enable delays (BufDelay, MixDelay, ReadyDelay) at the RTL's defaults, so the bench reads those defaults and sets the testbench's parameters to them, and `GATE_LEVEL` makes the testbench instantiate the netlist without parameters. The models' specify delays are zero and Icarus ignores them. The netlist holds no filler cells. `make seqnet` runs the same flow into build/flow and writes the routed netlist on the kit's cell netlists, which the power-down bench simulates at transistor level in place of the Icarus model.

## Results

The figures below come from `signoff run` on signoff/ibamix3.toml and signoff/core.toml in one CI job (`bash .ci/run` on a clean clone, empty HOME, 8 cores). Two kinds of row were added after that job, the sequencer's checks on its routed netlist and the power-up current over mismatch, and their figures come from `signoff sim` runs of the flow and powerup benches. Every bench that holds the core simulates its extracted layout (capacitance only, fingers merged, see above), while the three buffers and the bias are schematics with estimated wire loads; the sign-off command labels such a mixed run "on the schematic". The block benches (ppf, lobuf, submix, bias) simulate their schematics. The model's figures come from the model bench of the same run, with its parameters from block simulations of the extracted core, the buffers and the bias at each corner, and its transistor comparison from one mixer transient at that corner. The sequencer's figures come from Icarus (RTL) and from the OpenROAD flow that the flow bench runs from source.

| Figure | Limit | typical | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| Conversion gain after wake-up, weaker sideband | at least -6 dB | 6.58 dB | 6.26 dB | 6.53 dB | extracted core | wakeup |
| Wake-up time, PD release to currents within 2 % and READY | at most 100 ns | 91.55 ns | 91.55 ns | 91.55 ns | extracted core | wakeup |
| Currents within 2 %, after PD release | | 77.0 ns | 78.1 ns | 77.2 ns | extracted core | wakeup |
| READY before the currents settled | 0 | 0 | 0 | 0 | extracted core | wakeup |
| Conversion gain, f_LO 8.0 and 8.0625 GHz | at least -6 dB | 6.58, 6.48 dB | 6.25, 6.10 dB | 6.52, 6.46 dB | extracted core | mixer |
| Fundamental suppression, f_LO 8.0 and 8.0625 GHz | at least 35 dBc | 61.3, 61.7 dBc | 70.7, 66.9 dBc | 77.1, 84.7 dBc | extracted core | mixer |
| Fundamental suppression, 20 mismatch samples, untrimmed | at least 30 dBc | 49.3 to 76.2 dBc | | | extracted core | mixer, seeds 1 to 20 |
| Conversion gain, same 20 samples | | 6.30 to 6.73 dB | | | extracted core | mixer, seeds 1 to 20 |
| Active power, both supplies | at most 115 mW at typical | 104.8 mW | 86.4 mW | 123.7 mW | extracted core | mixer |
| Power-down current, both supplies | at most 20 uA at fast_hot | | | 3.36 uA | extracted core, routed sequencer on the kit's cell netlists | pdcurrent |
| Model against transistors on conversion gain | at most 1.5 dB | 0.50 dB | 0.55 dB | 0.37 dB | model against extracted core | model |
| Conversion gain, f_LO 8.0 GHz (stretch: at least 0 dB) | | 7.08 dB | 6.80 dB | 6.89 dB | model | model |
| Output 1 dB compression, into the next stage's 25 ohm resistors (stretch, no limit) | | -8.15 dBm | -8.62 dBm | -7.87 dBm | model, Gm pair only | model |
| Fundamental suppression, f_LO 8.0 GHz | | 64.1 dBc | 68.0 dBc | 74.6 dBc | model | model |
| Output noise floor, estimated from .noise | | 19.4 nV/rtHz | 17.5 nV/rtHz | 20.9 nV/rtHz | model | model |
| Sequencer testbench and reset test, failed checks | 0 | 0 of 388,795 checks | | | RTL | sequencer |
| Sequencer outputs unknown after PD from unknown flops | 0 | 0 | | | RTL | sequencer |
| Route violations after detailed routing | 0 | 0 | | | routed sequencer | flow |
| Worst setup or hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.40 ns (slow), 0.14 ns (fast), both hold | | | routed sequencer | flow |
| Testbench and reset test on the routed netlist, failed checks and unknown outputs | 0 | 0 and 0 | | | routed sequencer, kit cell models | flow |
| Flip-flops that no clock reaches | 0 | 0 | | | routed sequencer | flow |

The wake-up run at ss, -40 C, VDD 2.75 V and VDDD 1.08 V, the level shifters' worst case, gives 6.75 dB, 91.55 ns and READY after the currents settled (76.7 ns), each held by a row of our own. Our other rows, all met in the same run:

| Row | Limit | typical | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| Core: rotation at the buffer sites | at most -35 dB | -43.8 dB | -48.7 dB | -59.6 dB | extracted core, buffers in their sites |
| Core: smallest LO at a buffer input | at least 450 mV | 530 mV | 526 mV | 537 mV | extracted core, buffers in their sites |
| Core: rotation, 20 mismatch samples | at most -35 dB | -45.7 to -42.3 dB | | | extracted core, buffers in their sites |
| Filter rotation | at most -38 dB | -43.0 dB | -60.0 dB | -50.9 dB | ppf schematic |
| Filter phase error | at most 2 degrees | 0.70 | 0.10 | 0.28 | ppf schematic |
| Smallest LO at a buffer input | at least 450 mV | 482 mV | 469 mV | 498 mV | ppf schematic |
| Buffer skew with routes and loads, 20 mismatch samples | at most 0.7 ps | 0.035 to 0.484 ps | | | extracted core |
| Supply current with VDD up and VDDD at 0 V | at most 20 uA | 3.9 uA | 3.3 uA | 4.7 uA | extracted core |
| Supply current with VDD up and VDDD at 0 V, 20 mismatch samples | at most 20 uA | 3.93 to 3.97 uA | | | extracted core |
| Model's gain at the specification's limit | at least -6 dB | 7.08 dB | 6.80 dB | 6.89 dB | model |

The lobuf, submix and bias rows are in spec/table.md of the run and were all met at every corner. The mixer bench also prints the spurs for a spur table, each the weaker wanted sideband over the stronger spur (no limit):

| Spur, f_LO 8.0 and 8.0625 GHz | typical | slow_cold | fast_hot |
|---|---|---|---|
| 2 f_LO +- f_BB | 69.5, 71.0 dBc | 69.8, 70.7 dBc | 71.1, 70.7 dBc |
| 4 f_LO +- f_BB | 70.2, 70.3 dBc | 71.5, 73.0 dBc | 69.1, 69.5 dBc |
| 5 f_LO +- f_BB | 55.9, 56.3 dBc | 60.7, 59.3 dBc | 66.9, 74.7 dBc |
| 3 f_LO feedthrough | 66.2, 62.7 dBc | 62.0, 62.5 dBc | 64.3, 64.1 dBc |

Each block's shortest bench and the mixer bench were also run once, outside CI, at the crossings of the specification's ranges (ff at 2.25 V and 105 C, typical transistors with wcs and with bcs passives, ss at -40 C with VDD 2.75 V and VDDD 1.08 V) by `make crossings`, whose tables are in doc/crossings.md. Every row was met there except active power at ss, -40 C and 2.75 V (116.6 mW), a row that the specification sets at the typical corner only. The spectrum of the mixer bench's window at typical and 8.0 GHz in that CI run is in doc/mixer_spectrum.png, drawn by ibamix3/plots.py from the run's window.txt, and the core's layout is in doc/core_layout.png (layout/plot.py); `make plots` makes both afresh.

`signoff run` on signoff/ibamix3.toml ends with SIGNOFF PASS: all 44 rows of the specification and our own were met, and every planted fault was caught. The pending list holds only ppf_rppd_vmax and wakeup_schematic_probes, under which nothing fails.

The CI job (`bash .ci/run` on a clean clone of the commit before the gate-level checks and the power-up mismatch row) took 41.6 min of wall time on 8 cores, of which 1.7 min were the build (the sequencer's flow included) and 39.9 min `signoff run`: 30.3 min for the macro's benches and 9.5 min for its planted faults, with the core's own run beside them. The critical path is the power-down run at fast_hot, 16.4 min on one core with the routed sequencer at transistor level, which the sign-off command starts after the 20 mismatch samples of the mixer (13.9 min in). The cold-crossing wake-up run took 12.6 min, a wakeup run at a corner 10.9 to 12.5 min, a model run 4.8 to 7.1 min, a mixer run 3.2 to 5.0 min, the flow bench 2.2 min and a power-up run 1.4 to 1.7 min, each on one core while the others were busy. This is over the 30 min that CI aims at.

A later clean-clone run with every row above (the gate-level rows and the power-up mismatch row added) took 49.6 min of wall time and 219 min of CPU on 8 cores: 2.0 min of build, 28.0 min for the macro's 48 rows, all met, and 19.3 min for its five faults. The degeneration fault's six mixer runs ran two at a time there and set that stage's length. Its second fault stopped in its build, because the two degeneration faults rebuilt the layout at once and the kit's PCell library wrote its temporary files under fixed names (see the design notes); each layout build now has a temp folder of its own.

Planted faults, each a patch under tests/faults/ that the sign-off command applies to a copy, are caught by that run:

| Fault | Caught by | Figure with the fault |
|---|---|---|
| IREF power-down shunt left off (bias cell) | powerup_current | 219 to 223 uA at the three corners |
| Sub-mixer degeneration at ten times its value, netlist and layout alike | conversion_gain | -6.1 to -7.6 dB at the six corner and LO points |
| The same, on the model | model_gain_floor | -6.34, -6.98 and -5.87 dB at typical, slow_cold and fast_hot (transistors -6.74, -7.46 and -6.10 dB) |
| buf_en and mix_en in swapped order (RTL) | sequencer_bench | 55,081 failed checks |
| The clock gate's CLK and GATE pins swapped in its synthesised branch | sequencer_gate_bench | 178,060 failed checks on the routed netlist (flow bench run on a patched copy; the RTL benches still pass) |
| One filter resistor drawn short (layout) | LVS of the core | no match |

The IREF fault is read by the short power-up bench, whose VDD-up, VDDD-at-0 state holds the bias exactly as power-down does; the power-down bench took 6.7 min with the Icarus sequencer and read 218 uA with the shunt off, and takes about 16 min with the routed one.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
- ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (`iverilog`, `vvp`, and ngspice's ivlng bridge).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, Magic and netgen, which the sign-off command runs for the core's DRC, LVS and extraction.
- The OpenROAD flow scripts at `$FLOW_HOME` (default /opt/orfs/flow) with their ihp-sg13g2 platform, OpenROAD with OpenSTA (`openroad`, `sta`) and Yosys with its built-in slang front end, for the sequencer's flow.
- Python 3 with venv. numpy, pytest, gdstk and KLayout's Python module are installed into `.venv` from requirements.txt by the make targets.

## Use

The main job wakes the whole macro from power-down with its sequencer at the typical corner, 2.5 V, and prints the wake-up time and the conversion gain. It builds the sequencer, the core's layout and its extraction first (about 3 min), then runs one transient of about 7 min on one core:

    make wakeup

The tests of the measurement code:

    make test

`make seqtest` runs the sequencer's testbench and reset test, and `make seqnet` routes the sequencer through the OpenROAD flow into build/flow and writes its netlist on the kit's cell netlists for the power-down bench. `make model-band`, `make model-load` and `make model-mismatch` run the model at typical and write its sweeps to build/model, and `make plots` (after `make signoff`) draws the datasheet's plots from that run and the model. `make layout` writes the core's GDS to build/gds/core.gds, and `make extracted` its merged extraction. `make signoff` runs `signoff run` on signoff/core.toml and signoff/ibamix3.toml, as CI does, and `bash .ci/run` is the whole CI job. `make crossings` runs the crossing benches into doc/crossings.md, `make compression` sweeps the baseband level in mixer-bench runs at typical for the whole mixer's output 1 dB compression (about 15 min on two cores), and `make tables` remakes the sizing tables in char/ from ngspice sweeps of the kit models. The wakeup bench probes the quads by their names in the extracted core, so it needs `make extracted` and does not run with `--schematic`. `python3 -m ibamix3.runtimes build/signoff/ibamix3` tables the runs and run times of a sign-off run.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, the core and the analog top |
| layout/ | The gdstk scripts of the core, the kit's devices, the finger merge and the layout plot |
| rtl/ | The sequencer, its self-checking testbench and its reset test |
| flow/ | The sequencer's OpenROAD flow configuration, constraints, power grid and timing script |
| benches/ | ngspice benches and the application circuit |
| char/ | Device sweeps and the sizing tables that they generate |
| ibamix3/ | Python: the spectrum and wake-up measurements, the behavioural model and its bench, the sequencer's and the flow's report readers, the plots |
| tests/ | pytest tests, with tests/cases/ for our own inputs and tests/faults/ for the planted faults |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design notes, crossings and plots |
