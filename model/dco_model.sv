`timescale 1ps / 1fs

// Ring DCO. The DACs' current is linear in the codes, and the ring's frequency goes as a power 1/p of
// its current, so f^p is linear in the codes around the calibrated one:
//   f^p = f_cal^p + p f_cal^(p-1) Kdco ((band - band_cal) band_codes + fine - fine_cal),
// which has the slope Kdco at the calibrated code. p = 1 is a straight line and p = 2 a square-root law.
// The phase theta (in cycles) integrates f. ring_clk rises at every whole cycle, the rising crossing of
// p1 - n1, and falls half a cycle later. A toggle of kick_event adds kick cycles to theta at once.
module dco_model (
  input  logic [4:0] band,
  input  logic [7:0] fine,
  input  logic       kick_event,
  input  real        kick,
  output logic       ring_clk,
  output real        frequency
);

  import model_params::*;

  real    f_cal;
  real    kdco;
  real    band_codes;
  real    power;
  integer band_cal;
  integer fine_cal;

  real    theta;
  real    anchor;
  real    now;
  real    wait_ps;
  integer half_cycles;
  logic   kick_event_seen;

  function automatic real code_frequency(input logic [4:0] band_code, input logic [7:0] fine_code);
    real codes;
    real raised;
    codes  = (real'(band_code) - real'(band_cal)) * band_codes + real'(fine_code) - real'(fine_cal);
    raised = f_cal ** power + power * f_cal ** (power - 1.0) * kdco * codes;
    if (raised <= 0.0)
      $fatal(1, "dco_model: band %0d fine %0d lies below the bottom of the tuning law", band_code, fine_code);
    return raised ** (1.0 / power);
  endfunction

  initial begin
    f_cal      = get("dco_freq_hz");
    kdco       = get("dco_kdco_hz");
    band_codes = get("dco_band_codes");
    power      = get_or("dco_power", 1.0);
    if (power < 1.0 || power > 3.0)
      $fatal(1, "dco_model: dco_power %g lies outside 1 to 3", power);
    band_cal   = get_int("dco_band");
    fine_cal   = get_int("dco_fine");

    theta       = get("dco_start_cycles");
    half_cycles = $rtoi($floor(2.0 * theta));
    ring_clk    = half_cycles % 2 == 0;
    anchor      = $realtime;
    kick_event_seen = kick_event;
    // the logic's outputs may still be unknown at time zero
    frequency   = ^{band, fine} === 1'bx ? f_cal : code_frequency(band, fine);

    forever begin
      // wait for the next half cycle, or for anything that moves the phase first
      wait_ps = ((half_cycles + 1) / 2.0 - theta) / frequency * 1e12;
      fork : next_event
        #(wait_ps);
        @(band or fine or kick_event);
      join_any
      disable next_event;

      now    = $realtime;
      theta  = theta + frequency * (now - anchor) * 1e-12;
      anchor = now;
      if (kick_event !== kick_event_seen) begin
        theta           = theta + kick;
        kick_event_seen = kick_event;
      end

      // Edges within 1e-5 cycles count as reached, to absorb the 1 fs rounding of the wait.
      // A retarding kick never takes back an edge already given: the next one comes later instead.
      while (theta >= (half_cycles + 1) / 2.0 - 1e-5) begin
        half_cycles = half_cycles + 1;
        ring_clk    = half_cycles % 2 == 0;
      end

      if (^{band, fine} !== 1'bx)
        frequency = code_frequency(band, fine);
    end
  end

endmodule
