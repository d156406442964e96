* pdcurrent bench, macro in power-down with CLK and LO running, VDD {vdd} V, VDDD {vddd} V
.include $ROOT/ip/ibamix3.spice
.include $ROOT/benches/application.inc
.include $ROOT/benches/harness.inc
.param flo=8.0e9

* supplies, ramped from zero as at power-up
* Starting from zero avoids an operating point with every bipolar device at zero
* current, which did not converge at fast_hot once the mirrors were left on.
Vvdd vdd_s 0 pwl(0 0 2n {vdd})
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 pwl(0 0 1n {vddd})
Rvddd vddd_s vddd 0.1

* CLK running, PD high from power-up
Vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Vpd pd_s 0 pwl(0 0 0.2n 0 1n {vddd})
Rpd pd_s pd 50

* sequencer at transistor level from VDDD, its routed netlist on the kit's cells
* (make seqnet), driving the enables directly
.include $ROOT/build/seqnet/ibamix3_seq.spice
Xseq bias_en buf_en clk mix_en pd ready 0 vddd ibamix3_seq
XCready ready 0 cparasitic c=20f

* trapezoidal, as in the mixer bench; gear read the same current in a longer run
.options method=trap reltol=1e-4
.control
set num_threads=1
save i(vvdd) i(vvddd) v(bias_en) v(buf_en) v(mix_en)
tran 2p 65.05n 0 5p uic

* Two whole CLK periods. The tail of the power-up transient still adds a little
* there, so the figure reads slightly high.
meas tran idd avg i(vvdd) from=45.05n to=65.05n
meas tran iddd avg i(vvddd) from=45.05n to=65.05n
meas tran bias_high max v(bias_en) from=15.05n to=65.05n
meas tran buf_high max v(buf_en) from=15.05n to=65.05n
meas tran mix_high max v(mix_en) from=15.05n to=65.05n
if bias_high > 0.1 | buf_high > 0.1 | mix_high > 0.1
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
