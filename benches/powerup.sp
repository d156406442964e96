* powerup bench, VDD ramped to {vdd} V while VDDD stays at 0 V instead of {vddd} V
.include $ROOT/ip/ibamix3.spice
.include $ROOT/benches/application.inc
.include $ROOT/benches/harness.inc
.param flo=8.0e9

* supplies
Vvdd vdd_s 0 pwl(0 0 5n {vdd})
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 0
Rvddd vddd_s vddd 0.1

* enables low, as from an unpowered sequencer
Vbiasen bias_s 0 0
Rbiasen bias_s bias_en 50
Vbufen buf_s 0 0
Rbufen buf_s buf_en 50
Vmixen mix_s 0 0
Rmixen mix_s mix_en 50

* trapezoidal, as in the mixer bench; gear read the same current in a longer run
.options method=trap reltol=1e-4
.control
set num_threads=1
save i(vvdd) i(vvddd) vdd xdut.vgbuf xdut.vgfol xdut.vgmix
save xdut.xbias.biason xdut.xbias.biasoff xdut.xbias.bufon xdut.xbias.bufoff
save xdut.xbias.mixon xdut.xbias.mixoff
tran 5p 30n 0 10p uic

* 15 ns after the ramp, once every latch has settled. Junction charging still
* adds a little there, so the figure reads slightly high.
meas tran idd avg i(vvdd) from=20n to=30n
meas tran iddd avg i(vvddd) from=20n to=30n
meas tran vdd_end avg v(vdd) from=20n to=30n

* gate lines must sit at VSS, every on switch low and every shunt high
meas tran vgbuf_max max xdut.vgbuf from=20n to=30n
meas tran vgfol_max max xdut.vgfol from=20n to=30n
meas tran vgmix_max max xdut.vgmix from=20n to=30n
meas tran biason_max max xdut.xbias.biason from=20n to=30n
meas tran bufon_max max xdut.xbias.bufon from=20n to=30n
meas tran mixon_max max xdut.xbias.mixon from=20n to=30n
meas tran biasoff_min min xdut.xbias.biasoff from=20n to=30n
meas tran bufoff_min min xdut.xbias.bufoff from=20n to=30n
meas tran mixoff_min min xdut.xbias.mixoff from=20n to=30n

let idd_vdd_ua = -idd * 1e6
let idd_vddd_ua = iddd * 1e6
let idd_ua = idd_vdd_ua + abs(idd_vddd_ua)
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_vddd_ua = $&idd_vddd_ua"
echo "idd_ua = $&idd_ua"

let half = vdd_end / 2
let lines = max(vgbuf_max, max(vgfol_max, vgmix_max))
let ons = max(biason_max, max(bufon_max, mixon_max))
let offs = min(biasoff_min, min(bufoff_min, mixoff_min))
if lines > 0.2 | ons > half | offs < half
  echo "powerup: a gate line or an enable is active with VDDD at 0 V"
  quit 1
end
.endc
.end
