`timescale 1ps / 1fs

// Tri-state bang-bang PFD. The reference edge is delayed by the dither code times the measured dither
// step. A reference edge sets up, a feedback edge sets down, and both together clear. early is what
// the feedback edge finds, 1 when the delayed reference came first. late comes from a second tri-state
// whose reference is delayed by the window pfd_late_window_s from the ref pin instead, so it is 1 when
// the feedback edge trails its reference edge by more than the window. ahead comes from a third, whose
// feedback is delayed by pfd_ahead_window_s, so it is 1 when the feedback edge leads its reference edge
// by more than that window.
module pfd_model (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic [2:0] dither,
  output logic       early,
  output logic       late,
  output logic       ahead
);

  import model_params::*;

  // The flop behind the detector changes its bits just after the feedback edge, so the logic, which
  // samples on the same edge, takes the bits of the period before.
  localparam real EARLY_DELAY_PS = 30.0;

  real  dither_step;
  real  ref_delay;
  real  late_window;
  real  ahead_window;
  logic up;
  logic down;
  logic late_up;
  logic late_down;
  logic ahead_up;
  logic ahead_down;
  logic early_found;
  logic late_found;
  logic ahead_found;

  initial begin
    dither_step  = get("pfd_dither_step_s") * 1e12;
    late_window  = get("pfd_late_window_s") * 1e12;
    ahead_window = get("pfd_ahead_window_s") * 1e12;
    if (ahead_window <= 0.0 || ahead_window >= 1000.0)
      $fatal(1, "pfd_model: pfd_ahead_window_s = %g s is not a window of up to 1 ns", ahead_window * 1e-12);
    up         = 1'b0;
    down       = 1'b0;
    late_up    = 1'b0;
    late_down  = 1'b0;
    ahead_up   = 1'b0;
    ahead_down = 1'b0;
    early      = 1'b0;
    late       = 1'b0;
    ahead      = 1'b0;
  end

  always @(posedge ref_clk) begin
    ref_delay = real'(dither) * dither_step;
    fork
      begin
        #(ref_delay);
        if (down)
          down = 1'b0;
        else
          up = 1'b1;
      end
    join_none
  end

  // the window is shorter than a reference period, so one delayed edge is pending at a time
  always @(posedge ref_clk) begin
    #(late_window);
    if (late_down)
      late_down = 1'b0;
    else
      late_up = 1'b1;
  end

  always @(posedge ref_clk) begin
    if (ahead_down)
      ahead_down = 1'b0;
    else
      ahead_up = 1'b1;
  end

  // ahead is known only once its window has passed, so all three bits change together after it
  always @(posedge fb_clk) begin
    early_found = up;
    late_found  = late_up;
    if (up)
      up = 1'b0;
    else
      down = 1'b1;
    if (late_up)
      late_up = 1'b0;
    else
      late_down = 1'b1;

    #(ahead_window);
    ahead_found = !ahead_up;
    if (ahead_up)
      ahead_up = 1'b0;
    else
      ahead_down = 1'b1;

    early <= #(EARLY_DELAY_PS) early_found;
    late  <= #(EARLY_DELAY_PS) late_found;
    ahead <= #(EARLY_DELAY_PS) ahead_found;
  end

endmodule
