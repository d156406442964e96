* ibamix3 application circuit: LO balun, output tank, next-stage input

* lumped LO balun, 50 ohm single-ended in, floating differential out
* The secondary has twice the primary's inductance (turns 1:1.41), which
* raises the LO at the 250 ohm polyphase filter.
.subckt balun in lop lon
Lpri in 0 3n
Lsec lop lon 6n
Kbal Lpri Lsec 0.95
.ends balun

* Q = 10 tank inductor to VDD, series loss omega L / Q at 24.125 GHz
.subckt tank out vdd ltank=390p
Ltank out mid {ltank}
Rloss mid vdd {2*3.14159265*24.125e9*ltank/10}
.ends tank

* next-stage input model
.subckt nextstage in vss
Rin in mid 25
Cin mid vss 50f
.ends nextstage
