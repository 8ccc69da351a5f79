`timescale 1ns / 1ps

// Integral accumulator of the DCO code (8 integer and 16 fraction bits) and the
// band above it. In ACQUIRE the bang-bang PI filter adds Ki per period to the
// integral and Kp to the word only, and the integral spills into the band when
// the fine integer would leave 1 to 253. Kp and Ki are scaled by the loop-gain
// factor. In TRACK each PWC decision moves the integral by Kf. The word for the
// MASH 1-1 is the next integral plus the proportional term and the calibration
// wave, held within 1.0 and 253.FFFF so the code never wraps.
module loop_filter #(
  parameter int BAND_STEP    = 160,
  parameter int KP_MANTISSA  = 19,
  parameter int KP_SHIFT     = 6,
  parameter int KI_MANTISSA  = 1,
  parameter int KI_SHIFT     = 8,
  parameter int KF_MANTISSA  = 1,
  parameter int KF_SHIFT     = 4,
  parameter int KP_GEAR_BITS = 3,
  parameter int KI_GEAR_BITS = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [4:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic        pi_enable,
  input  logic        spill_enable,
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
  localparam int KP_STEP = (KP_MANTISSA << FRACTION_BITS) >> KP_SHIFT;
  localparam int KI_STEP = (KI_MANTISSA << FRACTION_BITS) >> KI_SHIFT;
  localparam int KF_STEP = (KF_MANTISSA << FRACTION_BITS) >> KF_SHIFT;

  localparam logic signed [27:0] FINE_LOW  = 28'sd1 <<< FRACTION_BITS;
  localparam logic signed [27:0] FINE_HIGH = (28'sd254 <<< FRACTION_BITS) - 28'sd1;
  localparam logic signed [27:0] SPILL     = 28'(BAND_STEP) <<< FRACTION_BITS;
  localparam logic signed [27:0] KF        = 28'(KF_STEP);

  function automatic logic [23:0] limit(input logic signed [27:0] value);
    if (value < FINE_LOW)
      return FINE_LOW[23:0];
    else if (value > FINE_HIGH)
      return FINE_HIGH[23:0];
    else
      return 24'(value);
  endfunction

  logic [23:0]        integral;
  logic [37:0]        kp_scaled;
  logic [37:0]        ki_scaled;
  logic signed [27:0] kp;
  logic signed [27:0] ki;
  logic signed [27:0] wave_step;
  logic signed [27:0] integral_sum;
  logic [23:0]        integral_next;
  logic [4:0]         band_next;

  // gain has 8 fraction bits
  assign kp_scaled = 38'(KP_STEP) * {28'd0, gain};
  assign ki_scaled = 38'(KI_STEP) * {28'd0, gain};
  assign kp        = 28'(kp_scaled >> 8) <<< (KP_GEAR_BITS * int'(boost));
  assign ki        = 28'(ki_scaled >> 8) <<< (KI_GEAR_BITS * int'(boost));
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
      integral_sum = dec ? integral_sum - KF : integral_sum + KF;

    // spill into the band
    if (spill_enable && integral_sum > FINE_HIGH && band != 5'd31) begin
      band_next    = band + 5'd1;
      integral_sum = integral_sum - SPILL;
      spilled      = 1'b1;
    end else if (spill_enable && integral_sum < FINE_LOW && band != 5'd0) begin
      band_next    = band - 5'd1;
      integral_sum = integral_sum + SPILL;
      spilled      = 1'b1;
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
