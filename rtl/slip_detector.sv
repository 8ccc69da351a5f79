`timescale 1ns / 1ps

// Cycle slips against the reference. The long check counts reference edges
// against fb_clk periods and flags a drift of two within a window, confirmed a
// few periods later so that a dead reference reaches HOLD first. The short
// check learns which of three zones the feedback edge sits in (from ahead and
// late: past the window ahead, inside it, past it behind) and flags a
// persistent move out of it, and once locked it also flags a long run of FTL
// decisions of one sign.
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

  logic [5:0] learn;
  logic [1:0] edge_zone;
  logic [1:0] zone;
  logic       zone_steady;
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
  // The window holds the lock point on either side of the reference, and early
  // is left out: a lock point that drifts across the reference with
  // temperature is no slip, while a slip of a cycle either way leaves the
  // window.
  assign edge_zone = {late, ahead};
  assign zone_slip = zone_known && watch_side && other_zone == 4'(SIDE_PERIODS - 1) && edge_zone != zone;
  assign decision_slip = watch_decisions && decision_valid && dec == last_dec
                         && run_length == 6'(DECISION_RUN - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      learn       <= 6'd0;
      zone        <= 2'b00;
      zone_steady <= 1'b0;
      zone_known  <= 1'b0;
      other_zone  <= 4'd0;
      run_length  <= 6'd0;
      last_dec    <= 1'b0;
      short_slip  <= 1'b0;
    end else begin
      short_slip <= zone_slip || decision_slip;
      if (arm || mask || zone_slip || decision_slip || !watch_side) begin
        learn       <= 6'd0;
        zone_steady <= 1'b0;
        zone_known  <= 1'b0;
        other_zone  <= 4'd0;
        run_length  <= 6'd0;
      end else begin
        // zone of the feedback edge
        if (!zone_known) begin
          learn <= learn == 6'(LEARN - 1) ? 6'd0 : learn + 6'd1;
          if (learn == 6'd0) begin
            zone        <= edge_zone;
            zone_steady <= 1'b1;
          end else if (edge_zone != zone) begin
            zone_steady <= 1'b0;
          end
          zone_known <= learn == 6'(LEARN - 1) && zone_steady && edge_zone == zone;
        end else if (edge_zone != zone) begin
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
