`timescale 1ns / 1ps

// Coarse band search at the start of ACQUIRE's first gear. A successive
// approximation over the five band bits, MSB first, with the fine code held a
// half band below mid-range. Each trial band settles, then the reference edges
// over a window of fb_clk periods tell the sign of the frequency error: more
// edges than periods means the ring is slow and the trial bit stays. The last
// write puts the chosen band out with the fine code at mid-range. Every trial is
// written a few periods after a toggle of relearn, which tells the LOR detector
// to drop what it learned from the ring before.
module band_search #(
  parameter int BAND_STEP = 160,
  parameter int LEAD      = 6,
  parameter int SETTLE    = 16,
  parameter int WINDOW    = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [1:0] ref_step,
  output logic       busy,
  output logic       relearn,
  output logic       write,
  output logic [4:0] band,
  output logic [7:0] fine
);

  // A tie counts as fast, so a ring slow by less than one edge in the window
  // (31 fine steps at 0.5 MHz a step, 58 at 0.27) can still lose its trial
  // bit. We hold the fine code half a band and half that resolution below
  // mid-range, so the target ends 32 to about 250 steps up the chosen band.
  localparam logic [7:0] CENTRE_FINE = 8'd128;
  localparam logic [7:0] SEARCH_FINE = 8'(128 - BAND_STEP / 2 - 16);

  // The relearn toggle crosses two flops on div16_clk, whose period is at
  // most 18/14 of fb_clk's, so LEAD periods are enough for it to land first.
  localparam logic [8:0] WRITE_PERIOD = 9'(LEAD - 1);
  localparam logic [8:0] FIRST_COUNT  = 9'(LEAD + SETTLE);
  localparam logic [8:0] LAST_PERIOD  = 9'(LEAD + SETTLE + WINDOW - 1);

  logic [2:0] bit_index;
  logic [4:0] chosen;
  logic [4:0] trial;
  logic [8:0] elapsed;
  logic [9:0] edges;
  logic [9:0] edges_next;
  logic       ring_slow;

  assign trial      = chosen | 5'(5'd1 << bit_index);
  assign edges_next = elapsed >= FIRST_COUNT ? edges + {8'd0, ref_step} : edges;
  assign ring_slow  = edges_next > 10'(WINDOW);

  assign band = busy ? trial : chosen;
  assign fine = busy ? SEARCH_FINE : CENTRE_FINE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      relearn   <= 1'b0;
      write     <= 1'b0;
      bit_index <= 3'd4;
      chosen    <= 5'd0;
      elapsed   <= 9'd0;
      edges     <= 10'd0;
    end else begin
      write <= 1'b0;

      // the first trial may raise the ring from anywhere
      if (start) begin
        busy      <= 1'b1;
        relearn   <= !relearn;
        bit_index <= 3'd4;
        chosen    <= 5'd0;
        elapsed   <= 9'd0;
        edges     <= 10'd0;
      end else if (abort) begin
        busy <= 1'b0;
      end else if (busy) begin
        elapsed <= elapsed + 9'd1;
        edges   <= edges_next;
        if (elapsed == WRITE_PERIOD)
          write <= 1'b1;

        // Decide this bit, then try the next or put out the result. The result
        // is never above the last trial by more than the fine code's rise to
        // mid-range, so it needs no lead.
        if (elapsed == LAST_PERIOD) begin
          elapsed <= 9'd0;
          edges   <= 10'd0;
          if (ring_slow)
            chosen <= trial;
          relearn <= !relearn;
          if (bit_index == 3'd0) begin
            busy  <= 1'b0;
            write <= 1'b1;
          end else begin
            bit_index <= bit_index - 3'd1;
          end
        end
      end
    end
  end

endmodule
