* ibamix3 sequencer in Icarus, between the harness's bridges
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/ibamix3_seq"]
Ain [clk pd] [dclk dpd] tologic
Aseq [dclk dpd] [dbias dbuf dmix dready] sequencer
Aout [dbias dbuf dmix dready] [bias_en buf_en mix_en ready] toanalog
XCready ready 0 cparasitic c=20f
