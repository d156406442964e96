* lobuf bench, VDD {vdd} V, VDDD {vddd} V
.param fin=8.083e9 alo=0.24 rsource=250
.csparam lofreq={fin}
.options method=gear reltol=1e-4

* supply
Vvdd vddsource 0 {vdd}
Rvdd vddsource vdd 0.1
Vbuffer vdd vddbuffer 0

* LO from the polyphase filter, 250 ohm per side, 0.48 V peak differential
Vlop lop 0 dc {vdd} sin({vdd} {alo} {fin})
Vlon lon 0 dc {vdd} sin({vdd} {-alo} {fin})
Voffset lopshift lop 0
Rsourcep lopshift inp {rsource}
Rsourcen lon inn {rsource}

* follower input probe
Iprobe 0 inp dc 0 ac 1

* gate lines from scaled diodes
Itail vdd vgtail 0.5m
XMT vgtail vgtail 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ifollower vdd vgfol 0.3m
XMF vgfol vgfol 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

Xbuffer inp inn outp outn vgtail vgfol vddbuffer 0 lobuf

* quad stand-in with its route
XCWP outp 0 cparasitic c=15f
XCWN outn 0 cparasitic c=15f
XQA vdd outp quadleft 0 npn13G2 Nx=1
XQB vdd outn quadleft 0 npn13G2 Nx=1
XQC vdd outn quadright 0 npn13G2 Nx=1
XQD vdd outp quadright 0 npn13G2 Nx=1
Iquadleft quadleft 0 1.5m
Iquadright quadright 0 1.5m

.control
set num_threads=1
save inp inn outp outn xbuffer.fp xbuffer.tail i(vbuffer)
save @q.xbuffer.xq3.qnpn13g2[ie] @q.xbuffer.xq4.qnpn13g2[ie]

* Capacitance on the common emitter at the crossing. The devices' own comes from
* the operating point; the drawn tail wire adds 38 fF in the cell's extraction
* (22 fF to vss, 9 fF to vgtail, 7 fF to the LO nets), which the op can't see.
op
let itail = @n.xbuffer.xm3.nsg13_hv_nmos[ids]
let vdsat = @n.xbuffer.xm3.nsg13_hv_nmos[vdss]
let ctail = @n.xbuffer.xm3.nsg13_hv_nmos[cdd] + @n.xbuffer.xm3.nsg13_hv_nmos[cjd] + @n.xbuffer.xm3.nsg13_hv_nmos[cgdol]
let cpair = @q.xbuffer.xq3.qnpn13g2[cbe] + @q.xbuffer.xq3.qnpn13g2[cbex] + @q.xbuffer.xq4.qnpn13g2[cbe] + @q.xbuffer.xq4.qnpn13g2[cbex]
let ce = ctail + cpair + 38f
set itail = "$&itail"
set vdsat = "$&vdsat"
set ce = "$&ce"

* Real part at inp with the source and load attached, so a negative value is a
* net negative conductance at the node. Voffset moves the pair off the crossing.
ac dec 40 1e9 100e9
let rin = real(v(inp))
meas ac rincross min rin from=1e9 to=100e9
set rincross = "$&rincross"
alter Voffset dc=-0.3
ac dec 40 1e9 100e9
let rin = real(v(inp))
meas ac rinswitch min rin from=1e9 to=100e9
let rinmin = min(rinswitch, $rincross)
set rinmin = "$&rinmin"
alter Voffset dc=0

* LO drive, measured over three periods after settling
tran 0.2p 1.0n 0 0.5p
let t1 = 4/lofreq
let t2 = 7/lofreq
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran vomax max vo from=$&t1 to=$&t2
meas tran vomin min vo from=$&t1 to=$&t2
meas tran fpmax max xbuffer.fp from=$&t1 to=$&t2
meas tran fpmin min xbuffer.fp from=$&t1 to=$&t2
meas tran vtailmin min xbuffer.tail from=$&t1 to=$&t2
meas tran ibuffer avg i(vbuffer) from=$&t1 to=$&t2
let ipair = -@q.xbuffer.xq3.qnpn13g2[ie] - @q.xbuffer.xq4.qnpn13g2[ie]
meas tran ipairmin min ipair from=$&t1 to=$&t2
let swing = (vomax - vomin)/2
let lo = vomin + 0.1*(vomax - vomin)
let hi = vomin + 0.9*(vomax - vomin)

* edges
meas tran trise10 when vo=$&lo rise=1 td=$&t1
meas tran trise90 when vo=$&hi rise=1 td=$&trise10
meas tran tfall90 when vo=$&hi fall=1 td=$&t1
meas tran tfall10 when vo=$&lo fall=1 td=$&tfall90
let edge = max(trise90 - trise10, tfall10 - tfall90)

* The tail node follows the higher base, so the on current sags before each
* crossing and stretches the 10-90 % edge. The quad switches within about
* +-0.1 V, so we also report the time spent there.
meas tran tcross1 when vo=-0.1 rise=1 td=$&t1
meas tran tcross2 when vo=0.1 rise=1 td=$&tcross1
meas tran tcross3 when vo=0.1 fall=1 td=$&t1
meas tran tcross4 when vo=-0.1 fall=1 td=$&tcross3
let crossing = max(tcross2 - tcross1, tcross4 - tcross3)

* delay, input crossing to output crossing
meas tran tinrise when vi=0 rise=1 td=$&t1
meas tran toutrise when vo=0 rise=1 td=$&tinrise
meas tran tinfall when vi=0 fall=1 td=$&t1
meas tran toutfall when vo=0 fall=1 td=$&tinfall
let delay = (toutrise - tinrise + toutfall - tinfall)/2

let amplitude = (fpmax - fpmin)/2
let slew = $itail/($ce*2*pi*lofreq*amplitude)
let ce_ff = $ce*1e15
let edge_ps = edge*1e12
let crossing_ps = crossing*1e12
let delay_ps = delay*1e12
let ibuffer_ma = ibuffer*1e3
let ipair_ma = ipairmin*1e3

echo "c_e_ff = $&ce_ff"
echo "swing_v = $&swing"
echo "edge_ps = $&edge_ps"
echo "crossing_ps = $&crossing_ps"
echo "delay_ps = $&delay_ps"
echo "slew_margin = $&slew"
echo "ipair_min_ma = $&ipair_ma"
echo "rin_min_ohm = $rinmin"
echo "vds_tail_min_v = $&vtailmin"
echo "vdsat_tail_v = $vdsat"
echo "ivdd_ma = $&ibuffer_ma"
.endc
.end
