`timescale 1ps / 1fs

// Pulse-width comparator. A frame starts where align rises. Under injection the EN slot is wider than a
// free slot by the ring's free-running error accumulated over the reference period before it,
//   w_en - w_free = (f_free - N f_ref) / (N f_ref^2),
// with f_free averaged over that period. The comparator sees that difference plus its own offset,
// minus the trim code times the trim step, and dec goes high when the result is positive times the
// measured decision sign. In trim mode two free slots are compared, so only offset and trim remain.
module pwc_model #(
  parameter int TRIM_WIDTH = 8
) (
  input  logic       align,
  input  logic       mode_trim,
  input  logic       inj_en,
  input  logic [TRIM_WIDTH-1:0] trim,
  input  logic [1:0] nsel,
  input  real        frequency,
  output logic       dec
);

  import model_params::*;

  // the StrongARM strobes at slot 2, six output cycles into the frame
  localparam real STROBE_PS = 1500.0;

  // The logic moves the trim code on the fb_clk edge that raises align, so the
  // code is read a little later, as the DAC has it through the frame, rather
  // than racing that edge.
  localparam real TRIM_READ_PS = 250.0;

  real    f_ref;
  real    offset;
  real    trim_step;
  real    sign;
  real    cycles;
  real    last_change;
  real    last_frequency;
  real    period_start_cycles;
  real    period_start;
  real    width_difference;
  real    difference;
  integer ratio;

  initial begin
    f_ref     = get("ref_hz");
    offset    = get("pwc_offset_s");
    trim_step = get("pwc_trim_step_s");
    sign      = get("pwc_sign");
    if (sign != 1.0 && sign != -1.0)
      $fatal(1, "pwc_model: decision sign %g is neither +1 nor -1", sign);
    cycles              = 0.0;
    last_change         = $realtime;
    last_frequency      = frequency;
    period_start_cycles = 0.0;
    period_start        = -1.0;
    dec                 = 1'b0;
  end

  // free-running cycles of the ring, the integral of f
  always @(frequency) begin
    cycles         = cycles + last_frequency * ($realtime - last_change) * 1e-12;
    last_change    = $realtime;
    last_frequency = frequency;
  end

  function automatic real cycles_now();
    return cycles + last_frequency * ($realtime - last_change) * 1e-12;
  endfunction

  always @(negedge align) begin
    period_start_cycles = cycles_now();
    period_start        = $realtime;
  end

  always @(posedge align) begin
    ratio = nsel == 2'd0 ? 14 : nsel == 2'd1 ? 16 : 18;
    width_difference = 0.0;
    if (!mode_trim && inj_en === 1'b1 && period_start >= 0.0)
      width_difference = ((cycles_now() - period_start_cycles) / (($realtime - period_start) * 1e-12)
                          - ratio * f_ref) / (ratio * f_ref * f_ref);
    #(TRIM_READ_PS);
    difference = width_difference + offset - $signed(trim) * trim_step;
    dec <= #(STROBE_PS - TRIM_READ_PS) sign * difference > 0.0;
  end

endmodule
