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
  localparam int SUM_WIDTH = WEIGHT_WIDTH + 5;
  localparam int SHIFT = FRACTION - 5;
  localparam logic [7:0] MSB_TRIAL = 8'b1000_0000;
  localparam logic signed [SUM_WIDTH-1:0] WORD_MAX = 8191;
  localparam logic signed [SUM_WIDTH-1:0] WORD_MIN = -8192;

  // Calibration format
  localparam int WINDOW_FRAMES = 41;
  localparam int LEVEL_WIDTH = WEIGHT_WIDTH + 2;
  localparam int NUMERATOR_WIDTH = LEVEL_WIDTH + 10;
  localparam int DENOMINATOR_WIDTH = 10;
  localparam int QUOTIENT_STEPS = WEIGHT_WIDTH + 1;
  localparam logic [LEVEL_WIDTH-1:0] UNIT = LEVEL_WIDTH'(1) << FRACTION;
  localparam logic [WEIGHT_WIDTH-1:0] WEIGHT_MAX = '1;

  logic [1:0] reset_sync;
  logic reset_n;
  logic started;
  logic [3:0] count;
  logic [3:0] next;
  logic [2:0] bit_index;
  logic [WEIGHT_WIDTH-1:0] weight [8];
  logic signed [SUM_WIDTH-1:0] term [8];
  logic signed [SUM_WIDTH-1:0] sum;
  logic signed [SUM_WIDTH-1:0] rounded;
  logic [13:0] word;

  logic [5:0] position;
  logic [2:0] window_index;
  logic [5:0] next_position;
  logic [2:0] next_window_index;
  logic next_cal;
  logic load;
  logic window_b;
  logic [2:0] top;
  logic [2:0] next_top;
  logic resolving;
  logic [4:0] triangle;
  logic [LEVEL_WIDTH-1:0] level;
  logic [LEVEL_WIDTH+4:0] product;
  logic [NUMERATOR_WIDTH-1:0] numerator;
  logic [DENOMINATOR_WIDTH-1:0] denominator;
  logic [NUMERATOR_WIDTH:0] remainder;
  logic [DENOMINATOR_WIDTH+QUOTIENT_STEPS-1:0] divisor;
  logic [WEIGHT_WIDTH-1:0] quotient;
  logic [4:0] step;
  logic [2:0] target;
  logic dividing;
  logic overflow;
  logic fits;
  logic finishing;
  logic calibrated;
  logic clearing;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Decode frame position
  assign next = count + 4'd1;
  assign bit_index = 3'(4'd11 - count);

  // Keep the buffers off in a clear frame
  // clr shorts the written capacitors from cycle 12 of a clear frame, so the followers stay off there,
  // as they are after reset, rather than drive into the short.
  assign clearing = cal && position == 6'd0;

  // Sequence the frame
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count   <= 4'd15;
      sample  <= 1'b1;
      conv    <= 1'b0;
      bias_en <= 1'b0;
      bf_en   <= 1'b0;
      fast    <= 1'b0;
      pp      <= 1'b0;
      chop    <= 1'b0;
      clr     <= 1'b1;
      dvalid  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      count   <= next;
      sample  <= next == 4'd15 || next <= 4'd3;
      conv    <= next >= 4'd4 && next <= 4'd11;
      bias_en <= next >= 4'd11 && next <= 4'd14 && !clearing;
      bf_en   <= next >= 4'd12 && next <= 4'd14 && !clearing;
      fast    <= next == 4'd12 && !clearing;
      dvalid  <= next == 4'd13;
      ready   <= cal_skip || calibrated || finishing;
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

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      started      <= 1'b0;
      cal          <= 1'b0;
      position     <= 6'd0;
      window_index <= 3'd0;
    end else if (load && (cal || !started)) begin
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
  assign triangle = position <= 6'd21 ? 5'(position) : 5'(6'd42 - position);
  assign product = triangle * level;

  // Resolve one bit a cycle
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dp <= MSB_TRIAL;
      tp <= 1'b0;
      tn <= 1'b0;
    end else if (load) begin
      dp <= !next_cal ? MSB_TRIAL
          : next_window_index[0] ? (8'd1 << next_top) - 8'd1
          : 8'd1 << next_top;
      tp <= next_cal && next_window_index[0];
      tn <= next_cal && !next_window_index[0];
    end else if (next == 4'd4 && cal) begin
      dp <= 8'd1 << top;
      tp <= 1'b0;
      tn <= 1'b0;
    end else if (resolving) begin
      dp[bit_index] <= cmp;
      if (bit_index != 3'd0) dp[bit_index - 3'd1] <= 1'b1;
    end
  end

  assign dn = ~dp;

  // Accumulate the window sums
  // Window B adds S - L (the weights of the bits left low, and the terminating unit) and counts
  // the frames with bit k set, window A adds L and counts the frames with bit k clear. The sums
  // then hold 441 S + N_A - N_B and 441 - P_A + P_B.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      level       <= '0;
      numerator   <= '0;
      denominator <= '0;
    end else if (cal) begin
      if (next == 4'd4) level <= window_b ? UNIT : '0;
      else if (resolving && bit_index < top && (cmp ^ window_b)) level <= level + LEVEL_WIDTH'(weight[bit_index]);

      if (count == 4'd12 && position == 6'd0 && !window_b) begin
        numerator   <= '0;
        denominator <= '0;
      end else if (count == 4'd12 && position != 6'd0) begin
        numerator <= numerator + NUMERATOR_WIDTH'(product);
        if (dp[top] == window_b) denominator <= denominator + DENOMINATOR_WIDTH'(triangle);
      end
    end
  end

  // Divide with rounding
  // The quotient of (2 numerator + denominator) by 2 denominator is the rounded weight. The first of
  // its 19 steps only tests for a quotient too large for the register, which then saturates, as it
  // does for a zero denominator.
  assign fits = remainder >= (NUMERATOR_WIDTH + 1)'(divisor);
  assign finishing = dividing && step == 5'd0 && target == 3'd7;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      remainder  <= '0;
      divisor    <= '0;
      quotient   <= '0;
      step       <= '0;
      target     <= 3'd0;
      dividing   <= 1'b0;
      overflow   <= 1'b0;
      calibrated <= 1'b0;
      for (int i = 0; i < 8; i++) weight[i] <= WEIGHT_WIDTH'(1) << (i + FRACTION);
    end else if (cal && window_b && position == 6'(WINDOW_FRAMES) && count == 4'd13) begin
      remainder <= {numerator, 1'b0} + (NUMERATOR_WIDTH + 1)'(denominator);
      divisor   <= {denominator, {QUOTIENT_STEPS{1'b0}}};
      quotient  <= '0;
      step      <= 5'(QUOTIENT_STEPS - 1);
      target    <= top;
      dividing  <= 1'b1;
      overflow  <= 1'b0;
    end else if (dividing) begin
      if (fits) remainder <= remainder - (NUMERATOR_WIDTH + 1)'(divisor);
      divisor <= divisor >> 1;
      step <= step - 5'd1;
      if (step == 5'(QUOTIENT_STEPS - 1)) overflow <= fits;
      else quotient <= {quotient[WEIGHT_WIDTH-2:0], fits};
      if (step == 5'd0) begin
        dividing <= 1'b0;
        weight[target] <= overflow ? WEIGHT_MAX : {quotient[WEIGHT_WIDTH-2:0], fits};
        if (target == 3'd7) calibrated <= 1'b1;
      end
    end
  end

  // Sum the signed weights
  for (genvar i = 0; i < 8; i++) begin : signed_weights
    assign term[i] = dp[i] ? SUM_WIDTH'(weight[i]) : -SUM_WIDTH'(weight[i]);
  end

  assign sum = term[0] + term[1] + term[2] + term[3] + term[4] + term[5] + term[6] + term[7];

  // Round once and clip
  // The word is 32 times the weighted sum, so drop FRACTION - 5 bits with round half up.
  assign rounded = (sum + (SUM_WIDTH'(1) << (SHIFT - 1))) >>> SHIFT;

  assign word = rounded > WORD_MAX ? WORD_MAX[13:0]
              : rounded < WORD_MIN ? WORD_MIN[13:0]
              : rounded[13:0];

  // Register the word
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) dout <= '0;
    else if (count == 4'd12) dout <= word;
  end

endmodule
