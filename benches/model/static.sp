* model static: the analog top with the LO held static, quads steered or balanced, VDD {vdd} V
.include $ROOT/benches/application.inc
.options method=gear reltol=1e-4

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 {vddd}
Rvddd vddd_s vddd 0.1

* LO source at rest
Vlo lo_s 0 0
Rlo lo_s lo_in 50
Xbal lo_in lop lon balun

* baseband about 1.4 V, bbn mirrored from bbp, so one source drives the difference
Vbbp bbp_s 0 dc 1.4 ac 0.5
Bbbn bbn_s 0 v=2.8-v(bbp_s)
Rbbp bbp_s bbp 50
Rbbn bbn_s bbn 50

* reference current and enables
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg
Vbiasen bias_en 0 {vddd}
Vbufen buf_en 0 {vddd}
Vmixen mix_en 0 {vddd}

* the analog top as in ip/ibamix3.spice, with a DC step at each buffer input
* that steers its quad
Xcore lop lon ph0p ph0n ph120p ph120n ph240p ph240n
+ lo0p lo0n lo1p lo1n lo2p lo2n bbp bbn outp outn vgmix vdd 0 core
Vsteer0 in0p ph0p 0.3
Vsteer1 in1p ph120p 0.3
Vsteer2 in2p ph240p 0.3
Xbuf0 in0p ph0n lo0p lo0n vgbuf vgfol vdd 0 lobuf
Xbuf1 in1p ph120n lo1p lo1n vgbuf vgfol vdd 0 lobuf
Xbuf2 in2p ph240n lo2p lo2n vgbuf vgfol vdd 0 lobuf
Xbias iref bias_en buf_en mix_en vgbuf vgfol vgmix vdd vddd 0 bias
XCWvgbuf vgbuf 0 cparasitic c=50f
XCWvgfol vgfol 0 cparasitic c=50f
XCWvgmix vgmix 0 cparasitic c=50f
XCWoutp outp 0 cparasitic c=7.3f
XCWoutn outn 0 cparasitic c=8.2f

* outputs held at VDD; sense carries the differential short-circuit current
Voutp vdd outp dc 0 ac 0
Voutn vdd outn dc 0 ac 0
Hsensep sensep 0 Voutp 1
Hsense sense sensep Voutn -1

* one filter resistor alone, for the noise check
Icheck 0 check dc 0 ac 1
XRcheck check 0 0 rppd w=4u l=3.58u b=0

.control
set num_threads=1

* quads steered; the model bench writes its probes of the Gm devices in place of the *@ line
op
*@ operating-point probes of the Gm devices

* output admittance, each output driven in turn
alter @vbbp[acmag] = 0
alter @voutp[acmag] = 1
ac lin 21 7.7e9 8.4e9
wrdata output_low_p.txt i(voutp) i(voutn)
ac lin 21 23.6e9 24.6e9
wrdata output_high_p.txt i(voutp) i(voutn)
alter @voutp[acmag] = 0
alter @voutn[acmag] = 1
ac lin 21 7.7e9 8.4e9
wrdata output_low_n.txt i(voutp) i(voutn)
ac lin 21 23.6e9 24.6e9
wrdata output_high_n.txt i(voutp) i(voutn)
alter @voutn[acmag] = 0

* Gm transfer, differential input swept at the pins over +-1.8 V
dc Vbbp 0.5 2.3 0.005
let input = v(bbp) - v(bbn)
let current = i(voutp) - i(voutn)
wrdata transfer.txt input current

* noise of the differential short-circuit current, steered
alter @vbbp[acmag] = 0.5
noise v(sense) Vbbp dec 20 1e8 2e11
setplot previous
wrdata noise_steered.txt onoise_spectrum

* quads at their crossing
alter vsteer0 dc = 0
alter vsteer1 dc = 0
alter vsteer2 dc = 0
op
noise v(sense) Vbbp dec 20 1e8 2e11
setplot previous
wrdata noise_balanced.txt onoise_spectrum

* thermal noise of the lone filter resistor against 4kTR
ac dec 5 1e8 1e9
let resistance = real(v(check))
wrdata check_ohm.txt resistance
noise v(check) Icheck dec 5 1e8 1e9
setplot previous
wrdata noise_check.txt onoise_spectrum
.endc
.end
