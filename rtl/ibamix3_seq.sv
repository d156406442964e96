`timescale 1ns / 1ps

// Wake-up sequencer of ibamix3. PD resets every flop asynchronously and
// closes a latch-based clock gate, so the flops see no clock in power-down.
// Release of PD passes two synchroniser flops, then bias_en, buf_en, mix_en
// and READY rise in that order, each a parameter's count of cycles apart.
module ibamix3_seq #(
    parameter int BufDelay   = 2,
    parameter int MixDelay   = 2,
    parameter int ReadyDelay = 2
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
  localparam int Width   = $clog2(ReadyAt + 1);

  // clock gate
  logic gated_clk;

  ibamix3_seq_clock_gate clock_gate (
      .clk      (clk),
      .enable   (!pd),
      .gated_clk(gated_clk)
  );

  // release synchroniser
  logic [1:0] sync;
  logic released;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign released = sync[1];

  // enable sequence
  logic [Width-1:0] count;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) begin
      count   <= '0;
      bias_en <= 1'b0;
      buf_en  <= 1'b0;
      mix_en  <= 1'b0;
      ready   <= 1'b0;
    end else if (released) begin
      if (count != Width'(ReadyAt)) count <= count + 1'b1;
      bias_en <= 1'b1;
      buf_en  <= count >= Width'(BufAt);
      mix_en  <= count >= Width'(MixAt);
      ready   <= count >= Width'(ReadyAt);
    end
  end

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
