`timescale 1ns / 1ps

// 3-bit LFSR for the PFD load DAC, extended to visit all eight codes
module dither_lfsr (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  output logic [2:0] dither
);

  logic [2:0] shift;
  logic       feedback;

  // The plain x^3 + x^2 + 1 sequence never shows 000, which would leave the
  // dither spread one step short and off centre. Flipping the feedback when
  // the two kept bits are zero splices 000 into the cycle.
  assign feedback = shift[2] ^ shift[1] ^ (shift[1:0] == 2'b00);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift  <= 3'b001;
      dither <= 3'b000;
    end else if (enable) begin
      shift  <= {shift[1:0], feedback};
      dither <= shift;
    end else begin
      dither <= 3'b000;
    end
  end

endmodule
