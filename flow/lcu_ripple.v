// Ripple carry for the adders of the controller
(* techmap_celltype = "$lcu" *)
module _80_lcu_ripple (P, G, CI, CO);
  parameter WIDTH = 2;

  (* force_downto *)
  input [WIDTH-1:0] P, G;
  input CI;

  (* force_downto *)
  output [WIDTH-1:0] CO;

  genvar i;

  // Chain the carries
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : chain
      if (i == 0) begin : first
        assign CO[i] = G[i] | (P[i] & CI);
      end else begin : later
        assign CO[i] = G[i] | (P[i] & CO[i - 1]);
      end
    end
  endgenerate
endmodule
