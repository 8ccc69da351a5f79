`timescale 1ns / 1ps

// Select of the clk_mux leaf on div16_clk. The output starts on the reference
// and moves to the ring the first time lock is seen with bypass clear, and it
// goes back to the reference when bypass is set. If the reference dies while it
// is selected, ref_dead clears the mux's reference side and the output moves to
// the ring until lor clears.
module clock_switch (
  input  logic div16_clk,
  input  logic rst_n,
  input  logic lock,
  input  logic bypass,
  input  logic lor,
  output logic sel_pll,
  output logic ref_dead
);

  logic [1:0] lock_sync;
  logic [1:0] bypass_sync;
  logic       on_ring;
  logic       on_ring_next;

  // lock comes from fb_clk and bypass from pclk
  always_ff @(posedge div16_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_sync   <= 2'b00;
      bypass_sync <= 2'b00;
    end else begin
      lock_sync   <= {lock_sync[0], lock};
      bypass_sync <= {bypass_sync[0], bypass};
    end
  end

  assign on_ring_next = !bypass_sync[1] && (on_ring || lock_sync[1]);

  // Both outputs are flops, because the mux takes ref_dead asynchronously and
  // a glitch on it would cut a live reference pulse.
  always_ff @(posedge div16_clk or negedge rst_n) begin
    if (!rst_n) begin
      on_ring  <= 1'b0;
      ref_dead <= 1'b0;
      sel_pll  <= 1'b0;
    end else begin
      on_ring  <= on_ring_next;
      ref_dead <= lor && (ref_dead || !on_ring_next);
      sel_pll  <= on_ring_next || (lor && (ref_dead || !on_ring_next));
    end
  end

endmodule
