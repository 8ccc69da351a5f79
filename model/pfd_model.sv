`timescale 1ps / 1fs

// Tri-state bang-bang PFD. The reference edge is delayed by the dither code times the measured dither
// step. A reference edge sets up, a feedback edge sets down, and both together clear. early is what
// the feedback edge finds, 1 when the delayed reference came first. late comes from a second tri-state
// whose reference is delayed by the window pfd_late_window_s from the ref pin instead, so it is 1 when
// the feedback edge trails its reference edge by more than the window.
module pfd_model (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic [2:0] dither,
  output logic       early,
  output logic       late
);

  import model_params::*;

  // The flop behind the detector changes early just after the feedback edge, so the logic, which
  // samples on the same edge, takes the bit of the period before.
  localparam real EARLY_DELAY_PS = 30.0;

  real  dither_step;
  real  ref_delay;
  real  late_window;
  logic up;
  logic down;
  logic late_up;
  logic late_down;

  initial begin
    dither_step = get("pfd_dither_step_s") * 1e12;
    late_window = get("pfd_late_window_s") * 1e12;
    up        = 1'b0;
    down      = 1'b0;
    late_up   = 1'b0;
    late_down = 1'b0;
    early     = 1'b0;
    late      = 1'b0;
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

  always @(posedge fb_clk) begin
    early <= #(EARLY_DELAY_PS) up;
    late  <= #(EARLY_DELAY_PS) late_up;
    if (up)
      up = 1'b0;
    else
      down = 1'b1;
    if (late_up)
      late_up = 1'b0;
    else
      late_down = 1'b1;
  end

endmodule
