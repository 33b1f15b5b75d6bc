`timescale 1ns / 1ps

module frame_tb;

  localparam int PIXELS = 16;
  localparam int TAPS = 20;
  localparam real PULSE_NS = 2.1;
  localparam int READY_MARGIN_CYCLES = 40;

  // rst_n, dll_en and frame cross vdd/2 halfway up the row bench's 100 ps ramps
  localparam real REQUEST_RAMP_NS = 0.05;

  // the co-simulated sequencer of the row bench drives its pins 160 ps after the reference edge:
  // 10 ps of input bridge, 100 ps of core delay and half of the 100 ps output ramp
  localparam real OUTPUT_DELAY_NS = 0.16;

  integer settle_cycles, shots, period, window_taps, missed_shot, lit, frame_cycle;
  real tref_ns, trigger_ns;
  string out_path;
  integer out;
  bit configured = 0;

  reg ref_clk = 1'b0;
  reg dll_en = 1'b0;
  reg rst_n = 1'b0;
  reg frame = 1'b0;
  reg trig = 1'b0;
  reg light = 1'b0;
  reg win0 = 1'b1;
  reg win1 = 1'b1;
  reg [5:0] shot_setting = 6'd16;
  reg [7:0] period_setting = 8'd5;

  wire arm_q, window_q, acc_q, rn_rst_q, sel_q, busy_q, ready_q, missed_q;
  wire arm, window, acc, rn_rst, sel, busy, ready, missed;
  wire fired;

  sequencer core (
    .clk    (ref_clk),
    .rst_n  (rst_n),
    .frame  (frame),
    .shots  (shot_setting),
    .period (period_setting),
    .fired  (fired),
    .arm    (arm_q),
    .window (window_q),
    .acc    (acc_q),
    .rn_rst (rn_rst_q),
    .sel    (sel_q),
    .busy   (busy_q),
    .ready  (ready_q),
    .missed (missed_q)
  );

  assign #(OUTPUT_DELAY_NS) arm = arm_q;
  assign #(OUTPUT_DELAY_NS) window = window_q;
  assign #(OUTPUT_DELAY_NS) acc = acc_q;
  assign #(OUTPUT_DELAY_NS) rn_rst = rn_rst_q;
  assign #(OUTPUT_DELAY_NS) sel = sel_q;
  assign #(OUTPUT_DELAY_NS) busy = busy_q;
  assign #(OUTPUT_DELAY_NS) ready = ready_q;
  assign #(OUTPUT_DELAY_NS) missed = missed_q;

  streak_row_model model (
    .ref_clk (ref_clk),
    .dll_en  (dll_en),
    .trig    (trig),
    .win0    (win0),
    .win1    (win1),
    .arm     (arm),
    .window  (window),
    .acc     (acc),
    .rn_rst  (rn_rst),
    .sel     (sel),
    .light   (light),
    .fired   (fired)
  );

  function automatic integer integer_plusarg(input string name, input integer fallback,
                                             input integer low, input integer high);
    string text;
    integer value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!model.is_index(text))
      $fatal(1, "frame_tb: +%s=%s is not an integer", name, text);
    value = text.atoi();
    if (value < low || value > high)
      $fatal(1, "frame_tb: +%s=%0d lies outside %0d to %0d", name, value, low, high);
    return value;
  endfunction

  function automatic real at_cycle(input real cycle);
    return cycle * tref_ns;
  endfunction

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  // settings
  initial begin : settings
    settle_cycles = integer_plusarg("settle_cycles", 88, 0, 100000);
    shots = integer_plusarg("shots", 16, 1, 32);
    period = integer_plusarg("period", 5, 5, 255);
    window_taps = integer_plusarg("window", 4, 1, 4);
    missed_shot = integer_plusarg("missed", 0, 0, 32);
    lit = integer_plusarg("lit", 1, 0, 1);
    tref_ns = model.real_plusarg("tref_ns", 4.0);
    trigger_ns = model.real_plusarg("trigger_ns", 1.0);
    if (!(tref_ns > 0.0))
      $fatal(1, "frame_tb: +tref_ns must be positive");
    if (!(trigger_ns >= 0.0 && trigger_ns + PULSE_NS < period * tref_ns))
      $fatal(1, "frame_tb: +trigger_ns must leave the trigger pulse inside its shot period");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "frame_tb: no +out=FILE");
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "frame_tb: cannot write %s", out_path);

    frame_cycle = 5 + settle_cycles;
    shot_setting = shots;
    period_setting = period;
    win0 = window_taps == 2 || window_taps == 4;
    win1 = window_taps >= 3;
    light = lit != 0;
    configured = 1;
  end

  // reference, edge n at (n + 0.5) tref
  initial begin : reference
    integer n;
    wait (configured);
    for (n = 0; ; n++) begin
      wait_until(at_cycle(n + 0.5));
      ref_clk = 1'b1;
      wait_until(at_cycle(n + 1.0));
      ref_clk = 1'b0;
    end
  end

  // reset, enable and frame request, all between reference edges
  initial begin : control
    wait (configured);
    wait_until(at_cycle(2) + REQUEST_RAMP_NS);
    rst_n = 1'b1;
    wait_until(at_cycle(5) + REQUEST_RAMP_NS);
    dll_en = 1'b1;
    wait_until(at_cycle(frame_cycle) + REQUEST_RAMP_NS);
    if (model.lock_cycles < 0)
      $fatal(1, "frame_tb: the model's line has not locked by the frame request (cycle %0d)", frame_cycle);
    frame = 1'b1;
  end

  // one trigger a shot period, the first one a period before the frame's first shot
  initial begin : triggers
    integer shot;
    wait (configured);
    for (shot = 0; ; shot++) begin
      wait_until(at_cycle(frame_cycle + 2.5 + period * (shot - 1)) + trigger_ns);
      if (shot != missed_shot || shot == 0) begin
        trig = 1'b1;
        #(PULSE_NS);
        trig = 1'b0;
      end
    end
  end

  // readout node before the first shot and after each shot
  initial begin : reads
    integer shot, p, k;
    bit first_written;
    wait (configured);
    first_written = 0;
    for (shot = 0; shot <= shots; shot++) begin
      wait_until(at_cycle(frame_cycle + 2 + period * shot));
      for (p = 0; p < PIXELS; p++)
        $fdisplay(out, "vrn %0d %0d %.16e", p, shot, model.vrn[p]);
      if (!first_written && model.transfers > 0) begin
        first_written = 1;
        for (p = 0; p < PIXELS; p++)
          $fdisplay(out, "charge %0d %.16e", p, model.charge[p]);
        $fdisplay(out, "acc_width %.16e", model.acc_width_s);
        for (k = 1; k <= TAPS; k++)
          $fdisplay(out, "tap %0d %.16e", k, model.tap_time_s[k] - model.trigger_time_s);
      end
    end
  end

  // columns once ready
  initial begin : readout
    integer p, peak;
    real drop, peak_signal;
    wait (configured);
    @(posedge ready);
    #(0.8 * tref_ns - OUTPUT_DELAY_NS);
    for (p = 0; p < PIXELS; p++)
      $fdisplay(out, "col %0d %.16e", p, model.col[p]);
    $fdisplay(out, "status %0d %0d", ready === 1'b1, missed === 1'b1);
    $fclose(out);

    peak = 0;
    for (p = 1; p < PIXELS; p++)
      if (model.signal_v[p] > model.signal_v[peak])
        peak = p;
    drop = model.rn_reset_v[peak] - model.vrn[peak];
    peak_signal = model.signal_v[peak];
    $display("model_lock_cycles = %0d", model.lock_cycles);
    $display("model_line_delay_ns = %.6f", model.line_delay_s * 1e9);
    $display("model_acc_width_ns = %.6f", model.acc_width_s * 1e9);
    $display("model_transfers = %0d", model.transfers);
    $display("model_peak_pixel = %0d", peak);
    $display("model_signal_peak_mv = %.3f", peak_signal * 1e3);
    $display("model_drop_peak_mv = %.3f", drop * 1e3);
    $display("model_ready = %0d", ready === 1'b1);
    $display("model_missed = %0d", missed === 1'b1);

    frame = 1'b0;
    #(3 * tref_ns);
    $finish;
  end

  initial begin : timeout
    wait (configured);
    wait_until(at_cycle(frame_cycle + 2.5 + period * shots + 16 + READY_MARGIN_CYCLES));
    $fatal(1, "frame_tb: ready never rose");
  end

endmodule
