`timescale 1ns / 1ps

// Two-bit Gray count of reference edges, read by the LOR detector
module ref_gray_count (
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [1:0] count
);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      count <= 2'b00;
    else
      count <= {count[0], !count[1]};
  end

endmodule
