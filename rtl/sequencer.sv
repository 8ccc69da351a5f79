`timescale 1ns / 1ps

// Start-up sequencer. After reset it loads the preset codes and runs ACQUIRE
// (PI loop with dither, gears stepping down on each balanced window), INJECT
// (filter frozen, injection on), TRIM and TRACK. With start_track set it goes
// from the load straight to TRACK with injection on.
module sequencer #(
  parameter int GEARS             = 3,
  parameter int BALANCE_TOLERANCE = 16,
  parameter int INJECT_PERIODS    = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_track,
  input  logic       early,
  input  logic       spilled,
  input  logic       trim_done,
  output logic [2:0] state,
  output logic       load,
  output logic       restart,
  output logic       pi_enable,
  output logic       ftl_enable,
  output logic       trim_enable,
  output logic [1:0] boost,
  output logic       dither_enable,
  output logic       inj_en,
  output logic       mode_trim
);

  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] INJECT  = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] TRACK   = 3'd4;

  localparam logic [8:0] HALF_WINDOW = 9'd128;

  logic [2:0] state_next;
  logic [7:0] period;
  logic [8:0] early_count;
  logic [8:0] early_total;
  logic       spill_seen;
  logic [1:0] gear;
  logic       window_end;
  logic       balanced;

  assign load        = state == START;
  assign restart     = state_next != state;
  assign pi_enable   = state == ACQUIRE;
  assign ftl_enable  = state == TRACK;
  assign trim_enable = state == TRIM;
  assign boost       = 2'(GEARS - 1) - gear;

  // early/late balance over a window of 256 periods
  assign window_end  = period == 8'd255;
  assign early_total = early_count + {8'd0, early};
  assign balanced    = early_total >= HALF_WINDOW - 9'(BALANCE_TOLERANCE)
                       && early_total <= HALF_WINDOW + 9'(BALANCE_TOLERANCE)
                       && !spill_seen && !spilled;

  always_comb begin
    state_next = state;
    case (state)
      START:   state_next = start_track ? TRACK : ACQUIRE;
      ACQUIRE: if (window_end && balanced && gear == 2'(GEARS - 1)) state_next = INJECT;
      INJECT:  if (period == 8'(INJECT_PERIODS - 1)) state_next = TRIM;
      TRIM:    if (trim_done) state_next = TRACK;
      default: state_next = TRACK;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= START;
      period        <= 8'd0;
      early_count   <= 9'd0;
      spill_seen    <= 1'b0;
      gear          <= 2'd0;
      dither_enable <= 1'b0;
      inj_en        <= 1'b0;
      mode_trim     <= 1'b0;
    end else begin
      state         <= state_next;
      dither_enable <= state_next == ACQUIRE;
      inj_en        <= state_next == INJECT || state_next == TRIM || state_next == TRACK;
      mode_trim     <= state_next == TRIM;

      // period and window counters
      if (restart || window_end) begin
        period      <= 8'd0;
        early_count <= 9'd0;
        spill_seen  <= 1'b0;
      end else begin
        period      <= period + 8'd1;
        early_count <= early_total;
        spill_seen  <= spill_seen || spilled;
      end

      if (state == ACQUIRE && window_end && balanced && gear != 2'(GEARS - 1))
        gear <= gear + 2'd1;
    end
  end

endmodule
