// nssar controller testbench
`timescale 1ns/1ps

module nssar_ctrl_tb;

  localparam real PERIOD = 31.25;
  localparam logic [7:0] MSB_TRIAL = 8'b1000_0000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_skip = 1'b1;
  logic cmp = 1'b0;
  logic sample, conv, bias_en, bf_en, fast, pp, chop, clr, cal;
  logic [7:0] dp, dn;
  logic tp, tn;
  logic [13:0] dout;
  logic dvalid, ready;

  real level = 0.0;
  real weights[8];
  bit preset = 1'b1;
  int passed = 0;
  int failed = 0;
  int dvalid_pulses = 0;
  int last_word = 0;
  bit watch_outputs = 1'b0;
  bit calibrating = 1'b0;
  int top_bit = 7;
  logic [7:0] sample_pattern = MSB_TRIAL;
  logic tp_pattern = 1'b0;
  logic tn_pattern = 1'b0;

  real levels[12] = '{0.0, 255.0, 128.0, 127.0, 1.0, 254.0, 85.3, 170.7, 37.6, 200.2, -3.0, 300.0};
  real window_levels[6] = '{37.6, 0.0, 63.0, 21.5, 32.0, 70.0};

  nssar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Model the comparator
  // The ideal quantizer evaluates in the second half-cycle and holds its
  // result, as the comparator latch does.
  always @(negedge clk) if (conv) cmp <= level >= real'(dp);

  // Count words
  always @(posedge dvalid) dvalid_pulses++;

  // Record one result
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // Watch for unknown outputs
  // Icarus returns 1 from $isunknown of a concatenation, so the reduction
  // XOR is used instead, which is X when any bit is X or Z.
  always @(clk) begin
    if (watch_outputs)
      check((^{sample, conv, bias_en, bf_en, fast, pp, chop, clr, cal, dp, dn, tp, tn, dout, dvalid, ready}) !== 1'bx,
            "output is X or Z");
  end

  // Quantize one level
  // A calibration frame resolves bits top_bit to 0 only, so its range ends at 2^(top_bit + 1) - 1.
  function automatic int ideal_code(input real value);
    int largest = (2 << top_bit) - 1;

    if (value < 0.0) return 0;
    if (value >= real'(largest)) return largest;
    return $rtoi(value);
  endfunction

  // Preset the model weights
  task automatic preset_weights();
    for (int i = 0; i < 8; i++) weights[i] = 2.0 ** i;
    preset = 1'b1;
  endtask

  // Write one weight
  // The calibration is skipped, so the register is written through the
  // hierarchy, in units of 1/1024 LSB.
  task automatic write_weight(input int i, input int units);
    dut.weight[i] = 18'(units);
    weights[i] = units / 1024.0;
    preset = 1'b0;
  endtask

  // Compute the expected word
  function automatic int expected_word(input int code);
    real total = 0.0;
    int word;

    for (int i = 0; i < 8; i++) total += code[i] ? weights[i] : -weights[i];
    word = $rtoi($floor(32.0 * total + 0.5));
    if (word > 8191) return 8191;
    if (word < -8192) return -8192;
    return word;
  endfunction

  // Check one cycle of the frame
  // Frame -1 stands for the reset state, which looks like cycle 15. In calibration, frame 0 is the
  // clear frame of window A of weight 5, with the buffers off, and frames 1 to 41 its window, all with
  // one sampling pattern.
  task automatic check_cycle(input int c, input int frame, input int code, input bit ready_expected);
    logic [7:0] dp_expected;
    bit sampling;
    bit clr_expected;
    int tested;
    string at;

    at = $sformatf(" in frame %0d cycle %0d", frame, c);
    tested = 11 - c;
    sampling = frame >= 0 && c <= 3;
    if (c >= 4 && c <= 11 && tested > top_bit) dp_expected = 8'(1) << top_bit;
    else if (c >= 4 && c <= 11) dp_expected = 8'((code >> (tested + 1)) << (tested + 1)) | (8'd1 << tested);
    else if (c >= 12 && frame >= 0) dp_expected = 8'(code);
    else if (sampling) dp_expected = sample_pattern;
    else dp_expected = MSB_TRIAL;
    if (calibrating) clr_expected = frame <= 0 || (frame == 1 && c < 12);
    else clr_expected = frame < 0 || (frame == 0 && c < 12);

    check(sample === (c == 15 || c <= 2 || (c == 3 && !(frame >= 0 && calibrating))), {"sample", at});
    check(conv === (c >= 4 && c <= 11), {"conv", at});
    check(bias_en === (c >= 12 && c <= 14 && !(calibrating && frame == 0)), {"bias_en", at});
    check(bf_en === (c >= 13 && c <= 14 && !(calibrating && frame == 0)), {"bf_en", at});
    check(fast === (c == 13 && !(calibrating && frame == 0)), {"fast", at});
    check(dvalid === (c == 13), {"dvalid", at});
    check(pp === 1'((frame + int'(c == 15)) % 2), {"pp", at});
    check(chop === pp, {"chop", at});
    check(clr === clr_expected, {"clr", at});
    check(cal === (frame >= 0 && calibrating), {"cal", at});
    check(dp === dp_expected, $sformatf("dp %b, expected %b%s", dp, dp_expected, at));
    check(dn === ~dp, {"dn", at});
    check(tp === (sampling && tp_pattern) && tn === (sampling && tn_pattern), {"tp tn", at});
    check(ready === (frame >= 0 && ready_expected), {"ready", at});

    if (c == 13) last_word = expected_word(code);
    check($signed(dout) == last_word, $sformatf("dout %0d, expected %0d%s", $signed(dout), last_word, at));
  endtask

  // Run one conversion frame
  task automatic run_frame(input int frame, input real input_level, input bit ready_expected);
    int code;
    int found;

    level = input_level;
    code = ideal_code(input_level);
    for (int c = 0; c < 16; c++) begin
      @(negedge clk);
      check_cycle(c, frame, code, ready_expected);
      if (c == 14) found = dp;
    end
    if (preset) check($signed(dout) == 64 * code - 8160, $sformatf("preset word in frame %0d", frame));
    $display("frame %0d: level %0.2f, code %0d (expected %0d), word %0d", frame, input_level, found, code,
             $signed(dout));
  endtask

  // Release reset and run frames
  // Reset is released at a falling edge, and the synchroniser holds the
  // reset state for two more rising edges before cycle 0 begins.
  task automatic release_and_run(input int frames, input bit ready_expected);
    int pulses_before;

    @(negedge clk);
    rst_n = 1'b1;
    preset_weights();
    for (int i = 0; i < 2; i++) begin
      @(negedge clk);
      check_cycle(15, -1, 0, ready_expected);
    end

    pulses_before = dvalid_pulses;
    for (int frame = 0; frame < frames; frame++)
      run_frame(frame, calibrating ? window_levels[frame % 6] : levels[frame % 12], ready_expected);
    check(dvalid_pulses - pulses_before == frames,
          $sformatf("%0d dvalid pulses in %0d frames", dvalid_pulses - pulses_before, frames));
  endtask

  initial begin
    // Hold reset from time zero
    $display("reset with cal_skip = 1");
    #(PERIOD);
    watch_outputs = 1'b1;
    repeat (3) begin
      @(negedge clk);
      check_cycle(15, -1, 0, 1'b0);
    end

    // Convert with preset weights
    release_and_run(12, 1'b1);
    $display("after first run: %0d passed, %0d failed", passed, failed);

    // Assert reset between clock edges
    $display("reset in cycle 5 with cal_skip = 0");
    run_frame(12, 100.0, 1'b1);
    repeat (6) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    cal_skip = 1'b0;
    last_word = 0;
    #1;
    check_cycle(15, -1, 0, 1'b0);

    // Start the calibration
    // Window A of weight 5 samples bit 5 high on the P side and resolves bits 5 to 0.
    calibrating = 1'b1;
    top_bit = 5;
    sample_pattern = 8'b0010_0000;
    tp_pattern = 1'b0;
    tn_pattern = 1'b1;
    release_and_run(6, 1'b0);

    // Assert reset in the calibration
    $display("reset in cycle 5 of a calibration frame with cal_skip = 1");
    repeat (6) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    cal_skip = 1'b1;
    last_word = 0;
    calibrating = 1'b0;
    top_bit = 7;
    sample_pattern = MSB_TRIAL;
    tn_pattern = 1'b0;
    #1;
    check_cycle(15, -1, 0, 1'b0);
    release_and_run(4, 1'b1);

    // Convert with written weights
    // Weight 6 puts codes 85 and 170 on exact half-LSB ties of opposite sign.
    $display("weights 5, 6, 7 written");
    write_weight(5, 33075);
    write_weight(6, 65232);
    write_weight(7, 131533);
    for (int frame = 4; frame < 12; frame++) run_frame(frame, levels[frame], 1'b1);

    // Clip the word
    $display("weight 7 at full scale");
    write_weight(7, 262143);
    run_frame(12, 300.0, 1'b1);
    check(dout == 14'h1fff, "word clipped high");
    run_frame(13, -3.0, 1'b1);
    check(dout == 14'h2000, "word clipped low");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "nssar_ctrl_tb failed");
    $finish;
  end

endmodule
