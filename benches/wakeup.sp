* wakeup bench, whole macro with its sequencer, VDD {vdd} V, VDDD {vddd} V
.include $ROOT/ip/ibamix3.spice
.include $ROOT/benches/application.inc
.include $ROOT/benches/harness.inc
.param flo=8.0e9
.csparam flo={flo}

* supplies, ramped from zero as at power-up
* An operating point of the powered-down macro, with every npn13G2 at zero
* current, did not converge at ss and -40 C, so we start from zero with uic.
Vvdd vdd_s 0 pwl(0 0 2n {vdd})
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 pwl(0 0 1n {vddd})
Rvddd vddd_s vddd 0.1

* CLK rises at 5 ns and every 10 ns. PD rises with VDDD, so the sequencer's
* asynchronous reset sees an edge, and is released 0.5 ns after the CLK edge at
* 15 ns, the synchroniser's worst case.
Vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Vpd pd_s 0 pwl(0 0 0.2n 0 1n {vddd} 15.5n {vddd} 15.6n 0)
Rpd pd_s pd 50

* sequencer in Icarus
.include $ROOT/benches/sequencer.inc

* Trapezoidal, as in the mixer bench. Gear damps the 24 GHz output and read
* 0.11 dB less gain at typical, in a longer run.
.options method=trap reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(bbp) v(bbn) v(vdd_s) v(vddd_s) i(vvdd) i(vvddd) v(ready) v(pd)
save @n.xdut.xbuf0.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm3.nsg13_hv_nmos[ids]
save @n.xdut.xbuf0.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm1.nsg13_hv_nmos[ids]
save @n.xdut.xbuf0.xm2.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm2.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm2.nsg13_hv_nmos[ids]

* Mixer tails as the sum of each quad's emitter currents, because the tail MOS
* devices are renumbered in the extracted core. The extracted core is flat, so
* its quad devices are xmix0_xq1 and so on, and a --schematic run needs the
* dotted names (xmix0.xq1).
save @q.xdut.xcore.xmix0_xq1.qnpn13g2[ie] @q.xdut.xcore.xmix0_xq2.qnpn13g2[ie] @q.xdut.xcore.xmix0_xq3.qnpn13g2[ie] @q.xdut.xcore.xmix0_xq4.qnpn13g2[ie]
save @q.xdut.xcore.xmix1_xq1.qnpn13g2[ie] @q.xdut.xcore.xmix1_xq2.qnpn13g2[ie] @q.xdut.xcore.xmix1_xq3.qnpn13g2[ie] @q.xdut.xcore.xmix1_xq4.qnpn13g2[ie]
save @q.xdut.xcore.xmix2_xq1.qnpn13g2[ie] @q.xdut.xcore.xmix2_xq2.qnpn13g2[ie] @q.xdut.xcore.xmix2_xq3.qnpn13g2[ie] @q.xdut.xcore.xmix2_xq4.qnpn13g2[ie]
tran 1p 76.2n 0 2p uic

let vout = v(outp) - v(outn)
let vbb = v(bbp) - v(bbn)
let power = -(v(vdd_s) * i(vvdd) + v(vddd_s) * i(vvddd))
let lo = vout * 0 + flo
wrdata window.txt vout vbb power lo

let mix0 = -(@q.xdut.xcore.xmix0_xq1.qnpn13g2[ie] + @q.xdut.xcore.xmix0_xq2.qnpn13g2[ie] + @q.xdut.xcore.xmix0_xq3.qnpn13g2[ie] + @q.xdut.xcore.xmix0_xq4.qnpn13g2[ie])
let mix1 = -(@q.xdut.xcore.xmix1_xq1.qnpn13g2[ie] + @q.xdut.xcore.xmix1_xq2.qnpn13g2[ie] + @q.xdut.xcore.xmix1_xq3.qnpn13g2[ie] + @q.xdut.xcore.xmix1_xq4.qnpn13g2[ie])
let mix2 = -(@q.xdut.xcore.xmix2_xq1.qnpn13g2[ie] + @q.xdut.xcore.xmix2_xq2.qnpn13g2[ie] + @q.xdut.xcore.xmix2_xq3.qnpn13g2[ie] + @q.xdut.xcore.xmix2_xq4.qnpn13g2[ie])
wrdata wake.txt v(ready) v(pd) @n.xdut.xbuf0.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm3.nsg13_hv_nmos[ids] @n.xdut.xbuf0.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm1.nsg13_hv_nmos[ids] @n.xdut.xbuf0.xm2.nsg13_hv_nmos[ids] @n.xdut.xbuf1.xm2.nsg13_hv_nmos[ids] @n.xdut.xbuf2.xm2.nsg13_hv_nmos[ids] mix0 mix1 mix2
.endc
.end
