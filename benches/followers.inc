* buffer input stand-ins for the ppf bench

* follower base and its route
.subckt follower base vdd vss croute=24f
* 1.5 mA, Nx=1: fT 334 GHz, VBE 0.90 V (npn13g2.csv typ 27 C)
XQ vdd base emitter vss npn13G2 Nx=1
Isink emitter vss 1.5m
XCW base vss cparasitic c={croute}
* Start the operating point near its answer, heat node included, because
* a cold start at fast_hot sends the self-heating into NaN and gmin stepping.
.nodeset v(base)={vdd} v(emitter)={vdd-0.85} v(xq.t)=0.5
.ends follower

Xload0p ph0p vdd 0 follower croute={croute}
Xload0n ph0n vdd 0 follower croute={croute}
Xload120p ph120p vdd 0 follower croute={croute}
Xload120n ph120n vdd 0 follower croute={croute}
Xload240p ph240p vdd 0 follower croute={croute}
Xload240n ph240n vdd 0 follower croute={croute}
