* bias bench, VDD {vdd} V, VDDD {vddd} V
.options method=gear reltol=1e-4

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 {vddd}
Rvddd vddd_s vddd 0.1

* reference current from its own supply
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg

* enables at the earliest schedule, bias_en only 10 ns before buf_en
Vbiasen bias_s 0 pulse(0 {vddd} 10n 100p 100p 1u 2u)
Rbiasen bias_s bias_en 50
Vbufen buf_s 0 pulse(0 {vddd} 20n 100p 100p 1u 2u)
Rbufen buf_s buf_en 50
Vmixen mix_s 0 pulse(0 {vddd} 30n 100p 100p 1u 2u)
Rmixen mix_s mix_en 50

Xdut iref bias_en buf_en mix_en vgbuf vgfol vgmix vdd vddd 0 bias

* gate line routes across the macro
XCWbuf vgbuf 0 cparasitic c=50f
XCWfol vgfol 0 cparasitic c=50f
XCWmix vgmix 0 cparasitic c=50f

* load drains, each line through its own ammeter
Vtaildrain taildrain 0 0.4
Vsinkdrain sinkdrain 0 {vdd-0.9}
Vsensebuf taildrain dbuf 0
Vsensefol sinkdrain dfol 0
Vsensemix taildrain dmix 0

* three buffer tails
XLOADBUF1 dbuf vgbuf 0 0 sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XLOADBUF2 dbuf vgbuf 0 0 sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XLOADBUF3 dbuf vgbuf 0 0 sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* six follower sinks
XLOADFOL1 dfol vgfol 0 0 sg13_hv_nmos w=33u l=0.45u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u
XLOADFOL2 dfol vgfol 0 0 sg13_hv_nmos w=33u l=0.45u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u
XLOADFOL3 dfol vgfol 0 0 sg13_hv_nmos w=33u l=0.45u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u
XLOADFOL4 dfol vgfol 0 0 sg13_hv_nmos w=33u l=0.45u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u
XLOADFOL5 dfol vgfol 0 0 sg13_hv_nmos w=33u l=0.45u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u
XLOADFOL6 dfol vgfol 0 0 sg13_hv_nmos w=33u l=0.45u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u

* three mixer tails
XLOADMIX1 dmix vgmix 0 0 sg13_hv_nmos w=240u l=0.45u ng=20 as=49.2p ad=45.6p ps=272.2u pd=247.6u
XLOADMIX2 dmix vgmix 0 0 sg13_hv_nmos w=240u l=0.45u ng=20 as=49.2p ad=45.6p ps=272.2u pd=247.6u
XLOADMIX3 dmix vgmix 0 0 sg13_hv_nmos w=240u l=0.45u ng=20 as=49.2p ad=45.6p ps=272.2u pd=247.6u

.control
set num_threads=1
save i(vsensebuf) i(vsensefol) i(vsensemix) i(vvdd) i(vvddd) i(vtaildrain) i(vsinkdrain)
save bias_en buf_en mix_en
tran 10p 100n 0 50p

* power-down, before bias_en
* The load drains count as VDD current, as they do in the macro.
let ipd = -i(vvdd) - i(vvddd) - i(vtaildrain) - i(vsinkdrain)
meas tran ipdavg avg ipd from=2n to=9n
let idd_pd_ua = ipdavg * 1e6
echo "idd_pd_ua = $&idd_pd_ua"

* bias current when on
meas tran ivddon avg i(vvdd) from=90n to=100n
let ivdd_bias_ma = -ivddon * 1e3
echo "ivdd_bias_ma = $&ivdd_bias_ma"

* enable thresholds
meas tran enablehigh max v(bias_en) from=90n to=100n
let half = enablehigh / 2

* buffer-tail line
let tenable = -1
let tinside = -1
meas tran tenable when v(buf_en)=$&half rise=1
meas tran ifinal avg i(vsensebuf) from=90n to=100n
let error = abs(i(vsensebuf) / ifinal - 1)
meas tran errorlate max error from=90n to=100n
meas tran tinside when error=0.02 cross=last
let i_buf_ma = ifinal * 1e3
let t_set_buf_ns = (tinside - tenable) * 1e9
if errorlate > 0.02
  let t_set_buf_ns = (100n - tenable) * 1e9
end
if tenable < 0 | tinside < tenable
  echo "error: buffer-tail settling not found"
else
  echo "t_set_buf_ns = $&t_set_buf_ns"
end
echo "i_buf_ma = $&i_buf_ma"

* follower-sink line
let tenable = -1
let tinside = -1
meas tran tenable when v(buf_en)=$&half rise=1
meas tran ifinal avg i(vsensefol) from=90n to=100n
let error = abs(i(vsensefol) / ifinal - 1)
meas tran errorlate max error from=90n to=100n
meas tran tinside when error=0.02 cross=last
let i_fol_ma = ifinal * 1e3
let t_set_fol_ns = (tinside - tenable) * 1e9
if errorlate > 0.02
  let t_set_fol_ns = (100n - tenable) * 1e9
end
if tenable < 0 | tinside < tenable
  echo "error: follower-sink settling not found"
else
  echo "t_set_fol_ns = $&t_set_fol_ns"
end
echo "i_fol_ma = $&i_fol_ma"

* mixer-tail line
let tenable = -1
let tinside = -1
meas tran tenable when v(mix_en)=$&half rise=1
meas tran ifinal avg i(vsensemix) from=90n to=100n
let error = abs(i(vsensemix) / ifinal - 1)
meas tran errorlate max error from=90n to=100n
meas tran tinside when error=0.02 cross=last
let i_mix_ma = ifinal * 1e3
let t_set_mix_ns = (tinside - tenable) * 1e9
if errorlate > 0.02
  let t_set_mix_ns = (100n - tenable) * 1e9
end
if tenable < 0 | tinside < tenable
  echo "error: mixer-tail settling not found"
else
  echo "t_set_mix_ns = $&t_set_mix_ns"
end
echo "i_mix_ma = $&i_mix_ma"
.endc

.end
