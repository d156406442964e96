* ibamix3 macro as drawn: the analog top's blocks with the routed sequencer, no wire loads

.subckt ibamix3 vdd vss vddd lop lon bbp bbn outp outn iref pd clk ready

Xcore lop lon ph0p ph0n ph120p ph120n ph240p ph240n
+ lo0p lo0n lo1p lo1n lo2p lo2n bbp bbn outp outn vgmix vdd vss core

Xbuf0 ph0p ph0n lo0p lo0n vgbuf vgfol vdd vss lobuf
Xbuf1 ph120p ph120n lo1p lo1n vgbuf vgfol vdd vss lobuf
Xbuf2 ph240p ph240n lo2p lo2n vgbuf vgfol vdd vss lobuf

Xbias iref bias_en buf_en mix_en vgbuf vgfol vgmix vdd vddd vss bias

* sequencer on VDDD
Xseq bias_en buf_en clk mix_en pd ready vss vddd ibamix3_seq

.ends ibamix3
