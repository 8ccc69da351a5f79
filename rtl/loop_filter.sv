`timescale 1ns / 1ps

// Integral accumulator of the DCO code (8 integer and 16 fraction bits) and the
// band above it. In ACQUIRE the bang-bang PI filter adds Ki per period to the
// integral and Kp to the word only, and the integral spills into the band when
// the fine integer would leave 1 to 253 (downwards only while the band floor is
// clear). Kp and Ki are scaled by the loop-gain factor. In TRACK each PWC
// decision moves the integral by Kf. The word for the MASH 1-1 is the next
// integral plus the proportional term and the calibration wave, held within
// 1.0 and 253.FFFF so the code never wraps.
module loop_filter #(
  parameter int BAND_STEP = 160
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [4:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic        pi_enable,
  input  logic        spill_enable,
  input  logic        band_floor,
  input  logic        band_raise,
  input  logic [4:0]  kp_mantissa,
  input  logic [3:0]  kp_shift,
  input  logic [4:0]  ki_mantissa,
  input  logic [3:0]  ki_shift,
  input  logic [4:0]  kf_mantissa,
  input  logic [3:0]  kf_shift,
  input  logic [2:0]  kp_gear_bits,
  input  logic [2:0]  ki_gear_bits,
  input  logic [1:0]  boost,
  input  logic [9:0]  gain,
  input  logic signed [2:0] wave,
  input  logic        early,
  input  logic        ftl_enable,
  input  logic        decision_valid,
  input  logic        dec,
  input  logic        write_band,
  input  logic [4:0]  write_band_value,
  input  logic        write_fine,
  input  logic [7:0]  write_fine_value,
  output logic [4:0]  band,
  output logic [23:0] word,
  output logic        spilled,
  output logic        fine_rail,
  output logic        band_fine_rail
);

  localparam int FRACTION_BITS = 16;

  localparam logic signed [27:0] FINE_LOW  = 28'sd1 <<< FRACTION_BITS;
  localparam logic signed [27:0] FINE_HIGH = (28'sd254 <<< FRACTION_BITS) - 28'sd1;
  localparam logic signed [27:0] SPILL     = 28'(BAND_STEP) <<< FRACTION_BITS;
  localparam logic [47:0]        STEP_MAX  = 48'd1 << 26;

  function automatic logic [23:0] limit(input logic signed [27:0] value);
    if (value < FINE_LOW)
      return FINE_LOW[23:0];
    else if (value > FINE_HIGH)
      return FINE_HIGH[23:0];
    else
      return 24'(value);
  endfunction

  logic [23:0]        integral;
  logic [20:0]        kp_step;
  logic [20:0]        ki_step;
  logic [47:0]        kp_scaled;
  logic [47:0]        ki_scaled;
  logic [47:0]        kp_geared;
  logic [47:0]        ki_geared;
  logic signed [27:0] kp;
  logic signed [27:0] ki;
  logic signed [27:0] kf;
  logic signed [27:0] wave_step;
  logic signed [27:0] integral_sum;
  logic [23:0]        integral_next;
  logic [4:0]         band_next;

  // gains are mantissa / 2^shift fine steps, and the gain factor has 8 fraction bits
  assign kp_step   = {kp_mantissa, 16'd0} >> kp_shift;
  assign ki_step   = {ki_mantissa, 16'd0} >> ki_shift;
  assign kf        = 28'({kf_mantissa, 16'd0} >> kf_shift);
  assign kp_scaled = (48'(kp_step) * 48'(gain)) >> 8;
  assign ki_scaled = (48'(ki_step) * 48'(gain)) >> 8;
  assign kp_geared = kp_scaled << (6'(kp_gear_bits) * 6'(boost));
  assign ki_geared = ki_scaled << (6'(ki_gear_bits) * 6'(boost));
  assign kp        = kp_geared > STEP_MAX ? 28'(STEP_MAX) : 28'(kp_geared);
  assign ki        = ki_geared > STEP_MAX ? 28'(STEP_MAX) : 28'(ki_geared);
  assign wave_step = 28'(wave) <<< FRACTION_BITS;

  assign fine_rail      = integral == FINE_LOW[23:0] || integral == FINE_HIGH[23:0];
  assign band_fine_rail = (band == 5'd0 && integral == FINE_LOW[23:0])
                          || (band == 5'd31 && integral == FINE_HIGH[23:0]);

  always_comb begin
    integral_sum = {4'd0, integral};
    band_next    = band;
    spilled      = 1'b0;

    if (pi_enable)
      integral_sum = early ? integral_sum + ki : integral_sum - ki;
    else if (ftl_enable && decision_valid)
      integral_sum = dec ? integral_sum - kf : integral_sum + kf;

    // spill into the band
    if (spill_enable && integral_sum > FINE_HIGH && band != 5'd31) begin
      band_next    = band + 5'd1;
      integral_sum = integral_sum - SPILL;
      spilled      = 1'b1;
    end else if (spill_enable && integral_sum < FINE_LOW && band != 5'd0 && !band_floor) begin
      band_next    = band - 5'd1;
      integral_sum = integral_sum + SPILL;
      spilled      = 1'b1;
    end
    if (band_raise && !spilled && band != 5'd31) begin
      band_next = band + 5'd1;
      spilled   = 1'b1;
    end
    integral_next = limit(integral_sum);

    // register writes, already timed to a frame boundary
    if (write_band)
      band_next = write_band_value;
    if (write_fine)
      integral_next = limit({4'd0, write_fine_value, 16'd0});

    word = integral_next;
    if (pi_enable)
      word = limit((early ? {4'd0, integral_next} + kp : {4'd0, integral_next} - kp) + wave_step);

    if (load) begin
      band_next     = preset_band;
      integral_next = limit({4'd0, preset_fine, 16'd0});
      word          = integral_next;
      spilled       = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= 5'd16;
      integral <= 24'h80_0000;
    end else begin
      band     <= band_next;
      integral <= integral_next;
    end
  end

endmodule
