// Simulation model of the kit's latch clock gate sg13g2_lgcp_1, for Icarus
`timescale 1ns/1ps

// Synthesis takes the cell from the kit's Liberty view instead.
`ifndef SYNTHESIS
module sg13g2_lgcp_1 (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);

  reg enabled;

  // Hold the enable while the clock is high
  always @(CLK or GATE) if (!CLK) enabled <= GATE;

  assign GCLK = CLK & enabled;

endmodule
`endif
