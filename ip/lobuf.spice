* lobuf: npn13G2 CML LO buffer, emitter followers into a limiting pair

.subckt lobuf inp inn outp outn vgtail vgfol vdd vss

* emitter followers
* 1 mA, Nx=1: fT 313 GHz (npn13g2.csv typ 27 C, 1.103 mA)
XQ1 vdd inp fp vss npn13G2 Nx=1
XQ2 vdd inn fn vss npn13G2 Nx=1
* 1 mA at 30 uA/um, Vgs 1.08 V, Vdsat 0.35 V (nmos_hv.csv L 0.45, 26.8 to 33.2 uA/um at 1.05 to 1.10 V)
* The emitters have volts of headroom, so the sinks are kept narrow (about 15 fF
* of drain) to keep the followers' negative input resistance weak.
XM1 fp vgfol vss vss sg13_hv_nmos w=33u l=0.45u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u
XM2 fn vgfol vss vss sg13_hv_nmos w=33u l=0.45u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u

* limiting pair
* 4 mA switched, Nx=2: 2 mA per unit, fT 347 GHz (npn13g2.csv typ 27 C, 2.033 mA)
* 2 mA each at the crossing: 1 mA per unit, fT 313 GHz
XQ3 outn fp tail vss npn13G2 Nx=2
XQ4 outp fn tail vss npn13G2 Nx=2
* 4 mA at 12.5 uA/um, Vgs 0.90 V, Vdsat 0.25 V (nmos_hv.csv L 0.45, 11.63 uA/um at 0.90 V)
* Kept this narrow on purpose. Its drain (about 150 fF) is most of the capacitance
* on the tail node, which must follow the LO crossing or the pair runs class C.
* The slew margin at slow_cold is 1.37 at this width with the drawn tail wire
* (schematic estimate 1.46), and was 1.25 at 400 um.
XM3 tail vgtail vss vss sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* loads
* 96 ohm keeps the swing near 0.46 V at 4 mA (70 ohm gave 0.48 V at 6 mA),
* into about 50 fF of quad bases and route: 4.8 ps
XR1 cm outp vss rppd w=8u l=2.68u b=0
XR2 cm outn vss rppd w=8u l=2.68u b=0
* 4 mA x 37 ohm puts the high level 0.15 V below VDD
XR3 vdd cm vss rppd w=16u l=2u b=0

.ends lobuf
