* ppf bench, VDD {vdd} V, VDDD {vddd} V
.include $ROOT/ip/ppf.spice
.include $ROOT/benches/application.inc

* supply
Vvdd vddsource 0 {vdd}
Rvdd vddsource vdd 0.1

* LO, 5 dBm available from 50 ohm
Vlo losource 0 dc 0 ac 1.125
Rlo losource in 50
Xbal in lop lon balun

Xppf lop lon ph0p ph0n ph120p ph120n ph240p ph240n vdd 0 ppf

* estimated wire loads of the filter
* Taken from the drawn filter's extraction: each input rail runs the width of
* the six sections, and each inner node runs the whole row once on the bus
* that wraps node 5 round to nodes 0 and 1. The inner nodes are reached by
* their flattened names.
XCWP lop 0 cparasitic c=27f
XCWN lon 0 cparasitic c=27f
XCWA0 xppf.a0 0 cparasitic c=14f
XCWA1 xppf.a1 0 cparasitic c=14f
XCWA2 xppf.a2 0 cparasitic c=14f
XCWA3 xppf.a3 0 cparasitic c=14f
XCWA4 xppf.a4 0 cparasitic c=14f
XCWA5 xppf.a5 0 cparasitic c=14f

* buffer inputs, each with 24 fF of route
.param croute=24f
.include $ROOT/benches/followers.inc
.include $ROOT/benches/rotation.inc
.end
