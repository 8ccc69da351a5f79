`timescale 1ns / 1ps

// Loss-of-reference detector on div16_clk. The reference's Gray count is read
// through one flop, and a counter of div16 cycles without movement flags lor at
// k, where k is one more than the longest gap between moves over the last 64 to
// 128 cycles. The flag clears after 64 cycles in a row with the count moving
// normally again.
module lor_detector (
  input  logic       div16_clk,
  input  logic       rst_n,
  input  logic       arm,
  input  logic [1:0] ref_count,
  output logic       lor
);

  localparam int WINDOW = 64;

  // Until a window has been seen we assume a gap of 2, the longest any ring
  // below 8 GHz can show, so a fresh detector never flags a running reference.
  // A gap is recorded as at most 3, which bounds k at 4.
  localparam logic [2:0] GAP_START   = 3'd2;
  localparam logic [2:0] GAP_LONGEST = 3'd3;

  logic [1:0] ref_sample;
  logic [1:0] ref_last;
  logic       moved;
  logic [2:0] quiet;
  logic [2:0] quiet_next;
  logic [2:0] gap;
  logic [2:0] longest_now;
  logic [2:0] longest_last;
  logic [2:0] longest;
  logic [2:0] limit;
  logic [5:0] window_count;
  logic [5:0] steady_count;
  logic       lor_next;

  // one-flop read of the reference count (timing exception in the SDC)
  always_ff @(posedge div16_clk or negedge rst_n) begin
    if (!rst_n)
      ref_sample <= 2'b00;
    else
      ref_sample <= ref_count;
  end

  assign moved   = ref_sample != ref_last;
  assign gap     = quiet >= GAP_LONGEST ? GAP_LONGEST : quiet + 3'd1;
  assign longest = longest_now > longest_last ? longest_now : longest_last;
  assign limit   = longest + 3'd1;

  always_comb begin
    quiet_next = quiet;
    if (!arm || moved)
      quiet_next = 3'd0;
    else if (quiet != 3'd7)
      quiet_next = quiet + 3'd1;
  end

  always_comb begin
    lor_next = lor;
    if (!arm)
      lor_next = 1'b0;
    else if (quiet_next >= limit)
      lor_next = 1'b1;
    else if (lor && steady_count == 6'(WINDOW - 1) && moved)
      lor_next = 1'b0;
  end

  always_ff @(posedge div16_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_last     <= 2'b00;
      quiet        <= 3'd0;
      lor          <= 1'b0;
      longest_now  <= 3'd0;
      longest_last <= GAP_START;
      window_count <= 6'd0;
      steady_count <= 6'd0;
    end else begin
      ref_last <= ref_sample;
      quiet    <= quiet_next;
      lor      <= lor_next;

      // longest normal gap, learned only while the reference runs
      if (arm && !lor) begin
        window_count <= window_count + 6'd1;
        if (window_count == 6'(WINDOW - 1)) begin
          longest_last <= moved && gap > longest_now ? gap : longest_now;
          longest_now  <= 3'd0;
        end else if (moved && gap > longest_now) begin
          longest_now <= gap;
        end
      end

      // cycles in a row with a normal gap after an outage
      if (!lor || quiet_next >= limit)
        steady_count <= 6'd0;
      else if (moved && steady_count != 6'(WINDOW - 1))
        steady_count <= steady_count + 6'd1;
    end
  end

endmodule
