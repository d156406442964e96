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
| READY | output | 1.2 V | High once every tail current is within 2 % of its final value |

## Application circuit

The figures below hold for this circuit, which every bench uses.

| Part | Value |
|---|---|
| LO source | 50 ohm, 5 dBm available (1.12 V peak open-circuit) |
| LO balun | Coupled inductors, 3 nH primary, 6 nH secondary, k = 0.95 (turns 1:1.41) |
| Tank | One inductor from each output to VDD, 420 pH with Q = 10 at 24.125 GHz (series loss omega L / Q) |
| Next stage's input | 25 ohm in series with 50 fF from each output to VSS |
| Baseband source | 50 ohm per side around 1.4 V, 100 mV peak differential at 125 MHz |
| IREF | 100 uA from its own supply (neither VDD nor VDDD), 1 Mohm in parallel |
| CLK, PD | Driven through 50 ohm with 100 ps edges |
| VDD, VDDD | 0.1 ohm in series |

The tank resonates with the macro's extracted output capacitance and the next stage's input near 24.1 GHz, so a different next stage needs the tank retuned. The model gives the conversion gain and the suppression at typical and 8.0 GHz as the next stage's input capacitance moves with the tank left at 420 pH (`make model-load`):

| Next stage's capacitance | 25 fF | 37.5 fF | 50 fF | 62.5 fF | 75 fF | 100 fF |
|---|---|---|---|---|---|---|
| Conversion gain | 3.90 dB | 6.77 dB | 7.08 dB | 4.22 dB | 1.40 dB | -2.65 dB |
| Suppression | 61.2 dBc | 63.9 dBc | 64.1 dBc | 61.1 dBc | 58.2 dBc | 53.9 dBc |

Extra wiring at the buffer inputs matters much less to the products. With 30 fF more on every filter output, the gain moves by 0.02 dB and the suppression by 0.26 dB, but the LO at the buffer inputs falls from 531 to 441 mV, under the 450 mV that the buffers are checked with.

## Power-up and power-down

PD is the sequencer's only reset. It must be held high from power-up until VDD and VDDD are both valid, and a PD pulse must last at least 1 ns. With VDD up and VDDD still at 0 V, every enable and gate line comes up inactive, and the macro draws under 5 uA.

While PD is high, every mirror is off, IREF is shunted to VSS, and a clock gate stops CLK inside the sequencer, so CLK may keep running. bias_en follows PD at once, because the mirrors need no clock. After PD falls, a two-flop synchroniser passes the release, and the sequencer raises buf_en on the second CLK edge, mix_en on the third and READY on the fourth. READY therefore rises 3 to 4 CLK periods after the release, and every tail and follower current is within 2 % of its final value before it does. Asserting PD clears every enable and READY at once.

The plot is the wakeup bench at typical (extracted core, schematic buffers and bias, §§RUN). The supplies ramp up with PD high, PD is released at 15.6 ns, 0.5 ns after a CLK edge, the bias comes on with the release, the buffer tails and follower sinks after buf_en near 37 ns and the mixer tails after mix_en near 47 ns, each shown as its mean over one LO period against its final value, and READY rises at 57.15 ns, 41.55 ns after the release.

![wake-up](wakeup.png)

## Electrical characteristics

Over VDD 2.25 to 2.75 V, VDDD 1.08 to 1.32 V and -40 to 105 C, with the application circuit above, f_LO = 8.0 GHz and f_BB = 125 MHz unless stated. The three corners are typical (tt, 2.5 V, 1.2 V, 27 C), slow_cold (ss, 2.25 V, 1.08 V, -40 C, wcs passives and bipolars) and fast_hot (ff, 2.75 V, 1.32 V, 105 C, bcs). Minimum and maximum are over the three corners, typical is the typical corner. "Extracted" means that the drawn core (filter and sub-mixers) is simulated from its extraction with wiring capacitance, while the buffers and the bias are schematics with estimated wire loads. Figures marked "model" come from ibamix3/model.py with parameters from block simulations at the same corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, weaker wanted sideband | f_LO 8.0 and 8.0625 GHz | 6.10 | 6.58 | 6.58 | dB | extracted, mixer |
| Conversion gain after wake-up by the sequencer | 100 to 116 ns after power-up | 6.26 | 6.58 | 6.58 | dB | extracted, wakeup |
| Conversion gain | f_LO 8.0 GHz | 6.80 | 7.08 | 7.08 | dB | model |
| Model against transistors on conversion gain | f_LO 8.0 GHz | 0.37 | 0.50 | 0.55 | dB | model, model bench |
| Fundamental suppression | f_LO 8.0 and 8.0625 GHz | 61.3 | 61.3 | 84.7 | dBc | extracted, mixer |
| Fundamental suppression, 20 mismatch samples | typical, f_LO 8.0 GHz | 49.3 | | 76.2 | dBc | extracted, mixer |
| Fundamental suppression | f_LO 8.0 GHz | 64.1 | 64.1 | 74.6 | dBc | model |
| Output 1 dB compression, power into the next stage's 25 ohm resistors | f_LO 8.0 GHz | -8.62 | -8.15 | -7.87 | dBm | model |
| Output noise floor, differential, at the weaker wanted sideband | LO running, estimated from .noise | 17.5 | 19.4 | 20.9 | nV/rtHz | model |
| Output noise floor, power into the next stage's 25 ohm resistors | as above | -156.7 | -155.9 | -155.3 | dBm/Hz | model |
| Active power, both supplies | f_LO 8.0 GHz | 86.4 | 104.8 | 123.7 | mW | extracted, mixer |
| Power-down current, both supplies | PD high, CLK and LO running, fast_hot | | | 3.36 | uA | extracted, pdcurrent, sequencer routed |
| Supply current with VDD up and VDDD at 0 V | enables low | 3.3 | 3.9 | 4.7 | uA | extracted, powerup |
| Wake-up time, PD release to currents within 2 % and READY | PD released 0.5 ns after a CLK edge | 91.55 | 91.55 | 91.55 | ns | extracted, wakeup |
| LO at each buffer input, peak differential | 5 dBm available | 526 | 530 | 537 | mV | extracted, core |
| Residual opposite rotation at the buffer inputs | worst of 8.0 to 8.083 GHz | -59.6 | -43.8 | -43.8 | dB | extracted, core |
| Skew between the three LO buffers, 20 mismatch samples | typical | 0.035 | | 0.484 | ps | extracted, skew |
| IREF | sunk, from its own supply | | 100 | | uA | application |

Minimum and maximum of the mismatch rows are over the 20 samples. The power row holds the specification's limit of 115 mW at typical only; at fast_hot (ff, 2.75 V, 105 C) the macro takes 123.7 mW. The power-down current holds the sequencer's routed netlist at transistor level on the kit's cell netlists, with its clock gate closed and CLK running at 100 MHz. The reference current still flows in power-down, from its own supply, and is not counted in it.

The transistor figures come from the CI run (`bash .ci/run` on a clean clone) that the README names, and the model figures from the model bench of that run, each at its own corner with parameters from that corner's block simulations. The noise floor is an estimate: ngspice has no periodic noise analysis, so the model folds the noise of .noise runs with the LO held static (quads steered and quads balanced) over the odd LO harmonics and adds the tank's and the next stage's thermal noise. The output compression comes from the Gm pair's measured DC transfer and leaves out the quad and the output swing.

## Conversion gain and suppression over the LO band

The model gives 7.02 to 7.09 dB of conversion gain and 64.1 dBc of suppression at typical over the whole LO band, 8.00 to 8.0833 GHz (`make model-band`), and the filter's residue stays between -43.7 and -43.9 dB. The transistor points are the mixer bench at 8.0 and 8.0625 GHz over its 16 ns window, and one transient at the band edge, 8.0833 GHz, over a 24 ns window (6 to 30 ns) that is coherent with both the LO and the 125 MHz baseband there. That run gives 6.43 dB and 61.7 dBc on the extracted core. The model reads 0.5 to 0.6 dB high on gain and 2.4 to 2.8 dB high on suppression at typical.

![LO band](band.png)

## Output spectrum

The spectrum of the differential output over the mixer bench's coherent 16 ns window at typical and 8.0 GHz (extracted core). The wanted sidebands stand at 24.0 +- 0.125 GHz and the fundamental products at 8.0 +- 0.125 GHz.

![output spectrum](mixer_spectrum.png)

| Spur, below the weaker wanted sideband, f_LO 8.0 and 8.0625 GHz | typical | slow_cold | fast_hot |
|---|---|---|---|
| 2 f_LO +- f_BB | 69.5, 71.0 dBc | 69.8, 70.7 dBc | 71.1, 70.7 dBc |
| 4 f_LO +- f_BB | 70.2, 70.3 dBc | 71.5, 73.0 dBc | 69.1, 69.5 dBc |
| 5 f_LO +- f_BB | 55.9, 56.3 dBc | 60.7, 59.3 dBc | 66.9, 74.7 dBc |
| 3 f_LO feedthrough | 66.2, 62.7 dBc | 62.0, 62.5 dBc | 64.3, 64.1 dBc |

The spurs come from the mixer bench (extracted core) in the CI run that the electrical table names. The strongest is the 5 f_LO sideband, where the three sub-mixers' fifth harmonics (0, 600 and 1200 degrees) cancel only as well as the fundamental does, but the tank does not reject it as strongly.

## Mismatch

The three sub-mixers cancel the fundamental only as well as their phases, amplitudes and Gm match. In 20 fixed-seed mismatch samples at typical on the extracted core, untrimmed, the suppression was 49.3 to 76.2 dBc against the specification's 30 dBc, and the conversion gain moved by only 0.4 dB. The model draws the filter's resistors (0.43 % sigma) and capacitors (0.17 and 0.21 %), the buffers' delays (0.16 ps) and the sub-mixers' Gm (0.66 %) from spreads measured in fixed-seed block runs of 20 samples each, and over 2000 draws it gives 46.5 to 86.4 dBc, with 1 % of draws under 50.2 dBc and none under 30 dBc (`make model-mismatch`).

![suppression over mismatch](mismatch.png)

## Layout

The drawn core holds the filter and the three sub-mixers in 155.4 um by 201.4 um, with three open sites for the LO buffers. The filter's six sections are identical on a rotating bus, the six LO routes to the buffer sites are of equal length, and the output, baseband and mixer-tail trees are balanced. KLayout's DRC finds no error and LVS matches the core. Density fill and the density rules are not done.

![core layout](core_layout.png)
