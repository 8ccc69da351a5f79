`timescale 1ns / 1ps

// Reference edges seen in each fb_clk period, from the 2-bit Gray count
module ref_count_sync (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] ref_gray,
  output logic [1:0] ref_step
);

  logic [1:0] gray_meta;
  logic [1:0] gray_sync;
  logic [1:0] count;
  logic [1:0] count_last;

  // Only one Gray bit is ever in flight, so each bit gets its own synchroniser.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta  <= 2'd0;
      gray_sync  <= 2'd0;
      count_last <= 2'd0;
    end else begin
      gray_meta  <= ref_gray;
      gray_sync  <= gray_meta;
      count_last <= count;
    end
  end

  assign count    = {gray_sync[1], gray_sync[1] ^ gray_sync[0]};
  assign ref_step = count - count_last;

endmodule
