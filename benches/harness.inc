* ibamix3 bench harness: LO, baseband, IREF, bridges, the macro and its loads

* LO, 5 dBm available from 50 ohm
Vlo lo_s 0 sin(0 1.125 {flo})
Rlo lo_s lo_in 50
Xbal lo_in lop lon balun

* baseband, 100 mV peak differential around 1.4 V unless vbbpk is set
.param vbbpk=0.1
Vbbp bbp_s 0 sin(1.4 {vbbpk/2} 125e6)
Rbbp bbp_s bbp 50
Vbbn bbn_s 0 sin(1.4 {-vbbpk/2} 125e6)
Rbbn bbn_s bbn 50

* reference current from its own supply
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg

* sequencer bridges, 100 ps edges
.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model toanalog dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* macro, tank and next stage
.param ltank=390p
Xdut vdd 0 vddd lop lon bbp bbn outp outn iref bias_en buf_en mix_en ibamix3
Xtankp outp vdd tank ltank={ltank}
Xtankn outn vdd tank ltank={ltank}
Xnextp outp 0 nextstage
Xnextn outn 0 nextstage
