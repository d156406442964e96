`timescale 1ns / 1ps

// Wake-up sequencer of ibamix3. PD resets every flop asynchronously and
// closes a latch-based clock gate, so the flops see no clock in power-down.
// bias_en follows PD at once, because the bias mirrors need no clock. Release
// of PD then passes a two-flop synchroniser into a shift chain that raises
// buf_en, mix_en and READY in that order, each a parameter's count of CLK
// edges after the one before.
module ibamix3_seq #(
    parameter int BufDelay   = 2,
    parameter int MixDelay   = 1,
    parameter int ReadyDelay = 1
) (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic buf_en,
    output logic mix_en,
    output logic ready
);

  localparam int BufAt   = BufDelay;
  localparam int MixAt   = BufAt + MixDelay;
  localparam int ReadyAt = MixAt + ReadyDelay;

  // buf_en can come no earlier than the synchroniser's output
  if (BufDelay < 2 || MixDelay < 1 || ReadyDelay < 1) begin : delays_out_of_range
    $error("ibamix3_seq needs BufDelay >= 2, MixDelay >= 1 and ReadyDelay >= 1");
  end

  // clock gate
  logic gated_clk;

  ibamix3_seq_clock_gate clock_gate (
      .clk      (clk),
      .enable   (!pd),
      .gated_clk(gated_clk)
  );

  // release synchroniser and enable chain
  // Stage n is high from the (n + 1)th gated edge after release. Stages 0 and 1
  // are the synchroniser, so nothing reads stage 0 but stage 1.
  logic [ReadyAt-1:0] stage;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) stage <= '0;
    else stage <= {stage[ReadyAt-2:0], 1'b1};
  end

  // enables
  assign bias_en = !pd;
  assign buf_en  = stage[BufAt-1];
  assign mix_en  = stage[MixAt-1];
  assign ready   = stage[ReadyAt-1];

endmodule

// Latch-based clock gate, transparent while clk is low. Synthesis takes the
// kit's integrated cell, so the latch and the AND stay in one cell and the
// gated clock cannot glitch after placement.
module ibamix3_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
