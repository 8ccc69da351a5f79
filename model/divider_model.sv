`timescale 1ps / 1fs

// Feedback divider and the frame counter's free-running divide-by-16, both counting rising ring edges.
// fb_clk rises on one ring edge in N (14, 16, 18 for nsel 0, 1, 2 and 3) and stays high for 8 ring
// cycles, as the Johnson counter does. Both outputs follow the ring edge they count by div_delay_s.
module divider_model (
  input  logic       ring_clk,
  input  logic [1:0] nsel,
  output logic       fb_clk,
  output logic       div16_clk
);

  import model_params::*;

  integer ratio;
  integer count;
  integer count16;
  real    delay;

  always_comb
    case (nsel)
      2'd0:    ratio = 14;
      2'd1:    ratio = 16;
      default: ratio = 18;
    endcase

  initial begin
    delay = get("div_delay_s") * 1e12;
    if (delay < 0.0 || delay >= 1000.0)
      $fatal(1, "divider_model: div_delay_s = %g s is not a delay of 0 to 1 ns", delay * 1e-12);
    count     = 0;
    count16   = 0;
    fb_clk    = 1'b0;
    div16_clk = 1'b0;
  end

  always @(posedge ring_clk) begin
    count   = count + 1 >= ratio ? 0 : count + 1;
    count16 = (count16 + 1) % 16;
    fb_clk    <= #(delay) count < 8;
    div16_clk <= #(delay) count16 < 8;
  end

endmodule
