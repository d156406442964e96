* mixer bench, analog top with enables held high, VDD {vdd} V, VDDD {vddd} V, LO {flo} Hz
.include $ROOT/ip/ibamix3.spice
.include $ROOT/benches/application.inc
.param flo=8.0e9
.param ltank=485p
.csparam flo={flo}

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 {vddd}
Rvddd vddd_s vddd 0.1

* LO, 5 dBm available from 50 ohm
Vlo lo_s 0 sin(0 1.125 {flo})
Rlo lo_s lo_in 50
Xbal lo_in lop lon balun

* baseband, 100 mV peak differential around 1.4 V
Vbbp bbp_s 0 sin(1.4 0.05 125e6)
Rbbp bbp_s bbp 50
Vbbn bbn_s 0 sin(1.4 -0.05 125e6)
Rbbn bbn_s bbn 50

* reference current from its own supply
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg

* enables held high through the sequencer's bridges
.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model toanalog dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
Vhigh high_s 0 {vddd}
Ain [high_s high_s high_s] [dbias dbuf dmix] tologic
Aout [dbias dbuf dmix] [bias_en buf_en mix_en] toanalog

* macro, tank and next stage
Xdut vdd 0 vddd lop lon bbp bbn outp outn iref bias_en buf_en mix_en ibamix3
Xtankp outp vdd tank ltank={ltank}
Xtankn outn vdd tank ltank={ltank}
Xnextp outp 0 nextstage
Xnextn outn 0 nextstage

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(bbp) v(bbn) v(vdd_s) v(vddd_s) i(vvdd) i(vvddd)
tran 1p 22n 0 2p
let vout = v(outp) - v(outn)
let vbb = v(bbp) - v(bbn)
let power = -(v(vdd_s) * i(vvdd) + v(vddd_s) * i(vvddd))
let lo = vout * 0 + flo
wrdata window.txt vout vbb power lo
.endc
.end
