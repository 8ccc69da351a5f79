`timescale 1ns / 1ps

// Self-checking bench for the loop logic: each block on its own, then the top
// module from reset and through a start-up against a small behavioural loop.
module tb_logic;

  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] INJECT  = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] TRACK   = 3'd4;

  localparam int ONE_STEP  = 1 << 16;
  localparam int KP_STEP   = (19 << 16) >> 6;
  localparam int KI_STEP   = (1 << 16) >> 8;
  localparam int KF_STEP   = (1 << 16) >> 4;
  localparam int BAND_STEP = 160;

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

  loop_filter lf (
    .clk (clk), .rst_n (unit_rst_n), .load (lf_load), .preset_band (lf_preset_band),
    .preset_fine (lf_preset_fine), .pi_enable (lf_pi), .spill_enable (lf_pi), .boost (lf_boost),
    .early (lf_early), .ftl_enable (lf_ftl), .decision_valid (lf_valid), .dec (lf_dec),
    .band (lf_band), .word (lf_word), .spilled (lf_spilled)
  );

  logic [7:0] lf_code;
  mash11 lf_mash (.clk (clk), .rst_n (unit_rst_n), .word (lf_word), .code (lf_code));

  logic [23:0] mash_word;
  logic [7:0]  mash_code;
  mash11 mash (.clk (clk), .rst_n (unit_rst_n), .word (mash_word), .code (mash_code));

  logic       tl_load;
  logic [6:0] tl_preset;
  logic       tl_enable;
  logic       tl_tick;
  logic       tl_valid;
  logic       tl_dec;
  logic [6:0] tl_trim;
  logic       tl_done;

  trim_loop tl (
    .clk (clk), .rst_n (unit_rst_n), .load (tl_load), .preset_trim (tl_preset), .enable (tl_enable),
    .frame_tick (tl_tick), .decision_valid (tl_valid), .dec (tl_dec), .trim (tl_trim), .done (tl_done)
  );

  // top module
  logic       rst_n;
  logic       early;
  logic       dec;
  logic       start_track;
  logic [1:0] nsel;
  logic [4:0] preset_band;
  logic [7:0] preset_fine;
  logic [6:0] preset_trim;
  logic [4:0] band;
  logic [7:0] fine;
  logic [6:0] trim;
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

  datum_inject_logic dut (
    .fb_clk (clk), .div16_clk (div16_clk), .ref_clk (ref_clk), .rst_n (rst_n), .early (early), .dec (dec),
    .start_track (start_track), .preset_nsel (nsel), .preset_band (preset_band), .preset_fine (preset_fine),
    .preset_trim (preset_trim), .pclk (pclk), .psel (psel), .penable (penable), .pwrite (pwrite),
    .paddr (paddr), .pwdata (pwdata),
    .band (band), .fine (fine), .trim (trim), .dither (dither), .inj_en (inj_en), .align (align),
    .mode_trim (mode_trim), .nsel (nsel_out), .sel_pll (sel_pll), .ref_dead (ref_dead), .prdata (prdata),
    .pready (pready), .lock (lock), .lor (lor), .cal_fail (cal_fail), .state (state)
  );

  wire [68:0] outputs = {band, fine, trim, dither, inj_en, align, mode_trim, nsel_out, sel_pll, ref_dead, prdata,
                         pready, lock, lor, cal_fail, state};

  // A second copy powers up with rst_n already low and never sees an edge of
  // rst_n or its clock, as in a transistor run that starts from its operating
  // point. Declaration values make no event.
  logic       held_clk = 1'b0;
  logic       held_rst_n = 1'b0;
  logic [4:0] held_band;
  logic [7:0] held_fine;
  logic [6:0] held_trim;
  logic [2:0] held_dither;
  logic       held_inj_en;
  logic       held_align;
  logic       held_mode_trim;
  logic [2:0] held_state;

  logic [1:0] held_nsel;

  datum_inject_logic held (
    .fb_clk (held_clk), .div16_clk (1'b0), .ref_clk (1'b0), .rst_n (held_rst_n), .early (1'b0), .dec (1'b0),
    .start_track (start_track), .preset_nsel (nsel), .preset_band (preset_band), .preset_fine (preset_fine),
    .preset_trim (preset_trim), .pclk (1'b0), .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (6'd0),
    .pwdata (32'd0),
    .band (held_band), .fine (held_fine), .trim (held_trim), .dither (held_dither), .inj_en (held_inj_en),
    .align (held_align), .mode_trim (held_mode_trim), .nsel (held_nsel), .sel_pll (), .ref_dead (), .prdata (),
    .pready (), .lock (), .lor (), .cal_fail (), .state (held_state)
  );

  function automatic int integer_part(input logic [23:0] value);
    return int'(value) / ONE_STEP;
  endfunction

  // Inputs change away from the rising edge, as flops in front would drive them
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // behavioural loop
  // The DCO runs at band * 160 + fine in fine steps against a target, and each
  // step of error moves the feedback edge by 0.5 ps a period (0.5 MHz a step at
  // 4 GHz). The PFD range is held to one period, and its flop adds a period of
  // latency. The PWC sees a comparator offset that a higher trim code cancels,
  // plus the free ring's error when injection holds the ring. The model works on
  // the falling edge, so it never races the logic's flops.
  bit   model_on = 0;
  int   target_code;
  real  fb_lag_ps;
  real  offset_ps;
  real  noise_ps;
  int   seed;
  logic early_pending;

  initial begin
    real error_steps;
    real dither_ps;
    real width_ps;

    seed = 7;
    early_pending = 1'b0;
    forever begin
      @(negedge clk);
      if (!model_on)
        continue;

      error_steps = real'(int'(band) * BAND_STEP + int'(fine) - target_code);
      if (inj_en)
        fb_lag_ps = 0.0;
      else
        fb_lag_ps = fb_lag_ps - 0.5 * error_steps;
      if (fb_lag_ps > 4000.0)
        fb_lag_ps = 4000.0;
      if (fb_lag_ps < -4000.0)
        fb_lag_ps = -4000.0;
      dither_ps     = real'(dither) * 6.0 / 7.0;
      early         = early_pending;
      early_pending = dither_ps < fb_lag_ps;

      noise_ps = (real'($urandom(seed) % 1001) - 500.0) / 1000.0;
      seed     = seed + 1;
      width_ps = offset_ps - real'($signed(trim)) + noise_ps;
      if (!mode_trim)
        width_ps = width_ps + 0.5 * error_steps;
      if (!align)
        dec = width_ps > 0.0;
    end
  end

  // Start-up from reset through every state against the behavioural loop
  logic [2:0] visited [$];

  task automatic cold_start(input string name, input logic [4:0] band_start, input logic [7:0] fine_start,
                            input real offset);
    int         cycle_count;
    int         code_sum;
    int         trim_expected;
    bit         ok;

    rst_n       = 1'b0;
    start_track = 1'b0;
    preset_band = band_start;
    preset_fine = fine_start;
    preset_trim = 7'd0;
    target_code = 12 * BAND_STEP + 180;
    offset_ps   = offset;
    fb_lag_ps   = 0.0;
    model_on    = 1;
    cycles(2);
    rst_n = 1'b1;

    cycle_count = 0;
    visited.delete();
    while (state != TRACK && cycle_count < 40000) begin
      if (visited.size() == 0 || visited[$] != state)
        visited.push_back(state);
      cycles(1);
      cycle_count++;
    end
    visited.push_back(state);
    $display("      %s: TRACK after %0d periods, band %0d, trim %0d", name, cycle_count, band, $signed(trim));

    code_sum = 0;
    repeat (4096) begin
      cycles(1);
      code_sum += int'(band) * BAND_STEP + int'(fine);
    end

    // trim lands on the offset, and the FTL holds the code near the target
    trim_expected = int'(offset);
    ok = state == TRACK && cycle_count < 40000 && band == 5'd12;
    ok &= visited.size() == 5;
    if (visited.size() == 5)
      ok &= visited[0] == START && visited[1] == ACQUIRE && visited[2] == INJECT && visited[3] == TRIM
            && visited[4] == TRACK;
    ok &= int'($signed(trim)) >= trim_expected - 2 && int'($signed(trim)) <= trim_expected + 2;
    ok &= code_sum >= 4096 * (target_code - 4) && code_sum <= 4096 * (target_code + 4);
    check(name, ok, $sformatf("state %0d band %0d trim %0d mean code %0.2f", state, band, $signed(trim),
                              real'(code_sum) / 4096.0));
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
    mash_word      = 24'd0;
    tl_load        = 1'b0;
    tl_preset      = 7'd0;
    tl_enable      = 1'b0;
    tl_tick        = 1'b0;
    tl_valid       = 1'b0;
    tl_dec         = 1'b0;

    rst_n       = 1'b0;
    early       = 1'b0;
    dec         = 1'b0;
    div16_clk   = 1'b0;
    ref_clk     = 1'b0;
    pclk        = 1'b0;
    psel        = 1'b0;
    penable     = 1'b0;
    pwrite      = 1'b0;
    paddr       = 6'd0;
    pwdata      = 32'd0;
    start_track = 1'b0;
    nsel        = 2'd1;
    preset_band = 5'd12;
    preset_fine = 8'd100;
    preset_trim = 7'd5;

    // reset gives known outputs
    ok = 1'b1;
    #1;
    repeat (3) begin
      ok &= !$isunknown(outputs);
      cycles(1);
    end
    ok &= band == 5'd12 && fine == 8'd100 && trim == 7'd5 && state == START;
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
    check("rail_high_held", ok, $sformatf("band %0d code %0d..%0d", lf_band, low, high));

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

    // trim: one code a decision for 64 decisions, then 1/8 code
    tl_preset = 7'h70;
    tl_load   = 1'b1;
    cycles(1);
    tl_load   = 1'b0;
    tl_enable = 1'b1;
    ok = 1'b1;
    for (int frame = 0; frame < 64; frame++) begin
      word_before = int'(tl.accumulator);
      tl_tick  = 1'b1;
      tl_valid = 1'b1;
      tl_dec   = 1'b1;
      cycles(1);
      ok &= int'(tl.accumulator) == word_before + 8;
      tl_tick  = 1'b0;
      tl_valid = 1'b0;
      cycles(1);
    end
    ok &= $signed(tl_trim) == 7'sd48 && !tl_done;
    word_before = int'(tl.accumulator);
    tl_tick  = 1'b1;
    tl_valid = 1'b1;
    cycles(1);
    ok &= int'(tl.accumulator) == word_before + 1;
    tl_tick  = 1'b0;
    tl_valid = 1'b0;
    cycles(1);
    check("trim_gear_change", ok, $sformatf("trim %0d", $signed(tl_trim)));

    // trim leaves on the eighth reversal in the fine gear
    ok = 1'b1;
    reversals = 0;
    for (int frame = 0; frame < 12; frame++) begin
      tl_tick  = 1'b1;
      tl_valid = 1'b1;
      tl_dec   = frame[0];
      cycles(1);
      reversals = frame + 1;
      ok &= tl_done == (reversals >= 8);
      tl_tick  = 1'b0;
      tl_valid = 1'b0;
      cycles(1);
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

    // trim rails
    tl_enable = 1'b0;
    tl_preset = 7'd62;
    tl_load   = 1'b1;
    cycles(1);
    tl_load   = 1'b0;
    tl_enable = 1'b1;
    tl_tick   = 1'b1;
    tl_valid  = 1'b1;
    tl_dec    = 1'b1;
    ok = 1'b1;
    repeat (200) begin
      cycles(1);
      ok &= tl_trim == 7'd62 || tl_trim == 7'd63;
    end
    ok &= tl_trim == 7'd63;
    tl_dec = 1'b0;
    repeat (1200) begin
      cycles(1);
      ok &= $signed(tl_trim) <= 7'sd63;
    end
    ok &= tl_trim == 7'h40;
    check("trim_held_at_rails", ok);
    tl_enable = 1'b0;
    tl_tick   = 1'b0;
    tl_valid  = 1'b0;

    // top: frames, FTL sign and the first decision dropped with start_track
    start_track = 1'b1;
    preset_band = 5'd12;
    preset_fine = 8'd100;
    preset_trim = 7'd3;
    dec         = 1'b1;
    rst_n       = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    while (state == START) cycles(1);
    ok = state == TRACK && inj_en && !mode_trim && dither == 3'd0 && band == 5'd12 && trim == 7'd3;
    integral_start = int'(dut.loop_filter.integral);
    ok &= integral_start == 100 * ONE_STEP;
    decisions = 0;
    for (int period = 0; period < 200; period++) begin
      if (dut.decision_valid) decisions++;
      cycles(1);
    end
    ok &= decisions == 99;
    ok &= int'(dut.loop_filter.integral) == integral_start - decisions * KF_STEP;
    dec = 1'b0;
    repeat (200) begin
      if (dut.decision_valid) decisions--;
      cycles(1);
    end
    ok &= int'(dut.loop_filter.integral) == integral_start - decisions * KF_STEP;
    ok &= decisions == -1;
    check("ftl_sign_in_track", ok, $sformatf("decisions %0d integral %h", decisions, dut.loop_filter.integral));

    // align is high one period in two
    ok = 1'b1;
    repeat (20) begin
      low = int'(align);
      cycles(1);
      ok &= int'(align) == 1 - low;
    end
    check("align_every_second_period", ok);

    // dither in ACQUIRE walks all eight codes in eight periods
    start_track = 1'b0;
    rst_n       = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    while (state != ACQUIRE) cycles(1);
    cycles(1);
    foreach (seen[code]) seen[code] = 1'b0;
    repeat (8) begin
      seen[dither] = 1'b1;
      cycles(1);
    end
    ok = 1'b1;
    foreach (seen[code]) ok &= seen[code];
    check("dither_covers_eight_codes", ok);

    // cold start against the behavioural loop, in the target band and one below
    cold_start("cold_start_in_band", 5'd12, 8'd40, 9.3);
    cold_start("cold_start_with_spill", 5'd11, 8'd200, -14.6);

    $display("logic: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
