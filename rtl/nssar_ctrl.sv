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

  logic [1:0] reset_sync;
  logic reset_n;
  logic [3:0] count;
  logic [3:0] next;
  logic [2:0] bit_index;
  logic [WEIGHT_WIDTH-1:0] weight [8];
  logic signed [SUM_WIDTH-1:0] term [8];
  logic signed [SUM_WIDTH-1:0] sum;
  logic signed [SUM_WIDTH-1:0] rounded;
  logic [13:0] word;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Decode frame position
  assign next = count + 4'd1;
  assign bit_index = 3'(4'd11 - count);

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
      bias_en <= next >= 4'd11 && next <= 4'd14;
      bf_en   <= next >= 4'd12 && next <= 4'd14;
      fast    <= next == 4'd12;
      dvalid  <= next == 4'd13;
      ready   <= cal_skip;
      if (next == 4'd12) clr <= 1'b0;
      if (next == 4'd15) begin
        pp   <= ~pp;
        chop <= ~chop;
      end
    end
  end

  // Resolve one bit a cycle
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dp <= MSB_TRIAL;
    end else if (count >= 4'd4 && count <= 4'd11) begin
      dp[bit_index] <= cmp;
      if (bit_index != 3'd0) dp[bit_index - 3'd1] <= 1'b1;
    end else if (next == 4'd15) begin
      dp <= MSB_TRIAL;
    end
  end

  assign dn = ~dp;
  assign tp = 1'b0;
  assign tn = 1'b0;

  // Hold the bit weights
  // Calibration will write weights 5 to 7, so they stay registers.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int i = 0; i < 8; i++) weight[i] <= WEIGHT_WIDTH'(1) << (i + FRACTION);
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
