* lobuf cell bench, VDD {vdd} V, VDDD {vddd} V
.param fin=8.083e9 alo=0.24 rsource=250
.csparam lofreq={fin}
.options method=gear reltol=1e-4

* supply
Vvdd vdd 0 {vdd}

* LO from the polyphase filter, 250 ohm per side, 0.48 V peak differential
Vlop lop 0 dc {vdd} sin({vdd} {alo} {fin})
Vlon lon 0 dc {vdd} sin({vdd} {-alo} {fin})
Rsourcep lop inp {rsource}
Rsourcen lon inn {rsource}

* gate lines from scaled diodes
Itail vdd vgtail 0.5m
XMT vgtail vgtail 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ifollower vdd vgfol 0.3m
XMF vgfol vgfol 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

Xbuffer inp inn outp outn vgtail vgfol vdd 0 lobuf

* quad bases with the 19 um lo route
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
save outp outn
tran 0.2p 1.0n 0 0.5p
let t1 = 4/lofreq
let t2 = 7/lofreq
let vo = v(outp) - v(outn)
meas tran vomax max vo from=$&t1 to=$&t2
meas tran vomin min vo from=$&t1 to=$&t2
let swing = (vomax - vomin)/2

* time within +-0.1 V of the crossing, where the quad switches
meas tran tcross1 when vo=-0.1 rise=1 td=$&t1
meas tran tcross2 when vo=0.1 rise=1 td=$&tcross1
meas tran tcross3 when vo=0.1 fall=1 td=$&t1
meas tran tcross4 when vo=-0.1 fall=1 td=$&tcross3
let crossing = max(tcross2 - tcross1, tcross4 - tcross3)
let crossing_ps = crossing*1e12

echo "swing_v = $&swing"
echo "crossing_ps = $&crossing_ps"
.endc
.end
