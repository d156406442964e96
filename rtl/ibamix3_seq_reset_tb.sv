`timescale 1ns / 1ps

// Reset test of the wake-up sequencer. Every copy starts with its flops and
// clock-gate latch unknown while CLK runs, then gets PD at its own time and
// phase. Each output must be a known 0 while PD is high and known from then
// on, through the wake-up to READY.
module ibamix3_seq_reset_tb;

  localparam int Scenarios = 10;
  localparam realtime Period = 10.0;
  localparam realtime Settle = 0.2;
  localparam realtime Step = 0.5;
  localparam realtime RunOut = 8 * Period;
  localparam int MaxReports = 20;

  logic clk = 1'b0;
  always #(Period / 2) clk = ~clk;

  int samples = 0;
  int unknown_outputs = 0;
  int failures = 0;
  int done = 0;

  task automatic report(int scenario, string message);
    if (failures + unknown_outputs <= MaxReports)
      $display("FAIL %0.3f ns, scenario %0d: %s", $realtime, scenario, message);
  endtask

  task automatic sample(int scenario, logic [3:0] outputs, bit held);
    int unknown = 0;
    samples++;
    foreach (outputs[index]) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    if (unknown > 0) report(scenario, $sformatf("outputs %b", outputs));
    else if (held && outputs != 4'b0000) begin
      failures++;
      report(scenario, $sformatf("PD high, outputs %b", outputs));
    end
  endtask

  // PD before it is asserted, x while the supplies ramp or 0 when tied low
  function automatic logic start_level(int scenario);
    return scenario == 6 || scenario == 7 ? 1'b0 : 1'bx;
  endfunction

  // Times of PD rising, on and between both CLK edges, and from time zero
  function automatic realtime rise_time(int scenario);
    case (scenario)
      0: return 0.0;
      1: return 0.3;
      2: return 5.0;
      3: return 7.6;
      4: return 10.0;
      5: return 13.3;
      6: return 21.7;
      7: return 25.0;
      8: return 33.0;
      default: return 46.4;
    endcase
  endfunction

  // The last two hold PD for the 1 ns minimum only
  function automatic realtime high_time(int scenario);
    return scenario >= 8 ? 1.0 : 30.0 + scenario * 1.3;
  endfunction

  for (genvar scenario = 0; scenario < Scenarios; scenario++) begin : copy
    logic pd;
    logic bias_en, buf_en, mix_en, ready;

    ibamix3_seq dut (
        .clk,
        .pd,
        .bias_en,
        .buf_en,
        .mix_en,
        .ready
    );

    initial begin
      realtime release_at;
      pd = start_level(scenario);
      if (rise_time(scenario) > 0.0) #(rise_time(scenario));
      pd = 1'b1;
      release_at = $realtime + high_time(scenario);

      #(Settle);
      while ($realtime < release_at) begin
        sample(scenario, {ready, mix_en, buf_en, bias_en}, 1'b1);
        #(Step);
      end
      pd = 1'b0;

      repeat ($rtoi(RunOut / Step)) begin
        #(Step);
        sample(scenario, {ready, mix_en, buf_en, bias_en}, 1'b0);
      end
      if ({ready, mix_en, buf_en, bias_en} !== 4'b1111) begin
        failures++;
        report(scenario, $sformatf("outputs %b after the wake-up", {ready, mix_en, buf_en, bias_en}));
      end
      done++;
    end
  end

  initial begin
    wait (done == Scenarios);
    $display("scenarios = %0d", Scenarios);
    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
