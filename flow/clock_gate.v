// the clock gate of rtl/clock_gate.sv as its standard cell, read by the flow instead of the model
module clock_gate (
  input  clk,
  input  enable,
  output gated_clk
);

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );

endmodule
