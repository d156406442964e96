* model buffers: the three LO buffers in their sites on the core, driven by ideal sines, VDD {vdd} V
.include $ROOT/benches/application.inc
.param flo=8.0e9 alo=0.55
.csparam flo={flo}
.csparam vdd={vdd}
.options method=gear reltol=1e-4

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 {vddd}
Rvddd vddd_s vddd 0.1

* LO source at rest, baseband at its common mode
Vlo lo_s 0 0
Rlo lo_s lo_in 50
Xbal lo_in lop lon balun
Vbbp bbp_s 0 1.4
Rbbp bbp_s bbp 50
Vbbn bbn_s 0 1.4
Rbbn bbn_s bbn 50

* reference current and enables
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg
Vbiasen bias_en 0 {vddd}
Vbufen buf_en 0 {vddd}
Vmixen mix_en 0 {vddd}

* buffer inputs, peak differential alo about VDD, ph120 lagging ph0
* Each sine starts at VDD and later buffers start later, so the operating point is
* balanced as in the mixer. A sine that starts off its midpoint leaves a thermal
* offset in the pair that lasts the whole run.
Vin0p in0p 0 dc {vdd} ac 1 sin({vdd} {alo/2} {flo} 0)
Vin0n in0n 0 dc {vdd} ac 1 sin({vdd} {-alo/2} {flo} 0)
Vin1p in1p 0 dc {vdd} ac 1 sin({vdd} {alo/2} {flo} {1/(3*flo)})
Vin1n in1n 0 dc {vdd} ac 1 sin({vdd} {-alo/2} {flo} {1/(3*flo)})
Vin2p in2p 0 dc {vdd} ac 1 sin({vdd} {alo/2} {flo} {2/(3*flo)})
Vin2n in2n 0 dc {vdd} ac 1 sin({vdd} {-alo/2} {flo} {2/(3*flo)})

* the analog top as in ip/ibamix3.spice, the buffer inputs taken off the filter
Xcore lop lon ph0p ph0n ph120p ph120n ph240p ph240n
+ lo0p lo0n lo1p lo1n lo2p lo2n bbp bbn outp outn vgmix vdd 0 core
Xbuf0 in0p in0n lo0p lo0n vgbuf vgfol vdd 0 lobuf
Xbuf1 in1p in1n lo1p lo1n vgbuf vgfol vdd 0 lobuf
Xbuf2 in2p in2n lo2p lo2n vgbuf vgfol vdd 0 lobuf
Xbias iref bias_en buf_en mix_en vgbuf vgfol vgmix vdd vddd 0 bias
XCWvgbuf vgbuf 0 cparasitic c=50f
XCWvgfol vgfol 0 cparasitic c=50f
XCWvgmix vgmix 0 cparasitic c=50f
XCWoutp outp 0 cparasitic c=7.3f
XCWoutn outn 0 cparasitic c=8.2f

* outputs held at VDD, so the quads' collector currents are the short-circuit currents
Voutp vdd outp 0
Voutn vdd outn 0

.control
set num_threads=1

* The model bench writes its probes of the quads in place of the lines marked *@.
save in0p in0n in1p in1n in2p in2n lo0p lo0n lo1p lo1n lo2p lo2n bbp bbn
save i(vin0p) i(vin0n) i(vin1p) i(vin1n) i(vin2p) i(vin2n)
*@ quad collector currents

* common-mode input admittance, every input moved together
op
ac lin 1 $&flo $&flo
wrdata common.txt i(vin0p) i(vin0n) i(vin1p) i(vin1n) i(vin2p) i(vin2n)

* 0.55 V peak differential with the baseband stepped by +-10 mV a side, for the commutation
* efficiency. Sources are altered rather than reset, because a reset stops the
* saved device currents from updating.
alter vbbp dc = 1.41
alter vbbn dc = 1.39
tran 0.2p 1.25n 0 0.5p
*@ sub-mixer currents
wrdata plus.txt in0p in0n in1p in1n in2p in2n lo0p lo0n lo1p lo1n lo2p lo2n i(vin0p) i(vin0n) i(vin1p) i(vin1n) i(vin2p) i(vin2n) bbp bbn mix0 gm0 mix1 gm1 mix2 gm2
alter vbbp dc = 1.39
alter vbbn dc = 1.41
tran 0.2p 1.25n 0 0.5p
*@ sub-mixer currents
wrdata minus.txt in0p in0n in1p in1n in2p in2n lo0p lo0n lo1p lo1n lo2p lo2n i(vin0p) i(vin0n) i(vin1p) i(vin1n) i(vin2p) i(vin2n) bbp bbn mix0 gm0 mix1 gm1 mix2 gm2

* smaller amplitude, 0.4 V peak differential, baseband at rest
alter vbbp dc = 1.4
alter vbbn dc = 1.4
let half = 0.2
let opposite = -0.2
let first = 1 / (3 * flo)
let second = 2 / (3 * flo)
alter @vin0p[sin] = [ $&vdd $&half $&flo 0 ]
alter @vin0n[sin] = [ $&vdd $&opposite $&flo 0 ]
alter @vin1p[sin] = [ $&vdd $&half $&flo $&first ]
alter @vin1n[sin] = [ $&vdd $&opposite $&flo $&first ]
alter @vin2p[sin] = [ $&vdd $&half $&flo $&second ]
alter @vin2n[sin] = [ $&vdd $&opposite $&flo $&second ]
tran 0.2p 1.25n 0 0.5p
*@ sub-mixer currents
wrdata low.txt in0p in0n in1p in1n in2p in2n lo0p lo0n lo1p lo1n lo2p lo2n i(vin0p) i(vin0n) i(vin1p) i(vin1n) i(vin2p) i(vin2n) bbp bbn mix0 gm0 mix1 gm1 mix2 gm2
.endc
.end
