// nssar controller for d_cosim
`timescale 1ns/1ps

// Pack the ports
// XSPICE maps a bracketed port list most significant bit first, and the
// output ports follow in declaration order, so the instance lists
// [clk rst_n cal_skip cmp] and then the 43 outputs in this order:
//   in_vec[3] clk, in_vec[2] rst_n, in_vec[1] cal_skip, in_vec[0] cmp
//   out_vec[26] cal, [25] sample, [24] conv, [23] bias_en, [22] bf_en, [21] fast,
//   [20] pp, [19] chop, [18] clr, [17:10] dp[7:0], [9:2] dn[7:0], [1] tp, [0] tn
//   word_vec[15:2] dout[13:0], [1] dvalid, [0] ready
// The outputs are split into two vectors because the Icarus shim of d_cosim
// reads only the low 32 bits of a wider port and hangs on some widths.
module nssar_ctrl_cosim (
    input  wire [3:0]  in_vec,
    output wire [26:0] out_vec,
    output wire [15:0] word_vec
);

  nssar_ctrl ctrl (
      .clk     (in_vec[3]),
      .rst_n   (in_vec[2]),
      .cal_skip(in_vec[1]),
      .cmp     (in_vec[0]),
      .cal     (out_vec[26]),
      .sample  (out_vec[25]),
      .conv    (out_vec[24]),
      .bias_en (out_vec[23]),
      .bf_en   (out_vec[22]),
      .fast    (out_vec[21]),
      .pp      (out_vec[20]),
      .chop    (out_vec[19]),
      .clr     (out_vec[18]),
      .dp      (out_vec[17:10]),
      .dn      (out_vec[9:2]),
      .tp      (out_vec[1]),
      .tn      (out_vec[0]),
      .dout    (word_vec[15:2]),
      .dvalid  (word_vec[1]),
      .ready   (word_vec[0])
  );

endmodule
