`timescale 1ns / 1ps

// Self-checking testbench of the wake-up sequencer. A cycle-level reference
// model counts the CLK edges taken since PD was released and gives the three
// clocked outputs from that count, while bias_en follows PD alone. The outputs
// are compared with it five times a cycle, and every rise and fall is checked
// as it happens against the release, the enable order and PD.
module ibamix3_seq_tb #(
    parameter int BufDelay   = 2,
    parameter int MixDelay   = 1,
    parameter int ReadyDelay = 1
);

  localparam realtime Period = 10.0;
  localparam realtime FirstRise = Period / 2;
  localparam int StepsPerPeriod = 40;
  localparam realtime Step = Period / StepsPerPeriod;
  localparam realtime MinPulse = 1.0;

  // every output must follow a CLK edge or a PD edge within this
  localparam realtime Settle = 0.2;
  localparam int MaxReports = 20;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, buf_en, mix_en, ready;
  wire [3:0] outputs = {ready, mix_en, buf_en, bias_en};

  // A routed netlist has its enable delays fixed at synthesis, so the
  // gate-level run sets this testbench's parameters to those values instead.
`ifdef GATE_LEVEL
  ibamix3_seq dut (
`else
  ibamix3_seq #(
      .BufDelay  (BufDelay),
      .MixDelay  (MixDelay),
      .ReadyDelay(ReadyDelay)
  ) dut (
`endif
      .clk,
      .pd,
      .bias_en,
      .buf_en,
      .mix_en,
      .ready
  );

  always #(Period / 2) clk = ~clk;

  // bookkeeping
  int checks = 0;
  int failures = 0;
  int cases = 0;
  string case_name = "initial reset";

  function automatic string show(logic [3:0] value);
    return $sformatf("bias_en %b buf_en %b mix_en %b READY %b", value[0], value[1], value[2], value[3]);
  endfunction

  task automatic check(bit good, string message);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= MaxReports) $display("FAIL %0.3f ns, %s: %s", $realtime, case_name, message);
    end
  endtask

  // reference model
  // bias_en has no edge of its own, and buf_en's count starts at the release.
  localparam int BiasEdge = 0;
  localparam int BufEdge = BiasEdge + BufDelay;
  localparam int MixEdge = BufEdge + MixDelay;
  localparam int ReadyEdge = MixEdge + ReadyDelay;

  function automatic int rise_edge(int index);
    case (index)
      0: return BiasEdge;
      1: return BufEdge;
      2: return MixEdge;
      default: return ReadyEdge;
    endcase
  endfunction

  function automatic string name(int index);
    case (index)
      0: return "bias_en";
      1: return "buf_en";
      2: return "mix_en";
      default: return "READY";
    endcase
  endfunction

  function automatic logic [3:0] expected(int taken);
    return {taken >= ReadyEdge, taken >= MixEdge, taken >= BufEdge, taken >= BiasEdge};
  endfunction

  int taken = 0;
  bit edge_at_release = 1'b0;
  bit took_release_edge = 1'b0;
  realtime released_at = -1.0;
  realtime pd_rose_at = -1.0;
  realtime clk_rose_at = -1.0;

  // A release that falls exactly on a CLK edge may or may not be taken by the
  // synchroniser, so the model keeps both counts until the outputs tell them
  // apart. The two processes below reach the same state in either order.
  always @(posedge pd) begin
    taken = 0;
    edge_at_release = 1'b0;
  end

  always @(negedge pd) begin
    taken = 0;
    took_release_edge = 1'b0;
    edge_at_release = clk_rose_at == $realtime;
  end

  always @(posedge clk) begin
    clk_rose_at = $realtime;
    if (pd === 1'b0) begin
      if ($realtime == released_at) edge_at_release = 1'b1;
      else taken++;
    end
  end

  // level comparison
  task automatic compare();
    logic [3:0] without_edge, with_edge;
    if (pd !== 1'b0) begin
      check(outputs === 4'b0000, {"PD high, not every output low: ", show(outputs)});
      return;
    end
    without_edge = expected(taken);
    with_edge = expected(taken + 1);
    if (edge_at_release && outputs === with_edge && outputs !== without_edge) begin
      taken++;
      edge_at_release = 1'b0;
      took_release_edge = 1'b1;
      without_edge = with_edge;
    end else if (edge_at_release && outputs === without_edge && outputs !== with_edge) begin
      edge_at_release = 1'b0;
    end
    check(outputs === without_edge || (edge_at_release && outputs === with_edge),
          $sformatf("%0d edges after release, expected %s, got %s", taken, show(without_edge), show(outputs)));
  endtask

  // Five samples a cycle. Samples within Settle of a PD edge are left to the
  // prompt checks below.
  task automatic sample();
    if (pd_rose_at >= 0.0 && $realtime - pd_rose_at < Settle) return;
    if (released_at >= 0.0 && $realtime - released_at < Settle) return;
    compare();
  endtask

  always @(posedge clk) begin
    #(Settle) sample();
    #(Period / 4 - Settle) sample();
    #(Period / 4) sample();
    #(Period / 4) sample();
    #(Period / 4 - Settle) sample();
  end

  // prompt clear
  always @(posedge pd) begin
    #(Settle);
    check(outputs === 4'b0000, {$sformatf("%0.1f ns after PD rose: ", Settle), show(outputs)});
  end

  // prompt bias_en
  always @(negedge pd) begin
    #(Settle);
    if (pd === 1'b0) check(bias_en === 1'b1, $sformatf("bias_en low %0.1f ns after PD fell", Settle));
  end

  // edge checks
  realtime rose_at[4];
  int rose_on[4];

  // Cleared on PD's rise rather than its release, because bias_en rises in the
  // same step as the release and could be seen before the release is.
  always @(posedge pd) foreach (rose_at[index]) rose_at[index] = -1.0;
  initial foreach (rose_at[index]) rose_at[index] = -1.0;

  function automatic int edge_index(realtime moment);
    return $rtoi($floor((moment - FirstRise) / Period + 1.0e-6));
  endfunction

  task automatic output_rose(int index);
    int edges;
    realtime since_edge;
    // an edge taken at the very moment PD rises, and reset by it
    if (pd === 1'b1 && pd_rose_at == $realtime) return;
    check(pd === 1'b0, {name(index), " rose while PD was high"});
    if (pd !== 1'b0) return;

    // bias_en with the release, the others on CLK edges counted from the
    // release, independently of the model
    if (index == 0) begin
      check($realtime - released_at <= Settle,
            $sformatf("%s rose %0.3f ns after PD fell", name(index), $realtime - released_at));
    end else begin
      edges = edge_index($realtime) - edge_index(released_at);
      since_edge = $realtime - (FirstRise + edge_index($realtime) * Period);
      check(since_edge >= 0.0 && since_edge <= Settle,
            $sformatf("%s rose %0.3f ns after a CLK edge", name(index), since_edge));
      check(edges == rise_edge(index) || (edges == rise_edge(index) - 1 && (edge_at_release || took_release_edge)),
            $sformatf("%s rose on CLK edge %0d after release, expected %0d", name(index), edges, rise_edge(index)));
    end
    if (index > 0) check(rose_at[index - 1] >= 0.0, {name(index), " rose before ", name(index - 1)});
    if (index > 1) begin
      if (rose_at[index - 1] >= 0.0)
        check(edge_index($realtime) - rose_on[index - 1] == rise_edge(index) - rise_edge(index - 1),
              $sformatf("%s rose %0d cycles after %s, expected %0d", name(index),
                        edge_index($realtime) - rose_on[index - 1], name(index - 1),
                        rise_edge(index) - rise_edge(index - 1)));
    end
    check(rose_at[index] < 0.0, {name(index), " rose twice"});
    for (int later = index + 1; later < 4; later++)
      check(rose_at[later] < 0.0, {name(index), " rose after ", name(later)});
    rose_at[index] = $realtime;
    rose_on[index] = edge_index($realtime);
  endtask

  task automatic output_fell(int index);
    check(pd === 1'b1 && $realtime - pd_rose_at <= Settle, {name(index), " fell without PD"});
  endtask

  always @(posedge bias_en) output_rose(0);
  always @(posedge buf_en) output_rose(1);
  always @(posedge mix_en) output_rose(2);
  always @(posedge ready) output_rose(3);

  always @(negedge bias_en) output_fell(0);
  always @(negedge buf_en) output_fell(1);
  always @(negedge mix_en) output_fell(2);
  always @(negedge ready) output_fell(3);

  // end of a case
  task automatic check_complete();
    for (int index = 0; index < 4; index++)
      check(rose_at[index] >= 0.0, {name(index), " never rose after the last release"});
    if (rose_at[3] >= 0.0)
      check(rose_at[3] - released_at >= (ReadyEdge - 1) * Period && rose_at[3] - released_at <= ReadyEdge * Period,
            $sformatf("READY rose %0.3f ns after release, not %0d to %0d periods", rose_at[3] - released_at,
                      ReadyEdge - 1, ReadyEdge));
  endtask

  // stimulus
  // The times of PD's edges are stored in the same step as PD itself, so a
  // sample or an output edge on the same instant sees both or neither.
  task automatic assert_pd();
    pd_rose_at = $realtime;
    pd = 1'b1;
  endtask

  task automatic release_pd();
    released_at = $realtime;
    pd = 1'b0;
  endtask

  task automatic to_phase(realtime phase);
    @(posedge clk);
    if (phase > 0.0) #(phase);
  endtask

  task automatic hold_pd(int cycles, realtime phase);
    to_phase(phase);
    assert_pd();
    repeat (cycles) @(posedge clk);
  endtask

  task automatic run_out();
    repeat (ReadyEdge + 3) @(posedge clk);
    #(Period / 2);
    check_complete();
  endtask

  // PD released at a phase after a CLK edge, run to READY, then asserted
  // again at another phase after READY
  task automatic release_case(realtime phase, realtime assert_phase);
    cases++;
    case_name = $sformatf("release %0.3f ns after a CLK edge", phase);
    to_phase(phase);
    release_pd();
    run_out();
    hold_pd(3, assert_phase);
  endtask

  // PD released, then asserted at a delay after the release for a width, and
  // released again; the second wake-up is run to READY
  task automatic pulse_case(realtime release_phase, realtime delay, realtime width);
    cases++;
    case_name = $sformatf("PD pulse of %0.3f ns at %0.3f ns after release", width, delay);
    to_phase(release_phase);
    release_pd();
    #(delay);
    assert_pd();
    #(width);
    release_pd();
    run_out();
    hold_pd(2, 7.3);
  endtask

  realtime pulse_width[5] = '{MinPulse, 1.25, 2.5, 5.0, 20.0};
  localparam realtime PulseRelease = 0.5;

  // PD held low for many cycles after READY, long enough for a counter that
  // wraps and drops an enable to show, then asserted
  task automatic long_case(int cycles);
    cases++;
    case_name = $sformatf("%0d cycles after READY", cycles);
    to_phase(PulseRelease);
    release_pd();
    run_out();
    repeat (cycles) begin
      @(posedge clk);
      #(Period / 2);
      check(outputs === 4'b1111, {"not every output high: ", show(outputs)});
    end
    hold_pd(3, 6.1);
    check(outputs === 4'b0000, {"PD high for three cycles: ", show(outputs)});
  endtask

  initial begin
    pd = 1'bx;
    #1 assert_pd();
    repeat (3) @(posedge clk);

    // release at every step of the period and around both edges
    for (int step = 0; step < StepsPerPeriod; step++) release_case(step * Step, 3.1 + step * 0.1);
    release_case(0.001, 0.0);
    release_case(Period - 0.001, 0.001);
    release_case(Period / 2 - 0.001, Period / 2);
    release_case(Period / 2 + 0.001, Period - 0.001);

    // PD pulses and long assertions at every step of the whole sequence, just
    // around every CLK edge, and ending on one
    foreach (pulse_width[width]) begin
      for (int step = 1; step <= (ReadyEdge + 2) * StepsPerPeriod; step++)
        pulse_case(PulseRelease, step * Step, pulse_width[width]);
      for (int cycle = 0; cycle <= ReadyEdge + 1; cycle++) begin
        pulse_case(PulseRelease, Period - PulseRelease + cycle * Period - 0.001, pulse_width[width]);
        pulse_case(PulseRelease, Period - PulseRelease + cycle * Period + 0.001, pulse_width[width]);
        if (pulse_width[width] < Period - PulseRelease + cycle * Period)
          pulse_case(PulseRelease, Period - PulseRelease + cycle * Period - pulse_width[width], pulse_width[width]);
      end
    end

    long_case(1000);

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
