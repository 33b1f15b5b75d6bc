`timescale 1ns / 1ps

// the co-simulation shims map ports by position, so the wrapper has one input
// and one output vector, element 0 being the first node of the d_cosim instance
module sequencer_cosim (
  input  wire [0:17] inputs,
  output wire [0:7]  outputs
);

  wire [5:0] shots;
  wire [7:0] period;

  genvar k;
  generate
    for (k = 0; k < 6; k++) begin : shot_bits
      assign shots[k] = inputs[4 + k];
    end
    for (k = 0; k < 8; k++) begin : period_bits
      assign period[k] = inputs[10 + k];
    end
  endgenerate

  sequencer core (
    .clk    (inputs[0]),
    .rst_n  (inputs[1]),
    .frame  (inputs[2]),
    .fired  (inputs[3]),
    .shots  (shots),
    .period (period),
    .arm    (outputs[0]),
    .window (outputs[1]),
    .acc    (outputs[2]),
    .rn_rst (outputs[3]),
    .sel    (outputs[4]),
    .busy   (outputs[5]),
    .ready  (outputs[6]),
    .missed (outputs[7])
  );

  // the flow's routed netlist on the same inputs, its every net recorded for the power figure
  sequencer_routed routed (
    .clk    (inputs[0]),
    .rst_n  (inputs[1]),
    .frame  (inputs[2]),
    .fired  (inputs[3]),
    .shots  (shots),
    .period (period),
    .arm    (),
    .window (),
    .acc    (),
    .rn_rst (),
    .sel    (),
    .busy   (),
    .ready  (),
    .missed ()
  );

  initial begin
    $dumpfile("sequencer.vcd");
    $dumpvars(0, routed);
  end

endmodule
