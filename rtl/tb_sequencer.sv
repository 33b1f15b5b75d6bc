`timescale 1ns / 1ps

module tb_sequencer;

  localparam int SETTLE = 16;
  localparam logic [7:0] IDLE_OUTPUTS = 8'b0001_0000;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       frame = 1'b0;
  logic       fired = 1'b0;
  logic [5:0] shots = '0;
  logic [7:0] period = 8'd5;
  logic       arm, window, acc, rn_rst, sel, busy, ready, missed;

  int          passed = 0;
  int          failed = 0;
  int          reset_unknowns = 0;
  int          shot_index = 0;
  logic [31:0] unfired = '0;

  sequencer #(.SETTLE_CYCLES(SETTLE)) dut (.*);

  always #2 clk = ~clk;

  // stand-in for the row: tap 20 follows arm with the line delays
  always @(posedge arm)
    if (!unfired[shot_index])
      fired <= #6 1'b1;

  always @(negedge arm) begin
    fired <= #3 1'b0;
    shot_index++;
  end

  function automatic logic [7:0] outputs();
    return {arm, window, acc, rn_rst, sel, busy, ready, missed};
  endfunction

  task automatic check(string what, logic [7:0] want);
    if (outputs() === want) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %t: arm window acc rn_rst sel busy ready missed = %b, expected %b",
               what, $time, outputs(), want);
    end
  endtask

  task automatic check_known(string what);
    int unknown = $countbits(outputs(), 1'bx, 1'bz);
    reset_unknowns += unknown;
    if (unknown == 0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %t: %0d unknown outputs (%b)", what, $time, unknown, outputs());
    end
  endtask

  // outputs after clock edge number index of a frame, counted from the one that sees frame
  function automatic logic [7:0] expected(int index, int count, int length, logic [31:0] skip);
    int   shot, cycle;
    logic miss = 1'b0;

    if (index < 2)
      return 8'b0000_0100;

    shot  = (index - 2) / length;
    cycle = (index - 2) % length;
    for (int k = 0; k < count && k <= shot; k++)
      if (skip[k] && (k < shot || cycle >= 3))
        miss = 1'b1;

    if (shot < count)
      return {cycle <= 2, cycle == 0, cycle == 2, 1'b0, 1'b0, 1'b1, 1'b0, miss};
    return {5'b0000_1, 1'b1, index - 2 - count * length >= SETTLE, miss};
  endfunction

  task automatic run_frame(int requested_count, int requested_length, logic [31:0] skip);
    string name = $sformatf("frame of %0d shots at period %0d", requested_count, requested_length);
    int    count = requested_count > 32 ? 32 : requested_count;
    int    length = requested_length < 5 ? 5 : requested_length;
    int    last = 2 + count * length + SETTLE + 3;

    @(negedge clk);
    unfired    = skip;
    shot_index = 0;
    shots      = requested_count;
    period     = requested_length;
    frame      = 1'b1;

    for (int index = 0; index < last; index++) begin
      @(negedge clk);
      check($sformatf("%s, edge %0d", name, index), expected(index, count, length, skip));
    end

    frame = 1'b0;
    @(negedge clk);
    check({name, ", return to idle"}, IDLE_OUTPUTS);

    if (dut.fired_count == count - $countones(skip)) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: %0d fired shots counted", name, dut.fired_count);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset before any clock edge
    #1 rst_n = 1'b0;
    #0.5 check_known("reset, no clock edge yet");
    check("reset, no clock edge yet", IDLE_OUTPUTS);
    repeat (3) @(negedge clk);
    check_known("reset held over clock edges");
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check("idle", IDLE_OUTPUTS);

    run_frame(3, 5, '0);
    run_frame(16, 5, '0);
    run_frame(3, 25, 32'b010);

    // zero shots, and settings beyond their limits
    run_frame(0, 5, '0);
    run_frame(2, 3, '0);
    run_frame(40, 5, '0);

    // reset in the middle of a shot
    @(negedge clk);
    frame = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b0;
    #0.5 check("reset during a shot", IDLE_OUTPUTS);
    check_known("reset during a shot");
    frame = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check("idle after reset", IDLE_OUTPUTS);

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sequencer bench failed");
    $finish(0);
  end

endmodule
