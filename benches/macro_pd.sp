* macro_pd bench, the drawn macro in power-down with CLK running, VDD {vdd} V, VDDD {vddd} V
.include $ROOT/benches/application.inc
.param flo=8.0e9

* supplies ramped from zero, as in the pdcurrent bench
Vvdd vdd_s 0 pwl(0 0 2n {vdd})
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 pwl(0 0 1n {vddd})
Rvddd vddd_s vddd 0.1

* CLK running, PD high from power-up
Vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Vpd pd_s 0 pwl(0 0 0.2n 0 1n {vddd})
Rpd pd_s pd 50

* LO and baseband as in the harness
Vlo lo_s 0 sin(0 1.125 {flo})
Rlo lo_s lo_in 50
Xbal lo_in lop lon balun
Vbbp bbp_s 0 1.4
Rbbp bbp_s bbp 50
Vbbn bbn_s 0 1.4
Rbbn bbn_s bbn 50
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg

Xdut vdd 0 vddd lop lon bbp bbn outp outn iref pd clk ready ibamix3
Xtankp outp vdd tank ltank=390p
Xtankn outn vdd tank ltank=390p
Xnextp outp 0 nextstage
Xnextn outn 0 nextstage
XCready ready 0 cparasitic c=20f

.options method=trap reltol=1e-4
.control
set num_threads=1
save i(vvdd) i(vvddd) v(ready)
tran 2p 35.05n 0 5p uic

* the last two CLK periods
* The VDD share still decays slowly here, so this window reads high: 6.4 uA at fast_hot against
* 4.0 uA over 45 to 65 ns in a run twice as long.
meas tran idd avg i(vvdd) from=15.05n to=35.05n
meas tran iddd avg i(vvddd) from=15.05n to=35.05n
meas tran ready_high max v(ready) from=15.05n to=35.05n
if ready_high > 0.1
  echo "macro_pd: READY is high in power-down"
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
