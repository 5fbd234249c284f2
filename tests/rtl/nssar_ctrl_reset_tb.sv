// nssar controller reset test
`timescale 1ns/1ps

module nssar_ctrl_reset_tb;

  localparam real PERIOD = 31.25;
  localparam int IDLE_CYCLES = 3;
  localparam int RESET_CYCLES = 4;
  localparam int FRAMES = 6;
  localparam int OUTPUT_BITS = 43;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'bx;
  logic watch = 1'b0;
  int unknowns = 0;
  int samples = 0;
  logic [31:0] state = 32'h1234_5678;

  logic [OUTPUT_BITS-1:0] outputs [2];

  // Run one controller with and one without calibration
  for (genvar run = 0; run < 2; run++) begin : runs
    logic sample, conv, bias_en, bf_en, fast, pp, chop, clr, cal;
    logic [7:0] dp, dn;
    logic tp, tn;
    logic [13:0] dout;
    logic dvalid, ready;

    nssar_ctrl dut (
        .clk, .rst_n, .cal_skip(1'(run)), .cmp, .sample, .conv, .bias_en, .bf_en, .fast, .pp, .chop, .clr, .cal,
        .dp, .dn, .tp, .tn, .dout, .dvalid, .ready
    );

    assign outputs[run] = {sample, conv, bias_en, bf_en, fast, pp, chop, clr, cal, dp, dn, tp, tn, dout, dvalid,
                           ready};
  end

  always #(PERIOD / 2) clk = ~clk;

  // Count unknown output bits
  // Every output bit that is X or Z counts once at each sample, 1 ns after every clock edge.
  task automatic count_unknowns(input string phase);
    int found = 0;

    for (int run = 0; run < 2; run++)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[run][i] !== 1'b0 && outputs[run][i] !== 1'b1) found++;
    samples++;
    unknowns += found;
    if (found > 0 && unknowns - found < 20)
      $display("unknown at %0.2f ns (%s): %0d bits, cal_skip 0 %b, cal_skip 1 %b", $realtime, phase, found,
               outputs[0], outputs[1]);
  endtask

  always @(clk) if (watch) #1 count_unknowns(rst_n ? "after release" : "in reset");

  // Drive a pseudo-random comparator
  always @(negedge clk) begin
    if (watch && rst_n) begin
      state = state ^ (state << 13);
      state = state ^ (state >> 17);
      state = state ^ (state << 5);
      cmp = state[0];
    end
  end

  initial begin
    // Run with every register unknown
    $display("reset test: %0d cycles with registers unknown", IDLE_CYCLES);
    repeat (IDLE_CYCLES) @(negedge clk);

    // Assert reset between clock edges
    #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    watch = 1'b1;
    $display("reset test: reset asserted for %0d cycles", RESET_CYCLES);
    repeat (RESET_CYCLES) @(negedge clk);

    // Release and watch the first frames
    rst_n = 1'b1;
    $display("reset test: reset released, watching %0d frames", FRAMES);
    repeat (2 + 16 * FRAMES) @(negedge clk);
    #2;

    $display("reset test: %0d samples of %0d output bits in each of two controllers", samples, OUTPUT_BITS);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
