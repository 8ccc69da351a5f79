`timescale 1ps / 1fs

// Real-number model of datum-inject: the block models around the real loop logic, with a reference
// source, a reset release and the checks a designer watches. The run is set by the case_* entries of
// the parameter file, and the model prints its events and figures one a line for the bench to read.
module datum_inject_model;

  import model_params::*;

  localparam logic [2:0] TRACK = 3'd4;

  // case
  logic   configured = 1'b0;
  real    ref_period;
  real    first_edge;
  real    release_time;
  real    stop;
  real    hold;
  integer report_periods;
  logic   expect_cal_fail;

  // stimulus and straps
  logic       ref_clk;
  logic       rst_n;
  logic       start_track;
  logic [1:0] preset_nsel;
  logic [4:0] preset_band;
  logic [7:0] preset_fine;
  logic [6:0] preset_trim;

  // analog blocks
  logic ring_clk;
  real  frequency;
  logic kick_event;
  real  kick;
  logic fb_clk;
  logic div16_clk;
  logic early;
  logic dec;

  // logic
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [6:0]  trim;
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

  dco_model dco (
    .band       (band),
    .fine       (fine),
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
    .kick_event (kick_event),
    .kick       (kick)
  );

  divider_model divider (
    .ring_clk  (ring_clk),
    .nsel      (nsel),
    .fb_clk    (fb_clk),
    .div16_clk (div16_clk)
  );

  pfd_model pfd (
    .ref_clk (ref_clk),
    .fb_clk  (fb_clk),
    .dither  (dither),
    .early   (early)
  );

  pwc_model pwc (
    .align     (align),
    .mode_trim (mode_trim),
    .inj_en    (inj_en),
    .trim      (trim),
    .nsel      (nsel),
    .frequency (frequency),
    .dec       (dec)
  );

  datum_inject_logic logic_top (
    .fb_clk      (fb_clk),
    .div16_clk   (div16_clk),
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .early       (early),
    .dec         (dec),
    .start_track (start_track),
    .preset_nsel (preset_nsel),
    .preset_band (preset_band),
    .preset_fine (preset_fine),
    .preset_trim (preset_trim),
    .pclk        (1'b0),
    .psel        (1'b0),
    .penable     (1'b0),
    .pwrite      (1'b0),
    .paddr       (6'd0),
    .pwdata      (32'd0),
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
    ref_period      = 1.0 / get("ref_hz") * 1e12;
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
    preset_trim     = 7'(get_int("case_preset_trim"));
    configured      = 1'b1;
  end

  // reference with its first rising edge at case_first_edge_s
  initial begin
    ref_clk = 1'b0;
    wait (configured);
    #(first_edge);
    forever begin
      ref_clk = 1'b1;
      #(ref_period / 2.0);
      ref_clk = 1'b0;
      #(ref_period / 2.0);
    end
  end

  initial begin
    rst_n = 1'b0;
    wait (configured);
    #(release_time);
    rst_n = 1'b1;
  end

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
  logic [6:0] last_trim;

  task automatic fail(input string what);
    failures++;
    $display("assert_failed %.6e %s", $realtime * 1e-12, what);
  endtask

  always @(posedge ring_clk)
    last_rise = $realtime;

  // output phase against each reference edge, from the nearest rising ring crossing
  always @(posedge ref_clk) begin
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

  always @(state) begin
    if (last_state == ACQUIRE && state != ACQUIRE)
      $display("gains kp %.9g ki %.9g", real'(logic_top.loop_filter.kp) / FINE_ONE,
               real'(logic_top.loop_filter.ki) / FINE_ONE);
    last_state = state;
  end

  always @(state)
    $display("state %.6e %0d band %0d fine %0d trim %0d", $realtime * 1e-12, state, band, fine, $signed(trim));

  // checks
  always @(posedge fb_clk) if (rst_n) begin
    // Icarus 13 takes any $isunknown result as true inside an if, so the check is a reduction to x
    if (^{band, fine, trim, dither, inj_en, align, mode_trim, nsel, lock, lor, cal_fail, state} === 1'bx)
      fail($sformatf({"a logic output is unknown after reset release: band %b fine %b trim %b dither %b ",
                      "inj_en %b align %b mode_trim %b nsel %b lock %b lor %b cal_fail %b state %b"},
                     band, fine, trim, dither, inj_en, align, mode_trim, nsel, lock, lor, cal_fail, state));

    // a code that jumps by most of its range has wrapped
    if (band == last_band && (fine > last_fine ? fine - last_fine : last_fine - fine) > 8'd192)
      fail($sformatf("fine wrapped from %0d to %0d", last_fine, fine));
    if ($signed(trim) - $signed(last_trim) > 2 || $signed(last_trim) - $signed(trim) > 2)
      fail($sformatf("trim wrapped from %0d to %0d", $signed(last_trim), $signed(trim)));
    last_band = band;
    last_fine = fine;
    last_trim = trim;

    if (state == TRACK)
      fb_edges_in_track++;
  end

  always @(posedge ref_clk) if (state == TRACK && rst_n) begin
    ref_edges_in_track++;
    if (ref_edges_in_track - fb_edges_in_track > 1 || fb_edges_in_track - ref_edges_in_track > 1)
      fail($sformatf("slip in TRACK: %0d reference and %0d feedback edges", ref_edges_in_track,
                     fb_edges_in_track));
  end

  always @(state) if (state != TRACK) begin
    ref_edges_in_track = 0;
    fb_edges_in_track  = 0;
  end

  always @(posedge lock) begin
    if (!locked_once) begin
      lock_time   = $realtime - release_time;
      locked_once = 1'b1;
      $display("lock %.6e band %0d fine %0d trim %0d", lock_time * 1e-12, band, fine, $signed(trim));
    end
  end

  always @(negedge lock) if (locked_once)
    fail("lock fell after it was asserted");

  always @(posedge cal_fail) if (rst_n && !expect_cal_fail)
    fail("cal_fail was set in a case that expects calibration to succeed");

  // end at the stop time, or once lock has held for case_hold_s
  initial begin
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
    $display("failures %0d", failures);
    $finish;
  end

endmodule
