`timescale 1ns / 1ps

// behavioural clock gate; the flow maps it onto sky130_fd_sc_hd__dlclkp_1 (flow/clock_gate.v)
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  // the latch is closed while clk is high, so an enable that changes then cannot cut a pulse
  always_latch
    if (!clk)
      enable_latched <= enable;

  assign gated_clk = clk & enable_latched;

endmodule
