* ports bench, LO and baseband input impedance with the enables high, VDD {vdd} V, VDDD {vddd} V
.include $ROOT/ip/ibamix3.spice
.include $ROOT/benches/application.inc

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 {vddd}
Rvddd vddd_s vddd 0.1

* LO port: 50 ohm source into the balun, small signal about the operating point
Vlo lo_s 0 dc 0 ac 1
Rlo lo_s lo_in 50
Xbal lo_in lop lon balun

* baseband, 50 ohm a side around 1.4 V, driven differentially
Vbbp bbp_s 0 dc 1.4 ac 0.5
Rbbp bbp_s bbp 50
Vbbn bbn_s 0 dc 1.4 ac -0.5
Rbbn bbn_s bbn 50

* reference current from its own supply
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg

* enables held high
Vbiasen bias_en 0 {vddd}
Vbufen buf_en 0 {vddd}
Vmixen mix_en 0 {vddd}

* macro, tank and next stage
Xdut vdd 0 vddd lop lon bbp bbn outp outn iref bias_en buf_en mix_en ibamix3
Xtankp outp vdd tank ltank=390p
Xtankn outn vdd tank ltank=390p
Xnextp outp 0 nextstage
Xnextn outn 0 nextstage

.options method=gear reltol=1e-4
.control
set num_threads=1

* LO return loss into 50 ohm over the LO band
ac lin 11 8.0e9 8.08333e9
let zlo = v(lo_in) / ((v(lo_s) - v(lo_in)) / 50)
let s11 = (zlo - 50) / (zlo + 50)
let rl = -db(s11)
meas ac lo_rl_db_min min rl
let zmid = zlo[5]
let lo_zin_re_ohm = real(zmid)
let lo_zin_im_ohm = imag(zmid)
echo "lo_zin_re_ohm = $&lo_zin_re_ohm"
echo "lo_zin_im_ohm = $&lo_zin_im_ohm"

* baseband input, differential, at 125 MHz
ac lin 1 125e6 125e6
let ibb = (v(bbp_s) - v(bbp)) / 50
let zbb = (v(bbp) - v(bbn)) / ibb
let ybb = 1 / zbb
let bb_cin_ff = imag(ybb) / (2 * pi * 125e6) * 1e15
let bb_rin_kohm = 1 / real(ybb) / 1e3
echo "bb_cin_ff = $&bb_cin_ff"
echo "bb_rin_kohm = $&bb_rin_kohm"
.endc
.end
