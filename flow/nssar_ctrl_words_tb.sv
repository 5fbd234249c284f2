// Activity of the routed controller with the decisions of a whole-circuit run
`timescale 1ns/1ps

// The whole-circuit deck runs the controller from reset with cal_skip high, so its weights are the
// preset ones and each word gives its eight decisions exactly. This bench releases reset at the
// deck's time, gives the controller each frame's decisions in their cycles, checks that the routed
// netlist converts the run's words, and dumps its activity over the run's whole frames.
module nssar_ctrl_words_tb;

  localparam real PERIOD = 31.25;
  localparam int MAX_FRAMES = 4096;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic cal_skip = 1'b1;
  logic cmp = 1'b0;
  logic sample, conv, bias_en, bf_en, fast, pp, chop, clr, cal;
  logic [7:0] dp, dn;
  logic tp, tn;
  logic [13:0] dout;
  logic dvalid, ready;

  int codes [MAX_FRAMES];
  int words [MAX_FRAMES];
  int frames;
  int checked = 0;
  int expected;
  real release_time, start_time, stop_time, frame_start;
  string frame_file, vcd_file;

  nssar_ctrl dut (.*);

  // Clock with rising edges at whole periods, as the deck's
  always #(PERIOD / 2) clk = ~clk;

  // Give each decision in the middle of the cycle that takes it
  // Cycles 4 to 11 of a frame decide bits 7 to 0. Between decisions the input holds the last one, as
  // the comparator's latch does.
  always @(negedge clk) begin
    int cycle, frame, position;
    cycle = $rtoi(($realtime - frame_start) / PERIOD);
    frame = cycle / 16;
    position = cycle % 16;
    if ($realtime > frame_start && frame < frames && position >= 4 && position <= 11)
      cmp = codes[frame][11 - position];
  end

  // Check each word against the run's
  always @(negedge clk) begin
    if (rst_n && dvalid === 1'b1) begin
      if (checked >= frames) $fatal(1, "words: more words than the run's %0d", frames);
      if ($signed(dout) !== 14'(words[checked]))
        $fatal(1, "words: word %0d is %0d, the run converted %0d", checked, $signed(dout), words[checked]);
      checked++;
    end
  end

  initial begin
    int file, code, word;
    string line, rest;
    if (!$value$plusargs("frames=%s", frame_file) || !$value$plusargs("vcd=%s", vcd_file)
        || !$value$plusargs("release=%f", release_time) || !$value$plusargs("start=%f", start_time)
        || !$value$plusargs("stop=%f", stop_time) || !$value$plusargs("expected=%d", expected))
      $fatal(1, "words: give +frames=FILE +vcd=FILE +release=NS +start=NS +stop=NS +expected=N");
    if (!(release_time < start_time && start_time < stop_time))
      $fatal(1, "words: the release, start and stop times are out of order");

    // Read one frame a line: the 8-bit code and the run's word
    file = $fopen(frame_file, "r");
    if (file == 0) $fatal(1, "words: cannot open %s", frame_file);
    frames = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line == "\n" || line == "") continue;
      if ($sscanf(line, "%d %d%s", code, word, rest) != 2)
        $fatal(1, "words: unreadable line after frame %0d of %s: %s", frames, frame_file, line);
      if (frames >= MAX_FRAMES) $fatal(1, "words: more than %0d frames", MAX_FRAMES);
      if (code < 0 || code > 255) $fatal(1, "words: code %0d of frame %0d is not 8 bits", code, frames);
      codes[frames] = code;
      words[frames] = word;
      frames++;
    end
    $fclose(file);
    if (frames == 0) $fatal(1, "words: %s holds no frame", frame_file);

    // The first frame starts on the third clock edge after the release
    frame_start = ($floor(release_time / PERIOD) + 3) * PERIOD;
    $display("words: %0d frames, release at %.3f ns, first frame at %.3f ns", frames, release_time, frame_start);

    // Release reset, and dump the run's whole frames
    #(release_time) rst_n = 1'b1;
    #(start_time - release_time);
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    #(stop_time - start_time);
    $dumpoff;
    if (checked != expected)
      $fatal(1, "words: %0d words checked by %.3f ns, the run has %0d", checked, stop_time, expected);
    $display("words: %0d words as the run converted them, activity from %.3f to %.3f ns",
             checked, start_time, stop_time);
    $finish;
  end

endmodule
