`timescale 1ns / 1ps

// MASH 1-1 on the 16 fraction bits. The code is the integer plus c1 + c2 - c2
// of the cycle before, so it moves by -1 to +2 around the integer and its
// average equals the integer plus the fraction.
module mash11 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [23:0] word,
  output logic [7:0]  code
);

  logic [15:0] residue_first;
  logic [15:0] residue_second;
  logic        carry_second_last;
  logic [16:0] sum_first;
  logic [16:0] sum_second;

  assign sum_first  = {1'b0, residue_first} + {1'b0, word[15:0]};
  assign sum_second = {1'b0, residue_second} + {1'b0, sum_first[15:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue_first     <= 16'd0;
      residue_second    <= 16'd0;
      carry_second_last <= 1'b0;
      code              <= 8'd0;
    end else begin
      residue_first     <= sum_first[15:0];
      residue_second    <= sum_second[15:0];
      carry_second_last <= sum_second[16];
      code              <= word[23:16] + {7'd0, sum_first[16]} + {7'd0, sum_second[16]}
                           - {7'd0, carry_second_last};
    end
  end

endmodule
