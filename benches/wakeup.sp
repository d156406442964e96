* wakeup bench, whole macro with its sequencer, VDD {vdd} V, VDDD {vddd} V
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

* CLK rises at 5 ns and every 10 ns. PD rises at 0.2 ns, as at power-up, so the
* sequencer's asynchronous reset sees an edge, and is released 0.5 ns after the
* CLK edge at 15 ns, the synchroniser's worst case.
Vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Vpd pd_s 0 pwl(0 0 0.2n 0 0.3n {vddd} 15.5n {vddd} 15.6n 0)
Rpd pd_s pd 50

* sequencer in Icarus
.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model toanalog dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/ibamix3_seq"]
Ain [clk pd] [dclk dpd] tologic
Aseq [dclk dpd] [dbias dbuf dmix dready] sequencer
Aout [dbias dbuf dmix dready] [bias_en buf_en mix_en ready] toanalog
XCready ready 0 cparasitic c=20f

* macro, tank and next stage
Xdut vdd 0 vddd lop lon bbp bbn outp outn iref bias_en buf_en mix_en ibamix3
Xtankp outp vdd tank ltank={ltank}
Xtankn outn vdd tank ltank={ltank}
Xnextp outp 0 nextstage
Xnextn outn 0 nextstage

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(bbp) v(bbn) v(vdd_s) v(vddd_s) i(vvdd) i(vvddd) v(ready) v(pd)
save @n.xdut.xbuf0.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm3.nsg13_hv_nmos[ids]
save @n.xdut.xbuf0.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm1.nsg13_hv_nmos[ids]
save @n.xdut.xbuf0.xm2.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm2.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm2.nsg13_hv_nmos[ids]
save @n.xdut.xmix0.xm3.nsg13_hv_nmos[ids] @n.xdut.xmix1.xm3.nsg13_hv_nmos[ids] @n.xdut.xmix2.xm3.nsg13_hv_nmos[ids]
tran 1p 116.2n 0 2p
let vout = v(outp) - v(outn)
let vbb = v(bbp) - v(bbn)
let power = -(v(vdd_s) * i(vvdd) + v(vddd_s) * i(vvddd))
let lo = vout * 0 + flo
wrdata window.txt vout vbb power lo
wrdata wake.txt v(ready) v(pd) @n.xdut.xbuf0.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf0.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf0.xm2.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm2.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm2.nsg13_hv_nmos[ids] @n.xdut.xmix0.xm3.nsg13_hv_nmos[ids] @n.xdut.xmix1.xm3.nsg13_hv_nmos[ids] @n.xdut.xmix2.xm3.nsg13_hv_nmos[ids]
.endc
.end
