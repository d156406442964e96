* bias cell bench, buffer-tail current through the drawn cell, VDD {vdd} V, VDDD {vddd} V
.options method=gear reltol=1e-4

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1
Vvddd vdd_d 0 {vddd}
Rvddd vdd_d vddd 0.1

* reference current from its own supply
Vrefsup ref_s 0 3.3
Iref ref_s iref 100u
Rrefpar ref_s iref 1meg

* enables
Vbiasen bias_en 0 pulse(0 {vddd} 1n 100p 100p 1u 2u)
Vbufen buf_en 0 pulse(0 {vddd} 2n 100p 100p 1u 2u)
Vmixen mix_en 0 pulse(0 {vddd} 3n 100p 100p 1u 2u)

Xdut iref bias_en buf_en mix_en vgbuf vgfol vgmix vdd vddd 0 bias

* gate line routes
XCWbuf vgbuf 0 cparasitic c=50f
XCWfol vgfol 0 cparasitic c=50f
XCWmix vgmix 0 cparasitic c=50f

* buffer tails at 0.4 V through their ammeter, the other lines on single loads
Vtaildrain taildrain 0 0.4
Vsensebuf taildrain dbuf 0
XLOADBUF1 dbuf vgbuf 0 0 sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XLOADBUF2 dbuf vgbuf 0 0 sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XLOADBUF3 dbuf vgbuf 0 0 sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XLOADFOL vgfol_d vgfol 0 0 sg13_hv_nmos w=198u l=0.45u ng=18 as=47.5p ad=47.5p ps=272u pd=272u
Vfoldrain vgfol_d 0 {vdd-0.9}
XLOADMIX vgmix_d vgmix 0 0 sg13_hv_nmos w=720u l=0.45u ng=60 as=147.6p ad=136.8p ps=816.6u pd=742.8u
Vmixdrain vgmix_d 0 0.4

.control
set num_threads=1
save i(vsensebuf)
tran 10p 40n 0 50p
meas tran ibuf avg i(vsensebuf) from=30n to=40n
let i_buf_ma = ibuf * 1e3
echo "i_buf_ma = $&i_buf_ma"
.endc

.end
