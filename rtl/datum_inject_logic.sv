`timescale 1ns / 1ps

// Loop logic. On fb_clk the sequencer runs the PI filter (with its spill into
// the band and the loop-gain calibration), the FTL and the trim loop in turn,
// watches for slips, and the MASH 1-1 drives the fine DAC. While rst_n is low
// or the sequencer sits in its load state, every code shows its preset or rest
// value straight from the inputs, so the DCO runs on the preset codes from the
// first instant, before any clock edge. TRIM_WIDTH is the trim DAC's code
// width, two's complement, and the register map holds up to 8 bits of it.
module datum_inject_logic #(
  parameter int TRIM_WIDTH = 8
) (
  input  logic        fb_clk,
  input  logic        div16_clk,
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        dec,
  input  logic        late,
  input  logic        ahead,
  input  logic        start_track,
  input  logic [1:0]  preset_nsel,
  input  logic [4:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [TRIM_WIDTH-1:0] preset_trim,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [TRIM_WIDTH-1:0] trim,
  output logic [2:0]  dither,
  output logic        inj_en,
  output logic        align,
  output logic        mode_trim,
  output logic [1:0]  nsel,
  output logic        sel_pll,
  output logic        ref_dead,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        lock,
  output logic        lor,
  output logic        cal_fail,
  output logic [2:0]  state
);

  logic        rst_sync_n;
  logic        preset_start;
  logic [1:0]  ref_gray;
  logic [1:0]  ref_step;
  logic        ref_valid;
  logic        lor_meta;
  logic        lor_fb;

  logic [2:0]  state_code;
  logic        load;
  logic        restart;
  logic        hold;
  logic        pi_enable;
  logic        ftl_enable;
  logic        trim_enable;
  logic        background;
  logic        realign;
  logic        calibrate;
  logic        band_raise;
  logic        search;
  logic        searching;
  logic        search_relearn;
  logic        search_relearn_up;
  logic        search_write;
  logic [4:0]  search_band;
  logic [7:0]  search_fine;
  logic        write_band;
  logic [4:0]  write_band_value;
  logic        write_fine;
  logic [7:0]  write_fine_value;
  logic [1:0]  boost;
  logic        dither_enable;
  logic        inj_en_code;
  logic        mode_trim_state;
  logic [1:0]  nsel_code;
  logic        lock_code;
  logic        cal_fail_code;

  logic        align_code;
  logic        frame_tick;
  logic        decision_valid;
  logic        trim_frame;
  logic        parity;
  logic        ftl_decision;
  logic        trim_decision;

  logic [9:0]  gain;
  logic signed [2:0] wave;
  logic        cal_busy;
  logic        cal_done;

  logic        slip;
  logic        short_slip;
  logic        spilled;
  logic        fine_rail;
  logic        band_fine_rail;
  logic        trim_done;
  logic        trim_rail;
  logic [4:0]  band_code;
  logic [23:0] word;
  logic [7:0]  fine_code;
  logic [TRIM_WIDTH-1:0] trim_code;
  logic [2:0]  dither_code;
  logic [7:0]  preset_fine_held;

  logic        write_nsel;
  logic        write_codes;
  logic        bypass;
  logic        register_load;
  logic [5:0]  written;
  logic [1:0]  register_nsel;
  logic [4:0]  kp_mantissa;
  logic [3:0]  kp_shift;
  logic [4:0]  ki_mantissa;
  logic [3:0]  ki_shift;
  logic [4:0]  kf_mantissa;
  logic [3:0]  kf_shift;
  logic [1:0]  gear_count;
  logic [2:0]  kp_gear_bits;
  logic [2:0]  ki_gear_bits;
  logic [4:0]  manual_band;
  logic [7:0]  manual_fine;
  logic [TRIM_WIDTH-1:0] manual_trim;
  logic        lor_div16;
  logic        below_floor;
  logic [1:0]  floor_sync;

  logic unused;
  assign unused = ^{cal_busy, parity, written[4:1]};

  // reference, loss of reference and clock switch
  ref_gray_count ref_gray_count (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .count   (ref_gray)
  );

  lor_detector lor_detector (
    .div16_clk   (div16_clk),
    .rst_n       (rst_n),
    .arm         (1'b1),
    .ref_count   (ref_gray),
    .relearn     (search_relearn),
    .relearn_up  (search_relearn_up),
    .lor         (lor_div16),
    .below_floor (below_floor)
  );

  clock_switch clock_switch (
    .div16_clk (div16_clk),
    .rst_n     (rst_n),
    .lock      (lock_code),
    .bypass    (bypass),
    .lor       (lor_div16),
    .sel_pll   (sel_pll),
    .ref_dead  (ref_dead)
  );

  assign lor = lor_div16;

  apb_registers #(
    .TRIM_WIDTH (TRIM_WIDTH)
  ) apb_registers (
    .pclk           (pclk),
    .fb_clk         (fb_clk),
    .rst_n          (rst_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .preset_nsel    (preset_nsel),
    .bypass         (bypass),
    .frame_boundary (frame_tick),
    .load           (register_load),
    .written        (written),
    .nsel           (register_nsel),
    .kp_mantissa    (kp_mantissa),
    .kp_shift       (kp_shift),
    .ki_mantissa    (ki_mantissa),
    .ki_shift       (ki_shift),
    .kf_mantissa    (kf_mantissa),
    .kf_shift       (kf_shift),
    .gear_count     (gear_count),
    .kp_gear_bits   (kp_gear_bits),
    .ki_gear_bits   (ki_gear_bits),
    .manual_band    (manual_band),
    .manual_fine    (manual_fine),
    .manual_trim    (manual_trim),
    .state          (state),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .band           (band),
    .fine           (fine),
    .trim           (trim),
    .gain_factor    ({6'd0, gain}),
    .lor            (lor_div16),
    .sel_pll        (sel_pll),
    .ref_dead       (ref_dead)
  );

  // Writes arrive at a frame boundary. Only a new N restarts the loop, so a
  // CONTROL write that changes bypass alone leaves it running.
  assign write_nsel  = register_load && written[0] && register_nsel != nsel_code;
  assign write_codes = register_load && written[5];

  reset_sync reset_sync (
    .clk        (fb_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // reference and LOR into fb_clk
  ref_count_sync ref_count_sync (
    .clk      (fb_clk),
    .rst_n    (rst_sync_n),
    .ref_gray (ref_gray),
    .ref_step (ref_step),
    .valid    (ref_valid)
  );

  always_ff @(posedge fb_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      lor_meta   <= 1'b0;
      lor_fb     <= 1'b0;
      floor_sync <= 2'b00;
    end else begin
      lor_meta   <= lor_div16;
      lor_fb     <= lor_meta;
      floor_sync <= {floor_sync[0], below_floor};
    end
  end

  sequencer #(
    .TRIM_WIDTH (TRIM_WIDTH)
  ) sequencer (
    .clk              (fb_clk),
    .rst_n            (rst_sync_n),
    .start_track      (start_track),
    .preset_nsel      (preset_nsel),
    .gear_count       (gear_count),
    .early            (early),
    .spilled          (spilled),
    .trim_done        (trim_done),
    .lor              (lor_fb),
    .below_floor      (floor_sync[1]),
    .ref_step         (ref_step),
    .slip             (slip),
    .short_slip       (short_slip),
    .ftl_decision     (ftl_decision),
    .dec              (dec),
    .fine_rail        (fine_rail),
    .band_fine_rail   (band_fine_rail),
    .trim_rail        (trim_rail),
    .cal_done         (cal_done),
    .searching        (searching),
    .frame_tick       (frame_tick),
    .write_nsel       (write_nsel),
    .write_nsel_value (register_nsel),
    .state            (state_code),
    .load             (load),
    .restart          (restart),
    .hold             (hold),
    .pi_enable        (pi_enable),
    .ftl_enable       (ftl_enable),
    .trim_enable      (trim_enable),
    .background       (background),
    .realign          (realign),
    .calibrate        (calibrate),
    .band_raise       (band_raise),
    .search           (search),
    .boost            (boost),
    .dither_enable    (dither_enable),
    .inj_en           (inj_en_code),
    .mode_trim        (mode_trim_state),
    .nsel             (nsel_code),
    .lock             (lock_code),
    .cal_fail         (cal_fail_code)
  );

  pwc_frame pwc_frame (
    .clk            (fb_clk),
    .rst_n          (rst_sync_n),
    .run            (!load && !hold),
    .restart        (restart),
    .realign        (realign),
    .background     (background),
    .align          (align_code),
    .frame_tick     (frame_tick),
    .decision_valid (decision_valid),
    .trim_frame     (trim_frame),
    .parity         (parity)
  );

  // each decision goes to the loop whose frame made it
  assign ftl_decision  = decision_valid && ftl_enable && !trim_frame;
  assign trim_decision = decision_valid && (trim_enable || background && trim_frame);

  slip_detector slip_detector (
    .clk             (fb_clk),
    .rst_n           (rst_sync_n),
    .arm             (restart || realign),
    .mask            (hold || lor_fb || !ref_valid),
    .ref_step        (ref_step),
    .watch_side      (ftl_enable),
    .late            (late),
    .ahead           (ahead),
    .watch_decisions (lock_code),
    .decision_valid  (ftl_decision),
    .dec             (dec),
    .slip            (slip),
    .short_slip      (short_slip)
  );

  gain_cal gain_cal (
    .clk       (fb_clk),
    .rst_n     (rst_sync_n),
    .calibrate (calibrate),
    .early     (early),
    .wave      (wave),
    .busy      (cal_busy),
    .done      (cal_done),
    .gain      (gain)
  );

  // band_now is the DAC's code, which in START is still the preset
  band_search band_search (
    .clk        (fb_clk),
    .rst_n      (rst_sync_n),
    .start      (search),
    .abort      (restart || hold),
    .band_now   (band),
    .ref_step   (ref_step),
    .busy       (searching),
    .relearn    (search_relearn),
    .relearn_up (search_relearn_up),
    .write      (search_write),
    .band       (search_band),
    .fine       (search_fine)
  );

  // the search's codes take the register write path into the filter
  assign write_band       = write_codes || search_write;
  assign write_band_value = search_write ? search_band : manual_band;
  assign write_fine       = write_codes || search_write;
  assign write_fine_value = search_write ? search_fine : manual_fine;

  loop_filter loop_filter (
    .clk              (fb_clk),
    .rst_n            (rst_sync_n),
    .load             (load),
    .preset_band      (preset_band),
    .preset_fine      (preset_fine),
    .pi_enable        (pi_enable),
    .spill_enable     (pi_enable),
    .band_floor       (floor_sync[1]),
    .band_raise       (band_raise),
    .kp_mantissa      (kp_mantissa),
    .kp_shift         (kp_shift),
    .ki_mantissa      (ki_mantissa),
    .ki_shift         (ki_shift),
    .kf_mantissa      (kf_mantissa),
    .kf_shift         (kf_shift),
    .kp_gear_bits     (kp_gear_bits),
    .ki_gear_bits     (ki_gear_bits),
    .boost            (boost),
    .gain             (gain),
    .wave             (wave),
    .early            (early),
    .ftl_enable       (ftl_enable),
    .decision_valid   (ftl_decision),
    .dec              (dec),
    .write_band       (write_band),
    .write_band_value (write_band_value),
    .write_fine       (write_fine),
    .write_fine_value (write_fine_value),
    .band             (band_code),
    .word             (word),
    .spilled          (spilled),
    .fine_rail        (fine_rail),
    .band_fine_rail   (band_fine_rail)
  );

  mash11 mash11 (
    .clk   (fb_clk),
    .rst_n (rst_sync_n),
    .word  (word),
    .code  (fine_code)
  );

  trim_loop #(
    .WIDTH (TRIM_WIDTH)
  ) trim_loop (
    .clk            (fb_clk),
    .rst_n          (rst_sync_n),
    .load           (load),
    .preset_trim    (preset_trim),
    .enable         (trim_enable),
    .background     (background),
    .write          (write_codes),
    .write_value    (manual_trim),
    .frame_tick     (frame_tick),
    .decision_valid (trim_decision),
    .dec            (dec),
    .trim           (trim_code),
    .done           (trim_done),
    .at_rail        (trim_rail)
  );

  dither_lfsr dither_lfsr (
    .clk    (fb_clk),
    .rst_n  (rst_sync_n),
    .enable (dither_enable),
    .dither (dither_code)
  );

  // Outputs straight from the inputs while the part is held. The flops take
  // their reset only on an edge of rst_n or fb_clk, and a part that powers up
  // with rst_n already low may see neither before the DCO must run.
  assign preset_start     = !rst_n || load;
  assign preset_fine_held = preset_fine == 8'd0 ? 8'd1 : preset_fine > 8'd253 ? 8'd253 : preset_fine;

  assign band      = preset_start ? preset_band : band_code;
  assign fine      = preset_start ? preset_fine_held : fine_code;
  assign trim      = preset_start ? preset_trim : trim_code;
  assign dither    = preset_start ? 3'd0 : dither_code;
  assign align     = preset_start ? 1'b0 : align_code;
  assign mode_trim = preset_start ? 1'b0 : mode_trim_state || trim_frame;
  assign nsel      = preset_start ? preset_nsel : nsel_code;
  assign lock      = rst_n && lock_code;
  assign cal_fail  = rst_n && cal_fail_code;
  assign state     = !rst_n ? 3'd0 : state_code;

  // a preset start injects from the first reference edge
  assign inj_en = preset_start ? start_track : inj_en_code;

endmodule
