# ibamix3 datasheet

ibamix3 is a hard macro on IHP SG13G2 that up-converts a differential baseband to 24.0 to 24.25 GHz with the third harmonic of an 8.00 to 8.0833 GHz LO. Three identical Gilbert sub-mixers are driven by LO phases 120 degrees apart, so their products at the LO fundamental cancel on the shared output while their third-harmonic products add in phase. No band-pass filter is needed after the mixer. The macro takes a differential LO from a balun, a DC-coupled baseband, a 100 uA reference current, a power-down pin and a 100 MHz clock, and it raises READY once it is awake.

## Block diagram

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

The polyphase filter (ppf) turns the differential LO into three phase pairs. Each pair drives an LO buffer (lobuf), an npn13G2 emitter-follower pair into a limiting pair, which switches the npn13G2 quad of one sub-mixer (submix). Each sub-mixer has an sg13_hv NMOS transconductance pair with rppd degeneration. The bias block mirrors IREF into the buffer tails, the follower sinks and the mixer tails, and the wake-up sequencer (seq) enables them in that order.

The macro has no feedback amplifier and no self-biased block. Every current is a mirror of IREF, so there is no start-up state to escape and no loop to compensate. The emitter followers are the only parts that could show a negative input resistance, and the lobuf bench checks their input impedance with the real filter source and quad load from 1 to 100 GHz.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.25 to 2.75 V | Analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | Sequencer and level-shifter input supply |
| LOP, LON | input | RF | Differential LO from the balun, 5 dBm available from 50 ohm. The DC level is set inside the macro at VDD. |
| BBP, BBN | input | analog | Differential baseband, DC-coupled, 1.4 V common mode from the driver |
| OUTP, OUTN | output | RF | Open collectors. The tank inductors return them to VDD, and the next stage's input hangs on them. |
| IREF | input | analog | 100 uA reference current sunk into the macro. In power-down it is shunted to VSS and still flows. |
| PD | input | 1.2 V | Power-down, active high, asynchronous |
| CLK | input | 1.2 V | 100 MHz sequencer clock |
| READY | output | 1.2 V | High once every tail current is within 2 % of its final value at the three corners; at ss, 105 C and VDD 2.25 V the mixer tails can still be settling when READY rises (see the pending list) |

## Application circuit

The figures below hold for this circuit, which every bench uses.

| Part | Value |
|---|---|
| LO source | 50 ohm, 5 dBm available (1.12 V peak open-circuit) |
| LO balun | Coupled inductors, 3 nH primary, 6 nH secondary, k = 0.95 (turns 1:1.41) |
| Tank | One inductor from each output to VDD, 390 pH with Q = 10 at 24.125 GHz (series loss omega L / Q) |
| Next stage's input | 25 ohm in series with 50 fF from each output to VSS |
| Baseband source | 50 ohm per side around 1.4 V, 100 mV peak differential at 125 MHz |
| IREF | 100 uA from its own supply (neither VDD nor VDDD), 1 Mohm in parallel |
| CLK, PD | Driven through 50 ohm with 100 ps edges |
| VDD, VDDD | 0.1 ohm in series |

The tank resonates with the macro's extracted output capacitance, its output routes and the next stage's input near 24.1 GHz, so a different next stage needs the tank retuned. The model gives the conversion gain and the suppression at typical and 8.0 GHz as the next stage's input capacitance moves with the tank left at 390 pH (`make model-load`):

| Next stage's capacitance | 25 fF | 37.5 fF | 50 fF | 62.5 fF | 75 fF | 100 fF |
|---|---|---|---|---|---|---|
| Conversion gain | 2.81 dB | 5.49 dB | 5.76 dB | 3.06 dB | 0.33 dB | -3.65 dB |
| Suppression | 61.1 dBc | 63.7 dBc | 63.8 dBc | 61.0 dBc | 58.2 dBc | 54.0 dBc |

Extra wiring at the buffer inputs matters much less to the products. With 30 fF more on every filter output, the gain moves by 0.02 dB and the suppression by 0.28 dB, but the LO at the buffer inputs falls from 527 to 438 mV, under the 450 mV that the buffers are checked with. These figures come from the model run on the working tree of commit 795288a, with every cell extracted and the 390 pH tank.

## Power-up and power-down

PD is the sequencer's only reset. It must be held high from power-up until VDD and VDDD are both valid, and a PD pulse must last at least 1 ns. With VDD up and VDDD still at 0 V, every enable and gate line comes up inactive, and the macro draws under 7 uA at the corners and under 11 uA at the crossings.

While PD is high, every mirror is off, IREF is shunted to VSS, and a clock gate stops CLK inside the sequencer, so CLK may keep running. Both hold once VDD has settled. While VDD ramps fast, the level shifters can turn the tails on briefly, with VDDD low or PD high, before the keepers pull them off. bias_en follows PD at once, because the mirrors need no clock. After PD falls, a two-flop synchroniser passes the release, and the sequencer raises buf_en on the second CLK edge, mix_en on the third and READY on the fourth. READY therefore rises 3 to 4 CLK periods after the release, and every tail and follower current is within 2 % of its final value before it does, at the three corners; at ss, 105 C and VDD 2.25 V the mixer tails can still be settling when READY rises (see the pending list). Asserting PD clears every enable and READY at once.

The plot is the wakeup bench at typical (extracted cells, the CI run that the README names). The supplies ramp up with PD high, PD is released at 15.6 ns, 0.5 ns after a CLK edge, the bias comes on with the release, the buffer tails and follower sinks come on near 40 ns (buf_en at 37 ns) and the mixer tails near 50 ns (mix_en at 47 ns), each shown as its mean over one LO period against its final value, and READY rises at 57.15 ns, 41.55 ns after the release.

![wake-up](wakeup.png)

## Electrical characteristics

Over VDD 2.25 to 2.75 V, VDDD 1.08 to 1.32 V and -40 to 105 C, with the application circuit above, f_LO = 8.0 GHz and f_BB = 125 MHz unless stated. The three corners are typical (tt, 2.5 V, 1.2 V, 27 C), slow_cold (ss, 2.25 V, 1.08 V, -40 C, wcs passives and bipolars) and fast_hot (ff, 2.75 V, 1.32 V, 105 C, bcs). Minimum and maximum are over the three corners, and typical is the typical corner. The last column widens them to the five crossings of `make crossings` as well (ff at 2.25 V and 105 C, typical transistors with wcs and with bcs passives, ss at -40 C with VDD 2.75 V, ss at 105 C with VDD 2.25 V), and names the crossing that sets each end. "Extracted" means that the three drawn cells (the core with the filter and the sub-mixers, the LO buffer, the bias) are simulated from their extractions with wiring capacitance, each device's fingers merged into one instance with ng fingers as in the schematics, with the analog top's estimated gate lines and output routes between them; "extracted core" marks the core's own configuration, which places schematic buffers in its sites. Figures marked "model" come from ibamix3/model.py with parameters from block simulations at the same corner. A mismatch row's minimum and maximum are over its 20 samples at typical.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Min to max with the crossings |
|---|---|---|---|---|---|---|---|
| Conversion gain, weaker wanted sideband | f_LO 8.0 and 8.0625 GHz | 4.87 | 5.42 | 5.42 | dB | extracted, mixer | 2.83 (ss, 105 C, 2.25 V) to 5.74 (ss, -40 C, 2.75 V) |
| Conversion gain, 20 mismatch samples | typical | 5.07 | | 5.69 | dB | extracted, mixer | |
| Conversion gain after wake-up by the sequencer | 60 to 76 ns after power-up | 5.03 | 5.43 | 5.43 | dB | extracted, wakeup | to 5.74 (ss, -40 C, 2.75 V) |
| Conversion gain | f_LO 8.0 GHz | 5.43 | 5.76 | 5.76 | dB | model | |
| Model against transistors on conversion gain | f_LO 8.0 GHz | 0.23 | 0.34 | 0.41 | dB | model, model bench | |
| Fundamental suppression | f_LO 8.0 and 8.0625 GHz | 62.2 | 62.2 | 85.5 | dBc | extracted, mixer | 60.9 (ss, 105 C, 2.25 V) to 85.5 |
| Fundamental suppression, 20 mismatch samples | typical | 49.4 | | 67.8 | dBc | extracted, mixer | |
| Fundamental suppression | f_LO 8.0 GHz | 63.8 | 63.8 | 73.5 | dBc | model | |
| Carrier at 3 f_LO below the weaker wanted sideband | f_LO 8.0 and 8.0625 GHz | 55.4 | 56.0 | 56.9 | dBc | extracted, mixer | |
| Carrier at 3 f_LO, 20 mismatch samples | typical | 17.7 | | 37.1 | dBc | extracted, mixer | |
| Output 1 dB compression, power into the next stage's 25 ohm resistors | whole mixer, typical | | -10.9 | | dBm | extracted, compression sweep | |
| Output 1 dB compression of the Gm pair alone, same power | f_LO 8.0 GHz | -10.2 | -9.57 | -9.29 | dBm | model | |
| Output noise floor, differential, at the weaker wanted sideband | LO running, estimated from .noise | 16.8 | 18.6 | 19.9 | nV/rtHz | model | |
| Output noise floor, power into the next stage's 25 ohm resistors | as above | -157.1 | -156.3 | -155.7 | dBm/Hz | model | |
| Active power, both supplies | f_LO 8.0 GHz | 60.3 | 73.4 | 87.1 | mW | extracted, mixer | 60.3 to 87.1 |
| Active power, 20 mismatch samples | typical | 71.6 | | 77.6 | mW | extracted, mixer | |
| Power-down current, both supplies | PD high, CLK and LO running, fast_hot | | | 3.72 | uA | extracted, pdcurrent, sequencer routed | |
| Power-down current, both supplies, whole drawn macro | as above, 15 to 35 ns after the ramp | | | 6.42 | uA | macro's flat extraction, macro_pd | |
| Supply current with VDD up and VDDD at 0 V | enables low | 4.87 | 5.55 | 6.58 | uA | extracted, powerup | 4.13 (ss, -40 C, 2.75 V) to 10.97 (ss, 105 C, 2.25 V) |
| Supply current with VDD up and VDDD at 0 V, 20 mismatch samples | typical | 5.52 | | 5.58 | uA | extracted, powerup | |
| Wake-up time, PD release to currents within 2 % and READY | PD released 0.5 ns after a CLK edge | 41.55 | 41.55 | 41.55 | ns | extracted, wakeup | 41.55 (ss, -40 C, 2.75 V) |
| Currents within 2 % of their final value after PD release | as above | 37.73 | 37.74 | 39.41 | ns | extracted, wakeup | to 37.74 (ss, -40 C, 2.75 V) |
| LO return loss into the balun's 50 ohm port | 8.0 to 8.083 GHz, enables high, small signal | 10.6 | 10.8 | 11.0 | dB | extracted, ports | |
| LO input impedance at the balun's primary | 8.04 GHz, as above | | 73.9 - j27.6 | | ohm | extracted, ports | |
| Baseband input capacitance, differential | 125 MHz, enables high | 801 | 816 | 841 | fF | extracted, ports | |
| Baseband input resistance, differential | 125 MHz, enables high | 74.6 | 78.3 | 80.8 | kohm | extracted, ports | |
| LO at each buffer input, peak differential | 5 dBm available | 526 | 530 | 538 | mV | extracted core, core | |
| Residual opposite rotation at the buffer inputs | worst of 8.0 to 8.083 GHz | -59.6 | -43.8 | -43.8 | dB | extracted core, core | |
| Residual opposite rotation at the buffer inputs, 20 mismatch samples | typical | -45.7 | | -42.2 | dB | extracted core, core | |
| Skew between the three LO buffers, 20 mismatch samples | typical | 0.104 | | 0.536 | ps | extracted, skew | |
| IREF | sunk, from its own supply | | 100 | | uA | application | |

The active-power row holds the specification's limit of 115 mW, and a row of our own 75 mW, at typical only; at fast_hot the macro takes 87.1 mW, and 80.9 mW at ss, -40 C and 2.75 V. Over the 20 mismatch samples the power spreads from 71.6 to 77.6 mW, because the tails follow the devices' draws. The power-down current holds the sequencer's routed netlist at transistor level on the kit's cell netlists, with its clock gate closed and CLK running at 100 MHz, averaged from 45 to 65 ns after the supplies ramp up, so that a little of the junction charging after the ramp is still in it. On the whole drawn macro's flat extraction, averaged from 15 to 35 ns, it reads 6.42 uA, because more of that charging tail falls in the earlier window. The reference current still flows in power-down, from its own supply, and is not counted in it.

The transistor figures come from the CI run (`bash .ci/run` on a clean clone, pinned to two cores) that the README names, the crossing figures from `make crossings` (doc/crossings.md, working tree of commit 795288a), the ports figures from the ports bench at each corner on commit 486b257, and the model figures from the model bench of the CI run, each at its own corner with parameters from that corner's block simulations. The noise floor is an estimate: ngspice has no periodic noise analysis, so the model folds the noise of .noise runs with the LO held static (quads steered and quads balanced) over the odd LO harmonics and adds the tank's and the next stage's thermal noise.

## Input ports

The LO port is matched by the balun and the filter's 250 ohm sections, not by the buffers, whose bases hang on the filter at high impedance. With the enables high, the small-signal impedance at the balun's primary is about 74 - j28 ohm over the LO band, a return loss of 10.6 to 11.0 dB against 50 ohm over the three corners (ports bench, `signoff sim` at each corner on commit 486b257, extracted cells, AC analysis about the operating point, so the limiting buffers' large-signal input is not in it). No row reads the ports bench, so CI does not run it. The baseband pins see the gates of the three Gm pairs: about 0.82 pF differential (0.80 to 0.84 pF over the corners), 1.6 pF from each pin to VSS, with a parallel resistance near 78 kohm at 125 MHz, which the 50 ohm source per side drives with a pole near 2 GHz.

## Output compression

The whole mixer's output 1 dB compression comes from mixer-bench runs at typical and 8.0 GHz with the baseband swept from 0.1 to 1.6 V peak differential (`make compression` on the working tree of commit 795288a, with the core, the buffers and the bias extracted and the 390 pH tank), each read over the same 2 to 18 ns window:

| Baseband, peak differential | 0.1 V | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V | 1.2 V | 1.6 V |
|---|---|---|---|---|---|---|---|---|
| Conversion gain | 5.42 dB | 5.14 dB | 3.85 dB | 1.48 dB | -0.73 dB | -2.56 dB | -4.09 dB | -6.53 dB |
| Weaker sideband, power into the next stage's resistors | -19.2 dBm | -13.5 dBm | -8.8 dBm | -7.7 dBm | -7.4 dBm | -7.3 dBm | -7.2 dBm | -7.2 dBm |

The gain is 1 dB down at 0.31 V peak differential, where the weaker sideband delivers -10.9 dBm, and the output then saturates near -7.2 dBm. The Gm pair alone (model, same tree) compresses 1.3 dB later, at -9.6 dBm, so the output swing limits first: at the 1 dB point the two sidebands swing each collector by about half a volt below VDD, against quad bases whose high level sits 0.15 V below VDD, so the quads' base-collector junctions come near forward bias. The bench's 100 mV baseband is 10 dB under the compression point.

## Conversion gain and suppression over the LO band

The model gives 5.73 to 5.78 dB of conversion gain and 63.8 to 63.9 dBc of suppression at typical over the whole LO band, 8.00 to 8.0833 GHz (`make model-band`), and the filter's residue stays between -43.7 and -43.9 dB. The transistor points are the mixer bench at 8.0 and 8.0625 GHz over its 16 ns window (in the plot, from the CI run of commit 486b257, which reads the same 5.42 and 5.34 dB and 62.2 and 62.5 dBc as the run that the README names), and one transient at the band edge, 8.0833 GHz, over a 24 ns window (2 to 26 ns) that is coherent with both the LO and the 125 MHz baseband there. That run gives 5.31 dB and 62.2 dBc with the core, the buffers and the bias extracted (mixer_band bench, typical, run for the plots on commit 795288a). The model reads about 0.35 to 0.4 dB high on gain at typical.

![LO band](band.png)

## Output spectrum

The spectrum of the differential output over the mixer bench's coherent 16 ns window at typical and 8.0 GHz (extracted cells). The wanted sidebands stand at 24.0 +- 0.125 GHz and the fundamental products at 8.0 +- 0.125 GHz.

![output spectrum](mixer_spectrum.png)

| Spur, below the weaker wanted sideband | typical, 8.0 and 8.0625 GHz | slow_cold | fast_hot | 20 mismatch samples, typical, 8.0 GHz |
|---|---|---|---|---|
| 2 f_LO +- f_BB | 70.4, 70.2 dBc | 69.7, 69.5 dBc | 71.5, 71.2 dBc | 32.6 to 47.7 dBc |
| 4 f_LO +- f_BB | 73.0, 71.3 dBc | 73.7, 74.8 dBc | 70.7, 70.6 dBc | 33.1 to 46.5 dBc |
| 5 f_LO +- f_BB | 56.2, 56.7 dBc | 61.2, 59.9 dBc | 72.4, 75.4 dBc | 46.1 to 62.5 dBc |
| 3 f_LO carrier | 56.0, 56.7 dBc | 56.9, 56.6 dBc | 55.7, 55.4 dBc | 17.7 to 37.1 dBc |

The spurs come from the mixer bench (extracted cells) in the CI run that the electrical table names. Nominally the strongest is the 5 f_LO sideband, where the three sub-mixers' fifth harmonics (0, 600 and 1200 degrees) cancel only as well as the fundamental does, but the tank does not reject it as strongly. Under mismatch the carrier at 3 f_LO is the strongest by far: each sub-mixer's own imbalance (its Gm pair's offset, and its quad's area mismatch acting on the common-mode current) puts a carrier on the third harmonic, where the three add in phase, so the tank and the three-phase sum do nothing against it. It is 17.7 dBc under the weaker sideband in the worst sample against a row of our own of 30 dBc, which is pending (see the design notes). The 2 f_LO and 4 f_LO sidebands, which the three-phase sum cancels nominally, come back to about 33 dBc under mismatch for the same reason.

## Mismatch

The three sub-mixers cancel the fundamental only as well as their phases, amplitudes and Gm match. In 20 fixed-seed mismatch samples at typical with the drawn cells extracted, untrimmed, the suppression was 49.4 to 67.8 dBc against the specification's 30 dBc, and the conversion gain moved by 0.6 dB. The model draws the filter's resistors (0.43 % sigma) and capacitors (0.17 and 0.21 %), the buffers' delays (0.14 ps) and the sub-mixers' Gm (0.66 %) from spreads measured in fixed-seed block runs of 20 samples each, and over 2000 draws it gives 46.3 to 87.8 dBc, with 1 % of draws under 50.0 dBc and none under 30 dBc (`make model-mismatch` on the working tree of commit 795288a). The model does not carry the carrier at 3 f_LO. The plot's mixer-bench samples come from the CI run of commit 486b257 (49.4 to 67.7 dBc), whose core had no tap row below the sub-mixers' resistors.

![suppression over mismatch](mismatch.png)

## Layout

The macro is 284.2 um by 216.7 um (61,575 um2). The drawn core, which holds the filter and the three sub-mixers in 155.4 um by 201.4 um, sits at the south-west with a 26 um channel on its west side, a buffer cell in each of its three sites, and the bias and the routed sequencer in a column east of it. The filter's six sections are identical on a rotating bus, the six LO routes to the buffer sites are of equal length, the output, baseband and mixer-tail trees are balanced, the three buffers are the same cell in the same orientation, and the bias interdigitates its mirror copies with their reference. KLayout's DRC finds no error and LVS matches the core, the buffer, the bias and the whole macro with its sequencer. Density fill is not drawn, and the density and antenna rules are not run.

| Pin | Edge | Layer | Position from the south-west corner |
|---|---|---|---|
| VSS, LON, LOP, VSS | north, ground-signal-signal-ground at 6 um pitch | TopMetal2 | x = 6, 12, 18, 24 um |
| OUTP, OUTN | south | TopMetal2 | x = 17.5, 78.9 um |
| IREF, BBP, BBN | west | TopMetal1 | y = 9.7, 28.7, 42.1 um |
| VSS, VDDD, VDD, READY, PD, CLK | east | TopMetal1 (VDD TopMetal2) | y = 77.9, 107.3, 120.9, 131.4, 149.0, 156.0 um |

Every pin is a 3 um square at the boundary. The LO routes from the pins to the core are 27.82 um each and the output routes 84.94 um each. `make lef` writes the LEF abstract (build/lef/ibamix3.lef) and a Verilog black box (build/lef/ibamix3.v) for the integrator.

![macro layout](ibamix3_layout.png)

![core layout](core_layout.png)
