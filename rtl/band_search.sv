`timescale 1ns / 1ps

// Coarse band search at the start of ACQUIRE's first gear. A successive
// approximation over the five band bits, MSB first, with the fine code held a
// half band below mid-range. Each trial band settles, then the reference edges
// over a window of fb_clk periods tell the sign of the frequency error: more
// edges than periods means the ring is slow and the trial bit stays. The last
// write puts the chosen band out with the fine code at mid-range. Every write
// comes with a toggle of relearn, which tells the LOR detector to drop what it
// learned from the ring before. A rise is announced a few periods ahead, a
// fall at the write itself, and the band never falls by more than two bands in
// one write.
module band_search #(
  parameter int BAND_STEP = 160,
  parameter int LEAD      = 6,
  parameter int STAY      = 40,
  parameter int SETTLE    = 16,
  parameter int WINDOW    = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [4:0] band_now,
  input  logic [1:0] ref_step,
  output logic       busy,
  output logic       relearn,
  output logic       relearn_up,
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
  // most 18/14 of fb_clk's, so LEAD periods are enough for it to land before
  // a rise. A fall toggles at the write instead. Announced early, the
  // detector would learn gaps of the faster ring in the lead and keep them on
  // the slower one, where they flag late (k = 3 from 4.1 GHz on a ring at
  // 3.95 GHz takes up to 4.06 periods).
  // A band reached on the way down is held for STAY periods, long enough for
  // the detector's half-window verdict on a slow ring.
  localparam logic [8:0] WRITE_PERIOD = 9'(LEAD - 1);
  localparam logic [8:0] STAY_PERIOD  = 9'(STAY - 1);
  localparam logic [8:0] FIRST_COUNT  = 9'(SETTLE);
  localparam logic [8:0] LAST_PERIOD  = 9'(SETTLE + WINDOW - 1);

  typedef enum logic [1:0] {
    LEADING,
    STAYING,
    MEASURING
  } phase_t;

  phase_t     phase;
  logic [2:0] bit_index;
  logic [4:0] chosen;
  logic [4:0] chosen_next;
  logic [4:0] trial;
  logic [4:0] trial_next;
  logic [4:0] written;
  logic [4:0] step_to;
  logic [8:0] elapsed;
  logic [9:0] edges;
  logic [9:0] edges_next;
  logic       ring_slow;

  assign trial       = chosen | 5'(5'd1 << bit_index);
  assign edges_next  = elapsed >= FIRST_COUNT ? edges + {8'd0, ref_step} : edges;
  assign ring_slow   = edges_next > 10'(WINDOW);
  assign chosen_next = ring_slow ? trial : chosen;
  assign trial_next  = chosen_next | 5'(5'd1 << (bit_index - 3'd1));

  // A fall of more than two bands would take a ring that is not yet slow for
  // the detector below 3.2 GHz, where k = 2 is too long, so it goes in steps.
  assign step_to = {1'b0, written} > {1'b0, trial} + 6'd2 ? written - 5'd2 : trial;

  assign band = busy ? written : chosen;
  assign fine = busy ? SEARCH_FINE : CENTRE_FINE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      phase      <= LEADING;
      relearn    <= 1'b0;
      relearn_up <= 1'b0;
      write      <= 1'b0;
      bit_index  <= 3'd4;
      chosen     <= 5'd0;
      written    <= 5'd0;
      elapsed    <= 9'd0;
      edges      <= 10'd0;
    end else begin
      write <= 1'b0;

      if (start) begin
        busy       <= 1'b1;
        phase      <= LEADING;
        relearn    <= band_now < 5'd16 ? !relearn : relearn;
        relearn_up <= band_now < 5'd16;
        bit_index  <= 3'd4;
        chosen     <= 5'd0;
        written    <= band_now;
        elapsed    <= 9'd0;
        edges      <= 10'd0;
      end else if (abort) begin
        busy <= 1'b0;
      end else if (busy) begin
        elapsed <= elapsed + 9'd1;
        case (phase)
          LEADING:
            if (elapsed == WRITE_PERIOD) begin
              write   <= 1'b1;
              written <= step_to;
              if (!relearn_up)
                relearn <= !relearn;
              elapsed <= 9'd0;
              edges   <= 10'd0;
              if (step_to == trial)
                phase <= MEASURING;
              else
                phase <= STAYING;
            end

          STAYING:
            if (elapsed == STAY_PERIOD) begin
              relearn_up <= 1'b0;
              elapsed    <= 9'd0;
              phase      <= LEADING;
            end

          default: begin
            edges <= edges_next;

            // decide this bit, then try the next or put out the result
            if (elapsed == LAST_PERIOD) begin
              chosen  <= chosen_next;
              elapsed <= 9'd0;
              if (bit_index == 3'd0) begin
                // the result is the last trial or one band below, a fall
                busy       <= 1'b0;
                write      <= 1'b1;
                relearn    <= !relearn;
                relearn_up <= 1'b0;
              end else begin
                bit_index  <= bit_index - 3'd1;
                relearn    <= trial_next > written ? !relearn : relearn;
                relearn_up <= trial_next > written;
                phase      <= LEADING;
              end
            end
          end
        endcase
      end
    end
  end

endmodule
