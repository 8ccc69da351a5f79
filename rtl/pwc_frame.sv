`timescale 1ns / 1ps

// PWC frame timing. Align is high for one fb_clk period in two, and dec is
// taken at the edge where align rises again, so it belongs to the frame just
// finished. The first decision after a restart is dropped because its frame
// was measured partly in the previous state.
module pwc_frame (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic restart,
  output logic align,
  output logic frame_tick,
  output logic decision_valid
);

  logic armed;

  assign frame_tick     = run && !align;
  assign decision_valid = frame_tick && armed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      align <= 1'b0;
      armed <= 1'b0;
    end else begin
      align <= run && !align;
      if (restart)
        armed <= 1'b0;
      else if (frame_tick)
        armed <= 1'b1;
    end
  end

endmodule
