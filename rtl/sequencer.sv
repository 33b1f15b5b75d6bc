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

  phase_t     phase, phase_next;
  logic [7:0] cycle, cycle_next;
  logic [5:0] shot, shot_next;
  logic [5:0] shot_count;
  logic [7:0] last_cycle;
  logic [5:0] fired_count;

  // frame settings, held for the whole frame
  // zero shots reads out the reset level alone, and more than 32 act as 32
  logic [5:0] shots_limited;
  logic [7:0] period_limited;

  assign shots_limited  = (shots > 6'(MAX_SHOTS)) ? 6'(MAX_SHOTS) : shots;
  assign period_limited = (period < 8'(MIN_PERIOD)) ? 8'(MIN_PERIOD) : period;

  // next state
  always_comb begin
    phase_next = phase;
    cycle_next = cycle + 8'd1;
    shot_next  = shot;

    case (phase)
      IDLE: begin
        cycle_next = '0;
        shot_next  = '0;
        if (frame)
          phase_next = START;
      end

      START: begin
        if (cycle == 8'(START_CYCLES - 1)) begin
          cycle_next = '0;
          if (shot_count == '0)
            phase_next = READOUT;
          else
            phase_next = SHOT;
        end
      end

      SHOT: begin
        if (cycle == last_cycle) begin
          cycle_next = '0;
          shot_next  = shot + 6'd1;
          if (shot + 6'd1 == shot_count)
            phase_next = READOUT;
        end
      end

      READOUT: begin
        // ready stays high for at least one cycle, even if frame fell early
        if (cycle >= 8'(SETTLE_CYCLES))
          cycle_next = cycle;
        if (ready && !frame)
          phase_next = IDLE;
      end

      default: phase_next = IDLE;
    endcase
  end

  // state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      cycle <= '0;
      shot  <= '0;
    end else begin
      phase <= phase_next;
      cycle <= cycle_next;
      shot  <= shot_next;
    end
  end

  // frame settings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shot_count <= '0;
      last_cycle <= 8'(MIN_PERIOD - 1);
    end else if (phase == IDLE && frame) begin
      shot_count <= shots_limited;
      last_cycle <= period_limited - 8'd1;
    end
  end

  // fired check, at the end of shot cycle 2
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fired_count <= '0;
      missed      <= 1'b0;
    end else begin
      if (phase == IDLE && frame)
        fired_count <= '0;

      if (phase_next == IDLE)
        missed <= 1'b0;
      else if (phase == SHOT && cycle == 8'd2) begin
        if (fired)
          fired_count <= fired_count + 6'd1;
        else
          missed <= 1'b1;
      end
    end
  end

  // registered outputs, decoded from the next state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arm    <= 1'b0;
      window <= 1'b0;
      acc    <= 1'b0;
      rn_rst <= 1'b1;
      sel    <= 1'b0;
      busy   <= 1'b0;
      ready  <= 1'b0;
    end else begin
      arm    <= phase_next == SHOT && cycle_next <= 8'd2;
      window <= phase_next == SHOT && cycle_next == 8'd0;
      acc    <= phase_next == SHOT && cycle_next == 8'd2;
      rn_rst <= phase_next == IDLE;
      sel    <= phase_next == READOUT;
      busy   <= phase_next != IDLE;
      ready  <= phase_next == READOUT && cycle_next >= 8'(SETTLE_CYCLES);
    end
  end

endmodule
