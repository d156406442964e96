* bias: sg13_hv mirrors, power-down switches and level shifters for the three gate lines

.subckt bias iref bias_en buf_en mix_en vgbuf vgfol vgmix vdd vddd vss

* reference
* 100 uA at 9.6 uA/um, VGS 1.05 V (nmos_hv.csv L 1.0); long for a clean copy
XMREF iref iref vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* IREF shunt, so every mirror is off in power-down while IREF still flows
XMSHREF iref biasoff vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* copies, 200 uA in all
* Each feed has a PMOS line of its own. On one shared line, the mixer feed
* starting up kicked the buffer-tail current by 7 %.
XMCOPYBUF pgbuf iref vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCOPYFOL pgfol iref vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMCOPYMIX pgmix iref vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS lines
* 12.5 uA/um at VSG 1.2 V (pmos_hv.csv L 0.45), 4 um fingers
* Feeds of 0.84, 0.32 and 0.8 mA settle the buffer-tail, follower and mixer-tail
* lines within 2 % in 4.8, 4.5 and 6.2 ns at slow_cold.
XMPDBUF pgbuf pgbuf vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPBUF feedbuf pgbuf vdd vdd sg13_hv_pmos w=64u l=0.45u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMPDFOL pgfol pgfol vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPFOL feedfol pgfol vdd vdd sg13_hv_pmos w=24u l=0.45u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMPDMIX pgmix pgmix vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPMIX feedmix pgmix vdd vdd sg13_hv_pmos w=60u l=0.45u ng=15 as=12p ad=12p ps=70u pd=70u

* PMOS line pull-ups
XMPOFFBUF pgbuf biason vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOFFFOL pgfol biason vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOFFMIX pgmix biason vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* local diodes
* Each diode closes through its enable switch, which carries no DC current and so
* costs no headroom. A switch in series with the feed was starved by body effect at
* ss and -40 C. The diodes sit at VDS = VGS, so each is resized by its measured
* current error, against mixer tails at 0.4 V and sinks at VDD - 0.9 V.
* The buffer-tail diode is resized against the tails in the macro at typical, where
* their drains sit near 0.85 V and the power is judged. At 0.4 V, the slow_cold
* crossing, they then draw about 10 % less, as they do in the lobuf bench.
* 0.84 mA, 12.7 uA/um at VGS 0.90 V (nmos_hv.csv L 0.45), a fifteenth of three tails, 3 % wider
XMDBUF feedbuf vgbuf vss vss sg13_hv_nmos w=66u l=0.45u ng=6 as=15.84p ad=12.54p ps=90.88u pd=68.28u
XMSWBUF feedbuf bufon vgbuf vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 0.32 mA, 29 uA/um at VGS 1.07 V (nmos_hv.csv L 0.45), a twentieth of six sinks, 11 % wider
XMDFOL feedfol vgfol vss vss sg13_hv_nmos w=11u l=0.45u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMSWFOL feedfol bufon vgfol vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 0.75 mA, 12.5 uA/um at VGS 0.91 V (nmos_hv.csv L 0.45), a twelfth of three tails, 5 % narrower
XMDMIX feedmix vgmix vss vss sg13_hv_nmos w=57u l=0.45u ng=5 as=12.54p ad=12.54p ps=70.6u pd=70.6u
XMSWMIX feedmix mixon vgmix vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* gate line shunts
XMSHBUF vgbuf bufoff vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSHFOL vgfol bufoff vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSHMIX vgmix mixoff vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias_en level shifter
* Pull-downs of 4u/0.45u against cross-coupled PMOS of 1u/1.8u, so that they still
* win at ss, -40 C, VDDD 1.08 V and VDD 2.75 V (down to about 0.93 V of VDDD). Each
* side drives one inverter pair, so the latch is loaded evenly.
* With VDDD at 0 V both pull-downs are off, and a VDD ramp left both latch sides
* floating high, shunts and switches on together. A weak pull-up on lsb and an
* NMOS on ls gated by lsb leave off as the only state that holds there, and reset
* the latch if VDDD is lost. Only the pull-up draws current, a few uA when enabled.
XMBIASINN biasinb bias_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBIASINP biasinb bias_en vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBIASPDA biaslsb bias_en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBIASPDB biasls biasinb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBIASPUA biaslsb biasls vdd vdd sg13_hv_pmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBIASPUB biasls biaslsb vdd vdd sg13_hv_pmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBIASKEEPLS biasls biaslsb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBIASKEEPLSB biaslsb vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBIASAN biasa biasls vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBIASAP biasa biasls vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBIASBN biasb biaslsb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBIASBP biasb biaslsb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBIASOFFN biasoff biasb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBIASOFFP biasoff biasb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBIASONN biason biasa vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBIASONP biason biasa vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* buf_en level shifter
XMBUFINN bufinb buf_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBUFINP bufinb buf_en vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBUFPDA buflsb buf_en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBUFPDB bufls bufinb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBUFPUA buflsb bufls vdd vdd sg13_hv_pmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBUFPUB bufls buflsb vdd vdd sg13_hv_pmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBUFKEEPLS bufls buflsb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUFKEEPLSB buflsb vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBUFAN bufa bufls vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBUFAP bufa bufls vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBUFBN bufb buflsb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBUFBP bufb buflsb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBUFOFFN bufoff bufb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBUFOFFP bufoff bufb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* drives three switches
XMBUFONN bufon bufa vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMBUFONP bufon bufa vdd vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* mix_en level shifter
XMMIXINN mixinb mix_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMIXINP mixinb mix_en vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMIXPDA mixlsb mix_en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMIXPDB mixls mixinb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMIXPUA mixlsb mixls vdd vdd sg13_hv_pmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMIXPUB mixls mixlsb vdd vdd sg13_hv_pmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMIXKEEPLS mixls mixlsb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMIXKEEPLSB mixlsb vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMMIXAN mixa mixls vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMIXAP mixa mixls vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMIXBN mixb mixlsb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMIXBP mixb mixlsb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMIXOFFN mixoff mixb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMIXOFFP mixoff mixb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMIXONN mixon mixa vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMMIXONP mixon mixa vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

.ends bias
