`timescale 1ns / 1ps

module sequencer #(
  parameter int SETTLE_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       frame,
  input  logic [5:0] shots,
  input  logic [7:0] period,
  input  logic       fired,
  output logic       arm,
  output logic       window,
  output logic       acc,
  output logic       rn_rst,
  output logic       sel,
  output logic       busy,
  output logic       ready,
  output logic       missed
);

  localparam int MAX_SHOTS = 32;
  localparam int MIN_PERIOD = 5;
  localparam int START_CYCLES = 2;

  if (SETTLE_CYCLES < 0 || SETTLE_CYCLES > 255) begin : settle_range
    $error("SETTLE_CYCLES must lie between 0 and 255, the range of the cycle counter");
  end

  typedef enum logic [1:0] {IDLE, START, SHOT, READOUT} phase_t;

  // Only arm, window, acc and shot_end see every clock edge. Shot cycles 0 to 2 are told apart
  // by arm, window and acc, and shot_end marks the last cycle, so at the shortest period the
  // cycle counter stands still through a shot and the shot counter moves once per shot. The
  // other registers sit behind clock gates that open only for the edges that may change them.
  // Their data need only be right on those edges, so the counters have no hold multiplexer.
  phase_t     phase, phase_next;
  logic [7:0] count, count_next;
  logic [4:0] remaining, remaining_next;
  logic       shot_end, shot_end_next;
  logic       arm_next, window_next, acc_next;
  logic       rn_rst_next, sel_next, busy_next, ready_next, missed_next;
  logic       load, start_last, shot_start, count_clear, check_failed;
  logic       count_enable, shot_enable, frame_enable;

  // frame settings, held for the whole frame
  // zero shots reads out the reset level alone, and more than 32 act as 32
  logic [5:0] shots_limited;
  logic [7:0] period_limited;
  logic       no_shots, no_shots_next;
  logic [7:0] count_end, count_end_next;

  assign shots_limited  = (shots > 6'(MAX_SHOTS)) ? 6'(MAX_SHOTS) : shots;
  assign period_limited = (period < 8'(MIN_PERIOD)) ? 8'(MIN_PERIOD) : period;

  assign load           = phase == IDLE && frame;
  assign no_shots_next  = load ? shots_limited == '0 : no_shots;
  assign count_end_next = load ? period_limited - 8'(MIN_PERIOD) : count_end;

  // count stays below START_CYCLES in the start phase, so its low bits tell the last start cycle
  assign start_last = count[$clog2(START_CYCLES) - 1:0] == START_CYCLES - 1;

  // next phase
  always_comb begin
    phase_next = phase;

    case (phase)
      IDLE:
        if (frame)
          phase_next = START;

      START:
        if (start_last) begin
          if (no_shots)
            phase_next = READOUT;
          else
            phase_next = SHOT;
        end

      SHOT:
        if (shot_end && remaining == '0)
          phase_next = READOUT;

      READOUT:
        // ready stays high for at least one cycle, even if frame fell early
        if (ready && !frame)
          phase_next = IDLE;

      default: phase_next = IDLE;
    endcase
  end

  // cycle counter
  // In a shot, count runs from 0 in shot cycle 3 and stops one cycle before the last, which
  // shot_end marks instead; count_end is the count of the cycle before the last. In the
  // readout it stops at SETTLE_CYCLES.
  always_comb begin
    case (phase)
      IDLE:    count_enable = count != '0;
      START:   count_enable = 1'b1;
      SHOT:    count_enable = !arm && (shot_end ? count_end != '0 : count != count_end);
      READOUT: count_enable = int'(count) < SETTLE_CYCLES;
      default: count_enable = 1'b1;
    endcase
  end

  assign count_clear = phase == IDLE
                       || (phase == START && start_last)
                       || (phase == SHOT && count == count_end);
  assign count_next  = count_clear ? '0 : count + 8'd1;

  // shots after the current one
  assign shot_enable    = load || (shot_end && remaining != '0);
  assign remaining_next = load ? 5'(shots_limited - 6'd1) : remaining - 5'd1;

  // registered outputs, decoded from the next state
  assign shot_start    = phase_next == SHOT && (phase == START || shot_end);
  assign shot_end_next = phase == SHOT && !arm && !shot_end && count == count_end;
  assign arm_next      = shot_start || (arm && !acc);
  assign window_next   = shot_start;
  assign acc_next      = arm && !window && !acc;
  assign rn_rst_next   = phase_next == IDLE;
  assign sel_next      = phase_next == READOUT;
  assign busy_next     = phase_next != IDLE;

  // The readout starts at count 0 and counts up to SETTLE_CYCLES, so ready is decoded from count
  // rather than from its next value, which keeps the adder off the frame gate's enable.
  assign ready_next = phase_next == READOUT
                      && (SETTLE_CYCLES == 0
                          || (phase == READOUT && int'(count) + 1 >= SETTLE_CYCLES));

  // fired check, at the end of shot cycle 2
  // In a shot the frame gate opens only for a failed check and at the end of the last shot, so
  // missed is set whenever the gate opens with the shot going on. This keeps fired and acc, which
  // change with every shot, off the register's data.
  assign check_failed = acc && !fired && !missed;
  assign missed_next  = phase_next != IDLE && (missed || (phase == SHOT && phase_next == SHOT));

  // phase, settings and the outputs that change once a frame
  always_comb begin
    case (phase)
      IDLE:    frame_enable = frame;
      START:   frame_enable = start_last;
      SHOT:    frame_enable = (shot_end && remaining == '0) || check_failed;
      READOUT: frame_enable = ready ? !frame : int'(count) + 1 >= SETTLE_CYCLES;
      default: frame_enable = 1'b1;
    endcase
  end

  // clock gates
  logic count_clk, shot_clk, frame_clk;

  clock_gate count_gate (
    .clk       (clk),
    .enable    (count_enable),
    .gated_clk (count_clk)
  );

  clock_gate shot_gate (
    .clk       (clk),
    .enable    (shot_enable),
    .gated_clk (shot_clk)
  );

  clock_gate frame_gate (
    .clk       (clk),
    .enable    (frame_enable),
    .gated_clk (frame_clk)
  );

  // every cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arm      <= 1'b0;
      window   <= 1'b0;
      acc      <= 1'b0;
      shot_end <= 1'b0;
    end else begin
      arm      <= arm_next;
      window   <= window_next;
      acc      <= acc_next;
      shot_end <= shot_end_next;
    end
  end

  // cycle counter
  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else
      count <= count_next;
  end

  // shot counter
  always_ff @(posedge shot_clk or negedge rst_n) begin
    if (!rst_n)
      remaining <= '0;
    else
      remaining <= remaining_next;
  end

  // phase, frame settings and the outputs that change once a frame
  always_ff @(posedge frame_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      no_shots  <= 1'b1;
      count_end <= '0;
      rn_rst    <= 1'b1;
      sel       <= 1'b0;
      busy      <= 1'b0;
      ready     <= 1'b0;
      missed    <= 1'b0;
    end else begin
      phase     <= phase_next;
      no_shots  <= no_shots_next;
      count_end <= count_end_next;
      rn_rst    <= rn_rst_next;
      sel       <= sel_next;
      busy      <= busy_next;
      ready     <= ready_next;
      missed    <= missed_next;
    end
  end

  // fired shots of the frame, read by the benches; it drives no pin, so synthesis drops it
  logic [5:0] fired_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      fired_count <= '0;
    else if (load)
      fired_count <= '0;
    else if (acc && fired)
      fired_count <= fired_count + 6'd1;
  end

endmodule
