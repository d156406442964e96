* ppf: two-stage three-phase RC polyphase filter

* Node n of each stage takes R from input n and C from input n-1, so the
* ring passes the sequence in which node n leads node 0 by 60n degrees.
* The output pairs are therefore (0,3) for ph0, (4,1) for ph120 and (2,5)
* for ph240, and ph120 lags ph0 by 120 degrees.
.subckt ppf lop lon ph0p ph0n ph120p ph120n ph240p ph240n vdd vss

* LO common mode
* The balun secondary floats, so LOP and LON get their DC from VDD here.
* At 2 kohm they cost 0.1 dB of LO. The base currents of two followers put
* LOP and LON about 12 mV below VDD, so the ph240 pair sits 11 mV above
* the other two. Both ends of every pair stay equal.
XRDCP lop vdd vss rppd w=1u l=7.5u b=0
XRDCN lon vdd vss rppd w=1u l=7.5u b=0

* stage 1, pole 7.0 GHz
* 100 ohm: 260 ohm/sq body plus 2 x 8.75 ohm heads at 4 um width
XR10 lop a0 vss rppd w=4u l=1.27u b=0
XR11 lop a1 vss rppd w=4u l=1.27u b=0
XR12 vdd a2 vss rppd w=4u l=1.27u b=0
XR13 lon a3 vss rppd w=4u l=1.27u b=0
XR14 lon a4 vss rppd w=4u l=1.27u b=0
XR15 vdd a5 vss rppd w=4u l=1.27u b=0
* 227 fF at 1.5 fF/um2
XC10 vdd a0 cap_cmim w=12.25u l=12.25u
XC11 lop a1 cap_cmim w=12.25u l=12.25u
XC12 lop a2 cap_cmim w=12.25u l=12.25u
XC13 vdd a3 cap_cmim w=12.25u l=12.25u
XC14 lon a4 cap_cmim w=12.25u l=12.25u
XC15 lon a5 cap_cmim w=12.25u l=12.25u

* stage 2, pole 9.2 GHz
XR20 a0 ph0p vss rppd w=4u l=1.27u b=0
XR21 a1 ph120n vss rppd w=4u l=1.27u b=0
XR22 a2 ph240p vss rppd w=4u l=1.27u b=0
XR23 a3 ph0n vss rppd w=4u l=1.27u b=0
XR24 a4 ph120p vss rppd w=4u l=1.27u b=0
XR25 a5 ph240n vss rppd w=4u l=1.27u b=0
* 173 fF
XC20 a5 ph0p cap_cmim w=10.69u l=10.69u
XC21 a0 ph120n cap_cmim w=10.69u l=10.69u
XC22 a1 ph240p cap_cmim w=10.69u l=10.69u
XC23 a2 ph0n cap_cmim w=10.69u l=10.69u
XC24 a3 ph120p cap_cmim w=10.69u l=10.69u
XC25 a4 ph240n cap_cmim w=10.69u l=10.69u

* wire loads
* Each input rail fans out to four devices, each inner node joins two
* stages, and every node carries one MIM bottom plate on Metal5.
XCWP lop vss cparasitic c=8f
XCWN lon vss cparasitic c=8f
XCWA0 a0 vss cparasitic c=5f
XCWA1 a1 vss cparasitic c=5f
XCWA2 a2 vss cparasitic c=5f
XCWA3 a3 vss cparasitic c=5f
XCWA4 a4 vss cparasitic c=5f
XCWA5 a5 vss cparasitic c=5f
XCWB0 ph0p vss cparasitic c=4f
XCWB3 ph0n vss cparasitic c=4f
XCWB4 ph120p vss cparasitic c=4f
XCWB1 ph120n vss cparasitic c=4f
XCWB2 ph240p vss cparasitic c=4f
XCWB5 ph240n vss cparasitic c=4f
.ends ppf
