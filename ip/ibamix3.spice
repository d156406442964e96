* ibamix3 analog top: ppf, three LO buffers, three sub-mixers, bias

.subckt ibamix3 vdd vss vddd lop lon bbp bbn outp outn iref bias_en buf_en mix_en

* three-phase LO
Xppf lop lon ph0p ph0n ph120p ph120n ph240p ph240n vdd vss ppf

* LO buffers, one a phase pair
Xbuf0 ph0p ph0n lo0p lo0n vgbuf vgfol vdd vss lobuf
Xbuf1 ph120p ph120n lo1p lo1n vgbuf vgfol vdd vss lobuf
Xbuf2 ph240p ph240n lo2p lo2n vgbuf vgfol vdd vss lobuf

* sub-mixers summed on the output bus
Xmix0 lo0p lo0n bbp bbn outp outn vgmix vss submix
Xmix1 lo1p lo1n bbp bbn outp outn vgmix vss submix
Xmix2 lo2p lo2n bbp bbn outp outn vgmix vss submix

* mirrors, power-down switches, level shifters
Xbias iref bias_en buf_en mix_en vgbuf vgfol vgmix vdd vddd vss bias

* buffer-to-quad routes, equal lengths
XCWlo0p lo0p vss cparasitic c=15f
XCWlo0n lo0n vss cparasitic c=15f
XCWlo1p lo1p vss cparasitic c=15f
XCWlo1n lo1n vss cparasitic c=15f
XCWlo2p lo2p vss cparasitic c=15f
XCWlo2n lo2n vss cparasitic c=15f

* output bus and baseband feed
XCWoutp outp vss cparasitic c=20f
XCWoutn outn vss cparasitic c=20f
XCWbbp bbp vss cparasitic c=30f
XCWbbn bbn vss cparasitic c=30f

* gate lines across the macro
XCWvgbuf vgbuf vss cparasitic c=50f
XCWvgfol vgfol vss cparasitic c=50f
XCWvgmix vgmix vss cparasitic c=50f

.ends ibamix3
