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
| ppf | ip/ppf.spice | Two-stage six-node RC polyphase filter, 100 ohm rppd, 227 fF and 173 fF cap_cmim |
| lobuf | ip/lobuf.spice | npn13G2 emitter followers (1.5 mA) into an npn13G2 limiting pair with a 6 mA tail |
| submix | ip/submix.spice | sg13_hv NMOS Gm pair with 33 ohm rppd degeneration and a 3 mA tail, npn13G2 quad |
| bias | ip/bias.spice | IREF mirrors, one PMOS feed per gate line, power-down shunts, level shifters |
| analog top | ip/ibamix3.spice | One ppf, three lobuf, three submix and the bias, enables as 1.2 V inputs |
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

After PD is released, the sequencer raises bias_en on the third CLK edge, then buf_en, mix_en and READY two cycles apart. READY therefore rises 8 to 9 CLK periods after release.

## Application circuit

Every bench uses the same application circuit. The LO is a 50 ohm source at 5 dBm into a lumped balun (3 nH to 3 nH, k = 0.95). Each output has a tank inductor of 485 pH to VDD with Q = 10 at 24.125 GHz, which resonates with the macro's output capacitance near 24.1 GHz, and the next stage's input model of 25 ohm in series with 50 fF. The baseband source is 50 ohm per side around 1.4 V. IREF comes from its own 100 uA source with 1 Mohm in parallel, from a supply that is neither VDD nor VDDD. CLK and PD come through 50 ohm with 100 ps edges. The shared parts are in benches/application.inc.

## Results

Every figure below is from the schematic with estimated wire loads, simulated in ngspice through the sign-off command. The last column names the bench. Nothing has been drawn or extracted yet, so no figure comes from a layout, and the model does not exist yet.

| Figure | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Conversion gain after wake-up, weaker sideband | at least -6 dB | 7.09 dB | 6.87 dB | 6.53 dB | wakeup |
| Wake-up time, PD release to currents within 2 % and READY | at most 100 ns | 91.55 ns | 91.55 ns | 91.55 ns | wakeup |
| Currents within 2 %, after PD release | | 75.4 ns | 76.8 ns | 75.6 ns | wakeup |
| READY before the currents settled | 0 | 0 | 0 | 0 | wakeup |
| Conversion gain, f_LO 8.0 and 8.0625 GHz | at least -6 dB | 7.09, 7.16 dB | 6.87, 6.77 dB | 6.53, 6.71 dB | mixer |
| Fundamental suppression, f_LO 8.0 and 8.0625 GHz | at least 35 dBc | 40.5, 40.4 dBc | 39.5, 39.3 dBc | 39.2, 39.2 dBc | mixer |
| Fundamental suppression, 20 mismatch samples, untrimmed | at least 30 dBc | 38.6 to 41.6 dBc | | | mixer, seeds 1 to 20 |
| Active power, both supplies | at most 115 mW at typical | 105.0 mW | 86.7 mW | 123.9 mW | mixer |
| Power-down current, both supplies | at most 20 uA at fast_hot | 1.04 uA | 0.84 uA | 1.30 uA | pdcurrent |

The wakeup, mixer and pdcurrent figures come from `signoff run signoff/ibamix3.toml` in the CI job (`bash .ci/run` on a clean clone), on the schematic. The pdcurrent figures at typical and slow_cold come from `signoff sim signoff/ibamix3.toml pdcurrent` at those corners, because the specification sets that row at fast_hot only. The pdcurrent bench powers the macro up from zero and averages 75 to 105 ns, so its figure still holds some of the power-up transient and reads above the leakage alone (0.70 uA at fast_hot from an operating-point start). It leaves out the sequencer's own current, because the sequencer runs as its Icarus model (see signoff/pending). The block benches (ppf, lobuf, submix, bias) hold rows of our own in signoff/ibamix3.toml, and the same run met every one of them at all three corners. The spectrum of the mixer bench's window at typical is in doc/mixer_spectrum.png (made by `make plots`).

One mixer run takes about 1 min of CPU and one wakeup run about 11 min. The CI job took 25 min on 8 cores, of which `signoff run` took 24.6 min (19.1 min for the benches and 5.4 min for the planted faults).

Two planted faults, each a patch under tests/faults/ that the sign-off command applies to a copy, are caught by that run: the IREF power-down shunt left off (218 uA at fast_hot in a run of the patched copy, failing the power-down row) and the sub-mixer degeneration at ten times its value (failing the conversion-gain row). The faults that are not built yet are on the pending list.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
- ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (`iverilog`, `vvp`, and ngspice's ivlng bridge).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with venv. numpy and pytest are installed into `.venv` from requirements.txt by the make targets.

## Use

The main job wakes the whole macro from power-down with its sequencer at the typical corner and prints the wake-up time and the conversion gain:

    make wakeup

The tests of the measurement code:

    make test

`make signoff` runs `signoff run signoff/ibamix3.toml` on every bench at every corner, as CI does, and `bash .ci/run` is the whole CI job. `make tables` remakes the sizing tables in char/ from ngspice sweeps of the kit models.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and the analog top |
| rtl/ | The sequencer |
| benches/ | ngspice benches and the application circuit |
| char/ | Device sweeps and the sizing tables that they generate |
| ibamix3/ | Python: the spectrum and wake-up measurements |
| tests/ | pytest tests, with tests/cases/ for our own inputs |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes and plots |
