* mixer bench, analog top with enables held high, VDD {vdd} V, VDDD {vddd} V, LO {flo} Hz
.include $ROOT/ip/ibamix3.spice
.include $ROOT/benches/application.inc
.include $ROOT/benches/harness.inc
.param flo=8.0e9 tstop=18e-9
.csparam flo={flo}
.csparam tstop={tstop}

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 {vddd}
Rvddd vddd_s vddd 0.1

* enables held high through the sequencer's bridges
Vhigh high_s 0 {vddd}
Ain [high_s high_s high_s] [dbias dbuf dmix] tologic
Aout [dbias dbuf dmix] [bias_en buf_en mix_en] toanalog

* Trapezoidal integration: against gear at reltol 1e-5 (typical, 8.0 GHz) it reads
* 0.06 dB low, where gear at 1e-4 reads 0.17 dB low, and it runs 30 % faster.
.options method=trap reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(bbp) v(bbn) v(vdd_s) v(vddd_s) i(vvdd) i(vvddd)
tran 1p $&tstop 0 2p
let vout = v(outp) - v(outn)
let vbb = v(bbp) - v(bbn)
let power = -(v(vdd_s) * i(vvdd) + v(vddd_s) * i(vvddd))
let lo = vout * 0 + flo
wrdata window.txt vout vbb power lo
.endc
.end
