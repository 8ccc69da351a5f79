`timescale 1ps / 1fs

// Real-number model of datum-inject: the block models around the real loop logic, with a reference
// source, a reset release and the checks a designer watches. The run is set by the case_* entries of
// the parameter file, and the model prints its events and figures one a line for the bench to read.
// With OWN_CASE at 0 a testbench around the model drives the reference, reset, straps and APB through
// hierarchical names instead, and the model reads no case entry, runs no check and never ends the run.
// TRIM_WIDTH is the logic's trim code width, passed down to the logic and the PWC.
module datum_inject_model #(
  parameter bit OWN_CASE   = 1'b1,
  parameter int TRIM_WIDTH = 8
);

  import model_params::*;

  localparam logic [2:0] TRACK = 3'd4;

  // case
  logic   configured = 1'b0;
  real    ref_period = 0.0;
  real    first_edge;
  real    release_time;
  real    stop;
  real    hold;
  integer report_periods;
  logic   expect_cal_fail;

  // stimulus and straps
  logic        ref_clk = 1'b0;
  logic        ref_enable = 1'b0;
  logic        rst_n;
  logic        start_track;
  logic [1:0]  preset_nsel;
  logic [4:0]  preset_band;
  logic [7:0]  preset_fine;
  logic [TRIM_WIDTH-1:0] preset_trim;
  logic        pclk = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [31:0] pwdata = 32'd0;

  // drift of the free-running ring in fine codes, added between the logic and the DCO
  integer      drift_codes = 0;
  real         band_codes;
  integer      drifted_code;
  logic [4:0]  dco_band;
  logic [7:0]  dco_fine;

  // slip kicks beside the injection's
  logic        slip_event = 1'b0;
  real         slip_cycles = 0.0;
  logic        slip_active = 1'b0;

  // analog blocks
  logic ring_clk;
  real  frequency;
  logic injection_event;
  real  injection_kick;
  logic kick_event;
  real  kick;
  logic fb_clk;
  logic div16_clk;
  logic early;
  logic late;
  logic ahead;
  logic dec;

  // logic
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [TRIM_WIDTH-1:0] trim;
  logic [2:0]  dither;
  logic        inj_en;
  logic        align;
  logic        mode_trim;
  logic [1:0]  nsel;
  logic        sel_pll;
  logic        ref_dead;
  logic [31:0] prdata;
  logic        pready;
  logic        lock;
  logic        lor;
  logic        cal_fail;
  logic [2:0]  state;

  assign kick_event = injection_event ^ slip_event;
  assign kick       = slip_active ? slip_cycles : injection_kick;

  initial band_codes = get("dco_band_codes");

  always @* begin
    drifted_code = 0;
    dco_band     = band;
    dco_fine     = fine;
    if (drift_codes != 0) begin
      drifted_code = int'(fine) + drift_codes;
      while (drifted_code > 255 && dco_band != 5'd31) begin
        dco_band     = dco_band + 5'd1;
        drifted_code = drifted_code - int'(band_codes);
      end
      while (drifted_code < 0 && dco_band != 5'd0) begin
        dco_band     = dco_band - 5'd1;
        drifted_code = drifted_code + int'(band_codes);
      end
      dco_fine = drifted_code > 255 ? 8'd255 : drifted_code < 0 ? 8'd0 : 8'(drifted_code);
    end
  end

  dco_model dco (
    .band       (dco_band),
    .fine       (dco_fine),
    .kick_event (kick_event),
    .kick       (kick),
    .ring_clk   (ring_clk),
    .frequency  (frequency)
  );

  injection_model injection (
    .ref_clk    (ref_clk),
    .inj_en     (inj_en),
    .ring_clk   (ring_clk),
    .frequency  (frequency),
    .kick_event (injection_event),
    .kick       (injection_kick)
  );

  divider_model divider (
    .ring_clk  (ring_clk),
    .nsel      (nsel),
    .fb_clk    (fb_clk),
    .div16_clk (div16_clk)
  );

  // The PFD takes the reference from the reference buffer's tap, late by the first flip's own path.
  logic pfd_ref = 1'b0;
  real  pfd_ref_delay;

  initial pfd_ref_delay = get("pfd_ref_delay_s") * 1e12;

  always @(ref_clk)
    pfd_ref <= #(pfd_ref_delay) ref_clk;

  pfd_model pfd (
    .ref_clk (pfd_ref),
    .fb_clk  (fb_clk),
    .dither  (dither),
    .early   (early),
    .late    (late),
    .ahead   (ahead)
  );

  pwc_model #(
    .TRIM_WIDTH (TRIM_WIDTH)
  ) pwc (
    .align     (align),
    .mode_trim (mode_trim),
    .inj_en    (inj_en),
    .trim      (trim),
    .nsel      (nsel),
    .frequency (frequency),
    .dec       (dec)
  );

  datum_inject_logic #(
    .TRIM_WIDTH (TRIM_WIDTH)
  ) logic_top (
    .fb_clk      (fb_clk),
    .div16_clk   (div16_clk),
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .early       (early),
    .dec         (dec),
    .late        (late),
    .ahead       (ahead),
    .start_track (start_track),
    .preset_nsel (preset_nsel),
    .preset_band (preset_band),
    .preset_fine (preset_fine),
    .preset_trim (preset_trim),
    .pclk        (pclk),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .band        (band),
    .fine        (fine),
    .trim        (trim),
    .dither      (dither),
    .inj_en      (inj_en),
    .align       (align),
    .mode_trim   (mode_trim),
    .nsel        (nsel),
    .sel_pll     (sel_pll),
    .ref_dead    (ref_dead),
    .prdata      (prdata),
    .pready      (pready),
    .lock        (lock),
    .lor         (lor),
    .cal_fail    (cal_fail),
    .state       (state)
  );

  initial begin
    ref_period = 1.0 / get("ref_hz") * 1e12;
    if (OWN_CASE) begin
      first_edge      = get("case_first_edge_s") * 1e12;
      release_time    = get("case_release_s") * 1e12;
      stop            = get("case_stop_s") * 1e12;
      hold            = get("case_hold_s") * 1e12;
      report_periods  = get_int("case_report_periods");
      expect_cal_fail = get_int("case_expect_cal_fail") != 0;
      start_track     = get_int("case_start_track") != 0;
      preset_nsel     = 2'(get_int("case_nsel"));
      preset_band     = 5'(get_int("case_preset_band"));
      preset_fine     = 8'(get_int("case_preset_fine"));
      preset_trim     = TRIM_WIDTH'(get_int("case_preset_trim"));
      configured      = 1'b1;
      $display("trim_bits %0d", TRIM_WIDTH);
    end
  end

  // reference, rising as soon as it is enabled
  bit  ref_stop_pending = 1'b0;
  bit  ref_stop_high = 1'b0;
  real ref_last_rise = -1.0;
  real ref_first_missing;

  initial begin
    wait (ref_period > 0.0);
    forever begin
      if (!ref_enable) begin
        @(ref_enable);
        if (ref_clk) begin
          ref_clk = 1'b0;
          #(ref_period / 2.0);
        end
      end else begin
        ref_clk       = 1'b1;
        ref_last_rise = $realtime;
        #(ref_period / 2.0);
        if (ref_stop_pending) begin
          ref_enable        = 1'b0;
          ref_stop_pending  = 1'b0;
          ref_first_missing = ref_last_rise + ref_period;
          if (!ref_stop_high)
            ref_clk = 1'b0;
        end else begin
          ref_clk = 1'b0;
          #(ref_period / 2.0);
        end
      end
    end
  end

  // stops the reference after its next rising edge, at the given level
  task automatic stop_reference(input bit high);
    ref_stop_high    = high;
    ref_stop_pending = 1'b1;
    wait (!ref_enable);
  endtask

  // A slip is given as kicks of 0.4 cycles 10 ps apart, because one large advance would make the DCO
  // emit several edges at one instant, which the divider can't count.
  task automatic slip(input real cycles);
    real left;
    real piece;
    left = cycles;
    while (left > 1e-9 || left < -1e-9) begin
      piece = left > 0.4 ? 0.4 : left < -0.4 ? -0.4 : left;
      slip_cycles = piece;
      slip_active = 1'b1;
      #0.001;
      slip_event  = !slip_event;
      #1;
      slip_active = 1'b0;
      left = left - piece;
      #9;
    end
  endtask

  initial if (OWN_CASE) begin
    wait (configured);
    #(first_edge);
    ref_enable = 1'b1;
  end

  initial if (OWN_CASE) begin
    rst_n = 1'b0;
    wait (configured);
    #(release_time);
    rst_n = 1'b1;
  end

  // Lock lag: each feedback edge against the nearest reference edge, negative when the feedback leads. The
  // last LAG_PERIODS of them are kept for their median.
  localparam int LAG_PERIODS = 16;
  real    lags [LAG_PERIODS];
  integer lag_count = 0;
  real    lag_now;

  always @(posedge fb_clk) if (ref_enable && ref_last_rise >= 0.0) begin
    lag_now = $realtime - ref_last_rise;
    if (lag_now > ref_period / 2.0)
      lag_now = lag_now - ref_period;
    lags[lag_count % LAG_PERIODS] = lag_now;
    lag_count++;
  end

  // median of the last LAG_PERIODS lags in seconds, 0 before there are that many
  function automatic real lock_lag();
    real sorted [LAG_PERIODS];
    real swap;
    if (lag_count < LAG_PERIODS)
      return 0.0;
    for (int index = 0; index < LAG_PERIODS; index++)
      sorted[index] = lags[index];
    for (int pass = 1; pass < LAG_PERIODS; pass++)
      for (int index = pass; index > 0 && sorted[index - 1] > sorted[index]; index--) begin
        swap              = sorted[index];
        sorted[index]     = sorted[index - 1];
        sorted[index - 1] = swap;
      end
    return (sorted[LAG_PERIODS / 2 - 1] + sorted[LAG_PERIODS / 2]) / 2.0 * 1e-12;
  endfunction

  // events for the bench
  integer failures = 0;
  integer ref_edges = 0;
  integer fb_edges_in_track = 0;
  integer ref_edges_in_track = 0;
  real    last_rise = 0.0;
  real    lock_time = -1.0;
  real    offset;
  logic   locked_once = 1'b0;
  logic [4:0] last_band;
  logic [7:0] last_fine;
  logic [TRIM_WIDTH-1:0] last_trim;
  logic       last_trim_search = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("assert_failed %.6e %s", $realtime * 1e-12, what);
  endtask

  always @(posedge ring_clk)
    last_rise = $realtime;

  // output phase against each reference edge, from the nearest rising ring crossing
  always @(posedge ref_clk) if (OWN_CASE) begin
    ref_edges++;
    if (ref_edges <= report_periods) begin
      offset = $realtime - last_rise;
      offset = offset <= 0.5e12 / frequency ? -offset : 1e12 / frequency - offset;
      $display("period %0d %.6e %.6e", ref_edges - 1, $realtime * 1e-12, offset * 1e-12);
    end
  end

  // The loop-gain figures need the gains of ACQUIRE's final gear, read inside the logic as ACQUIRE ends.
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam real FINE_ONE = 65536.0;
  logic [2:0] last_state = 3'd0;

  always @(state) if (OWN_CASE) begin
    if (last_state == ACQUIRE && state != ACQUIRE)
      $display("gains kp %.9g ki %.9g", real'(logic_top.loop_filter.kp) / FINE_ONE,
               real'(logic_top.loop_filter.ki) / FINE_ONE);
    last_state = state;
  end

  always @(state) if (OWN_CASE)
    $display("state %.6e %0d band %0d fine %0d trim %0d", $realtime * 1e-12, state, band, fine, $signed(trim));

  // checks
  always @(posedge fb_clk) if (OWN_CASE && rst_n) begin
    // Icarus 13 takes any $isunknown result as true inside an if, so the check is a reduction to x
    if (^{band, fine, trim, dither, inj_en, align, mode_trim, nsel, lock, lor, cal_fail, state} === 1'bx)
      fail($sformatf({"a logic output is unknown after reset release: band %b fine %b trim %b dither %b ",
                      "inj_en %b align %b mode_trim %b nsel %b lock %b lor %b cal_fail %b state %b"},
                     band, fine, trim, dither, inj_en, align, mode_trim, nsel, lock, lor, cal_fail, state));

    // A code that jumps by most of its range has wrapped. The trim moves by a code or two a frame, and
    // further only in TRIM's binary search, whose flag may change on either side of this edge.
    if (band == last_band && (fine > last_fine ? fine - last_fine : last_fine - fine) > 8'd192)
      fail($sformatf("fine wrapped from %0d to %0d", last_fine, fine));
    if (($signed(trim) - $signed(last_trim) > 2 || $signed(last_trim) - $signed(trim) > 2)
        && !logic_top.trim_loop.searching && !last_trim_search)
      fail($sformatf("trim wrapped from %0d to %0d", $signed(last_trim), $signed(trim)));
    last_band        = band;
    last_fine        = fine;
    last_trim        = trim;
    last_trim_search = logic_top.trim_loop.searching;

    if (state == TRACK)
      fb_edges_in_track++;
  end

  always @(posedge ref_clk) if (OWN_CASE && state == TRACK && rst_n) begin
    ref_edges_in_track++;
    if (ref_edges_in_track - fb_edges_in_track > 1 || fb_edges_in_track - ref_edges_in_track > 1)
      fail($sformatf("slip in TRACK: %0d reference and %0d feedback edges", ref_edges_in_track,
                     fb_edges_in_track));
  end

  always @(state) if (state != TRACK) begin
    ref_edges_in_track = 0;
    fb_edges_in_track  = 0;
  end

  always @(posedge lock) if (OWN_CASE) begin
    if (!locked_once) begin
      lock_time   = $realtime - release_time;
      locked_once = 1'b1;
      $display("lock %.6e band %0d fine %0d trim %0d", lock_time * 1e-12, band, fine, $signed(trim));
    end
  end

  always @(negedge lock) if (OWN_CASE && locked_once)
    fail("lock fell after it was asserted");

  always @(posedge cal_fail) if (OWN_CASE && rst_n && !expect_cal_fail)
    fail("cal_fail was set in a case that expects calibration to succeed");

  // end at the stop time, or once lock has held for case_hold_s
  initial if (OWN_CASE) begin
    wait (configured);
    fork
      #(stop);
      begin
        wait (locked_once);
        #(hold);
      end
    join_any
    if (expect_cal_fail && cal_fail !== 1'b1)
      fail("cal_fail was never set in a case that expects it");
    $display("end %.6e state %0d band %0d fine %0d trim %0d frequency %.6e flips %0d", $realtime * 1e-12, state,
             band, fine, $signed(trim), frequency, injection.flips);
    if (locked_once)
      $display("lock_time %.6e", lock_time * 1e-12);
    else
      $display("no_lock");
    if (lock === 1'b1 && state == TRACK && lag_count >= LAG_PERIODS)
      $display("lock_lag %.6e", lock_lag());
    $display("failures %0d", failures);
    $finish;
  end

endmodule
