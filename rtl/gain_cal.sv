`timescale 1ns / 1ps

// Loop-gain calibration. A square wave of +-AMPLITUDE fine steps (HALF_PERIOD
// periods each way, then one period at zero) goes onto the fine code, and the
// phase triangle it leaves on the feedback edge is read back through the
// dithered PFD: early is correlated with the triangle's centred shape over
// CYCLES wave periods. The sum grows with Kdco/a, and gain = TARGET / sum
// (8 fraction bits) scales Kp and Ki so the loop sees its nominal Kdco/a.
module gain_cal #(
  parameter int AMPLITUDE   = 2,
  parameter int HALF_PERIOD = 5,
  parameter int CYCLES      = 93,
  parameter int DELAY       = 2,
  parameter int TARGET      = 8400
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              calibrate,
  input  logic              early,
  output logic signed [2:0] wave,
  output logic              busy,
  output logic              done,
  output logic [9:0]        gain
);

  localparam int WAVE_PERIOD = 2 * HALF_PERIOD + 1;
  localparam int SAMPLES     = CYCLES * WAVE_PERIOD;
  localparam int MEAN_SCALED = HALF_PERIOD * HALF_PERIOD;
  localparam logic [9:0]         GAIN_MIN    = 10'd64;
  localparam logic signed [19:0] SUM_FLOOR   = 20'(TARGET / 4 + 1);

  logic [3:0]         phase;
  logic [3:0]         phase_seen;
  logic [3:0]         triangle;
  logic signed [7:0]  weight;
  logic [13:0]        samples;
  logic [4:0]         settle;
  logic signed [19:0] sum;
  logic               measuring;
  logic               dividing;
  logic [3:0]         bit_index;
  logic [25:0]        remainder;
  logic [25:0]        divisor_shifted;
  logic [19:0]        divisor;
  logic [9:0]         quotient;
  logic signed [19:0] sum_next;
  logic               fits;
  logic [9:0]         quotient_next;

  // wave and the triangle it leaves, DELAY periods later
  assign wave = !measuring ? 3'sd0
                : phase < 4'(HALF_PERIOD) ? 3'(AMPLITUDE)
                : phase < 4'(2 * HALF_PERIOD) ? -3'(AMPLITUDE) : 3'sd0;

  assign phase_seen = phase >= 4'(DELAY) ? phase - 4'(DELAY) : phase + 4'(WAVE_PERIOD - DELAY);
  assign triangle   = phase_seen < 4'(HALF_PERIOD) ? phase_seen + 4'd1
                      : phase_seen < 4'(2 * HALF_PERIOD) ? 4'(2 * HALF_PERIOD - 1) - phase_seen : 4'd0;
  assign weight     = 8'(MEAN_SCALED) - 8'(WAVE_PERIOD) * signed'({4'd0, triangle});

  assign sum_next = early ? sum + 20'(weight) : sum - 20'(weight);

  // restoring division, one quotient bit a period
  assign busy            = measuring || dividing;
  assign divisor_shifted = {6'd0, divisor} << bit_index;
  assign fits            = remainder >= divisor_shifted;
  assign quotient_next   = fits ? quotient | (10'd1 << bit_index) : quotient;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= 4'd0;
      samples   <= 14'd0;
      settle    <= 5'd0;
      sum       <= 20'sd0;
      measuring <= 1'b0;
      dividing  <= 1'b0;
      done      <= 1'b0;
      bit_index <= 4'd0;
      remainder <= 26'd0;
      divisor   <= 20'd0;
      quotient  <= 10'd0;
      gain      <= 10'd256;
    end else if (!calibrate) begin
      phase     <= 4'd0;
      samples   <= 14'd0;
      settle    <= 5'd0;
      sum       <= 20'sd0;
      measuring <= 1'b0;
      dividing  <= 1'b0;
      done      <= 1'b0;
    end else if (!measuring && !dividing && !done) begin
      measuring <= 1'b1;
    end else if (measuring) begin
      phase <= phase == 4'(WAVE_PERIOD - 1) ? 4'd0 : phase + 4'd1;

      // the first wave period only fills the loop's latency
      if (settle != 5'(WAVE_PERIOD))
        settle <= settle + 5'd1;
      else begin
        sum     <= sum_next;
        samples <= samples + 14'd1;
      end

      if (samples == 14'(SAMPLES - 1) && settle == 5'(WAVE_PERIOD)) begin
        measuring <= 1'b0;
        dividing  <= 1'b1;
        bit_index <= 4'd9;
        remainder <= 26'(TARGET) << 8;
        quotient  <= 10'd0;
        // a sum below TARGET / 4 would overflow the gain, so it is floored
        divisor   <= sum_next < SUM_FLOOR ? SUM_FLOOR : sum_next;
      end
    end else if (dividing) begin
      quotient <= quotient_next;
      if (fits)
        remainder <= remainder - divisor_shifted;
      if (bit_index == 4'd0) begin
        dividing <= 1'b0;
        done     <= 1'b1;
        gain     <= quotient_next < GAIN_MIN ? GAIN_MIN : quotient_next;
      end else begin
        bit_index <= bit_index - 4'd1;
      end
    end
  end

endmodule
