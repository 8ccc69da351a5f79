`timescale 1ps / 1fs

// Reference buffer and CSCS. Each rising reference edge with inj_en high flips the switch after the
// flip delay and flips it back half an output cycle later, and the pair moves the ring by its phase-domain
// response PDR(phi), where phi is the ring's phase at the first flip from the last rising crossing of
// p1 - n1. The PDR is the transistor table of the pair, read with straight lines between its points and
// repeated every cycle. Every period carries the same pair, so even and odd periods lock alike.
module injection_model (
  input  logic ref_clk,
  input  logic inj_en,
  input  logic ring_clk,
  input  real  frequency,
  output logic kick_event,
  output real  kick
);

  import model_params::*;

  localparam int MAX_POINTS = 64;

  real    flip_delay;
  integer points;
  real    phase_deg [MAX_POINTS];
  real    shift_deg [MAX_POINTS];
  real    last_rise;
  real    phase;
  integer flips;

  // straight lines between the table's points, wrapping at 360 degrees
  function automatic real pdr(input real at);
    integer index;
    integer after;
    real    span;
    real    from;
    for (index = 0; index < points; index++) begin
      after = (index + 1) % points;
      span  = phase_deg[after] - phase_deg[index];
      if (span <= 0.0)
        span = span + 360.0;
      from = at - phase_deg[index];
      if (from < 0.0)
        from = from + 360.0;
      if (from <= span)
        return shift_deg[index] + (shift_deg[after] - shift_deg[index]) * from / span;
    end
    $fatal(1, "injection_model: phase %g lies outside the PDR table", at);
    return 0.0;
  endfunction

  initial begin
    flip_delay = get("inj_flip_delay_s") * 1e12;
    points     = get_int("inj_pdr_points");
    if (points < 3 || points > MAX_POINTS)
      $fatal(1, "injection_model: %0d PDR points", points);
    for (int index = 0; index < points; index++) begin
      phase_deg[index] = get($sformatf("inj_pdr_phase_%0d", index));
      shift_deg[index] = get($sformatf("inj_pdr_shift_%0d", index));
      if (index > 0 && phase_deg[index] <= phase_deg[index - 1])
        $fatal(1, "injection_model: PDR phases must rise");
    end
    if (phase_deg[0] < 0.0 || phase_deg[points - 1] >= 360.0)
      $fatal(1, "injection_model: PDR phases must lie in 0 to 360 degrees");
    kick       = 0.0;
    kick_event = 1'b0;
    last_rise  = 0.0;
    flips      = 0;
  end

  always @(posedge ring_clk)
    last_rise = $realtime;

  // The reference period is far longer than the flip delay, so one pair is pending at a time.
  always @(posedge ref_clk)
    if (inj_en === 1'b1) begin
      #(flip_delay);
      phase = (($realtime - last_rise) * 1e-12 * frequency) * 360.0;
      phase = phase - 360.0 * $floor(phase / 360.0);
      kick  = pdr(phase) / 360.0;
      kick_event = !kick_event;
      flips += 2;
    end

endmodule
