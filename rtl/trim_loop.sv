`timescale 1ns / 1ps

// Comparator offset trim. In TRIM each decision moves the accumulator (7 integer
// and 3 fraction bits, signed) by one code for the first frames and by 1/8 code
// after that, and a first-order modulator turns the fraction into a dither of
// the 7-bit code once a frame. A higher code makes dec = 1 less likely, so
// dec = 1 raises the trim. TRIM is done after enough decision reversals in the
// fine gear. The occasional trim frames in TRACK step in the fine gear only.
module trim_loop #(
  parameter int FAST_DECISIONS = 64,
  parameter int REVERSALS      = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [6:0] preset_trim,
  input  logic       enable,
  input  logic       background,
  input  logic       write,
  input  logic [6:0] write_value,
  input  logic       frame_tick,
  input  logic       decision_valid,
  input  logic       dec,
  output logic [6:0] trim,
  output logic       done,
  output logic       at_rail
);

  localparam logic signed [9:0] TRIM_LOW  = -10'sd512;
  localparam logic signed [9:0] TRIM_HIGH = 10'sd504;

  logic signed [9:0]  accumulator;
  logic signed [10:0] accumulator_sum;
  logic signed [9:0]  accumulator_next;
  logic [2:0]         residue;
  logic [3:0]         residue_sum;
  logic [6:0]         trim_next;
  logic [6:0]         fast_count;
  logic [3:0]         reversal_count;
  logic               last_dec;
  logic               have_last;
  logic               fine_gear;
  logic               step;

  assign fine_gear = fast_count == 7'(FAST_DECISIONS) || background;
  assign step      = (enable || background) && decision_valid;
  assign at_rail   = accumulator == TRIM_LOW || accumulator == TRIM_HIGH;

  always_comb begin
    accumulator_sum = 11'(accumulator);
    if (step) begin
      if (fine_gear)
        accumulator_sum = dec ? accumulator_sum + 11'sd1 : accumulator_sum - 11'sd1;
      else
        accumulator_sum = dec ? accumulator_sum + 11'sd8 : accumulator_sum - 11'sd8;
    end

    // held so the modulated code never passes +63
    if (accumulator_sum > 11'(TRIM_HIGH))
      accumulator_next = TRIM_HIGH;
    else if (accumulator_sum < 11'(TRIM_LOW))
      accumulator_next = TRIM_LOW;
    else
      accumulator_next = 10'(accumulator_sum);
  end

  assign residue_sum = {1'b0, residue} + {1'b0, accumulator_next[2:0]};
  assign trim_next   = accumulator_next[9:3] + {6'd0, residue_sum[3]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator    <= 10'sd0;
      residue        <= 3'd0;
      trim           <= 7'd0;
      fast_count     <= 7'd0;
      reversal_count <= 4'd0;
      last_dec       <= 1'b0;
      have_last      <= 1'b0;
      done           <= 1'b0;
    end else if (load) begin
      accumulator    <= {preset_trim, 3'd0};
      residue        <= 3'd0;
      trim           <= preset_trim;
      fast_count     <= 7'd0;
      reversal_count <= 4'd0;
      have_last      <= 1'b0;
      done           <= 1'b0;
    end else if (write) begin
      accumulator <= {write_value, 3'd0};
      residue     <= 3'd0;
      trim        <= write_value;
    end else begin
      accumulator <= accumulator_next;

      if (frame_tick) begin
        residue <= residue_sum[2:0];
        trim    <= trim_next;
      end

      // gear change and exit
      if (!enable) begin
        fast_count     <= 7'd0;
        reversal_count <= 4'd0;
        have_last      <= 1'b0;
        done           <= 1'b0;
      end else if (step) begin
        last_dec  <= dec;
        have_last <= 1'b1;
        if (!fine_gear)
          fast_count <= fast_count + 7'd1;
        else if (have_last && dec != last_dec && !done) begin
          reversal_count <= reversal_count + 4'd1;
          done           <= reversal_count == 4'(REVERSALS - 1);
        end
      end
    end
  end

endmodule
