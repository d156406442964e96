* submix: double-balanced Gilbert sub-mixer, NMOS Gm pair into an npn13G2 quad

.subckt submix lop lon bbp bbn outp outn vgtail vss

* switching quad
* 1.5 mA each when on, Nx=1: fT 334 GHz, VBE 0.90 V (npn13g2.csv typ 27 C)
* and 316 GHz at 1.38 mA (wcs -40 C)
XQ1 outp lop emitp vss npn13G2 Nx=1
XQ2 outn lon emitp vss npn13G2 Nx=1
XQ3 outp lon emitn vss npn13G2 Nx=1
XQ4 outn lop emitn vss npn13G2 Nx=1

* Gm pair
* 3.75 uA/um at 1.5 mA: gm/ID about 11, VGS near 0.78 V (nmos_hv.csv L 0.45)
* Width is set for a degenerated Gm near 10 mS. More width buys little gm and
* loads the quad emitters, so raise Gm with current rather than width.
XM1 emitp bbp srcp vss sg13_hv_nmos w=400u l=0.45u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
XM2 emitn bbn srcn vss sg13_hv_nmos w=400u l=0.45u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* degeneration, 33 ohm each
* 260 ohm/sq body at 8 um width plus about 9 ohm of heads
XR1 srcp tail vss rppd w=8u l=0.75u b=0
XR2 srcn tail vss rppd w=8u l=0.75u b=0

* tail, 3 mA
* 12.5 uA/um: Vdsat 0.25 V (nmos_hv.csv L 0.45, VGS 0.90 V) under a drain
* near 0.39 V at slow_cold. Minimum L keeps the shared gate line small.
XM3 tail vgtail vss vss sg13_hv_nmos w=240u l=0.45u ng=20 as=49.2p ad=45.6p ps=272.2u pd=247.6u

.ends submix
