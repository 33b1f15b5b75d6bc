`timescale 1ns / 1ps

module tb_sequencer_model;

  localparam real TREF_NS = 4.0;
  localparam int SETTLE = 16;
  localparam int PIXELS = 16;
  localparam int MAX_SHOTS = 32;
  localparam int LOCK_WAIT_CYCLES = 100;
  localparam logic [6:0] IDLE_OUTPUTS = 7'b0001000;

  // the co-simulated sequencer drives the analog top 160 ps after the reference edge
  localparam real OUTPUT_DELAY_NS = 0.16;

  // a transfer lowers RN by the dark step and the Acc feedthrough at least, some 18 mV at tt
  localparam real STEP_MIN_V = 5e-3;

  typedef enum int {NORMAL, NONE, LATE, DOUBLE_CYCLE0, DOUBLE_CYCLE1, DOUBLE_CYCLE2, EARLY, OUTSIDE} trigger_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       frame = 1'b0;
  logic [5:0] shots = '0;
  logic [7:0] period = 8'd5;
  logic       fired;
  logic       arm, window, acc, rn_rst, sel, busy, ready, missed;

  logic dll_en = 1'b0;
  logic trig = 1'b0;
  logic light = 1'b1;
  wire  arm_row, window_row, acc_row, rn_rst_row, sel_row;

  int       failures = 0;
  int       checks = 0;
  int       edges = 0;
  trigger_t plan [MAX_SHOTS];

  // frame under way, in reference edges counted from the first
  bit frame_set = 0;
  int start_edge = 0;
  int idle_edge = 0;
  int frame_shots = 0;
  int frame_period = 5;
  int first_unfired = -1;
  string frame_name = "";

  // missed is a flag of the whole frame, so each frame reports its first wrong cycle only
  bit missed_reported = 0;

  sequencer #(.SETTLE_CYCLES(SETTLE)) dut (
    .clk, .rst_n, .frame, .shots, .period, .fired,
    .arm, .window, .acc, .rn_rst, .sel, .busy, .ready, .missed
  );

  assign #(OUTPUT_DELAY_NS) arm_row = arm;
  assign #(OUTPUT_DELAY_NS) window_row = window;
  assign #(OUTPUT_DELAY_NS) acc_row = acc;
  assign #(OUTPUT_DELAY_NS) rn_rst_row = rn_rst;
  assign #(OUTPUT_DELAY_NS) sel_row = sel;

  streak_row_model model (
    .ref_clk (clk),
    .dll_en  (dll_en),
    .trig    (trig),
    .win0    (1'b1),
    .win1    (1'b1),
    .arm     (arm_row),
    .window  (window_row),
    .acc     (acc_row),
    .rn_rst  (rn_rst_row),
    .sel     (sel_row),
    .light   (light),
    .fired   (fired)
  );

  // reference, edge n at (n + 0.5) T
  function automatic real edge_time(int n);
    return (n + 0.5) * TREF_NS;
  endfunction

  task automatic wait_until(real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  initial begin : reference
    for (int n = 0; ; n++) begin
      wait_until(edge_time(n));
      clk = 1'b1;
      wait_until(edge_time(n) + TREF_NS / 2);
      clk = 1'b0;
    end
  end

  always @(posedge clk)
    edges++;

  task automatic fail(string what);
    failures++;
    $display("FAIL %s at %t: %s", frame_name, $realtime, what);
  endtask

  task automatic check(bit good, string what);
    checks++;
    if (!good)
      fail(what);
  endtask

  // outputs expected in the cycle after edge n, from the frame timing
  // {arm, window, acc, rn_rst, sel, busy, ready}
  function automatic logic [6:0] expected(int n);
    int k, cycle;
    if (!frame_set || n < start_edge || n >= idle_edge)
      return IDLE_OUTPUTS;
    k = n - start_edge;
    if (k < 2)
      return 7'b0000010;
    k -= 2;
    if (k < frame_shots * frame_period) begin
      cycle = k % frame_period;
      return {cycle <= 2, cycle == 0, cycle == 2, 4'b0010};
    end
    k -= frame_shots * frame_period;
    return {6'b000011, k >= SETTLE};
  endfunction

  // missed is clear until the check of the first shot that cannot fire, and set through the readout
  function automatic int expected_missed(int n);
    int k;
    if (!frame_set || n < start_edge || n >= idle_edge)
      return 0;
    k = n - start_edge - 2;
    if (first_unfired < 0 || k < first_unfired * frame_period + 3)
      return 0;
    if (k >= frame_shots * frame_period)
      return 1;
    return -1;
  endfunction

  // pins, halfway between reference edges
  always @(negedge clk) begin : pins
    int n;
    logic [6:0] want, seen;
    int want_missed;
    n = edges - 1;
    if (rst_n === 1'b1 && n >= 0) begin
      want = expected(n);
      seen = {arm, window, acc, rn_rst, sel, busy, ready};
      checks++;
      if (seen !== want)
        fail($sformatf("cycle after edge %0d: arm window acc rn_rst sel busy ready = %b, expected %b",
                       n - start_edge, seen, want));
      want_missed = expected_missed(n);
      if (want_missed >= 0) begin
        checks++;
        if (missed !== want_missed[0] && !missed_reported) begin
          missed_reported = 1;
          if (first_unfired < 0)
            fail($sformatf("cycle after edge %0d: missed = %b in a frame whose every shot launched",
                           n - start_edge, missed));
          else
            fail($sformatf("cycle after edge %0d: missed = %b, expected %0d with shot %0d not launched",
                           n - start_edge, missed, want_missed, first_unfired));
        end
      end
    end
  end

  // trigger pulses of one shot, after the edge of its shot cycle 0
  task automatic pulses(trigger_t kind, output int count, output real first_ns, output real first_width_ns,
                        output real second_ns, output real second_width_ns);
    count = 1;
    first_ns = 1.0;
    first_width_ns = 2.1;
    second_ns = 0.0;
    second_width_ns = 0.0;
    case (kind)
      NONE: count = 0;
      LATE: first_ns = 3.5;
      DOUBLE_CYCLE0: begin
        count = 2;
        first_ns = 0.5;
        first_width_ns = 1.0;
        second_ns = 2.5;
        second_width_ns = 1.0;
      end
      DOUBLE_CYCLE1: begin
        count = 2;
        second_ns = TREF_NS + 1.0;
        second_width_ns = 1.0;
      end
      DOUBLE_CYCLE2: begin
        count = 2;
        second_ns = 2 * TREF_NS + 1.0;
        second_width_ns = 1.0;
      end
      // rises 1 ns before the window opens and stays high into it
      EARLY: begin
        first_ns = -1.0;
        first_width_ns = 3.0;
      end
      OUTSIDE: first_ns = TREF_NS + 1.0;
      default: ;
    endcase
  endtask

  function automatic bit launches_line(trigger_t kind);
    return !(kind == NONE || kind == EARLY || kind == OUTSIDE);
  endfunction

  task automatic pulse(real at_ns, real width_ns);
    wait_until(at_ns);
    trig = 1'b1;
    #(width_ns);
    trig = 1'b0;
  endtask

  // one shot at the model: triggers, then its launch and RN
  task automatic run_shot(int shot);
    real shot_ns, first_ns, first_width_ns, second_ns, second_width_ns;
    real start_v [PIXELS];
    int launches, transfers, count, steps;
    bit launch;
    trigger_t kind;
    string name;

    shot_ns = edge_time(start_edge + 2 + shot * frame_period);
    kind = plan[shot];
    launch = launches_line(kind);
    name = $sformatf("shot %0d (%s)", shot, kind.name());
    pulses(kind, count, first_ns, first_width_ns, second_ns, second_width_ns);

    wait_until(shot_ns - TREF_NS / 2);
    launches = model.launches;
    transfers = model.transfers;
    for (int p = 0; p < PIXELS; p++)
      start_v[p] = model.vrn[p];

    if (shot == 0)
      for (int p = 0; p < PIXELS; p++)
        check(start_v[p] == model.rn_reset_v[p],
              $sformatf("pixel %0d RN at %.4f V before the first shot, not released from its reset level", p, start_v[p]));

    if (count > 0)
      pulse(shot_ns + first_ns, first_width_ns);
    if (count > 1)
      pulse(shot_ns + second_ns, second_width_ns);

    wait_until(shot_ns + (frame_period - 0.5) * TREF_NS);
    check(model.launches - launches == int'(launch),
          $sformatf("%s: %0d launches, expected %0d", name, model.launches - launches, launch));
    if (launch)
      check(model.trigger_time_s * 1e9 - (shot_ns + first_ns) < 1e-3 &&
            model.trigger_time_s * 1e9 - (shot_ns + first_ns) > -1e-3,
            $sformatf("%s: launched at %.3f ns, its first trigger rose at %.3f ns",
                      name, model.trigger_time_s * 1e9, shot_ns + first_ns));
    check(model.transfers - transfers == int'(launch),
          $sformatf("%s: %0d transfers onto RN, expected %0d", name, model.transfers - transfers, launch));

    steps = 0;
    for (int p = 0; p < PIXELS; p++) begin
      if (launch && start_v[p] - model.vrn[p] >= STEP_MIN_V)
        steps++;
      if (!launch && start_v[p] == model.vrn[p])
        steps++;
    end
    check(steps == PIXELS,
          $sformatf("%s: %0d of %0d pixels %s", name, PIXELS - steps, PIXELS,
                    launch ? "did not step down on RN" : "moved on RN without a launch"));
  endtask

  // a frame: request, shots, readout, release
  task automatic run_frame(string name, int count, int length, bit request_on_edge, bit release_on_edge);
    int request_edge, ready_edge, release_edge;

    wait_until(edge_time(edges) - TREF_NS / 4);
    request_edge = edges + 1;
    frame_name = $sformatf("%s (%0d shots at period %0d)", name, count, length);
    frame_shots = count;
    frame_period = length;
    shots = count;
    period = length;
    first_unfired = -1;
    for (int s = count - 1; s >= 0; s--)
      if (!launches_line(plan[s]))
        first_unfired = s;

    // on the edge the request is driven as a register would, so that edge still sees it low
    start_edge = request_edge + 1;
    idle_edge = 1 << 30;
    missed_reported = 0;
    frame_set = 1;
    if (request_on_edge) begin
      wait_until(edge_time(request_edge));
      frame <= 1'b1;
    end else begin
      wait_until(edge_time(request_edge) + TREF_NS / 2);
      frame = 1'b1;
    end

    for (int s = 0; s < count; s++)
      run_shot(s);

    ready_edge = start_edge + 2 + count * length + SETTLE;
    release_edge = ready_edge + 3;
    wait_until(edge_time(ready_edge) + TREF_NS / 2);
    check(model.col[0] != 0.0, "column 0 reads 0 V while sel is high");
    idle_edge = release_edge + 1;
    if (release_on_edge) begin
      wait_until(edge_time(release_edge));
      frame <= 1'b0;
    end else begin
      wait_until(edge_time(release_edge) + TREF_NS / 2);
      frame = 1'b0;
    end

    wait_until(edge_time(idle_edge) + TREF_NS / 2);
    for (int p = 0; p < PIXELS; p++)
      check(model.vrn[p] == model.rn_reset_v[p],
            $sformatf("pixel %0d RN at %.4f V after the frame, not back at its reset level", p, model.vrn[p]));
    repeat (3) @(negedge clk);
  endtask

  task automatic clear_plan();
    for (int s = 0; s < MAX_SHOTS; s++)
      plan[s] = NORMAL;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    clear_plan();

    wait_until(edge_time(2) - TREF_NS / 4);
    rst_n = 1'b1;
    wait_until(edge_time(5) - TREF_NS / 4);
    dll_en = 1'b1;
    wait_until(edge_time(5 + LOCK_WAIT_CYCLES) - TREF_NS / 4);
    if (model.lock_cycles < 0)
      $fatal(1, "the model's line has not locked %0d cycles after the enable", LOCK_WAIT_CYCLES);

    run_frame("full frame", 16, 5, 0, 0);
    run_frame("single shot, request and release on an edge", 1, 5, 1, 1);
    run_frame("longest frame", 32, 5, 0, 1);
    run_frame("10 MHz shots, request on an edge", 16, 25, 1, 0);

    plan[6] = NONE;
    run_frame("missed trigger", 16, 5, 0, 0);
    clear_plan();
    run_frame("frame after a missed one", 16, 5, 0, 0);

    plan[0] = NONE;
    run_frame("single shot without a trigger", 1, 25, 1, 0);
    clear_plan();

    plan[2] = LATE;
    plan[11] = LATE;
    run_frame("late triggers", 16, 5, 0, 0);
    clear_plan();

    plan[3] = LATE;
    run_frame("late trigger at 10 MHz", 4, 25, 0, 1);
    clear_plan();

    plan[5] = DOUBLE_CYCLE0;
    run_frame("double trigger in shot cycle 0", 16, 5, 0, 0);
    clear_plan();

    plan[9] = DOUBLE_CYCLE1;
    run_frame("second trigger in shot cycle 1", 16, 5, 0, 0);
    clear_plan();

    plan[13] = DOUBLE_CYCLE2;
    run_frame("second trigger in shot cycle 2", 16, 5, 0, 0);
    clear_plan();

    plan[3] = EARLY;
    run_frame("early trigger", 8, 5, 0, 0);
    clear_plan();

    plan[1] = OUTSIDE;
    run_frame("trigger after the window", 4, 25, 0, 0);
    clear_plan();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin : timeout
    #200000;
    $fatal(1, "the sequencer bench did not finish");
  end

endmodule
