* ibamix3 analog top: the drawn core, three LO buffers and the bias

.subckt ibamix3 vdd vss vddd lop lon bbp bbn outp outn iref bias_en buf_en mix_en

* filter and sub-mixers, drawn as one cell
Xcore lop lon ph0p ph0n ph120p ph120n ph240p ph240n
+ lo0p lo0n lo1p lo1n lo2p lo2n bbp bbn outp outn vgmix vdd vss core

* LO buffers in the core's open sites, one a phase pair
Xbuf0 ph0p ph0n lo0p lo0n vgbuf vgfol vdd vss lobuf
Xbuf1 ph120p ph120n lo1p lo1n vgbuf vgfol vdd vss lobuf
Xbuf2 ph240p ph240n lo2p lo2n vgbuf vgfol vdd vss lobuf

* mirrors, power-down switches, level shifters
Xbias iref bias_en buf_en mix_en vgbuf vgfol vgmix vdd vddd vss bias

* Gate lines between the cells. In the drawn macro's flat extraction the whole
* nets hold 149, 64 and 136 fF, of which the cells' own extractions hold all
* but about 12, 11 and 19 fF, so 50 fF each stays as a pessimistic estimate.
XCWvgbuf vgbuf vss cparasitic c=50f
XCWvgfol vgfol vss cparasitic c=50f
XCWvgmix vgmix vss cparasitic c=50f

* Output routes from the core's trunks to the macro's pins, 84.9 um each of
* TopMetal2: 7.3 and 8.2 fF in the macro's extraction beyond the core's own
XCWoutp outp vss cparasitic c=7.3f
XCWoutn outn vss cparasitic c=8.2f

.ends ibamix3
