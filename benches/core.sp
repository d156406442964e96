* core bench, the filter's rotation at the buffer sites through the drawn core, VDD {vdd} V, VDDD {vddd} V
.include $ROOT/benches/application.inc

* supply
Vvdd vddsource 0 {vdd}
Rvdd vddsource vdd 0.1

* LO, 5 dBm available from 50 ohm
Vlo losource 0 dc 0 ac 1.125
Rlo losource in 50
Xbal in lop lon balun

* sub-mixers biased as in the macro, LO held at the crossing
Vlo0p lo0p 0 {vdd-0.36}
Vlo0n lo0n 0 {vdd-0.36}
Vlo1p lo1p 0 {vdd-0.36}
Vlo1n lo1n 0 {vdd-0.36}
Vlo2p lo2p 0 {vdd-0.36}
Vlo2n lo2n 0 {vdd-0.36}
Vbbp bbp 0 1.4
Vbbn bbn 0 1.4
Voutp outp vdd 0
Voutn outn vdd 0
Ibias 0 vgmix 990u
XMD vgmix vgmix 0 0 sg13_hv_nmos w=72u l=0.45u ng=6 as=22.4p ad=22.4p ps=124.5u pd=124.5u

Xcore lop lon ph0p ph0n ph120p ph120n ph240p ph240n
+ lo0p lo0n lo1p lo1n lo2p lo2n bbp bbn outp outn vgmix vdd 0 core

* buffer inputs at the site edges, whose routes are inside the core
.param croute=4f
.include $ROOT/benches/rotation.inc
.end
