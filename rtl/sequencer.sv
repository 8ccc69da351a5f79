`timescale 1ns / 1ps

// Start-up and lock sequencer. After reset it loads the preset codes and runs
// ACQUIRE (PI loop with dither, gears stepping down on each balanced window, the
// loop-gain calibration in the last gear), INJECT, TRIM and TRACK, where lock
// is asserted after a clean window. ACQUIRE's first gear begins with a band
// search. A slip or the fine code at a rail sends it back to ACQUIRE, a lost
// reference to HOLD, and CAL_FAIL is raised on a rail or a state that outlasts
// four times its budget.
module sequencer #(
  parameter int TRIM_WIDTH        = 8,
  parameter int BALANCE_TOLERANCE = 16,
  parameter int INJECT_PERIODS    = 64,
  parameter int HOLD_PERIODS      = 64,
  parameter int PAUSE_PERIODS     = 32,
  parameter int RAIL_PERIODS      = 256,
  parameter int ACQUIRE_LIMIT     = 8000,
  parameter int INJECT_LIMIT      = 300,
  // TRIM's budget is the binary search, a coarse walk over an eighth of the
  // codes and 40 frames for the fine gear, at two periods a frame.
  parameter int TRIM_LIMIT        = 4 * 2 * (TRIM_WIDTH + (1 << (TRIM_WIDTH - 3)) + 40),
  parameter int TRACK_LIMIT       = 2000
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_track,
  input  logic [1:0] preset_nsel,
  input  logic [1:0] gear_count,
  input  logic       early,
  input  logic       spilled,
  input  logic       trim_done,
  input  logic       lor,
  input  logic       below_floor,
  input  logic [1:0] ref_step,
  input  logic       slip,
  input  logic       short_slip,
  input  logic       ftl_decision,
  input  logic       dec,
  input  logic       fine_rail,
  input  logic       band_fine_rail,
  input  logic       trim_rail,
  input  logic       cal_done,
  input  logic       searching,
  input  logic       frame_tick,
  input  logic       write_nsel,
  input  logic [1:0] write_nsel_value,
  output logic [2:0] state,
  output logic       load,
  output logic       restart,
  output logic       hold,
  output logic       pi_enable,
  output logic       ftl_enable,
  output logic       trim_enable,
  output logic       background,
  output logic       realign,
  output logic       calibrate,
  output logic       band_raise,
  output logic       search,
  output logic [1:0] boost,
  output logic       dither_enable,
  output logic       inj_en,
  output logic       mode_trim,
  output logic [1:0] nsel,
  output logic       lock,
  output logic       cal_fail
);

  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] INJECT  = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] TRACK   = 3'd4;
  localparam logic [2:0] HOLD    = 3'd5;

  localparam logic [8:0] HALF_WINDOW = 9'd128;

  logic [1:0]  last_gear;
  logic        final_gear;
  logic [2:0]  state_next;
  logic [7:0]  period;
  logic        window_end;
  logic [8:0]  early_count;
  logic [8:0]  early_total;
  logic        spill_seen;
  logic        slip_seen;
  logic        short_seen;
  logic        balanced;
  logic [1:0]  gear;
  logic        acquired;
  logic        measuring;
  logic [9:0]  ref_edges;
  logic [9:0]  ref_edges_next;
  logic        ref_edges_close;
  logic        gain_ready;
  logic [13:0] timer;
  logic        timeout;
  logic [8:0]  rail_periods;
  logic [6:0]  moving;
  logic [1:0]  quiet;
  logic [5:0]  pause;
  logic [7:0]  decisions;
  logic [7:0]  decision_ones;
  logic        dithering;
  logic        nsel_pending;
  logic [1:0]  nsel_value;
  logic        nsel_apply;
  logic        lost_lock;
  logic        hold_exit;
  logic        enter_acquire;

  assign last_gear  = gear_count == 2'd0 ? 2'd0 : gear_count - 2'd1;
  assign final_gear = gear >= last_gear;
  assign load       = state == START;
  assign hold       = state == HOLD;
  assign restart    = state_next != state || enter_acquire;
  assign pi_enable  = state == ACQUIRE && !measuring && !searching;
  assign ftl_enable = state == TRACK && pause == 6'd0;
  assign background = ftl_enable;
  assign trim_enable = state == TRIM;
  assign calibrate  = pi_enable && final_gear && !gain_ready;
  assign boost      = final_gear ? 2'd0 : last_gear - gear;

  // a ring too slow for the LOR flag is lifted a band every 64 periods
  assign band_raise = pi_enable && below_floor && period[5:0] == 6'd63;

  // windows of 256 periods
  assign window_end  = period == 8'd255;
  assign early_total = early_count + {8'd0, early};
  assign balanced    = early_total >= HALF_WINDOW - 9'(BALANCE_TOLERANCE)
                       && early_total <= HALF_WINDOW + 9'(BALANCE_TOLERANCE)
                       && !spill_seen && !spilled && !slip_seen && !slip;
  assign dithering   = decisions >= 8'd16 && {decision_ones, 2'b00} >= {2'b00, decisions}
                       && {decision_ones, 2'b00} <= {2'b00, decisions} + {1'b0, decisions, 1'b0};
  assign ref_edges_next = ref_edges + {8'd0, ref_step};

  // Within one edge in 256 the error is below 16 MHz, which the second gear
  // slews in 4 us. Anything more takes the first gear and a band search.
  assign ref_edges_close = ref_edges_next >= 10'd255 && ref_edges_next <= 10'd257 && last_gear != 2'd0;
  assign search          = state_next == ACQUIRE
                           && (restart ? !acquired : state == ACQUIRE && measuring && window_end && !ref_edges_close);

  // a write of N waits for the frame boundary, and a lost reference for nothing
  assign nsel_apply    = nsel_pending && frame_tick && state != START && state != HOLD;
  assign lost_lock     = (state == INJECT || state == TRIM || state == TRACK) && slip
                         || state == TRACK && fine_rail;
  assign hold_exit     = moving == 7'(HOLD_PERIODS);
  assign enter_acquire = state == ACQUIRE && nsel_apply;

  always_comb begin
    case (state)
      ACQUIRE: timeout = timer == 14'(ACQUIRE_LIMIT);
      INJECT:  timeout = timer == 14'(INJECT_LIMIT);
      TRIM:    timeout = timer == 14'(TRIM_LIMIT);
      TRACK:   timeout = timer == 14'(TRACK_LIMIT) && !lock;
      default: timeout = 1'b0;
    endcase
  end

  always_comb begin
    state_next = state;
    case (state)
      START:   state_next = start_track ? TRACK : ACQUIRE;
      ACQUIRE: if (window_end && balanced && final_gear && gain_ready && !measuring && !searching)
                 state_next = INJECT;
      INJECT:  if (period == 8'(INJECT_PERIODS - 1)) state_next = TRIM;
      TRIM:    if (trim_done) state_next = TRACK;
      TRACK:   ;
      default: if (hold_exit) state_next = ACQUIRE;
    endcase
    if (state != START && state != HOLD && (lost_lock || nsel_apply))
      state_next = ACQUIRE;
    if (state != START && lor)
      state_next = HOLD;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= START;
      period        <= 8'd0;
      early_count   <= 9'd0;
      spill_seen    <= 1'b0;
      slip_seen     <= 1'b0;
      short_seen    <= 1'b0;
      gear          <= 2'd0;
      acquired      <= 1'b0;
      measuring     <= 1'b0;
      ref_edges     <= 10'd0;
      gain_ready    <= 1'b0;
      timer         <= 14'd0;
      rail_periods  <= 9'd0;
      moving        <= 7'd0;
      quiet         <= 2'd0;
      pause         <= 6'd0;
      decisions     <= 8'd0;
      decision_ones <= 8'd0;
      nsel_pending  <= 1'b0;
      nsel_value    <= 2'd0;
      nsel          <= 2'd0;
      lock          <= 1'b0;
      cal_fail      <= 1'b0;
      dither_enable <= 1'b0;
      inj_en        <= 1'b0;
      mode_trim     <= 1'b0;
      realign       <= 1'b0;
    end else begin
      state         <= state_next;
      dither_enable <= state_next == ACQUIRE && !(restart ? acquired : measuring) && !search && !searching;
      inj_en        <= state_next == INJECT || state_next == TRIM || state_next == TRACK;
      mode_trim     <= state_next == TRIM;
      realign       <= 1'b0;

      if (load)
        nsel <= preset_nsel;

      // register write of N
      if (write_nsel) begin
        nsel_pending <= 1'b1;
        nsel_value   <= write_nsel_value;
      end
      if (nsel_apply) begin
        nsel_pending <= 1'b0;
        nsel         <= nsel_value;
      end

      // state timer, frozen in HOLD and counting unlocked time in TRACK
      if (restart || lock)
        timer <= 14'd0;
      else if (state != HOLD && !timeout)
        timer <= timer + 14'd1;
      if (timeout)
        cal_fail <= 1'b1;

      // band and fine at a rail together
      if (state == ACQUIRE && band_fine_rail)
        rail_periods <= rail_periods + 9'd1;
      else
        rail_periods <= 9'd0;
      if (rail_periods == 9'(RAIL_PERIODS - 1) || (state == TRIM || state == TRACK) && trim_rail)
        cal_fail <= 1'b1;

      // Window counters. The search leaves the PFD's phase anywhere, so the
      // first window after it is marked as spilled and never balances.
      if (restart || window_end || state == HOLD || cal_done || searching) begin
        period        <= 8'd0;
        early_count   <= 9'd0;
        spill_seen    <= searching;
        slip_seen     <= 1'b0;
        short_seen    <= 1'b0;
        decisions     <= 8'd0;
        decision_ones <= 8'd0;
      end else begin
        period        <= period + 8'd1;
        early_count   <= early_total;
        spill_seen    <= spill_seen || spilled;
        slip_seen     <= slip_seen || slip;
        short_seen    <= short_seen || short_slip;
        if (ftl_decision) begin
          decisions     <= decisions + 8'd1;
          decision_ones <= decision_ones + {7'd0, dec};
        end
      end

      // ACQUIRE: frequency check on re-entry, gears, calibration
      if (state_next == ACQUIRE && restart) begin
        // fresh ACQUIRE: a part that never finished it starts in the first gear
        measuring <= acquired;
        gear      <= 2'd0;
        ref_edges <= 10'd0;
      end else if (state == ACQUIRE && measuring) begin
        ref_edges <= ref_edges_next;
        if (window_end) begin
          measuring <= 1'b0;
          gear      <= ref_edges_close ? 2'd1 : 2'd0;
        end
      end else if (state == ACQUIRE && window_end && balanced && !final_gear) begin
        gear <= gear + 2'd1;
      end
      if (state == ACQUIRE && state_next == INJECT)
        acquired <= 1'b1;
      if (cal_done)
        gain_ready <= 1'b1;
      if (state == ACQUIRE && !final_gear)
        gain_ready <= 1'b0;

      // reference back for HOLD_PERIODS periods, with no gap of four
      if (state != HOLD || lor) begin
        moving <= 7'd0;
        quiet  <= 2'd0;
      end else if (ref_step == 2'd0) begin
        quiet <= quiet + 2'd1;
        if (quiet == 2'd3)
          moving <= 7'd0;
      end else begin
        quiet  <= 2'd0;
        moving <= moving + 7'd1;
      end

      // lock, and the FTL paused after a short slip
      if (state_next != TRACK || short_slip)
        lock <= 1'b0;
      else if (state == TRACK && window_end && !slip_seen && !slip && !short_seen && pause == 6'd0 && dithering)
        lock <= 1'b1;
      if (state == TRACK && short_slip) begin
        pause         <= 6'(PAUSE_PERIODS);
        realign       <= 1'b1;
        period        <= 8'd0;
        short_seen    <= 1'b0;
        decisions     <= 8'd0;
        decision_ones <= 8'd0;
      end else if (pause != 6'd0) begin
        pause <= pause - 6'd1;
      end
      if (state_next != TRACK)
        pause <= 6'd0;
    end
  end

endmodule
