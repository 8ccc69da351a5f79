`timescale 1ns / 1ps

// Cycle slips against the reference. The long check counts reference edges
// against fb_clk periods and flags a drift of two within a window, confirmed a
// few periods later so that a dead reference reaches HOLD first. The short
// check learns which of four zones the feedback edge sits in (from ahead,
// early and late: far ahead, ahead inside the window, behind inside it, far
// behind) and flags a persistent move out of it, and once locked it also flags
// a long run of FTL decisions of one sign.
module slip_detector #(
  parameter int WINDOW       = 256,
  parameter int CONFIRM      = 8,
  parameter int LEARN        = 32,
  parameter int SIDE_PERIODS = 8,
  parameter int DECISION_RUN = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       arm,
  input  logic       mask,
  input  logic [1:0] ref_step,
  input  logic       watch_side,
  input  logic       early,
  input  logic       late,
  input  logic       ahead,
  input  logic       watch_decisions,
  input  logic       decision_valid,
  input  logic       dec,
  output logic       slip,
  output logic       short_slip
);

  logic [7:0] window;
  logic signed [3:0] drift;
  logic signed [3:0] drift_next;
  logic [3:0] confirm;
  logic       drifted;

  localparam logic [1:0] FAR_AHEAD   = 2'd0;
  localparam logic [1:0] NEAR_AHEAD  = 2'd1;
  localparam logic [1:0] NEAR_BEHIND = 2'd2;
  localparam logic [1:0] FAR_BEHIND  = 2'd3;

  // the two zones inside the window, learnt together by an edge on the reference
  localparam logic [3:0] INSIDE = 4'b0110;

  logic [5:0] learn;
  logic [1:0] edge_zone;
  logic [3:0] edge_mask;
  logic [3:0] seen;
  logic [3:0] seen_next;
  logic [3:0] zones;
  logic       seen_fits;
  logic       outside;
  logic       zone_known;
  logic [3:0] other_zone;
  logic [5:0] run_length;
  logic       last_dec;
  logic       zone_slip;
  logic       decision_slip;

  // long check
  assign drift_next = drift + 4'(signed'({2'b00, ref_step})) - 4'sd1;
  assign drifted    = drift >= 4'sd2 || drift <= -4'sd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window  <= 8'd0;
      drift   <= 4'sd0;
      confirm <= 4'd0;
      slip    <= 1'b0;
    end else begin
      slip <= 1'b0;
      if (arm || mask) begin
        window  <= 8'd0;
        drift   <= 4'sd0;
        confirm <= 4'd0;
      end else begin
        window <= window + 8'd1;
        if (window == 8'(WINDOW - 1))
          drift <= 4'sd0;
        else if (!drifted)
          drift <= drift_next;

        if (confirm != 4'd0) begin
          confirm <= confirm - 4'd1;
          slip    <= confirm == 4'd1;
        end else if (drifted) begin
          confirm <= 4'(CONFIRM);
        end
      end
    end
  end

  // short check
  always_comb begin
    if (late)
      edge_zone = FAR_BEHIND;
    else if (ahead)
      edge_zone = FAR_AHEAD;
    else if (early)
      edge_zone = NEAR_BEHIND;
    else
      edge_zone = NEAR_AHEAD;
  end

  // An edge that locks within a few picoseconds of the reference makes early
  // toggle from period to period. Both inner zones are then learnt as one, so
  // the check still runs and a slip either way still leaves the window.
  assign edge_mask = 4'b0001 << edge_zone;
  assign seen_next = learn == 6'd0 ? edge_mask : seen | edge_mask;
  assign seen_fits = seen_next == INSIDE || (seen_next & (seen_next - 4'd1)) == 4'd0;
  assign outside   = (zones & edge_mask) == 4'd0;
  assign zone_slip = zone_known && watch_side && other_zone == 4'(SIDE_PERIODS - 1) && outside;
  assign decision_slip = watch_decisions && decision_valid && dec == last_dec
                         && run_length == 6'(DECISION_RUN - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      learn      <= 6'd0;
      seen       <= 4'd0;
      zones      <= 4'd0;
      zone_known <= 1'b0;
      other_zone <= 4'd0;
      run_length <= 6'd0;
      last_dec   <= 1'b0;
      short_slip <= 1'b0;
    end else begin
      short_slip <= zone_slip || decision_slip;
      if (arm || mask || zone_slip || decision_slip || !watch_side) begin
        learn      <= 6'd0;
        zone_known <= 1'b0;
        other_zone <= 4'd0;
        run_length <= 6'd0;
      end else begin
        // zone of the feedback edge
        if (!zone_known) begin
          learn <= learn == 6'(LEARN - 1) ? 6'd0 : learn + 6'd1;
          seen  <= seen_next;
          if (learn == 6'(LEARN - 1) && seen_fits) begin
            zones      <= seen_next;
            zone_known <= 1'b1;
          end
        end else if (outside) begin
          other_zone <= other_zone + 4'd1;
        end else begin
          other_zone <= 4'd0;
        end

        // one-sign decisions
        if (decision_valid) begin
          last_dec   <= dec;
          run_length <= (dec == last_dec && watch_decisions) ? run_length + 6'd1 : 6'd0;
        end
      end
    end
  end

endmodule
