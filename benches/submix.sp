* submix bench, VDD {vdd} V, VDDD {vddd} V
.include $ROOT/ip/submix.spice

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.1
* VDDD has no load in this block
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 0.1

* LO stand-in for the buffer, 0.42 V swing below VDD - 0.15 V, 8.0 GHz
Vlop lop_source 0 pulse({vdd-0.15} {vdd-0.57} 20p 12p 12p 50.5p 125p)
Vlon lon_source 0 pulse({vdd-0.57} {vdd-0.15} 20p 12p 12p 50.5p 125p)
Rlop lop_source lop 35
Rlon lon_source lon 35

* baseband, 100 mV peak differential, 1.4 V common mode
Vbbp bbp_source 0 dc 1.4 ac 0.5 sin(1.4 0.05 125e6)
Vbbn bbn_source 0 dc 1.4 ac -0.5 sin(1.4 -0.05 125e6)
Rbbp bbp_source bbp 50
Rbbn bbn_source bbn 50

* tail bias, 1:10 copy of the tail
* 330 uA rather than 300 uA, because the diode sits at VDS 0.92 V and the
* tail at 0.47 V. This gives 3.0 mA in the tail at typical.
Ibias 0 vgtail 330u
XMD vgtail vgtail 0 0 sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* sub-mixer with estimated wire loads on its inner nodes
Xmix lop lon bbp bbn outp outn vgtail 0 submix
XCWemitp xmix.emitp 0 cparasitic c=5f
XCWemitn xmix.emitn 0 cparasitic c=5f
XCWtail xmix.tail 0 cparasitic c=3f

* collectors to VDD through current probes, with route and load
Vop vdd outp 0
Von vdd outn 0
XCWP outp 0 cparasitic c=60f
XCWN outn 0 cparasitic c=60f

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vop) i(von) i(vvdd) bbp bbn xmix.tail xmix.srcp

* static operating point, LO held at its first level
op
let vds_tail_v = v(xmix.tail)
let vdsat_tail_v = @n.xmix.xm3.nsg13_hv_nmos[vdss]
let vgs_gm_v = v(bbp) - v(xmix.srcp)
let tail_margin_v = vds_tail_v - vdsat_tail_v
echo "vds_tail_v = $&vds_tail_v"
echo "vdsat_tail_v = $&vdsat_tail_v"
echo "tail_margin_v = $&tail_margin_v"
echo "vgs_gm_v = $&vgs_gm_v"

* Gm with the quad steered statically
ac lin 1 125e6 125e6
let gm_ms = mag(i(vop) - i(von)) / mag(v(bbp) - v(bbn)) * 1e3
echo "gm_ms = $&gm_ms"
set gm_value = $&gm_ms

* mixing run, coherent window 6 to 22 ns
tran 0.5p 22n 6n 1p
linearize i(vop) i(von) i(vvdd) v(bbp) v(bbn)
let points = length(time)
if points ne 32001
  echo "error: window holds $&points points, not 32001"
  quit 1
end
let last = points - 2
let t = time[0,last]
let iout = i(vop)[0,last] - i(von)[0,last]
let vin = v(bbp)[0,last] - v(bbn)[0,last]
let ivdd_ma = -mean(i(vvdd)[0,last]) * 1e3

* single-bin DFT amplitudes
let fbb = 125e6
let flo = 8.0e9
let w = 2 * pi * fbb
let vbb = 2 * sqrt(mean(vin * cos(w * t))^2 + mean(vin * sin(w * t))^2)
let w = 2 * pi * (flo - fbb)
let i1l = 2 * sqrt(mean(iout * cos(w * t))^2 + mean(iout * sin(w * t))^2)
let w = 2 * pi * (flo + fbb)
let i1u = 2 * sqrt(mean(iout * cos(w * t))^2 + mean(iout * sin(w * t))^2)
let w = 2 * pi * (3 * flo - fbb)
let i3l = 2 * sqrt(mean(iout * cos(w * t))^2 + mean(iout * sin(w * t))^2)
let w = 2 * pi * (3 * flo + fbb)
let i3u = 2 * sqrt(mean(iout * cos(w * t))^2 + mean(iout * sin(w * t))^2)

* weaker sideband against hard switching
let i1 = i1l
if i1u lt i1l
  let i1 = i1u
end
let i3 = i3l
if i3u lt i3l
  let i3 = i3u
end
let ideal1 = 2 / pi * $gm_value * 1e-3 * vbb
let eta1 = i1 / ideal1
let eta3 = i3 / (ideal1 / 3)

echo "eta3 = $&eta3"
echo "eta1 = $&eta1"
echo "ivdd_ma = $&ivdd_ma"
echo "vbb_v = $&vbb"
.endc
.end
