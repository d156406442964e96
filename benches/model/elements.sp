* model elements: the filter's rppd and cap_cmim at the corner, VDD {vdd} V
* Each device is biased at VDD, where the filter sits, with its body at VSS.
.options reltol=1e-4

* stage resistor, driven from each end in turn
Vfrom from 0 dc {vdd} ac 1
Vto to 0 {vdd}
XRforward from to 0 rppd w=4u l=3.58u b=0
Vback back 0 dc {vdd} ac 1
Vfront front 0 {vdd}
XRbackward front back 0 rppd w=4u l=3.58u b=0

* capacitor halves of the two stages
Vstage1 stage1 0 dc {vdd} ac 1
XCstage1 stage1 0 cap_cmim w=5.95u l=5.95u
Vstage2 stage2 0 dc {vdd} ac 1
XCstage2 stage2 0 cap_cmim w=5.02u l=5.02u

* LO common-mode resistor
Vcommon common 0 dc {vdd} ac 1
XRcommon common vdd_node 0 rppd w=1u l=7.5u b=0
Vvdd vdd_node 0 {vdd}

.control
set num_threads=1
ac lin 21 7.8e9 8.3e9
wrdata elements.txt i(vfrom) i(vto) i(vfront) i(vback) i(vstage1) i(vstage2) i(vcommon)
.endc
.end
