`timescale 1ns / 1ps

module tb_sequencer_reset;

  localparam real TREF_NS = 4.0;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       frame = 1'bx;
  logic [5:0] shots = 'x;
  logic [7:0] period = 'x;
  logic       fired = 1'bx;
  logic       arm, window, acc, rn_rst, sel, busy, ready, missed;

  bit clock_on = 0;
  int reset_unknowns = 0;
  int samples = 0;

  sequencer dut (.*);

  always begin
    wait (clock_on);
    clk = 1'b0;
    #(TREF_NS / 2) clk = 1'b1;
    #(TREF_NS / 2);
  end

  // row stand-in: tap 20 follows arm by a few nanoseconds
  always @(arm)
    if (clock_on && frame !== 1'bx)
      fired <= #6 arm;

  function automatic logic [7:0] outputs();
    return {arm, window, acc, rn_rst, sel, busy, ready, missed};
  endfunction

  task automatic count(string when);
    int unknown = $countbits(outputs(), 1'bx, 1'bz);
    samples++;
    reset_unknowns += unknown;
    if (unknown != 0)
      $display("UNKNOWN %s at %t: arm window acc rn_rst sel busy ready missed = %b", when, $time, outputs());
  endtask

  task automatic count_cycles(string when, int cycles);
    repeat (cycles) begin
      @(negedge clk);
      count(when);
    end
  endtask

  // every register and clock gate latch of the sequencer but the phase, set unknown
  // Icarus cannot force an enumerated variable to x, so the phase keeps its shot
  task automatic scramble();
    force dut.count = 'x;
    force dut.remaining = 'x;
    force dut.shot_end = 1'bx;
    force dut.no_shots = 1'bx;
    force dut.count_end = 'x;
    force dut.fired_count = 'x;
    force dut.missed = 1'bx;
    force dut.arm = 1'bx;
    force dut.window = 1'bx;
    force dut.acc = 1'bx;
    force dut.rn_rst = 1'bx;
    force dut.sel = 1'bx;
    force dut.busy = 1'bx;
    force dut.ready = 1'bx;
    force dut.count_gate.enable_latched = 1'bx;
    force dut.shot_gate.enable_latched = 1'bx;
    force dut.frame_gate.enable_latched = 1'bx;
    #0.1;
    release dut.count;
    release dut.remaining;
    release dut.shot_end;
    release dut.no_shots;
    release dut.count_end;
    release dut.fired_count;
    release dut.missed;
    release dut.arm;
    release dut.window;
    release dut.acc;
    release dut.rn_rst;
    release dut.sel;
    release dut.busy;
    release dut.ready;
    release dut.count_gate.enable_latched;
    release dut.shot_gate.enable_latched;
    release dut.frame_gate.enable_latched;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up: no clock and every input unknown
    if ($countbits(outputs(), 1'bx) == 0)
      $fatal(1, "the outputs were known before the first reset");
    #1 rst_n = 1'b0;
    #0.5 count("reset from power-up, no clock edge yet");

    // clock with every other input still unknown
    clock_on = 1;
    count_cycles("reset held, inputs unknown", 4);

    // release between edges into idle
    frame = 1'b0;
    shots = 6'd3;
    period = 8'd5;
    fired = 1'b0;
    @(negedge clk);
    #1 rst_n = 1'b1;
    count_cycles("idle after reset", 4);

    // a frame after reset
    frame = 1'b1;
    count_cycles("frame after reset", 2 + 3 * 5 + 20);
    frame = 1'b0;
    count_cycles("idle after the frame", 3);

    // unknown state in the middle of a shot, reset between edges
    frame = 1'b1;
    count_cycles("second frame", 6);
    #0.7 scramble();
    if ($countbits(outputs(), 1'bx) == 0)
      $fatal(1, "the outputs stayed known when the registers were set unknown");
    #0.3 rst_n = 1'b0;
    #0.5 count("reset from an unknown state in a shot, no clock edge yet");
    count_cycles("reset held from an unknown state", 3);

    // unknown inputs while reset is held, then a release on a clock edge with frame high
    frame = 1'bx;
    shots = 'x;
    period = 'x;
    count_cycles("reset held, inputs unknown again", 2);
    frame = 1'b1;
    shots = 6'd2;
    period = 8'd25;
    @(posedge clk);
    rst_n <= 1'b1;
    count_cycles("frame from a release on a clock edge", 2 + 2 * 25 + 20);
    frame = 1'b0;
    count_cycles("idle at the end", 3);

    if (samples == 0)
      $fatal(1, "the reset test took no samples");
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

  initial begin : timeout
    #5000;
    $fatal(1, "the reset test did not finish");
  end

endmodule
