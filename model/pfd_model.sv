`timescale 1ps / 1fs

// Tri-state bang-bang PFD. The reference edge is delayed by the dither code times the measured dither
// step. A reference edge sets up, a feedback edge sets down, and both together clear. early is what
// the feedback edge finds, 1 when the delayed reference came first.
module pfd_model (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic [2:0] dither,
  output logic       early
);

  import model_params::*;

  // The flop behind the detector changes early just after the feedback edge, so the logic, which
  // samples on the same edge, takes the bit of the period before.
  localparam real EARLY_DELAY_PS = 30.0;

  real  dither_step;
  real  ref_delay;
  logic up;
  logic down;

  initial begin
    dither_step = get("pfd_dither_step_s") * 1e12;
    up    = 1'b0;
    down  = 1'b0;
    early = 1'b0;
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

  always @(posedge fb_clk) begin
    early <= #(EARLY_DELAY_PS) up;
    if (up)
      up = 1'b0;
    else
      down = 1'b1;
  end

endmodule
