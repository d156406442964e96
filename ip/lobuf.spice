* lobuf: npn13G2 CML LO buffer, emitter followers into a limiting pair

.subckt lobuf inp inn outp outn vgtail vgfol vdd vss

* emitter followers
* 1.5 mA, Nx=1: fT 334 GHz (npn13g2.csv typ 27 C, 1.536 mA)
XQ1 vdd inp fp vss npn13G2 Nx=1
XQ2 vdd inn fn vss npn13G2 Nx=1
* 1.5 mA at 30 uA/um, Vgs 1.08 V, Vdsat 0.35 V (nmos_hv.csv L 0.45, 26.8 to 33.2 uA/um at 1.05 to 1.10 V)
* The emitters have volts of headroom, so the sinks are kept narrow (about 21 fF
* of drain) to keep the followers' negative input resistance weak.
XM1 fp vgfol vss vss sg13_hv_nmos w=50u l=0.45u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XM2 fn vgfol vss vss sg13_hv_nmos w=50u l=0.45u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* limiting pair
* 6 mA switched, Nx=2: 3 mA per unit, fT 350 GHz (npn13g2.csv typ 27 C, 3.184 mA)
* 3 mA each at the crossing: 1.5 mA per unit, fT 334 GHz
XQ3 outn fp tail vss npn13G2 Nx=2
XQ4 outp fn tail vss npn13G2 Nx=2
* 6 mA at 15 uA/um, Vgs 0.94 V, Vdsat 0.27 V (nmos_hv.csv L 0.45, 15.97 uA/um at 0.95 V)
* Kept this narrow on purpose. Its drain (about 190 fF) is most of the capacitance
* on the tail node, which must follow the LO crossing or the pair runs class C.
XM3 tail vgtail vss vss sg13_hv_nmos w=400u l=0.45u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* loads
* 70 ohm into about 50 fF of quad bases and route: 3.5 ps
XR1 cm outp vss rppd w=8u l=1.88u b=0
XR2 cm outn vss rppd w=8u l=1.88u b=0
* 6 mA x 25 ohm puts the high level 0.15 V below VDD
XR3 vdd cm vss rppd w=16u l=1.27u b=0

* wire loads
XCW1 fp vss cparasitic c=3f
XCW2 fn vss cparasitic c=3f
XCW3 tail vss cparasitic c=10f
XCW4 cm vss cparasitic c=3f

.ends lobuf
