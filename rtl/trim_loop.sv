`timescale 1ns / 1ps

// Comparator offset trim. On entry to TRIM a binary search sets the code one
// bit a decision, MSB first, and lands within a code of the offset in WIDTH
// decisions. A coarse gear then walks one code a decision until its first
// reversal, which takes up a search thrown off by comparator noise or a DAC
// step that is not monotonic, and the fine gear moves the accumulator (3
// fraction bits) by 1/8 code a decision while a first-order modulator dithers
// the code once a frame. TRIM is done on the REVERSALS-th reversal in the fine
// gear. The trim frames in TRACK use the fine gear only. A higher code makes
// dec = 1 less likely, so dec = 1 raises the trim.
module trim_loop #(
  parameter int WIDTH     = 8,
  parameter int REVERSALS = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             load,
  input  logic [WIDTH-1:0] preset_trim,
  input  logic             enable,
  input  logic             background,
  input  logic             write,
  input  logic [WIDTH-1:0] write_value,
  input  logic             frame_tick,
  input  logic             decision_valid,
  input  logic             dec,
  output logic [WIDTH-1:0] trim,
  output logic             done,
  output logic             at_rail
);

  localparam int FRACTION   = 3;
  localparam int BITS       = WIDTH + FRACTION;
  localparam int BIT_INDEX  = WIDTH > 2 ? $clog2(WIDTH) : 1;
  localparam int COUNT_BITS = $clog2(REVERSALS + 1);

  localparam logic [1:0] SEARCH = 2'd0;
  localparam logic [1:0] COARSE = 2'd1;
  localparam logic [1:0] FINE   = 2'd2;

  // rails at the lowest code and the highest whole code, so the modulated code never wraps
  localparam logic signed [BITS-1:0] TRIM_LOW  = {1'b1, {(BITS - 1){1'b0}}};
  localparam logic signed [BITS-1:0] TRIM_HIGH = {1'b0, {(WIDTH - 1){1'b1}}, {FRACTION{1'b0}}};
  localparam logic [WIDTH-1:0]       SIGN      = {1'b1, {(WIDTH - 1){1'b0}}};

  logic signed [BITS-1:0] accumulator;
  logic signed [BITS:0]   accumulator_sum;
  logic signed [BITS-1:0] accumulator_next;
  logic [FRACTION-1:0]    residue;
  logic [FRACTION:0]      residue_sum;
  logic [WIDTH-1:0]       trim_next;
  logic [WIDTH-1:0]       trial;
  logic [WIDTH-1:0]       trial_next;
  logic [1:0]             gear;
  logic [BIT_INDEX-1:0]   search_bit;
  logic [COUNT_BITS-1:0]  reversal_count;
  logic                   started;
  logic                   begin_search;
  logic                   last_dec;
  logic                   have_last;
  logic                   reversal;
  logic                   clipped;
  logic                   fine_gear;
  logic                   searching;
  logic                   step;

  assign begin_search = enable && !started;
  assign fine_gear    = background || gear == FINE;
  assign step         = (enable || background) && decision_valid && !begin_search;
  assign reversal     = have_last && dec != last_dec;
  assign searching    = enable && gear == SEARCH;

  // binary search in offset binary, where the code's sign bit is inverted
  assign trial = accumulator[BITS-1:FRACTION] ^ SIGN;

  always_comb begin
    trial_next = trial;
    if (!dec)
      trial_next[search_bit] = 1'b0;
    if (search_bit != '0)
      trial_next[search_bit - 1'b1] = 1'b1;
  end

  always_comb begin
    accumulator_sum = (BITS + 1)'(accumulator);
    clipped         = 1'b0;
    if (begin_search) begin
      accumulator_sum = '0;
    end else if (step && searching) begin
      accumulator_sum = (BITS + 1)'(signed'({trial_next ^ SIGN, {FRACTION{1'b0}}}));
    end else if (step) begin
      // the coarse gear's reversing decision already takes the fine step
      if (fine_gear || reversal)
        accumulator_sum = dec ? accumulator_sum + (BITS + 1)'(1) : accumulator_sum - (BITS + 1)'(1);
      else
        accumulator_sum = dec ? accumulator_sum + (BITS + 1)'(8) : accumulator_sum - (BITS + 1)'(8);
    end

    if (accumulator_sum > (BITS + 1)'(TRIM_HIGH)) begin
      accumulator_next = TRIM_HIGH;
      clipped          = 1'b1;
    end else if (accumulator_sum < (BITS + 1)'(TRIM_LOW)) begin
      accumulator_next = TRIM_LOW;
      clipped          = 1'b1;
    end else begin
      accumulator_next = BITS'(accumulator_sum);
    end
  end

  assign residue_sum = {1'b0, residue} + {1'b0, accumulator_next[FRACTION-1:0]};
  assign trim_next   = accumulator_next[BITS-1:FRACTION] + WIDTH'(residue_sum[FRACTION]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator    <= '0;
      residue        <= '0;
      trim           <= '0;
      gear           <= SEARCH;
      search_bit     <= BIT_INDEX'(WIDTH - 1);
      reversal_count <= '0;
      started        <= 1'b0;
      last_dec       <= 1'b0;
      have_last      <= 1'b0;
      done           <= 1'b0;
      at_rail        <= 1'b0;
    end else if (load) begin
      accumulator    <= {preset_trim, {FRACTION{1'b0}}};
      residue        <= '0;
      trim           <= preset_trim;
      gear           <= SEARCH;
      search_bit     <= BIT_INDEX'(WIDTH - 1);
      reversal_count <= '0;
      started        <= 1'b0;
      have_last      <= 1'b0;
      done           <= 1'b0;
      at_rail        <= 1'b0;
    end else if (write) begin
      accumulator <= {write_value, {FRACTION{1'b0}}};
      residue     <= '0;
      trim        <= write_value;
      at_rail     <= 1'b0;
    end else begin
      accumulator <= accumulator_next;

      // At a rail only while the fine gear's decisions push past it. The search
      // and the coarse gear may rest on a rail on their way, and an offset
      // just inside the reach can touch it as the code dithers.
      if (step && fine_gear && clipped)
        at_rail <= 1'b1;
      else if (accumulator_next != TRIM_LOW && accumulator_next != TRIM_HIGH)
        at_rail <= 1'b0;

      if (begin_search)
        residue <= '0;
      else if (frame_tick)
        residue <= residue_sum[FRACTION-1:0];
      if (frame_tick)
        trim <= trim_next;

      // search, gear changes and exit
      if (!enable) begin
        gear           <= SEARCH;
        search_bit     <= BIT_INDEX'(WIDTH - 1);
        reversal_count <= '0;
        started        <= 1'b0;
        have_last      <= 1'b0;
        done           <= 1'b0;
      end else if (begin_search) begin
        started <= 1'b1;
      end else if (step) begin
        last_dec  <= dec;
        have_last <= 1'b1;
        case (gear)
          SEARCH: begin
            // the coarse gear's first decision is never a reversal
            have_last  <= 1'b0;
            search_bit <= search_bit - 1'b1;
            if (search_bit == '0)
              gear <= COARSE;
          end
          COARSE:
            if (reversal || clipped)
              gear <= FINE;
          default:
            if (reversal && !done) begin
              reversal_count <= reversal_count + 1'b1;
              done           <= reversal_count == COUNT_BITS'(REVERSALS - 1);
            end
        endcase
      end
    end
  end

endmodule
