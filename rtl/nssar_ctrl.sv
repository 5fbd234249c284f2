// nssar controller
`timescale 1ns/1ps

module nssar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_skip,
    input  logic        cmp,
    output logic        sample,
    output logic        conv,
    output logic        bias_en,
    output logic        bf_en,
    output logic        fast,
    output logic        pp,
    output logic        chop,
    output logic        clr,
    output logic        cal,
    output logic [7:0]  dp,
    output logic [7:0]  dn,
    output logic        tp,
    output logic        tn,
    output logic [13:0] dout,
    output logic        dvalid,
    output logic        ready
);

  // Weight format
  localparam int FRACTION = 10;
  localparam int WEIGHT_WIDTH = 8 + FRACTION;
  localparam int SHIFT = FRACTION - 5;
  localparam int ACCUMULATOR_WIDTH = WEIGHT_WIDTH + 7;
  localparam logic [7:0] MSB_TRIAL = 8'b1000_0000;
  localparam logic [WEIGHT_WIDTH-1:0] WEIGHT_MAX = '1;
  localparam int UNIT = 1 << FRACTION;
  localparam int PRESET_LOW = 31 * UNIT;
  localparam int HALF = 1 << (SHIFT - 1);

  // Calibration format
  localparam int WINDOW_FRAMES = 41;
  localparam int REMAINDER_WIDTH = 30;
  localparam int DENOMINATOR_WIDTH = 10;

  // Division phases
  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] LAST_FRAME = 2'd1;
  localparam logic [1:0] DIVIDING = 2'd2;
  localparam logic [1:0] FINISHING = 2'd3;

  logic [1:0] reset_sync;
  logic reset_n;
  logic started;
  logic [3:0] count;
  logic [3:0] cycle_gray;
  logic [3:0] next;
  logic [2:0] bit_index;
  logic [WEIGHT_WIDTH-1:0] weight [8];

  logic sync_clk;
  logic step_clk;
  logic calibration_clk;
  logic remainder_clk;
  logic denominator_clk;
  logic [7:5] weight_clk;
  logic accumulator_clk;
  logic word_clk;
  logic bits_clk;
  logic trial_clk;
  logic phase_clk;
  logic sync_enable;
  logic ready_next;
  logic step_enable;
  logic calibration_enable;
  logic remainder_enable;
  logic denominator_enable;
  logic [7:5] weight_enable;
  logic accumulator_enable;
  logic word_enable;
  logic bits_enable;
  logic trial_enable;
  logic phase_enable;

  logic [5:0] position;
  logic [2:0] window_index;
  logic [5:0] next_position;
  logic [2:0] next_window_index;
  logic next_cal;
  logic load, arm;
  logic window_b;
  logic [2:0] top;
  logic [2:0] next_top;
  logic resolving;
  logic collecting;
  logic clearing;
  logic [4:0] triangle;

  logic word_step;
  logic [2:0] addend_index;
  logic [ACCUMULATOR_WIDTH-1:0] lower_sum;
  logic [WEIGHT_WIDTH-1:0] selected;
  logic [ACCUMULATOR_WIDTH-1:0] accumulator;
  logic [ACCUMULATOR_WIDTH-1:0] augend;
  logic [ACCUMULATOR_WIDTH-1:0] addend;
  logic carry;
  logic [ACCUMULATOR_WIDTH-1:0] total;
  logic [ACCUMULATOR_WIDTH-SHIFT-1:0] rounded;
  logic matched;
  logic [ACCUMULATOR_WIDTH-1:0] offset;

  logic [REMAINDER_WIDTH-1:0] remainder;
  logic [DENOMINATOR_WIDTH-1:0] denominator;
  logic [4:0] multiplier;
  logic [2:0] target;
  logic [1:0] division;
  logic calibrated;
  logic finishing;
  logic adding;
  logic dividing;
  logic writing;
  logic [REMAINDER_WIDTH-1:0] subtrahend;
  logic [REMAINDER_WIDTH:0] difference;
  logic fits;

  // Synchronise reset release
  // The synchroniser and ready share a gated clock that runs until the release has passed both stages
  // and in a cycle where ready changes, so that they do not load the clock in every cycle after.
  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Decode frame position
  // The cycle is held in Gray code, so that one register and its loads toggle a cycle rather than
  // two on average, and count is its binary value.
  assign count = {cycle_gray[3], cycle_gray[3] ^ cycle_gray[2], ^cycle_gray[3:1], ^cycle_gray};
  assign next = count + 4'd1;
  assign bit_index = 3'(4'd11 - count);

  // Gate the clocks
  // The kit's integrated gate is instantiated rather than a latch and an AND gate in RTL, because STA
  // traces a clock behind a plain AND gate through the enable's register as well, while the cell's
  // Liberty view marks it as a clock gate, so the tree builder and STA time its enable as a gating
  // check against clk. Each group of registers has its own gate whose enable is the group's update
  // condition, so that only the trial drivers, which share the bit drivers' cycles, need a hold
  // multiplexer. The calibration groups sit behind one more gate, which stops their gates' clock as
  // well after ready, the trial drivers' gate sits behind the bit drivers' one, the word's behind the
  // phases' one and the synchroniser's behind the calibration one, whose enable holds its own, so
  // that the root clock drives fewer gates.
  assign ready_next = cal_skip || calibrated || finishing;
  assign sync_enable = !reset_n || ready != ready_next;
  assign calibration_enable = !started || cal || division != IDLE || sync_enable;
  assign step_enable = load && (cal || !started);
  assign remainder_enable = adding || dividing || writing;
  assign denominator_enable = count == 4'd13 && collecting || writing;
  assign accumulator_enable = count == 4'd5 || count == 4'd6 || count == 4'd11
                            || (count == 4'd12 || count == 4'd13) && collecting || multiplier != '0;
  assign word_enable = count == 4'd12;
  assign bits_enable = arm || (next == 4'd4 && cal) || resolving;
  assign trial_enable = cal || tp || tn || !started;
  assign phase_enable = count == 4'd2 || count == 4'd3 || (count >= 4'd11 && count <= 4'd14);

  sg13g2_lgcp_1 sync_gate (.CLK(calibration_clk), .GATE(sync_enable), .GCLK(sync_clk));
  sg13g2_lgcp_1 calibration_gate (.CLK(clk), .GATE(calibration_enable), .GCLK(calibration_clk));
  sg13g2_lgcp_1 step_gate (.CLK(calibration_clk), .GATE(step_enable), .GCLK(step_clk));
  sg13g2_lgcp_1 remainder_gate (.CLK(calibration_clk), .GATE(remainder_enable), .GCLK(remainder_clk));
  sg13g2_lgcp_1 denominator_gate (.CLK(calibration_clk), .GATE(denominator_enable), .GCLK(denominator_clk));
  sg13g2_lgcp_1 accumulator_gate (.CLK(clk), .GATE(accumulator_enable), .GCLK(accumulator_clk));
  sg13g2_lgcp_1 word_gate (.CLK(phase_clk), .GATE(word_enable), .GCLK(word_clk));
  sg13g2_lgcp_1 bits_gate (.CLK(clk), .GATE(bits_enable), .GCLK(bits_clk));
  sg13g2_lgcp_1 trial_gate (.CLK(bits_clk), .GATE(trial_enable), .GCLK(trial_clk));
  sg13g2_lgcp_1 phase_gate (.CLK(clk), .GATE(phase_enable), .GCLK(phase_clk));

  for (genvar i = 5; i < 8; i++) begin : weight_gates
    assign weight_enable[i] = writing && target == 3'(i);
    sg13g2_lgcp_1 weight_gate (.CLK(calibration_clk), .GATE(weight_enable[i]), .GCLK(weight_clk[i]));
  end

  // Keep the buffers off in a clear frame
  // clr shorts the written capacitors from cycle 12 of a clear frame, so the followers stay off there,
  // as they are after reset, rather than drive into the short.
  assign clearing = cal && position == 6'd0;

  // Count the frame cycles
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) cycle_gray <= 4'b1000;
    else cycle_gray <= next ^ (next >> 1);
  end

  always_ff @(posedge sync_clk or negedge reset_n) begin
    if (!reset_n) ready <= 1'b0;
    else ready <= ready_next;
  end

  // Sequence the frame
  // Every phase output changes only at the edges that end cycles 2, 3 and 11 to 14. sample falls a
  // cycle early in calibration frames, so that the top plates open before the window's pattern moves.
  // The integration phase is cycles 12 to 14: the followers start in cycle 12 with their gates parked,
  // and write in cycles 13 (fast) and 14, so that they draw nothing while the converter decides.
  always_ff @(posedge phase_clk or negedge reset_n) begin
    if (!reset_n) begin
      sample  <= 1'b1;
      conv    <= 1'b0;
      bias_en <= 1'b0;
      bf_en   <= 1'b0;
      fast    <= 1'b0;
      pp      <= 1'b0;
      chop    <= 1'b0;
      clr     <= 1'b1;
      dvalid  <= 1'b0;
    end else begin
      sample  <= next == 4'd15 || next <= 4'd2 || (next == 4'd3 && !cal);
      conv    <= next >= 4'd4 && next <= 4'd11;
      bias_en <= next >= 4'd12 && next <= 4'd14 && !clearing;
      bf_en   <= next >= 4'd13 && next <= 4'd14 && !clearing;
      fast    <= next == 4'd13 && !clearing;
      dvalid  <= next == 4'd13;
      if (next == 4'd12) clr <= clearing;
      if (next == 4'd15) begin
        pp   <= ~pp;
        chop <= ~chop;
      end
    end
  end

  // Step through the calibration frames
  // A frame's sampling starts in cycle 15 of the frame before, so cal and the frame position
  // move there, except for the first frame after reset, which starts at the first edge.
  assign load = next == 4'd15 || !started;

  // The bit drivers keep the code through cycle 15 and take the next pattern at the edge that ends it,
  // because the written capacitors are released in cycle 15 and a move of the bottom plates there
  // reaches them through the top plates, which the buffers still read.
  assign arm = next == 4'd0 || !started;

  always_comb begin
    next_position = position + 6'd1;
    next_window_index = window_index;
    next_cal = cal;
    if (!started) begin
      next_position = 6'd0;
      next_window_index = 3'd0;
      next_cal = !cal_skip;
    end else if (position == 6'(WINDOW_FRAMES)) begin
      next_position = 6'd0;
      next_window_index = window_index + 3'd1;
      next_cal = cal && window_index != 3'd5;
    end
  end

  always_ff @(posedge step_clk or negedge reset_n) begin
    if (!reset_n) begin
      started      <= 1'b0;
      cal          <= 1'b0;
      position     <= 6'd0;
      window_index <= 3'd0;
    end else begin
      started      <= 1'b1;
      cal          <= next_cal;
      position     <= next_position;
      window_index <= next_window_index;
    end
  end

  // Decode the window
  assign window_b = window_index[0];
  assign top = cal ? 3'd5 + 3'(window_index[2:1]) : 3'd7;
  assign next_top = 3'd5 + 3'(next_window_index[2:1]);
  assign resolving = count >= 4'd4 && count <= 4'd11 && bit_index <= top;
  assign collecting = cal && position != 6'd0;
  assign triangle = position <= 6'd21 ? 5'(position) : 5'(6'd42 - position);
  assign matched = dp[top] == window_b;

  // Resolve one bit a cycle
  always_ff @(posedge bits_clk or negedge reset_n) begin
    if (!reset_n) begin
      dp <= MSB_TRIAL;
    end else if (!started) begin
      dp <= !next_cal ? MSB_TRIAL
          : next_window_index[0] ? (8'd1 << next_top) - 8'd1
          : 8'd1 << next_top;
    end else if (arm) begin
      dp <= !cal ? MSB_TRIAL : window_b ? (8'd1 << top) - 8'd1 : 8'd1 << top;
    end else if (next == 4'd4 && cal) begin
      dp <= 8'd1 << top;
    end else if (resolving) begin
      dp[bit_index] <= cmp;
      if (bit_index != 3'd0) dp[bit_index - 3'd1] <= 1'b1;
    end
  end

  // Drive the trial capacitors
  // They move only in calibration frames, so their gate stops once both are low after the calibration.
  always_ff @(posedge trial_clk or negedge reset_n) begin
    if (!reset_n) begin
      tp <= 1'b0;
      tn <= 1'b0;
    end else if (!started) begin
      tp <= next_cal && next_window_index[0];
      tn <= next_cal && !next_window_index[0];
    end else if (arm) begin
      tp <= cal && window_b;
      tn <= cal && !window_b;
    end else if (next == 4'd4 && cal) begin
      tp <= 1'b0;
      tn <= 1'b0;
    end
  end

  assign dn = ~dp;

  // Select the weight to add
  // A decided bit is added one cycle after its decision, so cycles 5 and 6 take the measured bits 7
  // and 6, and cycles 14 and 15 take W_5 and W_6 into the lower-bit sum of a calibration frame. Only
  // the measured weights pass through the adder one at a time: bits 4 to 0 keep weights of exact powers
  // of two, so their signed sum is the wired term below, added once in cycle 12. Bit 5's term stands at
  // the adder from cycle 7 to 11 and the accumulator takes it at the end of cycle 11, so the adder
  // moves once between cycle 7 and cycle 12, and the accumulator is clocked in three cycles of a normal
  // frame rather than seven.
  assign word_step = count >= 4'd5 && count <= 4'd11;
  assign addend_index = count == 4'd5 ? 3'd7 : count == 4'd6 || count == 4'd15 ? 3'd6 : 3'd5;
  assign selected = weight[addend_index];

  // Signed sum of bits 4 to 0
  // Each adds +2^i UNIT when high and -2^i UNIT when low, so the sum is (2 dp[4:0] - 31) UNIT, whose
  // two's complement is the odd six-bit number {~dp[4], dp[3:0], 1} extended by its sign.
  assign lower_sum = {{(ACCUMULATOR_WIDTH - FRACTION - 6){~dp[4]}}, ~dp[4], dp[3:0], 1'b1, {FRACTION{1'b0}}};

  // Offset of a window frame
  // The bits above k are low and bit k still has its preset weight, so the word less these terms
  // is the signed lower-bit sum. The offset turns the word into twice the frame's level (2 L in
  // window A, 2 (S - L) in window B) less the measured W_5 and W_6 added after it, and takes
  // out the rounding half that the word carries.
  function automatic int upper_terms(input int k, input int bit_k);
    return (bit_k != 0 ? 3 : 1) * (UNIT << k) - (UNIT << 8);
  endfunction

  function automatic logic [ACCUMULATOR_WIDTH-1:0] window_offset(input int k, input int bit_k, input int window);
    if (window == 0) return ACCUMULATOR_WIDTH'(PRESET_LOW - upper_terms(k, bit_k) - HALF);
    return ACCUMULATOR_WIDTH'(2 * UNIT + PRESET_LOW + upper_terms(k, bit_k) + HALF);
  endfunction

  always_comb begin
    case ({top[1:0], dp[top], window_b})
      4'b01_0_0: offset = window_offset(5, 0, 0);
      4'b01_1_0: offset = window_offset(5, 1, 0);
      4'b10_0_0: offset = window_offset(6, 0, 0);
      4'b10_1_0: offset = window_offset(6, 1, 0);
      4'b11_0_0: offset = window_offset(7, 0, 0);
      4'b11_1_0: offset = window_offset(7, 1, 0);
      4'b01_0_1: offset = window_offset(5, 0, 1);
      4'b01_1_1: offset = window_offset(5, 1, 1);
      4'b10_0_1: offset = window_offset(6, 0, 1);
      4'b10_1_1: offset = window_offset(6, 1, 1);
      4'b11_0_1: offset = window_offset(7, 0, 1);
      4'b11_1_1: offset = window_offset(7, 1, 1);
      default:   offset = 'x;
    endcase
  end

  // Add one term
  // The word of cycle 5 starts from the rounding half, so the word needs no adder of its own, and
  // cycle 12 adds the lower bits' sum, so that the word is whole at the adder's output there. In a
  // window frame, cycle 13 forms the level from the word and puts the match of bit k into bit 0,
  // which is free because the level is even. The terms of a window frame enter only in the cycles
  // where the accumulator takes them, so that the adder stays still in the rest of a normal frame.
  always_comb begin
    augend = accumulator;
    addend = '0;
    carry = 1'b0;
    if (word_step) begin
      augend = count == 4'd5 ? ACCUMULATOR_WIDTH'(HALF) : accumulator;
      addend = dp[addend_index] ? ACCUMULATOR_WIDTH'(selected) : ~ACCUMULATOR_WIDTH'(selected);
      carry = !dp[addend_index];
    end else if (count == 4'd12) begin
      addend = lower_sum;
    end else if (count == 4'd13 && collecting) begin
      augend = window_b ? ~accumulator : accumulator;
      addend = offset | ACCUMULATOR_WIDTH'(matched);
      carry = window_b;
    end else if (multiplier != '0 && (count == 4'd14 && target >= 3'd6 || count == 4'd15 && target == 3'd7)) begin
      addend = ACCUMULATOR_WIDTH'(selected);
    end
  end

  assign total = augend + addend + ACCUMULATOR_WIDTH'(carry);

  // Accumulate the word and the level
  // In cycles 0 to 4 after a window frame the level shifts left once a cycle for the product.
  always_ff @(posedge accumulator_clk or negedge reset_n) begin
    if (!reset_n) accumulator <= '0;
    else if (count <= 4'd4) accumulator <= accumulator << 1;
    else accumulator <= total;
  end

  // Round once and clip
  assign rounded = total[ACCUMULATOR_WIDTH-1:SHIFT];

  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) dout <= '0;
    else if (rounded[ACCUMULATOR_WIDTH-SHIFT-1:13] == '0 || rounded[ACCUMULATOR_WIDTH-SHIFT-1:13] == '1)
      dout <= rounded[13:0];
    else dout <= rounded[ACCUMULATOR_WIDTH-SHIFT-1] ? 14'h2000 : 14'h1fff;
  end

  // Sequence the weight estimate
  // Each window frame adds w(n) (2 level + match) to the dividend 2 N + D and w(n) match to the
  // denominator D, by shift and add over the cycles after it. The last frame of window B has w = 1,
  // so its product is in at cycle 0 of the next frame. Its 19 division steps then run to cycle 3 of
  // the frame after, and the weight is written at the end of cycle 4, before the word of that frame
  // first reads it.
  assign adding = count <= 4'd4 && multiplier[0];
  assign dividing = division == DIVIDING && count != 4'd0 || division == FINISHING && count <= 4'd3;
  assign writing = division == FINISHING && count == 4'd4;
  assign finishing = division == FINISHING && count == 4'd0 && target == 3'd7;

  always_ff @(posedge calibration_clk or negedge reset_n) begin
    if (!reset_n) begin
      multiplier <= '0;
      target     <= 3'd0;
      division   <= IDLE;
      calibrated <= 1'b0;
    end else begin
      if (count == 4'd13 && collecting) begin
        multiplier <= triangle;
        target     <= top;
      end else if (count <= 4'd4) begin
        multiplier <= multiplier >> 1;
      end

      if (count == 4'd13 && collecting && window_b && position == 6'(WINDOW_FRAMES)) division <= LAST_FRAME;
      else if (count == 4'd15 && division == LAST_FRAME) division <= DIVIDING;
      else if (count == 4'd15 && division == DIVIDING) division <= FINISHING;
      else if (writing) division <= IDLE;

      if (finishing) calibrated <= 1'b1;
    end
  end

  // Count the matched frames
  always_ff @(posedge denominator_clk or negedge reset_n) begin
    if (!reset_n) denominator <= '0;
    else if (writing) denominator <= '0;
    else denominator <= denominator + DENOMINATOR_WIDTH'(matched ? triangle : 5'd0);
  end

  // Add the product and divide
  // Each step compares the dividend with 2 D aligned at bit 18, subtracts it when it fits, and shifts
  // the quotient bit in at the bottom. The first step finds a quotient of 2^18 or more, whose bit
  // then stays at bit 18 and saturates the weight, as does a zero denominator.
  // The accumulator enters only while it is added, so the adder stays still in a normal frame.
  assign subtrahend = dividing ? ~(REMAINDER_WIDTH'({denominator, 1'b0}) << WEIGHT_WIDTH)
                    : adding ? REMAINDER_WIDTH'(accumulator) : '0;
  assign difference = {1'b0, remainder} + {1'b0, subtrahend} + (REMAINDER_WIDTH + 1)'(dividing);
  assign fits = difference[REMAINDER_WIDTH];

  always_ff @(posedge remainder_clk or negedge reset_n) begin
    if (!reset_n) remainder <= '0;
    else if (writing) remainder <= '0;
    else if (!dividing) remainder <= difference[REMAINDER_WIDTH-1:0];
    else remainder <= {fits ? difference[REMAINDER_WIDTH-2:WEIGHT_WIDTH-1] : remainder[REMAINDER_WIDTH-2:WEIGHT_WIDTH-1],
                       remainder[WEIGHT_WIDTH-2:0], fits};
  end

  // Write a measured weight
  // Weights 0 to 4 keep their preset values, which synthesis turns into constants.
  always_comb begin
    for (int i = 0; i < 5; i++) weight[i] = WEIGHT_WIDTH'(1) << (i + FRACTION);
  end

  for (genvar i = 5; i < 8; i++) begin : measured
    always_ff @(posedge weight_clk[i] or negedge reset_n) begin
      if (!reset_n) weight[i] <= WEIGHT_WIDTH'(1) << (i + FRACTION);
      else weight[i] <= remainder[WEIGHT_WIDTH] ? WEIGHT_MAX : remainder[WEIGHT_WIDTH-1:0];
    end
  end

endmodule
