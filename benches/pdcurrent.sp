* pdcurrent bench, macro in power-down with CLK and LO running, VDD {vdd} V, VDDD {vddd} V
* The sequencer runs as its Icarus model, whose supply current is not simulated.
.include $ROOT/ip/ibamix3.spice
.include $ROOT/benches/application.inc
.param flo=8.0e9
.param ltank=485p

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

* reference current from its own supply, shunted inside in power-down
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg

* CLK running, PD high from power-up
Vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Vpd pd_s 0 pwl(0 0 0.2n 0 0.3n {vddd})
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
save i(vvdd) i(vvddd) v(bias_en) v(buf_en) v(mix_en)
tran 2p 45.05n 0 5p

* three whole CLK periods after the reset has settled
meas tran idd avg i(vvdd) from=15.05n to=45.05n
meas tran iddd avg i(vvddd) from=15.05n to=45.05n
meas tran enables max v(bias_en) from=15.05n to=45.05n
if enables > 0.1
  echo "pdcurrent: an enable is high in power-down"
  quit 1
end
let idd_pd = -(idd + iddd) * 1e6
echo "idd_pd_ua = $&idd_pd"
let idd_vdd = -idd * 1e6
let idd_vddd = -iddd * 1e6
echo "idd_vdd_ua = $&idd_vdd"
echo "idd_vddd_ua = $&idd_vddd"
.endc
.end
