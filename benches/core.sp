* core bench, the filter's rotation at the buffer sites through the drawn core, VDD {vdd} V, VDDD {vddd} V
.include $ROOT/ip/lobuf.spice
.include $ROOT/benches/application.inc

* supply
Vvdd vddsource 0 {vdd}
Rvdd vddsource vdd 0.1

* LO, 5 dBm available from 50 ohm
Vlo losource 0 dc 0 ac 1.125
Rlo losource in 50
Xbal in lop lon balun

* gate lines from scaled diodes, as the bias cell sets them
* 4 mA buffer tails, 1 mA follower sinks and 3 mA mixer tails
Itail vdd vgbuf 0.5m
XMT vgbuf vgbuf 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ifollower vdd vgfol 0.3m
XMF vgfol vgfol 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Imix 0 vgmix 990u
XMD vgmix vgmix 0 0 sg13_hv_nmos w=72u l=0.45u ng=6 as=22.4p ad=22.4p ps=124.5u pd=124.5u

* the three buffers in their sites, driving the quads
Xbuf0 ph0p ph0n lo0p lo0n vgbuf vgfol vdd 0 lobuf
Xbuf1 ph120p ph120n lo1p lo1n vgbuf vgfol vdd 0 lobuf
Xbuf2 ph240p ph240n lo2p lo2n vgbuf vgfol vdd 0 lobuf

* baseband at its common mode, outputs to VDD
Vbbp bbp 0 1.4
Vbbn bbn 0 1.4
Voutp outp vdd 0
Voutn outn vdd 0

Xcore lop lon ph0p ph0n ph120p ph120n ph240p ph240n
+ lo0p lo0n lo1p lo1n lo2p lo2n bbp bbn outp outn vgmix vdd 0 core

.include $ROOT/benches/rotation.inc
.end
