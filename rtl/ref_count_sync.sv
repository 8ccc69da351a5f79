`timescale 1ns / 1ps

// Reference edges seen in each fb_clk period, from the 2-bit Gray count
module ref_count_sync (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] ref_gray,
  output logic [1:0] ref_step,
  output logic       valid
);

  logic [1:0] gray_meta;
  logic [1:0] gray_sync;
  logic [1:0] count;
  logic [1:0] count_last;
  logic [2:0] primed;

  // Only one Gray bit is ever in flight, so each bit gets its own synchroniser.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta  <= 2'd0;
      gray_sync  <= 2'd0;
      count_last <= 2'd0;
      primed     <= 3'd0;
    end else begin
      gray_meta  <= ref_gray;
      gray_sync  <= gray_meta;
      count_last <= count;
      primed     <= {primed[1:0], 1'b1};
    end
  end

  assign count    = {gray_sync[1], gray_sync[1] ^ gray_sync[0]};
  // The reference may have run while this side was held in reset, so the
  // first synchronised count only sets the starting point.
  assign valid    = primed[2];
  assign ref_step = valid ? count - count_last : 2'd0;

endmodule
