* core: polyphase filter and three sub-mixers, the drawn and matched part of ibamix3
.include ppf.spice
.include submix.spice

* The three LO buffers sit outside the core, in open sites at its edge. The
* filter's phases leave the core at ph*, and the buffered LO comes back at lo*.
.subckt core lop lon ph0p ph0n ph120p ph120n ph240p ph240n
+ lo0p lo0n lo1p lo1n lo2p lo2n bbp bbn outp outn vgmix vdd vss

Xppf lop lon ph0p ph0n ph120p ph120n ph240p ph240n vdd vss ppf

* identical sub-mixers on one output bus and one baseband feed
Xmix0 lo0p lo0n bbp bbn outp outn vgmix vss submix
Xmix1 lo1p lo1n bbp bbn outp outn vgmix vss submix
Xmix2 lo2p lo2n bbp bbn outp outn vgmix vss submix

.ends core
