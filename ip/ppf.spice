* ppf: two-stage three-phase RC polyphase filter

* Node n of each stage takes R from input n and half of its capacitance from
* each of inputs n-1 and n-2, the nodes 60 and 120 degrees ahead. The two
* halves together lead by 90 degrees, so each stage nulls the opposite
* sequence at omega R C = 2/sqrt(3), C being the sum of the halves. A stage
* that took its whole C from input n-1 could not reject it by more than
* 11.4 dB. The output pairs are (0,3) for ph0, (4,1) for ph120 and (2,5) for
* ph240, and ph120 lags ph0 by 120 degrees.
.subckt ppf lop lon ph0p ph0n ph120p ph120n ph240p ph240n vdd vss

* LO common mode
* The balun secondary floats, so LOP and LON get their DC from VDD here.
XRDCP lop vdd vss rppd w=1u l=7.5u b=0
XRDCN lon vdd vss rppd w=1u l=7.5u b=0

* The filter runs at 250 ohm rather than 100 ohm. At 100 ohm the split
* capacitors left 360 mV at the buffers, and the higher impedance level
* with the 1:1.41 balun brings back about 2.5 dB.
* 250 ohm: 260 ohm/sq over 3.58 um / 4 um plus 2 x 8.75 ohm of heads

* stage 1, null at 6.8 GHz, 2 x 54 fF
XR10 lop a0 vss rppd w=4u l=3.58u b=0
XR11 lop a1 vss rppd w=4u l=3.58u b=0
XR12 vdd a2 vss rppd w=4u l=3.58u b=0
XR13 lon a3 vss rppd w=4u l=3.58u b=0
XR14 lon a4 vss rppd w=4u l=3.58u b=0
XR15 vdd a5 vss rppd w=4u l=3.58u b=0
* 54 fF: 1.5 fF/um2 over 5.95 um square plus its edge
XC10A vdd a0 cap_cmim w=5.95u l=5.95u
XC10B lon a0 cap_cmim w=5.95u l=5.95u
XC11A lop a1 cap_cmim w=5.95u l=5.95u
XC11B vdd a1 cap_cmim w=5.95u l=5.95u
XC12A lop a2 cap_cmim w=5.95u l=5.95u
XC12B lop a2 cap_cmim w=5.95u l=5.95u
XC13A vdd a3 cap_cmim w=5.95u l=5.95u
XC13B lop a3 cap_cmim w=5.95u l=5.95u
XC14A lon a4 cap_cmim w=5.95u l=5.95u
XC14B vdd a4 cap_cmim w=5.95u l=5.95u
XC15A lon a5 cap_cmim w=5.95u l=5.95u
XC15B lon a5 cap_cmim w=5.95u l=5.95u

* stage 2, null at 9.5 GHz, 2 x 38.6 fF
XR20 a0 ph0p vss rppd w=4u l=3.58u b=0
XR21 a1 ph120n vss rppd w=4u l=3.58u b=0
XR22 a2 ph240p vss rppd w=4u l=3.58u b=0
XR23 a3 ph0n vss rppd w=4u l=3.58u b=0
XR24 a4 ph120p vss rppd w=4u l=3.58u b=0
XR25 a5 ph240n vss rppd w=4u l=3.58u b=0
XC20A a5 ph0p cap_cmim w=5.02u l=5.02u
XC20B a4 ph0p cap_cmim w=5.02u l=5.02u
XC21A a0 ph120n cap_cmim w=5.02u l=5.02u
XC21B a5 ph120n cap_cmim w=5.02u l=5.02u
XC22A a1 ph240p cap_cmim w=5.02u l=5.02u
XC22B a0 ph240p cap_cmim w=5.02u l=5.02u
XC23A a2 ph0n cap_cmim w=5.02u l=5.02u
XC23B a1 ph0n cap_cmim w=5.02u l=5.02u
XC24A a3 ph120p cap_cmim w=5.02u l=5.02u
XC24B a2 ph120p cap_cmim w=5.02u l=5.02u
XC25A a4 ph240n cap_cmim w=5.02u l=5.02u
XC25B a3 ph240n cap_cmim w=5.02u l=5.02u

.ends ppf
