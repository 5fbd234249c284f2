// nssar controller against its baseline
`timescale 1ns/1ps

module nssar_ctrl_baseline_tb;

  localparam real PERIOD = 31.25;
  localparam int FRAMES = 48;
  localparam int OUTPUT_BITS = 42;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_skip = 1'b1;
  logic cmp = 1'b0;
  logic [31:0] state = 32'h0bad_cafe;
  int mismatches = 0;
  int samples = 0;

  logic sample, conv, bias_en, bf_en, fast, pp, chop, clr, cal;
  logic [7:0] dp, dn;
  logic tp, tn;
  logic [13:0] dout;
  logic dvalid, ready;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] baseline_outputs;

  nssar_ctrl dut (.*);

  nssar_ctrl_baseline baseline (
      .clk, .rst_n, .cal_skip, .cmp,
      .sample(baseline_outputs[41]), .conv(baseline_outputs[40]), .bias_en(baseline_outputs[39]),
      .bf_en(baseline_outputs[38]), .fast(baseline_outputs[37]), .pp(baseline_outputs[36]),
      .chop(baseline_outputs[35]), .clr(baseline_outputs[34]), .dp(baseline_outputs[33:26]),
      .dn(baseline_outputs[25:18]), .tp(baseline_outputs[17]), .tn(baseline_outputs[16]),
      .dout(baseline_outputs[15:2]), .dvalid(baseline_outputs[1]), .ready(baseline_outputs[0])
  );

  assign outputs = {sample, conv, bias_en, bf_en, fast, pp, chop, clr, dp, dn, tp, tn, dout, dvalid, ready};

  always #(PERIOD / 2) clk = ~clk;

  // Move the baseline's buffer controls and bit drivers
  // The buffers start a cycle later than in the baseline and write in cycles 13 and 14 only, so bias_en
  // follows the baseline's bf_en, bf_en is high where the baseline's was high in this cycle and the one
  // before, and fast is the baseline's a cycle later. The bit drivers keep the code in cycle 15, the
  // cycle in which the baseline's sample rises after its buffers wrote.
  logic [OUTPUT_BITS-1:0] expected;
  logic [OUTPUT_BITS-1:0] earlier [2] = '{'0, '0};

  always_comb begin
    expected = baseline_outputs;
    expected[39] = baseline_outputs[38];
    expected[38] = baseline_outputs[38] && earlier[1][38];
    expected[37] = earlier[1][37];
    if (baseline_outputs[41] && !earlier[1][41] && earlier[1][38]) expected[33:18] = earlier[1][33:18];
  end

  // Compare after every clock edge
  always @(clk) begin
    #1;
    samples++;
    if (outputs !== expected || cal !== 1'b0) begin
      mismatches++;
      if (mismatches <= 20)
        $display("MISMATCH at %0.2f ns: now %b cal %b, expected %b", $realtime, outputs, cal, expected);
    end
    earlier[1] = earlier[0];
    earlier[0] = baseline_outputs;
  end

  // Draw pseudo-random comparator decisions
  always @(negedge clk) begin
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    cmp = state[0];
  end

  // Run frames and report
  task automatic run_frames(input int frames, input string label);
    for (int f = 0; f < frames; f++) begin
      repeat (16) @(negedge clk);
      if ((f + 1) % 16 == 0 || f + 1 == frames)
        $display("baseline comparison: %s, frame %0d of %0d, %0d mismatches", label, f + 1, frames, mismatches);
    end
  endtask

  initial begin
    // Release the first reset
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    run_frames(FRAMES, "after the first reset");

    // Assert reset inside a conversion
    repeat (7) @(negedge clk);
    #(PERIOD / 8);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    run_frames(8, "after a reset in cycle 7");

    $display("baseline comparison: %0d samples, %0d mismatches", samples, mismatches);
    if (mismatches > 0) $fatal(1, "the controller differs from its baseline with cal_skip = 1");
    $finish;
  end

endmodule
