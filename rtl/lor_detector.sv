`timescale 1ns / 1ps

// Loss-of-reference detector on div16_clk. The reference's Gray count is read
// through one flop, and lor rises after k div16 cycles without a move, where k
// is one more than the longest gap between moves over the last 64 to 128
// cycles, or 1 on a ring slow enough that every cycle holds an edge with room
// to spare. The flag clears after 64 moves in a row with no gap reaching k, and
// below_floor tells the sequencer when the ring is too slow for a 4-period flag.
// A toggle of relearn, sent at every step of the band search, restarts the
// learning from k = 2, which no ring below 8 GHz can trip. A step down keeps
// the slow ring's k = 1, since the ring only gets slower.
module lor_detector (
  input  logic       div16_clk,
  input  logic       rst_n,
  input  logic       arm,
  input  logic [1:0] ref_count,
  input  logic       relearn,
  input  logic       relearn_up,
  output logic       lor,
  output logic       below_floor
);

  localparam int WINDOW = 64;

  // Until a window has been seen we assume a gap of 2, the longest any ring
  // below 8 GHz can show, so a fresh detector never flags a running reference.
  // A gap is recorded as at most 3, which bounds k at 4.
  localparam logic [2:0] GAP_START   = 3'd2;
  localparam logic [2:0] GAP_LONGEST = 3'd3;

  // The first reference edge after reset can come a whole period late and is
  // seen two div16 edges after that, so before the first move we wait 7
  // cycles. A reference that never starts is still flagged.
  localparam logic [2:0] QUIET_START = 3'd7;

  // 72 reference edges in 64 div16 cycles puts a div16 cycle at 1.125
  // reference periods or more (ring at 3.56 GHz or less), so a late sample of
  // an edge near a div16 edge can never leave a cycle empty.
  localparam logic [6:0] SLOW_STEPS = 7'd72;

  // 37 edges in the first 32 cycles of a window is the same bound with one
  // edge to spare, so a ring moved below 3.5 GHz gets k = 1 half a window
  // after a relearn.
  localparam logic [6:0] SLOW_STEPS_HALF = 7'd37;

  // At k = 1 the flag can come 3 div16 cycles less one reference period after
  // the first missing edge, which is 4 periods at 2.4 GHz. The floor is set at
  // 2.6 GHz (more than 98 edges in a window), so that a band step and a
  // window's lag below it still leave the ring above 2.4 GHz.
  localparam logic [6:0] FLOOR_STEPS = 7'd98;

  logic [1:0] ref_sample;
  logic [1:0] ref_last;
  logic [1:0] step;
  logic       moved;
  logic [2:0] quiet;
  logic [2:0] quiet_next;
  logic [2:0] gap;
  logic [2:0] longest_now;
  logic [2:0] longest_last;
  logic [2:0] longest;
  logic [2:0] limit;
  logic [5:0] window_count;
  logic       window_end;
  logic [6:0] steps_now;
  logic [6:0] steps_total;
  logic       slow;
  logic [5:0] steady_count;
  logic       started;
  logic       lor_next;
  logic [2:0] relearn_sync;
  logic       fresh;

  function automatic logic [1:0] binary(input logic [1:0] gray);
    return {gray[1], gray[1] ^ gray[0]};
  endfunction

  // one-flop read of the reference count (timing exception in the SDC)
  always_ff @(posedge div16_clk or negedge rst_n) begin
    if (!rst_n)
      ref_sample <= 2'b00;
    else
      ref_sample <= ref_count;
  end

  // relearn comes from fb_clk as a toggle
  always_ff @(posedge div16_clk or negedge rst_n) begin
    if (!rst_n)
      relearn_sync <= 3'b000;
    else
      relearn_sync <= {relearn_sync[1:0], relearn};
  end

  assign fresh       = relearn_sync[2] != relearn_sync[1];
  assign step        = binary(ref_sample) - binary(ref_last);
  assign moved       = step != 2'd0;
  assign gap         = quiet >= GAP_LONGEST ? GAP_LONGEST : quiet + 3'd1;
  assign longest     = longest_now > longest_last ? longest_now : longest_last;
  assign limit       = !started ? QUIET_START : slow && longest == 3'd1 ? 3'd1 : longest + 3'd1;
  assign window_end  = window_count == 6'(WINDOW - 1);
  assign steps_total = steps_now > 7'd124 ? 7'd127 : steps_now + 7'(step);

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
      steps_now    <= 7'd0;
      slow         <= 1'b0;
      below_floor  <= 1'b0;
      steady_count <= 6'd0;
      started      <= 1'b0;
    end else begin
      ref_last <= ref_sample;
      quiet    <= quiet_next;
      lor      <= lor_next;

      // The first gap after reset or arming starts at an arbitrary point, so
      // gaps count only from the first move.
      if (!arm)
        started <= 1'b0;
      else if (moved)
        started <= 1'b1;

      // Longest normal gap and the edge count, learned only while the reference
      // runs. While lor is up the edge count still runs, so a ring that sped up
      // under k = 1 can lose its slow flag and let lor clear.
      if (fresh) begin
        window_count <= 6'd0;
        longest_now  <= 3'd0;
        longest_last <= 3'd1;
        steps_now    <= 7'd0;
        if (relearn_up)
          slow <= 1'b0;
      end else if (arm && started && lor) begin
        window_count <= window_count + 6'd1;
        if (window_end) begin
          if (steps_total != 7'd0)
            slow <= steps_total >= SLOW_STEPS;
          steps_now <= 7'd0;
        end else begin
          steps_now <= steps_total;
        end
      end else if (arm && started) begin
        window_count <= window_count + 6'd1;
        if (window_end) begin
          longest_last <= moved && gap > longest_now ? gap : longest_now;
          longest_now  <= 3'd0;
          slow         <= steps_total >= SLOW_STEPS;
          below_floor  <= steps_total > FLOOR_STEPS;
          steps_now    <= 7'd0;
        end else begin
          if (moved && gap > longest_now)
            longest_now <= gap;
          if (window_count == 6'd31 && steps_total >= SLOW_STEPS_HALF)
            slow <= 1'b1;
          steps_now <= steps_total;
        end
      end

      // moves in a row after an outage
      if (!lor || quiet_next >= limit)
        steady_count <= 6'd0;
      else if (moved && steady_count != 6'(WINDOW - 1))
        steady_count <= steady_count + 6'd1;
    end
  end

endmodule
