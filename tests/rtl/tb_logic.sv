`timescale 1ns / 1ps

// Self-checking bench for the loop logic: each block on its own, then the top
// module from reset and through a start-up against a small behavioural loop.
module tb_logic;

  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] INJECT  = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] TRACK   = 3'd4;
  localparam logic [2:0] HOLD    = 3'd5;

  localparam int ONE_STEP  = 1 << 16;
  localparam int KP_STEP   = (19 << 16) >> 6;
  localparam int KI_STEP   = (1 << 16) >> 8;
  localparam int KF_STEP   = (1 << 16) >> 4;
  localparam int BAND_STEP = 160;

  // trim code width, its rails, and CAL_FAIL's limit in TRIM (four times its budget)
  localparam int TRIM_WIDTH = 8;
  localparam int TRIM_HIGH  = 127;
  localparam int TRIM_LOW   = -128;
  localparam int TRIM_LIMIT = 640;
  // decisions from the first trial to TRIM's exit at the worst offset, noiseless comparator
  localparam int TRIM_DECISIONS = 21;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s %s", name, detail);
    end
  endtask

  logic clk;
  initial begin
    clk = 1'b0;
    forever #2 clk = ~clk;
  end

  // blocks under test
  logic        unit_rst_n;

  logic        lf_load;
  logic [4:0]  lf_preset_band;
  logic [7:0]  lf_preset_fine;
  logic        lf_pi;
  logic [1:0]  lf_boost;
  logic        lf_early;
  logic        lf_ftl;
  logic        lf_valid;
  logic        lf_dec;
  logic [4:0]  lf_band;
  logic [23:0] lf_word;
  logic        lf_spilled;

  logic [9:0]  lf_gain;
  logic        lf_band_floor;
  logic        lf_band_raise;
  logic signed [2:0] lf_wave;
  logic        lf_write_band;
  logic [4:0]  lf_write_band_value;
  logic        lf_write_fine;
  logic [7:0]  lf_write_fine_value;
  logic        lf_fine_rail;
  logic        lf_band_fine_rail;

  loop_filter lf (
    .clk (clk), .rst_n (unit_rst_n), .load (lf_load), .preset_band (lf_preset_band),
    .preset_fine (lf_preset_fine), .pi_enable (lf_pi), .spill_enable (lf_pi), .band_floor (lf_band_floor),
    .band_raise (lf_band_raise),
    .kp_mantissa (5'd19), .kp_shift (4'd6), .ki_mantissa (5'd1), .ki_shift (4'd8), .kf_mantissa (5'd1),
    .kf_shift (4'd4), .kp_gear_bits (3'd3), .ki_gear_bits (3'd3), .boost (lf_boost),
    .gain (lf_gain), .wave (lf_wave),
    .early (lf_early), .ftl_enable (lf_ftl), .decision_valid (lf_valid), .dec (lf_dec),
    .write_band (lf_write_band), .write_band_value (lf_write_band_value), .write_fine (lf_write_fine),
    .write_fine_value (lf_write_fine_value),
    .band (lf_band), .word (lf_word), .spilled (lf_spilled), .fine_rail (lf_fine_rail),
    .band_fine_rail (lf_band_fine_rail)
  );

  logic [7:0] lf_code;
  mash11 lf_mash (.clk (clk), .rst_n (unit_rst_n), .word (lf_word), .code (lf_code));

  logic [23:0] mash_word;
  logic [7:0]  mash_code;
  mash11 mash (.clk (clk), .rst_n (unit_rst_n), .word (mash_word), .code (mash_code));

  logic       tl_load;
  logic [TRIM_WIDTH-1:0] tl_preset;
  logic       tl_enable;
  logic       tl_tick;
  logic       tl_valid;
  logic       tl_dec;
  logic [TRIM_WIDTH-1:0] tl_trim;
  logic       tl_done;

  logic       tl_background;
  logic       tl_rail;

  trim_loop #(.WIDTH (TRIM_WIDTH)) tl (
    .clk (clk), .rst_n (unit_rst_n), .load (tl_load), .preset_trim (tl_preset), .enable (tl_enable),
    .background (tl_background), .write (1'b0), .write_value ('0), .frame_tick (tl_tick),
    .decision_valid (tl_valid), .dec (tl_dec),
    .trim (tl_trim), .done (tl_done), .at_rail (tl_rail)
  );

  // sequencer, slip detector and frames on their own
  logic       sq_start_track;
  logic       sq_early;
  logic       sq_spilled;
  logic       sq_trim_done;
  logic       sq_lor;
  logic [1:0] sq_ref_step;
  logic       sq_slip;
  logic       sq_short_slip;
  logic       sq_decision;
  logic       sq_dec;
  logic       sq_fine_rail;
  logic       sq_band_fine_rail;
  logic       sq_trim_rail;
  logic       sq_cal_done;
  logic       sq_frame_tick;
  logic       sq_write_nsel;
  logic [1:0] sq_write_nsel_value;
  logic [2:0] sq_state;
  logic       sq_load;
  logic       sq_restart;
  logic       sq_hold;
  logic       sq_pi_enable;
  logic       sq_ftl_enable;
  logic       sq_trim_enable;
  logic       sq_background;
  logic       sq_realign;
  logic       sq_calibrate;
  logic       sq_band_raise;
  logic       sq_search;
  logic       sq_searching = 1'b0;
  logic       sq_below_floor;
  logic [1:0] sq_boost;
  logic       sq_dither_enable;
  logic       sq_inj_en;
  logic       sq_mode_trim;
  logic [1:0] sq_nsel;
  logic       sq_lock;
  logic       sq_cal_fail;

  sequencer sq (
    .clk (clk), .rst_n (unit_rst_n), .start_track (sq_start_track), .preset_nsel (2'd1), .gear_count (2'd3),
    .early (sq_early), .below_floor (sq_below_floor),
    .spilled (sq_spilled), .trim_done (sq_trim_done), .lor (sq_lor), .ref_step (sq_ref_step), .slip (sq_slip),
    .short_slip (sq_short_slip), .ftl_decision (sq_decision), .dec (sq_dec), .fine_rail (sq_fine_rail),
    .band_fine_rail (sq_band_fine_rail), .trim_rail (sq_trim_rail), .cal_done (sq_cal_done),
    .searching (sq_searching),
    .frame_tick (sq_frame_tick), .write_nsel (sq_write_nsel), .write_nsel_value (sq_write_nsel_value),
    .state (sq_state), .load (sq_load), .restart (sq_restart), .hold (sq_hold), .pi_enable (sq_pi_enable),
    .ftl_enable (sq_ftl_enable), .trim_enable (sq_trim_enable), .background (sq_background),
    .realign (sq_realign), .calibrate (sq_calibrate), .band_raise (sq_band_raise), .search (sq_search),
    .boost (sq_boost),
    .dither_enable (sq_dither_enable),
    .inj_en (sq_inj_en), .mode_trim (sq_mode_trim), .nsel (sq_nsel), .lock (sq_lock), .cal_fail (sq_cal_fail)
  );

  logic       sd_arm;
  logic       sd_mask;
  logic [1:0] sd_ref_step;
  logic       sd_watch_side;
  logic       sd_late;
  logic       sd_ahead;
  logic       sd_watch_decisions;
  logic       sd_valid;
  logic       sd_dec;
  logic       sd_slip;
  logic       sd_short_slip;

  slip_detector sd (
    .clk (clk), .rst_n (unit_rst_n), .arm (sd_arm), .mask (sd_mask), .ref_step (sd_ref_step),
    .watch_side (sd_watch_side), .late (sd_late), .ahead (sd_ahead),
    .watch_decisions (sd_watch_decisions),
    .decision_valid (sd_valid), .dec (sd_dec), .slip (sd_slip), .short_slip (sd_short_slip)
  );

  logic pf_run;
  logic pf_restart;
  logic pf_realign;
  logic pf_background;
  logic pf_align;
  logic pf_tick;
  logic pf_valid;
  logic pf_trim_frame;
  logic pf_parity;

  pwc_frame pf (
    .clk (clk), .rst_n (unit_rst_n), .run (pf_run), .restart (pf_restart), .realign (pf_realign),
    .background (pf_background), .align (pf_align), .frame_tick (pf_tick), .decision_valid (pf_valid),
    .trim_frame (pf_trim_frame), .parity (pf_parity)
  );

  logic       bs_start = 1'b0;
  logic       bs_abort = 1'b0;
  logic [1:0] bs_step = 2'd1;
  logic       bs_busy;
  logic       bs_relearn;
  logic       bs_relearn_up;
  logic [4:0] bs_band_now = 5'd31;
  logic       bs_write;
  logic [4:0] bs_band;
  logic [7:0] bs_fine;

  band_search bs (
    .clk (clk), .rst_n (unit_rst_n), .start (bs_start), .abort (bs_abort), .ref_step (bs_step),
    .band_now (bs_band_now), .busy (bs_busy), .relearn (bs_relearn), .relearn_up (bs_relearn_up),
    .write (bs_write), .band (bs_band), .fine (bs_fine)
  );

  int sq_searches;

  // LOR detector on its own, with a div16 period set against a 4 ns reference
  logic       ld_div16 = 1'b0;
  logic       ld_ref = 1'b0;
  logic       ld_rst_n = 1'b0;
  logic       ld_relearn = 1'b0;
  logic       ld_relearn_up = 1'b1;
  logic [1:0] ld_count;
  logic       ld_lor;
  logic       ld_floor;
  bit         ld_fast = 0;
  bit         ld_ref_on = 0;

  // div16 at 5.2 ns (a ring at 3.08 GHz) or 3.6 ns (4.44 GHz)
  initial forever begin
    if (ld_fast)
      #1.8;
    else
      #2.6;
    ld_div16 = ~ld_div16;
  end

  initial forever begin
    if (ld_ref_on) begin
      ld_ref = 1'b1;
      #2;
      ld_ref = 1'b0;
      #2;
    end else begin
      #1;
    end
  end

  ref_gray_count ld_gray (.ref_clk (ld_ref), .rst_n (ld_rst_n), .count (ld_count));

  lor_detector ld (
    .div16_clk (ld_div16), .rst_n (ld_rst_n), .arm (1'b1), .ref_count (ld_count), .relearn (ld_relearn),
    .relearn_up (ld_relearn_up), .lor (ld_lor), .below_floor (ld_floor)
  );

  // Learns a ring at 3.08 GHz (div16 at 5.2 ns), then the ring jumps to
  // 4.44 GHz (3.6 ns), with or without a relearn toggle a few cycles before.
  task automatic ring_jump(input bit relearn_first);
    ld_rst_n        = 1'b0;
    ld_ref_on       = 1;
    ld_fast   = 0;
    #20;
    ld_rst_n = 1'b1;
    repeat (300) @(posedge ld_div16);
    if (relearn_first) begin
      ld_relearn = !ld_relearn;
      repeat (4) @(posedge ld_div16);
    end
    ld_fast = 1;
  endtask

  logic [1:0] rc_gray;
  logic [1:0] rc_step;
  logic       rc_valid;

  ref_count_sync rc (.clk (clk), .rst_n (unit_rst_n), .ref_gray (rc_gray), .ref_step (rc_step), .valid (rc_valid));

  // top module
  logic       rst_n;
  logic       early;
  logic       late;
  logic       ahead;
  logic       dec;
  logic       start_track;
  logic [1:0] nsel;
  logic [4:0] preset_band;
  logic [7:0] preset_fine;
  logic [TRIM_WIDTH-1:0] preset_trim;
  logic [4:0] band;
  logic [7:0] fine;
  logic [TRIM_WIDTH-1:0] trim;
  logic [2:0] dither;
  logic       inj_en;
  logic       align;
  logic       mode_trim;
  logic [2:0] state;

  logic        div16_clk;
  logic        ref_clk;
  logic        pclk;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata;
  logic [1:0]  nsel_out;
  logic        sel_pll;
  logic        ref_dead;
  logic [31:0] prdata;
  logic        pready;
  logic        lock;
  logic        lor;
  logic        cal_fail;

  datum_inject_logic #(.TRIM_WIDTH (TRIM_WIDTH)) dut (
    .fb_clk (clk), .div16_clk (div16_clk), .ref_clk (ref_clk), .rst_n (rst_n), .early (early), .dec (dec),
    .late (late), .ahead (ahead), .start_track (start_track), .preset_nsel (nsel), .preset_band (preset_band),
    .preset_fine (preset_fine), .preset_trim (preset_trim), .pclk (pclk), .psel (psel), .penable (penable),
    .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
    .band (band), .fine (fine), .trim (trim), .dither (dither), .inj_en (inj_en), .align (align),
    .mode_trim (mode_trim), .nsel (nsel_out), .sel_pll (sel_pll), .ref_dead (ref_dead), .prdata (prdata),
    .pready (pready), .lock (lock), .lor (lor), .cal_fail (cal_fail), .state (state)
  );

  wire [61+TRIM_WIDTH:0] outputs = {band, fine, trim, dither, inj_en, align, mode_trim, nsel_out, sel_pll, ref_dead, prdata,
                         pready, lock, lor, cal_fail, state};

  // At N = 16 the ring's divide-by-16 runs at fb_clk's rate. It is on only
  // where a test needs the LOR detector.
  bit div16_on = 0;
  always @(clk) div16_clk <= #1 div16_on ? clk : 1'b0;

  initial begin
    pclk = 1'b0;
    forever #5 pclk = ~pclk;
  end

  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    @(posedge pclk);
    #1;
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    while (!pready) @(posedge pclk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  // A second copy powers up with rst_n already low and never sees an edge of
  // rst_n or its clock, as in a transistor run that starts from its operating
  // point. Declaration values make no event.
  logic       held_clk = 1'b0;
  logic       held_rst_n = 1'b0;
  logic [4:0] held_band;
  logic [7:0] held_fine;
  logic [TRIM_WIDTH-1:0] held_trim;
  logic [2:0] held_dither;
  logic       held_inj_en;
  logic       held_align;
  logic       held_mode_trim;
  logic [2:0] held_state;

  logic [1:0] held_nsel;
  logic [37:0] held_other;

  datum_inject_logic held (
    .fb_clk (held_clk), .div16_clk (1'b0), .ref_clk (1'b0), .rst_n (held_rst_n), .early (1'b0), .dec (1'b0),
    .late (1'b0), .ahead (1'b0), .start_track (start_track), .preset_nsel (nsel), .preset_band (preset_band),
    .preset_fine (preset_fine), .preset_trim (preset_trim), .pclk (1'b0), .psel (1'b0), .penable (1'b0),
    .pwrite (1'b0), .paddr (6'd0), .pwdata (32'd0),
    .band (held_band), .fine (held_fine), .trim (held_trim), .dither (held_dither), .inj_en (held_inj_en),
    .align (held_align), .mode_trim (held_mode_trim), .nsel (held_nsel), .sel_pll (held_other[0]),
    .ref_dead (held_other[1]), .prdata (held_other[33:2]), .pready (held_other[34]), .lock (held_other[35]),
    .lor (held_other[36]), .cal_fail (held_other[37]), .state (held_state)
  );

  // outputs no check reads
  wire tb_unused = ^{sq_load, sq_restart, sq_hold, sq_realign, bs_fine, ld_floor,
                     sq_mode_trim, pf_align, held_nsel, held_other};

  function automatic int integer_part(input logic [23:0] value);
    return int'(value) / ONE_STEP;
  endfunction

  // Inputs change away from the rising edge, as flops in front would drive them
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // periods that must pass with no short slip
  task automatic short_slip_quiet(input int periods, inout bit ok);
    repeat (periods) begin
      cycles(1);
      ok &= !sd_short_slip;
    end
  endtask

  // One trim frame: a decision taken at the frame tick, then the idle period.
  // With against set, the decision is that of an ideal comparator facing the
  // code the frame ran on.
  task automatic trim_frame(input bit decision, input bit valid = 1'b1);
    tl_tick  = 1'b1;
    tl_valid = valid;
    tl_dec   = decision;
    cycles(1);
    tl_tick  = 1'b0;
    tl_valid = 1'b0;
    cycles(1);
  endtask

  function automatic bit trim_decision_for(input real offset_codes);
    return offset_codes > real'($signed(tl_trim));
  endfunction

  // TRIM entered afresh: the first frame's decision is dropped, as after a state change
  task automatic trim_enter();
    tl_enable = 1'b0;
    cycles(1);
    tl_enable = 1'b1;
    cycles(1);
    trim_frame(1'b0, 1'b0);
  endtask

  // the code an ideal binary search ends on, the highest one below the offset
  function automatic int trim_search_result(input real offset_codes);
    int code;
    code = int'($ceil(offset_codes)) - 1;
    if (code > TRIM_HIGH) code = TRIM_HIGH;
    if (code < TRIM_LOW) code = TRIM_LOW;
    return code;
  endfunction

  // zones of the feedback edge as the PFD's ahead and late bits give them
  localparam int ZONE_FAR_AHEAD  = 0;
  localparam int ZONE_INSIDE     = 1;
  localparam int ZONE_FAR_BEHIND = 2;

  task automatic set_zone(input int zone);
    sd_ahead = zone == ZONE_FAR_AHEAD;
    sd_late  = zone == ZONE_FAR_BEHIND;
  endtask

  // periods until the short slip flag, at most limit
  task automatic short_slip_wait(input int limit, output int periods);
    periods = 0;
    while (!sd_short_slip && periods < limit) begin
      cycles(1);
      periods++;
    end
  endtask

  // behavioural loop
  // The DCO runs at band * 160 + fine in fine steps against a target, and each
  // step of error moves the feedback edge by g_ps a period (0.5 ps is 0.5 MHz a
  // step at 4 GHz) and the PWC's EN width by the same amount. The PFD's dither
  // spreads the reference over +-a_ps in eight steps, its range is held to one
  // period, and its flop adds a period of latency. The PWC sees a comparator
  // offset that a higher trim code cancels, the free ring's error when
  // injection holds the ring, and +-flip_ps from the two flip directions. With
  // injection on the feedback edge sits lock_side_ps behind the reference, and
  // slip_ps moves it by whole ring cycles. late is 1 when the feedback edge
  // trails by more than late_window_ps, ahead when it leads by more than
  // ahead_window_ps. The model works on the falling edge, so it never races the
  // logic's flops.
  bit   model_on = 0;
  int   target_code;
  real  g_ps = 0.5;
  real  a_ps = 3.0;
  real  flip_ps = 0.0;
  real  lock_side_ps = 0.0;
  real  slip_ps = 0.0;
  real  late_window_ps = 120.0;
  real  ahead_window_ps = 120.0;
  real  fb_lag_ps;
  real  offset_ps;
  real  noise_ps;
  int   seed;
  logic early_pending;
  logic late_pending;
  logic ahead_pending;

  // Reference edges: one a period, and one more or one fewer each time the
  // model's unwrapped lag passes a whole period. ref_stopped kills them.
  real total_lag_ps = 0.0;
  int  ref_pulses = 1;
  bit  ref_stopped = 0;

  initial begin
    forever begin
      @(posedge clk);
      if (ref_stopped)
        continue;
      for (int pulse = 0; pulse < ref_pulses; pulse++) begin
        #0.6 ref_clk = 1'b1;
        #0.6 ref_clk = 1'b0;
      end
    end
  end

  initial begin
    real error_steps;
    real dither_ps;
    real width_ps;

    seed = 7;
    early_pending = 1'b0;
    late_pending  = 1'b0;
    ahead_pending = 1'b0;
    forever begin
      @(negedge clk);
      ref_pulses = 1;
      if (!model_on)
        continue;

      error_steps = real'(int'(band) * BAND_STEP + int'(fine) - target_code);
      if (inj_en)
        fb_lag_ps = lock_side_ps + slip_ps;
      else begin
        fb_lag_ps = fb_lag_ps - g_ps * error_steps;
        ref_pulses = 1 - int'($floor(total_lag_ps / 4000.0));
        total_lag_ps = total_lag_ps - g_ps * error_steps;
        ref_pulses += int'($floor(total_lag_ps / 4000.0));
      end
      if (fb_lag_ps > 4000.0)
        fb_lag_ps = 4000.0;
      if (fb_lag_ps < -4000.0)
        fb_lag_ps = -4000.0;
      dither_ps     = (real'(dither) - 3.5) * a_ps / 3.5;
      early         = early_pending;
      early_pending = dither_ps < fb_lag_ps;
      late          = late_pending;
      late_pending  = fb_lag_ps > late_window_ps;
      ahead         = ahead_pending;
      ahead_pending = fb_lag_ps < -ahead_window_ps;

      noise_ps = (real'($urandom(seed) % 1001) - 500.0) / 1000.0;
      seed     = seed + 1;
      width_ps = offset_ps - real'($signed(trim)) + noise_ps;
      if (!mode_trim) begin
        width_ps += g_ps * error_steps;
        width_ps += dut.pwc_frame.parity ? flip_ps : -flip_ps;
        // an injected edge out of slot 0 leaves EN wide
        if (slip_ps != 0.0)
          width_ps += 20.0;
      end
      if (!align)
        dec = width_ps > 0.0;
    end
  end

  // Band search against a ring at band * 160 + fine steps. Reference edges
  // come as in the behavioural loop, one a period plus one for each 4 ns of lag
  // that g_ps a step of error builds up, from a start phase of lag_ps.
  int search_writes;
  int search_periods;
  int search_code;
  int search_relearns;
  int search_early_rises;
  int search_late_falls;
  int search_big_falls;
  int search_wrong_direction;

  task automatic run_search(input int target, input real lag_ps, input int abort_after);
    real total;
    int  pulses;
    logic relearn_last;
    int   relearn_period;
    int   band_before;
    total = lag_ps;
    search_writes  = 0;
    search_periods = 0;
    search_code    = -1;
    search_relearns = 0;
    search_early_rises = 0;
    search_late_falls = 0;
    search_big_falls = 0;
    search_wrong_direction = 0;
    relearn_last   = bs_relearn;
    relearn_period = -100;
    band_before    = int'(bs_band_now);
    bs_start = 1'b1;
    cycles(1);
    bs_start = 1'b0;
    forever begin
      if (bs_relearn != relearn_last) begin
        search_relearns++;
        relearn_period = search_periods;
        relearn_last   = bs_relearn;
      end
      // A rise comes at least five periods after a relearn toggle that tells
      // its direction, a fall with its toggle, and no write lowers the band by
      // more than two. The result lowers the band by one at most.
      if (bs_write) begin
        search_writes++;
        if (int'(bs_band) > band_before)
          search_early_rises += int'(search_periods - relearn_period < 5);
        else
          search_late_falls += int'(relearn_period != search_periods);
        if (bs_busy)
          search_wrong_direction += int'(bs_relearn_up != (int'(bs_band) > band_before));
        search_big_falls += int'(band_before - int'(bs_band) > 2);
        band_before = int'(bs_band);
        search_code = int'(bs_band) * BAND_STEP + int'(bs_fine);
      end
      if (!bs_busy || search_periods > 3000)
        break;
      pulses = 1 - int'($floor(total / 4000.0));
      total  = total + g_ps * real'(target - search_code);
      pulses += int'($floor(total / 4000.0));
      bs_step = 2'(pulses);
      bs_abort = search_periods == abort_after;
      cycles(1);
      search_periods++;
    end
    bs_abort = 1'b0;
    bs_step  = 2'd1;
  endtask

  // Start-up from reset through every state against the behavioural loop
  logic [2:0] visited [$];
  int  periods_to_track;
  int  periods_to_lock;
  real mean_code;

  task automatic start_up(input logic [4:0] band_start, input logic [7:0] fine_start, input real offset,
                          input int settle);
    int code_sum;

    rst_n        = 1'b0;
    start_track  = 1'b0;
    preset_band  = band_start;
    preset_fine  = fine_start;
    preset_trim  = '0;
    target_code  = 12 * BAND_STEP + 180;
    offset_ps    = offset;
    fb_lag_ps    = 0.0;
    total_lag_ps = 0.0;
    slip_ps      = 0.0;
    model_on     = 1;
    cycles(2);
    rst_n = 1'b1;

    periods_to_track = 0;
    periods_to_lock  = 0;
    visited.delete();
    while (state != TRACK && periods_to_track < 40000) begin
      if (visited.size() == 0 || visited[$] != state)
        visited.push_back(state);
      cycles(1);
      periods_to_track++;
    end
    visited.push_back(state);
    periods_to_lock = periods_to_track;
    while (!lock && periods_to_lock < 40000) begin
      cycles(1);
      periods_to_lock++;
    end

    code_sum = 0;
    repeat (settle) begin
      cycles(1);
      code_sum += int'(band) * BAND_STEP + int'(fine);
    end
    mean_code = real'(code_sum) / real'(settle);
    $display("      TRACK after %0d periods, lock after %0d, band %0d, trim %0d, gain %0d/256, mean code %0.2f",
             periods_to_track, periods_to_lock, band, $signed(trim), dut.gain, mean_code - target_code);
  endtask

  task automatic cold_start(input string name, input logic [4:0] band_start, input logic [7:0] fine_start,
                            input real offset);
    int  trim_expected;
    bit  ok;

    start_up(band_start, fine_start, offset, 4096);

    // trim lands on the offset, and the FTL holds the code near the target
    trim_expected = int'(offset);
    // lock within the specification's 25 us from reset release
    ok = state == TRACK && periods_to_lock <= 6250 && band == 5'd12 && lock && !cal_fail;
    ok &= visited.size() == 5;
    if (visited.size() == 5)
      ok &= visited[0] == START && visited[1] == ACQUIRE && visited[2] == INJECT && visited[3] == TRIM
            && visited[4] == TRACK;
    ok &= int'($signed(trim)) >= trim_expected - 2 && int'($signed(trim)) <= trim_expected + 2;
    ok &= mean_code >= real'(target_code - 4) && mean_code <= real'(target_code + 4);
    check(name, ok, $sformatf("state %0d band %0d trim %0d mean code %0.2f lock %b cal_fail %b", state, band,
                              $signed(trim), mean_code, lock, cal_fail));
    model_on = 0;
  endtask

  // checks
  initial begin
    int word_before;
    int band_before;
    int sum;
    int low;
    int high;
    bit ok;
    bit seen [8];
    int fraction_list [4];
    int decisions;
    int reversals;
    int integral_start;
    int trim_sum;
    real trim_offsets [8];
    bit rail_seen;

    unit_rst_n     = 1'b0;
    lf_load        = 1'b0;
    lf_preset_band = 5'd0;
    lf_preset_fine = 8'd0;
    lf_pi          = 1'b0;
    lf_boost       = 2'd0;
    lf_early       = 1'b0;
    lf_ftl         = 1'b0;
    lf_valid       = 1'b0;
    lf_dec         = 1'b0;
    lf_gain        = 10'd256;
    lf_band_floor  = 1'b0;
    lf_band_raise  = 1'b0;
    sq_below_floor = 1'b0;
    lf_wave        = 3'sd0;
    lf_write_band  = 1'b0;
    lf_write_fine  = 1'b0;
    lf_write_band_value = 5'd0;
    lf_write_fine_value = 8'd0;
    tl_background  = 1'b0;
    sq_start_track = 1'b0;
    sq_early       = 1'b0;
    sq_spilled     = 1'b0;
    sq_trim_done   = 1'b0;
    sq_lor         = 1'b0;
    sq_ref_step    = 2'd1;
    sq_slip        = 1'b0;
    sq_short_slip  = 1'b0;
    sq_decision    = 1'b0;
    sq_dec         = 1'b0;
    sq_fine_rail   = 1'b0;
    sq_band_fine_rail = 1'b0;
    sq_trim_rail   = 1'b0;
    sq_cal_done    = 1'b0;
    sq_frame_tick  = 1'b0;
    sq_write_nsel  = 1'b0;
    sq_write_nsel_value = 2'd0;
    sd_arm         = 1'b0;
    sd_mask        = 1'b0;
    sd_ref_step    = 2'd1;
    sd_watch_side  = 1'b0;
    sd_late        = 1'b0;
    sd_ahead       = 1'b0;
    sd_watch_decisions = 1'b0;
    sd_valid       = 1'b0;
    sd_dec         = 1'b0;
    pf_run         = 1'b0;
    pf_restart     = 1'b0;
    pf_realign     = 1'b0;
    pf_background  = 1'b0;
    rc_gray        = 2'b10;
    mash_word      = 24'd0;
    tl_load        = 1'b0;
    tl_preset      = '0;
    tl_enable      = 1'b0;
    tl_tick        = 1'b0;
    tl_valid       = 1'b0;
    tl_dec         = 1'b0;

    rst_n       = 1'b0;
    early       = 1'b0;
    late        = 1'b0;
    ahead       = 1'b0;
    dec         = 1'b0;
    ref_clk     = 1'b0;
    psel        = 1'b0;
    penable     = 1'b0;
    pwrite      = 1'b0;
    paddr       = 6'd0;
    pwdata      = 32'd0;
    start_track = 1'b0;
    nsel        = 2'd1;
    preset_band = 5'd12;
    preset_fine = 8'd100;
    preset_trim = TRIM_WIDTH'(5);

    // reset gives known outputs
    ok = 1'b1;
    #1;
    repeat (3) begin
      ok &= !$isunknown(outputs);
      cycles(1);
    end
    ok &= band == 5'd12 && fine == 8'd100 && trim == TRIM_WIDTH'(5) && state == START;
    rst_n = 1'b1;
    repeat (20) begin
      ok &= !$isunknown(outputs);
      cycles(1);
    end
    rst_n       = 1'b0;
    start_track = 1'b1;
    #1;
    repeat (20) begin
      ok &= !$isunknown(outputs);
      cycles(1);
      rst_n = 1'b1;
    end
    check("reset_no_unknown_output", ok);

    // presets reach the DACs with no reset edge and no clock
    ok = held_band == preset_band && held_fine == preset_fine && held_trim == preset_trim;
    ok &= held_dither == 3'd0 && held_inj_en == start_track && !held_align && !held_mode_trim;
    ok &= held_state == START;
    start_track = 1'b0;
    preset_fine = 8'd0;
    #1;
    ok &= held_fine == 8'd1 && !held_inj_en;
    preset_fine = 8'd255;
    #1;
    ok &= held_fine == 8'd253;
    preset_fine = 8'd100;
    start_track = 1'b1;
    #1;
    check("presets_without_reset_edge", ok,
          $sformatf("band %0d fine %0d trim %0d inj_en %b state %0d", held_band, held_fine, held_trim, held_inj_en,
                    held_state));
    rst_n = 1'b0;

    unit_rst_n = 1'b1;
    cycles(1);

    // PI response sign
    lf_preset_band = 5'd10;
    lf_preset_fine = 8'd128;
    lf_load        = 1'b1;
    cycles(1);
    lf_load  = 1'b0;
    lf_pi    = 1'b1;
    lf_early = 1'b1;
    word_before = int'(lf.integral);
    #1 ok = int'(lf_word) == word_before + KI_STEP + KP_STEP;
    cycles(10);
    ok &= int'(lf.integral) == word_before + 10 * KI_STEP;
    check("pi_early_raises_code", ok);

    lf_early = 1'b0;
    word_before = int'(lf.integral);
    #1 ok = int'(lf_word) == word_before - KI_STEP - KP_STEP;
    cycles(10);
    ok &= int'(lf.integral) == word_before - 10 * KI_STEP;
    check("pi_late_lowers_code", ok);

    // spill and rail, upward
    lf_boost = 2'd2;
    lf_early = 1'b1;
    ok = 1'b1;
    band_before = int'(lf_band);
    word_before = 0;
    while (lf_band == 5'(band_before)) begin
      word_before = int'(lf.integral);
      ok &= integer_part(lf_word) >= 1 && integer_part(lf_word) <= 253;
      ok &= lf_spilled == (int'(lf.integral) + (KI_STEP << 6) > 254 * ONE_STEP - 1);
      cycles(1);
    end
    ok &= int'(lf_band) == band_before + 1;
    ok &= int'(lf.integral) == word_before + (KI_STEP << 6) - BAND_STEP * ONE_STEP;
    check("spill_up_one_band", ok, $sformatf("band %0d integral %h", lf_band, lf.integral));

    ok = 1'b1;
    low = 255;
    high = 0;
    for (int period = 0; period < 20000; period++) begin
      ok &= integer_part(lf.integral) >= 1 && integer_part(lf.integral) <= 253;
      ok &= integer_part(lf_word) >= 1 && integer_part(lf_word) <= 253;
      if (period >= 19000) begin
        if (int'(lf_code) < low) low = int'(lf_code);
        if (int'(lf_code) > high) high = int'(lf_code);
      end
      cycles(1);
    end
    ok &= lf_band == 5'd31 && integer_part(lf.integral) == 253 && high == 255 && low >= 252;
    ok &= lf_fine_rail && lf_band_fine_rail;
    check("rail_high_held", ok, $sformatf("band %0d code %0d..%0d", lf_band, low, high));

    // the band floor holds the band where it is, and the fine integer at its low rail
    lf_band_floor = 1'b1;
    lf_early = 1'b0;
    band_before = int'(lf_band);
    ok = 1'b1;
    repeat (3000) begin
      cycles(1);
      ok &= int'(lf_band) == band_before && !lf_spilled;
    end
    ok &= lf.integral == 24'h01_0000 && lf_fine_rail && !lf_band_fine_rail;
    lf_band_raise = 1'b1;
    cycles(1);
    lf_band_raise = 1'b0;
    cycles(1);
    // band 31 is the top, so a raise leaves it there
    ok &= int'(lf_band) == 31 && band_before == 31 && lf.integral == 24'h01_0000;
    check("band_floor_stops_spill_down", ok, $sformatf("band %0d integral %h", lf_band, lf.integral));
    lf_band_floor = 1'b0;

    // spill and rail, downward
    lf_early = 1'b0;
    ok = 1'b1;
    band_before = int'(lf_band);
    while (lf_band == 5'(band_before)) begin
      word_before = int'(lf.integral);
      cycles(1);
    end
    ok &= int'(lf_band) == band_before - 1;
    ok &= int'(lf.integral) == word_before - (KI_STEP << 6) + BAND_STEP * ONE_STEP;
    band_before = int'(lf_band);
    word_before = int'(lf.integral);
    lf_band_raise = 1'b1;
    cycles(1);
    lf_band_raise = 1'b0;
    // a raise lifts the band and leaves the integral to the filter
    ok &= int'(lf_band) == band_before + 1 && int'(lf.integral) == word_before - (KI_STEP << 6);
    check("spill_down_one_band", ok);

    ok = 1'b1;
    low = 255;
    high = 0;
    for (int period = 0; period < 25000; period++) begin
      ok &= integer_part(lf.integral) >= 1 && integer_part(lf.integral) <= 253;
      ok &= integer_part(lf_word) >= 1 && integer_part(lf_word) <= 253;
      if (period >= 24000) begin
        if (int'(lf_code) < low) low = int'(lf_code);
        if (int'(lf_code) > high) high = int'(lf_code);
      end
      cycles(1);
    end
    ok &= lf_band == 5'd0 && lf.integral == 24'h01_0000 && low == 0 && high <= 3;
    ok &= lf_fine_rail && lf_band_fine_rail;
    check("rail_low_held", ok, $sformatf("band %0d code %0d..%0d", lf_band, low, high));
    lf_pi    = 1'b0;
    lf_boost = 2'd0;

    // FTL sign on the accumulator
    lf_preset_fine = 8'd128;
    lf_load        = 1'b1;
    cycles(1);
    lf_load  = 1'b0;
    lf_ftl   = 1'b1;
    lf_valid = 1'b1;
    lf_dec   = 1'b1;
    word_before = int'(lf.integral);
    cycles(16);
    ok = int'(lf.integral) == word_before - 16 * KF_STEP;
    lf_dec = 1'b0;
    cycles(32);
    ok &= int'(lf.integral) == word_before + 16 * KF_STEP;
    lf_valid = 1'b0;
    cycles(8);
    ok &= int'(lf.integral) == word_before + 16 * KF_STEP;
    check("ftl_dec_lowers_fine", ok);
    lf_ftl = 1'b0;

    // MASH 1-1 mean over 2^16 cycles and its -1..+2 range
    fraction_list = '{32'h0001, 32'h5555, 32'h8000, 32'hFFFF};
    ok = 1'b1;
    foreach (fraction_list[index]) begin
      mash_word = {8'd100, 16'(fraction_list[index])};
      cycles(1);
      sum = 0;
      repeat (65536) begin
        cycles(1);
        sum += int'(mash_code) - 100;
        ok &= mash_code >= 8'd99 && mash_code <= 8'd102;
      end
      ok &= sum >= fraction_list[index] - 1 && sum <= fraction_list[index] + 1;
      if (!ok) $display("      fraction %h sum %0d", fraction_list[index], sum);
    end
    check("mash_mean_equals_fraction", ok);

    // trim: a binary search, MSB first, one decision a bit, and no rail flag on its way
    trim_offsets = '{37.3, -0.4, 0.2, 5.0, -100.7, 126.5, -127.5, 64.0};
    ok = 1'b1;
    foreach (trim_offsets[index]) begin
      int expected;
      int trial;
      tl_preset = TRIM_WIDTH'(100);
      tl_load   = 1'b1;
      cycles(1);
      tl_load   = 1'b0;
      trim_enter();
      trial = 0;
      for (int bit_index = TRIM_WIDTH - 1; bit_index >= 0; bit_index--) begin
        bit decision;
        ok &= int'($signed(tl_trim)) == trial && tl.searching && !tl_rail;
        decision = trim_decision_for(trim_offsets[index]);
        // offset binary: a kept bit leaves the trial, a cleared one takes its weight off
        if (!decision)
          trial -= 1 << bit_index;
        if (bit_index > 0)
          trial += 1 << (bit_index - 1);
        trim_frame(decision);
      end
      expected = trim_search_result(trim_offsets[index]);
      ok &= int'($signed(tl_trim)) == expected && trial == expected && !tl.searching && !tl_done;
      if (!ok) $display("      offset %0.2f: trim %0d, expected %0d", trim_offsets[index], $signed(tl_trim), expected);
    end
    check("trim_binary_search", ok);

    // A search left 5 codes low: the coarse gear walks one code a decision, and
    // its reversing decision takes the first 1/8 step.
    tl_preset = TRIM_WIDTH'(100);
    tl_load   = 1'b1;
    cycles(1);
    tl_load   = 1'b0;
    trim_enter();
    repeat (TRIM_WIDTH) trim_frame(trim_decision_for(37.3));
    ok = int'($signed(tl_trim)) == 37;
    decisions = 0;
    while (!tl_done && decisions < 12 && int'(tl.accumulator) % 8 == 0) begin
      word_before = int'(tl.accumulator);
      trim_frame(trim_decision_for(42.3));
      decisions++;
      ok &= int'(tl.accumulator) == word_before + 8 || int'(tl.accumulator) == word_before - 1;
    end
    ok &= decisions == 7 && int'(tl.accumulator) == 42 * 8 + 7 && !tl.searching && !tl_rail;
    check("trim_coarse_until_reversal", ok, $sformatf("%0d coarse decisions, accumulator %0d/8", decisions,
                                                      tl.accumulator));

    // trim leaves on the eighth reversal in the fine gear
    ok = 1'b1;
    for (int frame = 0; frame < 12; frame++) begin
      word_before = int'(tl.accumulator);
      trim_frame(!frame[0]);
      ok &= tl_done == (frame + 1 >= 8);
      ok &= int'(tl.accumulator) == word_before + (frame[0] ? -1 : 1);
    end
    check("trim_exit_on_eight_reversals", ok);

    // first-order modulator: the mean code over 8 frames carries the fraction
    tl_tick  = 1'b1;
    tl_valid = 1'b0;
    trim_sum = 0;
    repeat (8) begin
      cycles(1);
      trim_sum += int'($signed(tl_trim));
    end
    ok = trim_sum == int'(tl.accumulator);
    tl_tick = 1'b0;
    check("trim_modulator_mean", ok, $sformatf("sum %0d accumulator %0d", trim_sum, tl.accumulator));

    // An offset past either end: the search rests on the end code with the
    // rail flag down, and the fine gear holds the rail with the flag up. The
    // modulated code never passes the top code.
    ok = 1'b1;
    for (int side = 0; side < 2; side++) begin
      real beyond;
      beyond = side == 0 ? real'(TRIM_HIGH) + 40.0 : real'(TRIM_LOW) - 40.0;
      trim_enter();
      repeat (TRIM_WIDTH) begin
        ok &= !tl_rail;
        trim_frame(trim_decision_for(beyond));
      end
      ok &= int'($signed(tl_trim)) == (side == 0 ? TRIM_HIGH : TRIM_LOW) && !tl_rail;
      repeat (200) begin
        trim_frame(trim_decision_for(beyond));
        ok &= int'($signed(tl_trim)) <= TRIM_HIGH;
      end
      ok &= int'($signed(tl_trim)) == (side == 0 ? TRIM_HIGH : TRIM_LOW) && tl_rail && !tl_done;
      // back inside the range the flag drops as soon as the fine gear leaves the rail
      repeat (200) begin
        trim_frame(trim_decision_for(side == 0 ? real'(TRIM_HIGH) - 0.5 : real'(TRIM_LOW) + 0.5));
        ok &= int'($signed(tl_trim)) <= TRIM_HIGH;
      end
      ok &= !tl_rail && tl_done;
      if (!ok) $display("      side %0d: trim %0d rail %b done %b", side, $signed(tl_trim), tl_rail, tl_done);
    end
    check("trim_held_at_rails", ok);

    // Every offset inside the reach, in steps of 1/8 code: the exit comes within
    // TRIM_DECISIONS decisions, on a code within one of the offset, and the rail
    // flag never rises.
    ok = 1'b1;
    high = 0;
    for (int eighths = TRIM_LOW * 8 + 1; eighths < TRIM_HIGH * 8; eighths++) begin
      real offset_codes;
      offset_codes = real'(eighths) / 8.0 + 0.03;
      trim_enter();
      decisions = 0;
      rail_seen = 1'b0;
      while (!tl_done && decisions < 100) begin
        trim_frame(trim_decision_for(offset_codes));
        rail_seen |= tl_rail;
        decisions++;
      end
      if (decisions > high) high = decisions;
      ok &= tl_done && !rail_seen && real'($signed(tl_trim)) > offset_codes - 1.0
            && real'($signed(tl_trim)) < offset_codes + 1.0;
      if (!ok) begin
        $display("      offset %0.3f: trim %0d after %0d decisions, rail %b", offset_codes, $signed(tl_trim),
                 decisions, rail_seen);
        break;
      end
    end
    ok &= high <= TRIM_DECISIONS;
    tl_enable = 1'b0;
    check("trim_exit_over_the_range", ok, $sformatf("%0d decisions at most", high));
    $display("      trim exit after %0d decisions at most", high);

    // reference edges a period from the Gray count, with the count at reset release taken as the start
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    ok = 1'b1;
    repeat (3) begin
      ok &= rc_step == 2'd0 && !rc_valid;
      cycles(1);
    end
    ok &= rc_valid && rc_step == 2'd0;
    begin
      int edges_list [6];
      edges_list = '{1, 1, 2, 0, 3, 1};
      foreach (edges_list[index]) begin
        repeat (edges_list[index]) rc_gray = {rc_gray[0], !rc_gray[1]};
        cycles(3);
        ok &= int'(rc_step) == 0;
        if (!ok) $display("      %0d edges read as %0d", edges_list[index], rc_step);
      end
      foreach (edges_list[index]) begin
        repeat (edges_list[index]) rc_gray = {rc_gray[0], !rc_gray[1]};
        cycles(2);
        ok &= int'(rc_step) == edges_list[index];
        cycles(1);
        ok &= rc_step == 2'd0;
        if (!ok) $display("      %0d edges read as %0d", edges_list[index], rc_step);
      end
    end
    check("ref_step_counts_edges", ok);

    // Band search: the chosen band puts the target 32 to 223 steps above the
    // band's bottom, within the window's resolution of 31.25 steps. Targets
    // 100 steps up have one right band, and those past either end take the end.
    // Each of the five trials takes 278 periods, and each extra write on the
    // way down 46 more. Every write has its own relearn toggle.
    begin
      int targets [8];
      int expected [8];
      int band_found;
      int fine_target;
      targets  = '{100, 1700, 2020, 2100, 2127, 5060, -400, 5600};
      expected = '{0, 10, 12, 12, -1, 31, 0, 31};
      ok = 1'b1;
      foreach (targets[index]) begin
        for (int phase = 0; phase < 4; phase++) begin
          bs_band_now = phase == 0 ? 5'd31 : phase == 1 ? 5'd0 : phase == 2 ? 5'd16 : 5'd20;
          run_search(targets[index], 1000.0 * phase, -1);
          band_found  = int'(bs_band);
          fine_target = targets[index] - band_found * BAND_STEP;
          ok &= !bs_busy && search_writes >= 6 && search_periods == 5 * 278 + 46 * (search_writes - 6);
          ok &= bs_fine == 8'd128 && search_relearns == search_writes;
          ok &= search_early_rises == 0 && search_late_falls == 0 && search_big_falls == 0
                && search_wrong_direction == 0;
          // from band 31 the first trial is reached through 29, 27, ... 17
          if (phase == 0)
            ok &= search_writes >= 13;
          if (expected[index] >= 0)
            ok &= band_found == expected[index];
          else
            ok &= fine_target >= 32 && fine_target < 224;
          if (!ok)
            $display({"      target %0d phase %0d: band %0d, %0d writes in %0d periods, %0d relearns, ",
                      "%0d early rises, %0d late falls, %0d big falls, %0d wrong"},
                     targets[index], phase, band_found, search_writes, search_periods, search_relearns,
                     search_early_rises, search_late_falls, search_big_falls, search_wrong_direction);
        end
      end

      // a stop part-way leaves the codes of the last trial and writes nothing more
      bs_band_now = 5'd16;
      run_search(2100, 0.0, 600);
      ok &= !bs_busy && search_writes >= 2 && search_periods == 601;
      band_found = search_code;
      cycles(200);
      ok &= !bs_busy && !bs_write && search_code == band_found;
      check("band_search_finds_band", ok);
    end

    // LOR detector: a jump up from a ring with k = 1 flags a live reference
    // unless a relearn comes first, and the flag clears once the edge count
    // shows the faster ring
    ring_jump(1'b0);
    ok = ld.slow;
    low = 0;
    while (!ld_lor && low < 300) begin
      @(posedge ld_div16);
      low++;
    end
    ok &= ld_lor;
    high = 0;
    while (ld_lor && high < 400) begin
      @(posedge ld_div16);
      high++;
    end
    ok &= !ld_lor;
    ring_jump(1'b1);
    sum = 0;
    repeat (400) begin
      @(posedge ld_div16);
      sum += int'(ld_lor);
    end
    ok &= sum == 0;
    // a dead reference is still flagged within k = 3 cycles and two more
    ld_ref_on = 0;
    sum = 0;
    while (!ld_lor && sum < 20) begin
      @(posedge ld_div16);
      sum++;
    end
    ok &= ld_lor && sum <= 5;
    // back to the slow ring: k = 1 half a window after a relearn
    ld_ref_on = 1;
    ld_fast   = 0;
    repeat (300) @(posedge ld_div16);
    ld_relearn = !ld_relearn;
    repeat (36) @(posedge ld_div16);
    ok &= !ld_lor && ld.slow;
    check("lor_relearn_after_ring_jump", ok, $sformatf("flag after %0d cycles without relearn, cleared after %0d",
                                                       low, high));
    cycles(1);

    // sequencer on its own: lock, then a dead reference with slips read meanwhile
    sq_start_track = 1'b1;
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    cycles(3);
    ok = sq_state == TRACK && !sq_lock;
    low = 0;
    while (!sq_lock && low < 600) begin
      sq_decision = low[0];
      sq_dec      = low[1];
      cycles(1);
      low++;
    end
    sq_decision = 1'b0;
    ok &= sq_lock && low >= 250 && low <= 260;
    sq_lor      = 1'b1;
    sq_slip     = 1'b1;
    sq_ref_step = 2'd0;
    cycles(1);
    sq_slip = 1'b0;
    ok &= sq_state == HOLD && !sq_lock && !sq_pi_enable && !sq_ftl_enable && !sq_trim_enable && !sq_background;
    cycles(1);
    ok &= !sq_inj_en && !sq_dither_enable;
    repeat (20000) begin
      cycles(1);
      ok &= sq_state == HOLD && !sq_cal_fail;
    end
    sq_lor      = 1'b0;
    sq_ref_step = 2'd1;
    high = 0;
    while (sq_state == HOLD && high < 200) begin
      cycles(1);
      high++;
    end
    // a part that never finished ACQUIRE starts again in the first gear
    // 64 periods of edges, and the state changes on the next
    ok &= high == 65 && sq_state == ACQUIRE && sq_boost == 2'd2 && sq_pi_enable && !sq_cal_fail;
    check("hold_has_priority_and_masks_timers", ok, $sformatf("lock after %0d, HOLD left after %0d", low, high));

    // full pass, then two outages: the gear comes from the measured error, and the first gear searches
    sq_start_track = 1'b0;
    unit_rst_n = 1'b0;
    cycles(1);
    sq_searches = 0;
    unit_rst_n = 1'b1;
    ok = 1'b1;
    low = 0;
    while (sq_state != TRACK && low < 5000) begin
      sq_searches += int'(sq_search);
      sq_early     = low[0];
      sq_cal_done  = sq_calibrate && low % 100 == 99;
      sq_trim_done = sq_state == TRIM && low % 50 == 49;
      cycles(1);
      low++;
    end
    sq_cal_done  = 1'b0;
    sq_trim_done = 1'b0;
    ok &= sq_state == TRACK && !sq_cal_fail && sq_searches == 1;
    for (int outage = 0; outage < 2; outage++) begin
      sq_searches = 0;
      sq_lor = 1'b1;
      sq_ref_step = 2'd0;
      cycles(100);
      sq_lor = 1'b0;
      sq_ref_step = 2'd1;
      while (sq_state == HOLD) begin
        sq_searches += int'(sq_search);
        cycles(1);
      end
      ok &= sq_state == ACQUIRE && !sq_pi_enable;
      // on the second return the ring is slow: an extra reference edge every eighth period
      for (int period = 0; period < 256; period++) begin
        sq_ref_step = outage == 1 && period % 8 == 0 ? 2'd2 : 2'd1;
        sq_searches += int'(sq_search);
        cycles(1);
      end
      sq_ref_step = 2'd1;
      sq_searches += int'(sq_search);
      cycles(1);
      ok &= sq_pi_enable && sq_boost == (outage == 0 ? 2'd1 : 2'd2) && sq_searches == outage;
      if (!ok) $display("      outage %0d: boost %0d pi %b searches %0d", outage, sq_boost, sq_pi_enable, sq_searches);
      sq_lor = 1'b1;
      cycles(5);
      sq_lor = 1'b0;
      while (sq_state == HOLD) cycles(1);
    end
    check("hold_return_gear_from_error", ok);

    // budgets: ACQUIRE that never balances, TRACK that never locks, TRIM that never ends
    unit_rst_n = 1'b0;
    sq_early   = 1'b1;
    cycles(1);
    unit_rst_n = 1'b1;
    cycles(2);
    ok = sq_state == ACQUIRE;
    cycles(7990);
    ok &= !sq_cal_fail;
    cycles(20);
    ok &= sq_cal_fail && sq_state == ACQUIRE;
    sq_start_track = 1'b1;
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    cycles(2);
    ok &= sq_state == TRACK;
    cycles(1990);
    ok &= !sq_cal_fail;
    cycles(20);
    ok &= sq_cal_fail;
    sq_start_track = 1'b0;
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    low = 0;
    while (sq_state != TRIM && low < 5000) begin
      sq_early    = low[0];
      sq_cal_done = sq_calibrate && low % 100 == 99;
      cycles(1);
      low++;
    end
    sq_cal_done = 1'b0;
    sq_early    = 1'b1;
    ok &= sq_state == TRIM && !sq_cal_fail;
    cycles(TRIM_LIMIT - 10);
    ok &= !sq_cal_fail;
    cycles(20);
    ok &= sq_cal_fail && sq_state == TRIM;
    check("state_budgets_set_cal_fail", ok);

    // a ring below the LOR detector's floor is lifted a band every 64 periods in ACQUIRE only
    sq_start_track = 1'b0;
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    cycles(2);
    sq_below_floor = 1'b1;
    low = 0;
    repeat (512) begin
      cycles(1);
      if (sq_band_raise) low++;
    end
    sq_below_floor = 1'b0;
    high = 0;
    repeat (512) begin
      cycles(1);
      if (sq_band_raise) high++;
    end
    ok = sq_state == ACQUIRE && low == 8 && high == 0;
    sq_start_track = 1'b1;
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    sq_below_floor = 1'b1;
    repeat (512) begin
      cycles(1);
      ok &= !sq_band_raise;
    end
    sq_below_floor = 1'b0;
    check("band_raised_below_floor", ok, $sformatf("%0d raises with the flag, %0d without", low, high));

    // band and fine at a rail for a whole window, and the trim at its rail
    sq_start_track = 1'b0;
    sq_early   = 1'b0;
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    cycles(2);
    sq_band_fine_rail = 1'b1;
    cycles(250);
    sq_band_fine_rail = 1'b0;
    cycles(1);
    ok = !sq_cal_fail;
    sq_band_fine_rail = 1'b1;
    cycles(257);
    ok &= sq_cal_fail;
    sq_band_fine_rail = 1'b0;
    sq_start_track = 1'b1;
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    cycles(10);
    ok &= !sq_cal_fail;
    sq_trim_rail = 1'b1;
    cycles(2);
    ok &= sq_cal_fail;
    sq_trim_rail = 1'b0;
    check("rails_set_cal_fail", ok);

    // loss of lock: a slip, then the fine code at a rail
    ok = 1'b1;
    for (int cause = 0; cause < 2; cause++) begin
      unit_rst_n = 1'b0;
      cycles(1);
      unit_rst_n = 1'b1;
      cycles(2);
      low = 0;
      while (!sq_lock && low < 600) begin
        sq_decision = low[0];
        sq_dec      = low[1];
        cycles(1);
        low++;
      end
      sq_decision = 1'b0;
      ok &= sq_lock;
      sq_slip      = cause == 0;
      sq_fine_rail = cause == 1;
      cycles(1);
      sq_slip      = 1'b0;
      sq_fine_rail = 1'b0;
      ok &= sq_state == ACQUIRE && !sq_lock;
    end
    check("slip_or_fine_rail_loses_lock", ok);

    // a write of N waits for the frame boundary and forces ACQUIRE
    unit_rst_n = 1'b0;
    cycles(1);
    unit_rst_n = 1'b1;
    cycles(3);
    ok = sq_state == TRACK && sq_nsel == 2'd1;
    sq_write_nsel = 1'b1;
    sq_write_nsel_value = 2'd2;
    cycles(1);
    sq_write_nsel = 1'b0;
    sq_write_nsel_value = 2'd3;
    cycles(5);
    ok &= sq_state == TRACK && sq_nsel == 2'd1;
    sq_frame_tick = 1'b1;
    cycles(1);
    sq_frame_tick = 1'b0;
    ok &= sq_state == ACQUIRE && sq_nsel == 2'd2;
    check("nsel_write_at_frame_boundary", ok, $sformatf("state %0d nsel %0d", sq_state, sq_nsel));
    sq_start_track = 1'b0;

    // long slip check: a drift of one passes, two is flagged after the confirmation
    sd_arm = 1'b1;
    cycles(1);
    sd_arm = 1'b0;
    ok = 1'b1;
    cycles(20);
    sd_ref_step = 2'd0;
    cycles(1);
    sd_ref_step = 2'd1;
    repeat (300) begin
      cycles(1);
      ok &= !sd_slip;
    end
    for (int direction = 0; direction < 2; direction++) begin
      sd_ref_step = direction == 0 ? 2'd0 : 2'd2;
      cycles(2);
      sd_ref_step = 2'd1;
      low = 0;
      while (!sd_slip && low < 40) begin
        cycles(1);
        low++;
      end
      ok &= low >= 7 && low <= 9;
      sd_arm = 1'b1;
      cycles(1);
      sd_arm = 1'b0;
    end
    sd_ref_step = 2'd0;
    cycles(4);
    sd_mask = 1'b1;
    repeat (20) begin
      cycles(1);
      ok &= !sd_slip;
    end
    sd_mask = 1'b0;
    sd_ref_step = 2'd1;
    check("long_slip_two_counts", ok, $sformatf("flagged after %0d", low));

    // short slip: from each of the three zones, 7 periods in another pass, so do
    // 20 periods that toggle between the two, and 8 in a row are flagged
    ok = 1'b1;
    for (int learned = 0; learned < 3; learned++)
      for (int moved = 0; moved < 3; moved++) begin
        if (moved == learned)
          continue;
        set_zone(learned);
        sd_watch_side = 1'b1;
        short_slip_quiet(40, ok);
        repeat (10) begin
          set_zone(moved);
          short_slip_quiet(1, ok);
          set_zone(learned);
          short_slip_quiet(1, ok);
        end
        set_zone(moved);
        short_slip_quiet(7, ok);
        set_zone(learned);
        short_slip_quiet(4, ok);
        set_zone(moved);
        short_slip_wait(20, low);
        ok &= low >= 8 && low <= 9;
        if (!ok) $display("      zone %0d learned, zone %0d: flagged after %0d", learned, moved, low);
        sd_watch_side = 1'b0;
        cycles(2);
      end
    check("short_slip_three_zones", ok, $sformatf("flagged after %0d", low));

    // short slip with the edge on a window edge: a bit that toggles is never
    // learnt, so nothing is flagged when the edge then settles past it
    ok = 1'b1;
    set_zone(ZONE_INSIDE);
    sd_watch_side = 1'b1;
    repeat (40) begin
      sd_ahead = !sd_ahead;
      short_slip_quiet(1, ok);
    end
    set_zone(ZONE_FAR_BEHIND);
    short_slip_quiet(40, ok);
    sd_watch_side = 1'b0;
    set_zone(ZONE_INSIDE);
    cycles(2);
    check("short_slip_window_edge_never_learnt", ok, $sformatf("flagged after %0d", low));

    // short slip once locked: 32 FTL decisions of one sign
    sd_watch_side = 1'b1;
    sd_watch_decisions = 1'b1;
    ok = 1'b1;
    for (int run = 0; run < 2; run++) begin
      high = 0;
      for (int frame = 0; frame < 40; frame++) begin
        sd_valid = 1'b1;
        sd_dec   = run == 0 ? frame != 30 : 1'b1;
        cycles(1);
        if (sd_short_slip) high++;
        sd_valid = 1'b0;
        cycles(1);
      end
      ok &= run == 0 ? high == 0 : high == 1;
      if (!ok) $display("      run %0d flags %0d", run, high);
    end
    sd_watch_side = 1'b0;
    sd_watch_decisions = 1'b0;
    check("short_slip_decision_run", ok);

    // frames: an idle period every 32 frames and eight trim frames in 128
    pf_restart = 1'b1;
    cycles(1);
    pf_restart    = 1'b0;
    pf_run        = 1'b1;
    pf_background = 1'b1;
    ok = 1'b1;
    sum = 0;
    low = 0;
    high = 0;
    word_before = 0;
    for (int period = 0; period < 530; period++) begin
      if (pf_tick) begin
        sum++;
        if (!pf_valid) low++;
        if (pf_trim_frame) high++;
      end
      band_before = int'(pf_parity);
      cycles(1);
      if (int'(pf_parity) != band_before) word_before++;
    end
    // 530 periods hold eight idle periods and 260 frames after the first
    ok &= sum == 260 && word_before == 8;
    // Dropped: the first frame after the restart, one after each idle and one at
    // each edge of the two trim bursts, which straddle the idles at frames 128
    // and 256.
    ok &= low == 1 + 8 + 4;
    ok &= high == 16;
    pf_run = 1'b0;
    pf_background = 1'b0;
    check("frame_parity_and_trim_frames", ok, $sformatf("frames %0d dropped %0d trim %0d parity changes %0d",
                                                        sum, low, high, word_before));

    // Bring-up path as the transistor loop bench runs it: reset held for a few
    // periods while the reference already runs, then TRACK on the presets for good.
    start_track = 1'b1;
    dec         = 1'b0;
    rst_n       = 1'b0;
    cycles(6);
    rst_n = 1'b1;
    cycles(4);
    ok = state == TRACK && inj_en;
    repeat (1000) begin
      cycles(1);
      ok &= state == TRACK && inj_en && !dut.restart;
    end
    check("start_track_stays_in_track", ok, $sformatf("state %0d", state));

    // top: frames, FTL sign and the first decision dropped with start_track
    start_track = 1'b1;
    preset_band = 5'd12;
    preset_fine = 8'd100;
    preset_trim = TRIM_WIDTH'(3);
    dec         = 1'b1;
    rst_n       = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    while (state == START) cycles(1);
    ok = state == TRACK && inj_en && !mode_trim && dither == 3'd0 && band == 5'd12 && trim == TRIM_WIDTH'(3);
    integral_start = int'(dut.loop_filter.integral);
    ok &= integral_start == 100 * ONE_STEP;
    decisions = 0;
    for (int period = 0; period < 64; period++) begin
      if (dut.ftl_decision) decisions++;
      cycles(1);
    end
    ok &= decisions == 30;
    ok &= int'(dut.loop_filter.integral) == integral_start - decisions * KF_STEP;
    // Frames 32 to 130: three idle periods, with the first decision after each
    // dropped, and the first seven frames of a trim burst. The third drop falls
    // on a trim frame.
    dec = 1'b0;
    reversals = 0;
    repeat (200) begin
      if (dut.ftl_decision) reversals++;
      cycles(1);
    end
    ok &= int'(dut.loop_filter.integral) == integral_start - (decisions - reversals) * KF_STEP;
    ok &= reversals == 89;
    check("ftl_sign_in_track", ok, $sformatf("decisions %0d then %0d integral %h", decisions, reversals,
                                             dut.loop_filter.integral));

    // align is high one period in two
    ok = 1'b1;
    repeat (20) begin
      low = int'(align);
      cycles(1);
      ok &= int'(align) == 1 - low;
    end
    check("align_every_second_period", ok);

    // dither in ACQUIRE walks all eight codes in eight periods, once the band search is done
    start_track = 1'b0;
    rst_n       = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    while (state != ACQUIRE) cycles(1);
    ok = 1'b1;
    while (dut.searching) begin
      ok &= dither == 3'd0;
      cycles(1);
    end
    cycles(1);
    foreach (seen[code]) seen[code] = 1'b0;
    repeat (8) begin
      seen[dither] = 1'b1;
      cycles(1);
    end
    foreach (seen[code]) ok &= seen[code];
    check("dither_covers_eight_codes", ok);

    // cold start against the behavioural loop, in the target band and one below
    cold_start("cold_start_in_band", 5'd12, 8'd40, 9.3);
    cold_start("cold_start_with_spill", 5'd11, 8'd200, -14.6);

    // the band search brings a start from either end of the bands to the target band
    cold_start("cold_start_from_top_band", 5'd31, 8'd128, 5.0);
    cold_start("cold_start_from_bottom_band", 5'd0, 8'd1, -5.0);

    // The reference stops part-way through the search: HOLD stops it and
    // freezes the codes, and the return searches again from the start.
    div16_on     = 1;
    rst_n        = 1'b0;
    start_track  = 1'b0;
    preset_band  = 5'd31;
    preset_fine  = 8'd128;
    preset_trim  = '0;
    target_code  = 12 * BAND_STEP + 180;
    offset_ps    = 0.0;
    fb_lag_ps    = 0.0;
    total_lag_ps = 0.0;
    model_on     = 1;
    cycles(2);
    rst_n = 1'b1;
    cycles(600);
    ok = state == ACQUIRE && dut.searching;
    ref_stopped = 1;
    low = 0;
    while (state != HOLD && low < 100) begin
      cycles(1);
      low++;
    end
    cycles(1);
    ok &= state == HOLD && !dut.searching;
    word_before = int'(band) * BAND_STEP + int'(fine);
    repeat (2000) begin
      cycles(1);
      ok &= state == HOLD && int'(band) * BAND_STEP + int'(fine) == word_before;
    end
    ref_stopped = 0;
    high = 0;
    sum = 0;
    while (!lock && high < 8000) begin
      sum += int'(dut.search);
      cycles(1);
      high++;
    end
    ok &= lock && !cal_fail && sum == 1 && band == 5'd12;
    div16_on = 0;
    model_on = 0;
    check("reference_stop_during_search", ok, $sformatf("HOLD after %0d periods, %0d searches, lock after %0d",
                                                        low, sum, high));


    // frames alternate between the two flip directions, so a 3 ps asymmetry averages out
    flip_ps = 3.0;
    start_up(5'd12, 8'd60, 0.0, 4096);
    flip_ps = 0.0;
    model_on = 0;
    check("flip_asymmetry_averaged", lock && mean_code >= real'(target_code) - 1.5
                                     && mean_code <= real'(target_code) + 1.5,
          $sformatf("mean code %0.2f steps off, one direction alone gives 6", mean_code - real'(target_code)));

    // the trim follows an offset that moves after lock, through the trim frames in TRACK
    start_up(5'd12, 8'd60, 5.0, 256);
    offset_ps = 11.0;
    repeat (6000) cycles(1);
    low = 0;
    repeat (1024) begin
      cycles(1);
      low += int'(band) * BAND_STEP + int'(fine) - target_code;
    end
    model_on = 0;
    ok = state == TRACK && lock && int'($signed(trim)) >= 9 && int'($signed(trim)) <= 13;
    ok &= low >= -4 * 1024 && low <= 4 * 1024;
    check("background_trim_follows_offset", ok, $sformatf("trim %0d mean code %0.2f", $signed(trim),
                                                          real'(low) / 1024.0));

    // A slip of one output cycle either way, from a lock point 25 ps ahead of
    // the reference and from one 26 ps behind it. An advance takes the feedback
    // edge past the ahead window, a retard past the late window.
    ok = 1'b1;
    for (int side = 0; side < 2; side++)
      for (int direction = 0; direction < 2; direction++) begin
        bit paused;
        int idle_run;
        int longest_idle;
        lock_side_ps = side == 0 ? -25.0 : 26.0;
        start_up(5'd12, 8'd60, 0.0, 256);
        ok &= lock;
        slip_ps = direction == 0 ? -250.0 : 250.0;
        low = 0;
        while (lock && low < 200) begin
          cycles(1);
          low++;
        end
        paused = 1'b0;
        idle_run = 0;
        longest_idle = 0;
        repeat (40) begin
          paused |= !dut.ftl_enable;
          idle_run = align ? 0 : idle_run + 1;
          if (idle_run > longest_idle) longest_idle = idle_run;
          cycles(1);
        end
        ok &= !lock && low < 12 && paused && longest_idle >= 3;
        $display("      lock %0s, slip %0s: lock dropped after %0d periods, align idle for %0d",
                 side == 0 ? "25 ps ahead" : "26 ps behind", direction == 0 ? "advancing" : "retarding", low,
                 longest_idle);
      end
    slip_ps = 0.0;
    lock_side_ps = 0.0;
    model_on = 0;
    check("short_slip_drops_lock_and_realigns", ok);

    // an offset past the trim's reach raises CAL_FAIL
    start_up(5'd12, 8'd60, real'(TRIM_HIGH) + 16.0, 16);
    model_on = 0;
    check("trim_past_rail_sets_cal_fail", cal_fail && state == TRIM && int'($signed(trim)) >= TRIM_HIGH - 1,
          $sformatf("trim %0d state %0d", $signed(trim), state));

    // the reference stops in TRACK for 20 us and returns: HOLD, then lock again and no CAL_FAIL
    div16_on = 1;
    start_up(5'd12, 8'd60, 0.0, 256);
    ok = lock && !lor;
    ref_stopped = 1;
    low = 0;
    while (state != HOLD && low < 100) begin
      cycles(1);
      low++;
    end
    cycles(2);
    ok &= state == HOLD && lor && !lock && !inj_en && dither == 3'd0;
    word_before = int'(dut.loop_filter.integral);
    band_before = int'(band);
    repeat (5000) cycles(1);
    ok &= state == HOLD && int'(dut.loop_filter.integral) == word_before && int'(band) == band_before;
    ref_stopped = 0;
    high = 0;
    while (!lock && high < 8000) begin
      cycles(1);
      high++;
    end
    ok &= lock && !cal_fail && !lor;
    div16_on = 0;
    model_on = 0;
    check("hold_in_track_and_relock", ok, $sformatf("HOLD after %0d periods, lock again after %0d", low, high));

    // a new N written over APB reaches the divider at a frame boundary and restarts ACQUIRE
    start_up(5'd12, 8'd60, 0.0, 16);
    ok = lock && nsel_out == 2'd1;
    apb_write(6'h00, 32'd2);
    low = 0;
    while (nsel_out == 2'd1 && low < 200) begin
      high = int'(align);
      cycles(1);
      low++;
    end
    ok &= nsel_out == 2'd2 && state == ACQUIRE && !lock;
    model_on = 0;
    check("nsel_write_forces_acquire", ok, $sformatf("nsel %0d state %0d after %0d periods", nsel_out, state, low));

    // loop-gain calibration over the measured spread of Kdco and a
    begin
      real corner_g [5];
      real corner_a [5];
      real expected;
      real worst;
      corner_g = '{0.27, 0.35, 0.43, 0.27, 0.43};
      corner_a = '{3.89, 3.06, 2.35, 2.35, 3.89};
      ok = 1'b1;
      worst = 0.0;
      foreach (corner_g[index]) begin
        g_ps = corner_g[index];
        a_ps = corner_a[index];
        start_up(5'd12, 8'd100, 0.0, 16);
        expected = 256.0 * (0.5 / 3.0) / (g_ps / a_ps);
        if (real'(dut.gain) / expected - 1.0 > worst)
          worst = real'(dut.gain) / expected - 1.0;
        if (1.0 - real'(dut.gain) / expected > worst)
          worst = 1.0 - real'(dut.gain) / expected;
        ok &= lock && !cal_fail;
      end
      g_ps = 0.5;
      a_ps = 3.0;
      model_on = 0;
      ok &= worst <= 0.10;
      check("gain_calibration_over_corners", ok, $sformatf("worst error %0.1f%%", 100.0 * worst));
      $display("      worst gain error %0.1f%%", 100.0 * worst);
    end

    $display("logic: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
