// Activity of the routed controller
`timescale 1ns/1ps

module nssar_ctrl_activity_tb;

  localparam real PERIOD = 31.25;
  localparam int CALIBRATION_FRAMES = 252;
  localparam int READY_FRAMES = 2;
  localparam int NORMAL_FRAMES = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_skip = 1'b0;
  logic cmp = 1'b0;
  logic sample, conv, bias_en, bf_en, fast, pp, chop, clr, cal;
  logic [7:0] dp, dn;
  logic tp, tn;
  logic [13:0] dout;
  logic dvalid, ready;
  logic [31:0] state = 32'h1234_5678;
  string window;
  string file;

  nssar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Drive a pseudo-random comparator
  // The decision moves at the falling edge, as the comparator latch does.
  always @(negedge clk) begin
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    cmp = state[0];
  end

  // Record one window of frames
  task automatic record(input int frames);
    $display("activity: %s, %0d frames into %s", window, frames, file);
    $dumpfile(file);
    $dumpvars(0, dut);
    repeat (16 * frames) @(posedge clk);
    $dumpoff;
  endtask

  // Record one window a run
  // Icarus writes one dump file a run, so each window takes its own run.
  initial begin
    if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", file)
        || window != "calibration" && window != "normal")
      $fatal(1, "activity: give +window=calibration or +window=normal, and +vcd=FILE");

    // Release reset before a rising edge
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // Record the calibration, or normal frames after ready
    if (window == "calibration") begin
      record(CALIBRATION_FRAMES);
    end else begin
      repeat (16 * (CALIBRATION_FRAMES + READY_FRAMES)) @(posedge clk);
      if (ready !== 1'b1 || cal !== 1'b0) $fatal(1, "activity: ready %b and cal %b after the calibration", ready, cal);
      record(NORMAL_FRAMES);
    end
    $finish;
  end

endmodule
