`timescale 1ps / 1fs

// Logic sign-off bench: the real logic top closed around the block models of
// model/, plus a detector harness that sweeps the reference's death over every
// div16 phase. One case runs per simulation, chosen by +case=NAME, and every
// check prints one line that bench/logic.py reads.
module logic_bench;

  import model_params::*;

  localparam logic [2:0] START   = 3'd0;
  localparam logic [2:0] ACQUIRE = 3'd1;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] TRACK   = 3'd4;
  localparam logic [2:0] HOLD    = 3'd5;

  localparam real PCLK_HALF_PS = 5000.0;

  // register addresses
  localparam logic [5:0] CONTROL = 6'h00;
  localparam logic [5:0] KP      = 6'h01;
  localparam logic [5:0] KI      = 6'h02;
  localparam logic [5:0] KF      = 6'h03;
  localparam logic [5:0] GEARS   = 6'h04;
  localparam logic [5:0] CODES   = 6'h05;
  localparam logic [5:0] STATUS  = 6'h08;
  localparam logic [5:0] LIVE    = 6'h09;

  string case_name;
  int    checks;
  int    failures;

  real ref_hz;
  real ref_period;
  real dco_freq_hz;
  real dco_kdco_hz;
  real dco_band_codes;
  int  dco_band_cal;
  int  dco_fine_cal;

  task automatic check(input string name, input bit ok, input string detail = "");
    checks++;
    if (ok) begin
      $display("check %s %s pass %s", case_name, name, detail);
    end else begin
      failures++;
      $display("check %s %s FAIL %s", case_name, name, detail);
    end
  endtask

  // -------------------------------------------------------------------------
  // reference source
  logic ref_clk;
  bit   ref_enable;
  bit   ref_stop_pending;
  bit   ref_stop_high;
  real  ref_last_rise;
  real  ref_first_missing;
  int   ref_edges;

  initial begin
    ref_clk    = 1'b0;
    ref_enable = 1'b0;
    ref_edges  = 0;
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
        ref_edges++;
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

  // Stops the reference after its next rising edge, at the given level.
  task automatic stop_reference(input bit high);
    ref_stop_high    = high;
    ref_stop_pending = 1'b1;
    wait (!ref_enable);
  endtask

  // -------------------------------------------------------------------------
  // closed loop: block models around the real logic
  logic        rst_n;
  logic        start_track;
  logic [1:0]  preset_nsel;
  logic [4:0]  preset_band;
  logic [7:0]  preset_fine;
  logic [6:0]  preset_trim;
  logic        pclk;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata;

  logic        fb_clk;
  logic        div16_clk;
  logic        early;
  logic        dec;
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

  logic        ring_clk;
  real         frequency;
  logic        injection_event;
  real         injection_kick;
  logic        slip_event;
  real         slip_cycles;
  bit          slip_active;
  logic        kick_event;
  real         kick;

  // drift of the free-running ring, in fine codes, added between logic and DCO
  int          drift_codes;
  int          drifted_code;
  logic [4:0]  dco_band;
  logic [7:0]  dco_fine;

  assign kick_event = injection_event ^ slip_event;
  assign kick       = slip_active ? slip_cycles : injection_kick;

  always @* begin
    drifted_code = 0;
    dco_band     = band;
    dco_fine     = fine;
    if (drift_codes != 0) begin
      drifted_code = int'(fine) + drift_codes;
      dco_band     = band;
      while (drifted_code > 255 && dco_band != 5'd31) begin
        dco_band     = dco_band + 5'd1;
        drifted_code = drifted_code - int'(dco_band_codes);
      end
      while (drifted_code < 0 && dco_band != 5'd0) begin
        dco_band     = dco_band - 5'd1;
        drifted_code = drifted_code + int'(dco_band_codes);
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

  datum_inject_logic dut (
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

  // pclk, parked low and restarted to place a write against fb_clk
  bit pclk_run;

  initial begin
    pclk     = 1'b0;
    pclk_run = 1'b1;
    forever begin
      wait (pclk_run);
      #(PCLK_HALF_PS);
      pclk = pclk_run ? !pclk : 1'b0;
    end
  end

  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= 1'b1;
    paddr   <= address;
    pwdata  <= data;
    @(posedge pclk);
    penable <= 1'b1;
    do @(posedge pclk); while (!pready);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= 1'b0;
    paddr   <= address;
    @(posedge pclk);
    penable <= 1'b1;
    do @(posedge pclk); while (!pready);
    data = prdata;
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  // -------------------------------------------------------------------------
  // loop helpers

  function automatic int ratio_of(input logic [1:0] select);
    return select == 2'd0 ? 14 : select == 2'd1 ? 16 : 18;
  endfunction

  // band and fine that put the free ring at N times the reference
  task automatic locked_codes(input logic [1:0] select, output logic [4:0] band_code,
                              output logic [7:0] fine_code);
    real total;
    int  band_index;
    total = (ratio_of(select) * ref_hz - dco_freq_hz) / dco_kdco_hz
            + dco_band_cal * dco_band_codes + dco_fine_cal;
    band_index = int'($floor((total - 128.0) / dco_band_codes + 0.5));
    if (band_index < 0)
      band_index = 0;
    if (band_index > 31)
      band_index = 31;
    band_code = 5'(band_index);
    fine_code = 8'(int'($floor(total - band_index * dco_band_codes + 0.5)));
  endtask

  task automatic start_loop(input logic [1:0] select, input logic [4:0] band_code,
                            input logic [7:0] fine_code, input bit track);
    rst_n        = 1'b0;
    start_track  = track;
    preset_nsel  = select;
    preset_band  = band_code;
    preset_fine  = fine_code;
    preset_trim  = 7'd0;
    ref_enable   = 1'b1;
    #(4.0 * ref_period);
    rst_n = 1'b1;
  endtask

  // waits for lock or the deadline, whichever comes first
  task automatic wait_lock(input real deadline_ps, output bit locked);
    fork : waiting
      wait (lock === 1'b1);
      #(deadline_ps);
    join_any
    disable waiting;
    locked = lock === 1'b1;
  endtask

  task automatic wait_lor(input real deadline_ps, output bit seen);
    fork : waiting
      wait (lor === 1'b1);
      #(deadline_ps);
    join_any
    disable waiting;
    seen = lor === 1'b1;
  endtask

  // output moves counted while a case watches them
  bit         watching;
  int         code_jumps;
  int         code_step;
  int         track_exits;
  int         sel_pll_edges;
  int         ref_dead_edges;

  // A wrap of the fine code (254 emitting 256) shows as a jump of more than
  // half the range with the band standing still. A spill moves fine by a band
  // step too, but one cycle after the band, since the MASH output is a flop.
  int  fine_wraps;
  int  cal_fail_rises;
  int  lock_falls;
  int  lock_rises;
  logic [7:0] fine_last;
  logic [4:0] band_last;
  logic [4:0] band_before;

  always @(posedge fb_clk) begin
    if (rst_n === 1'b1 && state !== START && !$isunknown({fine_last, fine, band, band_last, band_before}))
      if ((int'(fine) - int'(fine_last) > 128 || int'(fine_last) - int'(fine) > 128)
          && band == band_last && band_last == band_before)
        fine_wraps++;
    if (watching && !$isunknown({fine_last, fine, band, band_last})) begin
      code_step = (int'(band) - int'(band_last)) * int'(dco_band_codes) + int'(fine) - int'(fine_last);
      if (code_step > 5 || code_step < -5)
        code_jumps++;
    end
    fine_last   <= fine;
    band_last   <= band;
    band_before <= band_last;
  end

  always @(posedge cal_fail) cal_fail_rises++;
  always @(negedge lock) lock_falls++;
  always @(posedge lock) lock_rises++;


  always @(state or lock)
    if (watching && (state !== TRACK || lock !== 1'b1))
      track_exits++;
  always @(sel_pll)
    if (watching)
      sel_pll_edges++;
  always @(ref_dead)
    if (watching)
      ref_dead_edges++;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int unknown_outputs();
    int count = 0;
    if ($isunknown(band))      count++;
    if ($isunknown(fine))      count++;
    if ($isunknown(trim))      count++;
    if ($isunknown(dither))    count++;
    if ($isunknown(inj_en))    count++;
    if ($isunknown(align))     count++;
    if ($isunknown(mode_trim)) count++;
    if ($isunknown(nsel))      count++;
    if ($isunknown(sel_pll))   count++;
    if ($isunknown(ref_dead))  count++;
    if ($isunknown(prdata))    count++;
    if ($isunknown(pready))    count++;
    if ($isunknown(lock))      count++;
    if ($isunknown(lor))       count++;
    if ($isunknown(cal_fail))  count++;
    if ($isunknown(state))     count++;
    return count;
  endfunction

  // -------------------------------------------------------------------------
  // detector harness: an ideal locked ring and the reference, sweeping the
  // div16 phase ring cycle by ring cycle on each side of the reference edge
  logic       sweep_rst_n;
  logic       sweep_ring;
  logic [1:0] sweep_nsel;
  logic       sweep_fb_clk;
  logic       sweep_div16;
  logic [1:0] sweep_count;
  logic       sweep_lor;
  logic       sweep_below_floor;
  logic       sweep_sel_pll;
  logic       sweep_ref_dead;

  divider_model sweep_divider (
    .ring_clk  (sweep_ring),
    .nsel      (sweep_nsel),
    .fb_clk    (sweep_fb_clk),
    .div16_clk (sweep_div16)
  );

  ref_gray_count sweep_gray (
    .ref_clk (ref_clk),
    .rst_n   (sweep_rst_n),
    .count   (sweep_count)
  );

  lor_detector sweep_detector (
    .div16_clk (sweep_div16),
    .rst_n     (sweep_rst_n),
    .arm       (1'b1),
    .ref_count   (sweep_count),
    .relearn     (1'b0),
    .relearn_up  (1'b0),
    .lor         (sweep_lor),
    .below_floor (sweep_below_floor)
  );

  clock_switch sweep_switch (
    .div16_clk (sweep_div16),
    .rst_n     (sweep_rst_n),
    .lock      (1'b0),
    .bypass    (1'b0),
    .lor       (sweep_lor),
    .sel_pll   (sweep_sel_pll),
    .ref_dead  (sweep_ref_dead)
  );

  real worst_periods;
  bit  sweep_ring_run;
  real sweep_ring_period;

  initial begin
    sweep_ring     = 1'b0;
    sweep_ring_run = 1'b0;
    forever begin
      wait (sweep_ring_run);
      while (sweep_ring_run) begin
        sweep_ring = 1'b1;
        #(sweep_ring_period / 2.0);
        sweep_ring = 1'b0;
        #(sweep_ring_period / 2.0);
      end
    end
  end

  task automatic note_periods(input string name, input real periods);
    $display("lor %s %s %.3f", case_name, name, periods);
    if (periods > worst_periods)
      worst_periods = periods;
  endtask

  // One death of the reference with the ring at ring_hz. The last reference
  // edge comes 152 periods after the harness starts, and the ring is started
  // so that the first div16 edge after it follows by delta_ps, which sets how
  // long the dead reference goes unsampled.
  task automatic sweep_one(input logic [1:0] select, input real ring_hz, input real delta_ps, input bit high);
    string name;
    int    count_now;
    int    edges_to_rise;
    real   period16;
    real   t_last;
    real   t_div16;
    real   t_lor;
    real   t_ref_dead;
    real   periods;
    bit    false_flag;
    logic  floor_flag;

    name = $sformatf("n%0d_ring%0d_delta%0d_stop%0d", ratio_of(select), int'(ring_hz * 1e-6), int'(delta_ps), high);
    sweep_ring_run    = 1'b0;
    ref_enable        = 1'b0;
    sweep_rst_n       = 1'b0;
    sweep_nsel        = select;
    sweep_ring_period = 1e12 / ring_hz;
    period16          = 16.0 * sweep_ring_period;
    #(2.0 * ref_period);
    ref_enable = 1'b1;
    @(posedge ref_clk);
    t_last = $realtime + 152.0 * ref_period;

    // a div16 edge at t_last + delta_ps, placed a whole number of div16
    // cycles back to a start in the next two reference periods
    count_now     = sweep_divider.count16;
    edges_to_rise = (16 - count_now) % 16;
    if (edges_to_rise == 0)
      edges_to_rise = 16;
    t_div16 = t_last + delta_ps;
    t_div16 = t_div16 - period16 * $floor((t_div16 - $realtime - 2.0 * ref_period) / period16);
    #(t_div16 - $realtime - (edges_to_rise - 1) * sweep_ring_period);
    sweep_ring_run = 1'b1;
    sweep_rst_n    = 1'b1;

    // learn until just before the last edge, watching for false flags
    false_flag = 1'b0;
    fork : learning
      #(t_last - ref_period / 4.0 - $realtime);
      begin
        @(posedge sweep_lor);
        false_flag = 1'b1;
      end
    join_any
    disable learning;
    floor_flag = sweep_below_floor;

    stop_reference(high);
    fork : flagging
      @(posedge sweep_lor);
      #(20.0 * ref_period);
    join_any
    disable flagging;
    t_lor = $realtime;
    fork : switching
      @(posedge sweep_ref_dead);
      #(20.0 * ref_period);
    join_any
    disable switching;
    t_ref_dead = $realtime;

    periods = (t_lor - ref_first_missing) / ref_period;
    check({"no_false_flag_", name}, !false_flag);
    check({"death_placed_", name}, ref_first_missing - ref_period > t_last - 1.0 && ref_first_missing - ref_period < t_last + 1.0,
          $sformatf("last edge %.0f ps from plan", ref_first_missing - ref_period - t_last));
    if (ring_hz < 2.55e9 || ring_hz > 2.65e9)
      check({"below_floor_", name}, floor_flag === (ring_hz < 2.55e9), $sformatf("below_floor %b", floor_flag));
    check({"lor_", name}, sweep_lor === 1'b1 && periods > 0.0 && periods <= 4.0,
          $sformatf("%.3f periods", periods));
    check({"switch_", name}, sweep_ref_dead === 1'b1 && sweep_sel_pll === 1'b1
          && t_ref_dead - t_lor <= 1.01 * 16.0 * sweep_ring_period,
          $sformatf("ref_dead %.0f ps after lor", t_ref_dead - t_lor));
    if (sweep_lor === 1'b1)
      note_periods(name, periods);
    else
      note_periods(name, 99.0);
    sweep_ring_run = 1'b0;
  endtask

  // Injection holds a ring edge near every reference edge, so on a locked
  // ring a div16 edge follows the last reference edge by a whole number of
  // ring cycles, give or take 20 ps (the -20 ps of cycle 0 is a div16 edge
  // just before the reference edge, the longest wait).
  task automatic case_lor_sweep();
    logic [1:0] select;
    real        cycle;
    for (int n = 0; n < 3; n++) begin
      select = 2'(n);
      cycle  = 1e12 / (ratio_of(select) * ref_hz);
      for (int offset = 0; offset < 16; offset++)
        for (int side = 0; side < 2; side++)
          for (int level = 0; level < 2; level++)
            sweep_one(select, ratio_of(select) * ref_hz,
                      side == 0 ? offset * cycle + 20.0 : (offset == 0 ? 16.0 * cycle : offset * cycle) - 20.0,
                      level == 1);
    end
  endtask

  // Off lock a div16 edge can fall anywhere after the last reference edge,
  // so delta is swept over the div16 cycle in 16 steps, the first 5 ps short
  // of a whole cycle (the longest wait).
  task automatic sweep_phases(input real ring_hz);
    real period16;
    period16 = 16e12 / ring_hz;
    for (int step = 0; step < 16; step++)
      sweep_one(2'd1, ring_hz, step == 0 ? period16 - 5.0 : step * period16 / 16.0, step % 2 == 1);
  endtask

  // The reference's first edge after reset comes anywhere in its first
  // period, with reset released just before a div16 edge at the shortest
  // div16 cycle (N = 18): no flag. Then a reference
  // that never starts must be flagged.
  task automatic case_lor_start();
    bit  false_flag;
    bit  seen;
    real released;
    for (int step = 0; step < 16; step++) begin
      sweep_ring_run    = 1'b0;
      ref_enable        = 1'b0;
      sweep_rst_n       = 1'b0;
      sweep_nsel        = 2'd2;
      sweep_ring_period = 1e12 / (18.0 * ref_hz);
      #(4.0 * ref_period);
      sweep_ring_run = 1'b1;

      // release 10 ps before a div16 edge, the worst place for a late edge
      @(posedge sweep_div16);
      #(16.0 * sweep_ring_period - 10.0);
      sweep_rst_n = 1'b1;
      #((step + 0.5) * ref_period / 16.0);
      ref_enable = 1'b1;
      false_flag = 1'b0;
      fork : watching_start
        #(150.0 * ref_period);
        begin
          @(posedge sweep_lor);
          false_flag = 1'b1;
        end
      join_any
      disable watching_start;
      check($sformatf("no_flag_reference_late_%0d_16", step), !false_flag);
    end

    sweep_ring_run = 1'b0;
    ref_enable     = 1'b0;
    sweep_rst_n    = 1'b0;
    #(4.0 * ref_period);
    sweep_ring_run = 1'b1;
    sweep_rst_n    = 1'b1;
    released       = $realtime;
    fork : waiting_dead
      @(posedge sweep_lor);
      #(20.0 * ref_period);
    join_any
    disable waiting_dead;
    seen = sweep_lor === 1'b1;
    check("flag_reference_never_started", seen,
          $sformatf("%.2f periods after reset", ($realtime - released) / ref_period));
    sweep_ring_run = 1'b0;
  endtask

  // Off lock the ring runs at any frequency the bands reach, so the death is
  // repeated at ring frequencies from 2.45 to 4.94 GHz on the N = 16 divider,
  // near the k = 1 threshold (3.56 GHz) and around 4 GHz, where gaps of 2
  // begin.
  task automatic case_lor_offlock();
    real rings_hz[14] = '{2.45e9, 2.6e9, 2.8e9, 3.0e9, 3.2e9, 3.4e9, 3.54e9, 3.58e9, 3.8e9, 3.95e9, 4.05e9,
                          4.2e9, 4.5e9, 4.94e9};
    foreach (rings_hz[index])
      sweep_phases(rings_hz[index]);
  endtask

  // -------------------------------------------------------------------------
  // closed-loop cases

  task automatic case_reset();
    int unknown_during;
    int unknown_after;
    logic [4:0] band_code;
    logic [7:0] fine_code;
    locked_codes(2'd1, band_code, fine_code);
    for (int track = 0; track < 2; track++) begin
      start_track = 1'(track);
      rst_n       = 1'b0;
      preset_nsel = 2'd1;
      preset_band = band_code;
      preset_fine = fine_code;
      preset_trim = 7'd0;
      ref_enable  = 1'b1;
      #(10.0 * ref_period);
      unknown_during = unknown_outputs();
      rst_n = 1'b1;
      unknown_after = 0;
      repeat (20) begin
        @(posedge fb_clk);
        #(ref_period / 2.0);
        if (unknown_outputs() > unknown_after)
          unknown_after = unknown_outputs();
      end
      $display("unknown %s start_track%0d %0d", case_name, track, unknown_during + unknown_after);
      check($sformatf("no_unknown_start_track%0d", track), unknown_during + unknown_after == 0,
            $sformatf("%0d during reset, %0d after release", unknown_during, unknown_after));
    end
  endtask

  // cold start in ACQUIRE, for the trim offsets and the plain start
  task automatic case_cold_start(input logic [1:0] select, input bit expect_cal_fail);
    logic [4:0] band_code;
    logic [7:0] fine_code;
    bit         locked;
    locked_codes(select, band_code, fine_code);
    start_loop(select, band_code >= 5'd2 ? band_code - 5'd2 : 5'd0, fine_code, 1'b0);
    wait_lock(25e6, locked);
    #(2.0e6);
    if (expect_cal_fail) begin
      check("cal_fail_set", cal_fail === 1'b1);
      check("trim_at_rail", $signed(trim) >= 62 || $signed(trim) <= -63, $sformatf("trim %0d", $signed(trim)));
      check("codes_known", unknown_outputs() == 0, $sformatf("state %0d, sel_pll %b", state, sel_pll));
      // a failed trim keeps trying in TRIM, never locks and leaves the output on the reference
      check("stays_in_trim", state === TRIM, $sformatf("state %0d", state));
      check("never_locked", lock_rises == 0 && lock === 1'b0, $sformatf("%0d lock rises", lock_rises));
      check("output_on_reference", sel_pll === 1'b0 && ref_dead === 1'b0,
            $sformatf("sel_pll %b ref_dead %b", sel_pll, ref_dead));
    end else begin
      check("locked_within_25us", locked, $sformatf("state %0d", state));
      check("no_cal_fail", cal_fail_rises == 0);
      check("trim_cancels_offset",
            magnitude(real'($signed(trim)) - get("pwc_offset_s") / get("pwc_trim_step_s")) <= 2.0,
            $sformatf("trim %0d", $signed(trim)));
    end
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
  endtask

  // Register writes at 16 phases of fb_clk while locked. The CODES writes
  // swap between two spellings of the same frequency, band 16 with fine F and
  // band 15 with fine F + 160, so every band bit and most fine bits change
  // while the DCO should see no step at all.
  task automatic case_register_writes();
    logic [4:0]  band_code;
    logic [7:0]  fine_code;
    logic [31:0] data;
    bit          locked;
    int          readback_errors;
    int          band_errors;
    real         fb_period;

    locked_codes(2'd1, band_code, fine_code);
    check("lock_code_has_two_spellings", band_code == 5'd16 && fine_code <= 8'd85,
          $sformatf("band %0d fine %0d", band_code, fine_code));
    start_loop(2'd1, band_code, fine_code, 1'b1);
    wait_lock(10e6, locked);
    check("locked_before_writes", locked);
    code_jumps      = 0;
    track_exits     = 0;
    band_errors     = 0;
    readback_errors = 0;
    fb_period = ref_period;
    watching  = 1'b1;

    for (int phase = 0; phase < 16; phase++) begin
      for (int register_index = 0; register_index < 4; register_index++) begin
        logic [5:0]  address;
        logic [31:0] value;
        case (register_index)
          0: begin address = KP;    value = 32'h0000_0613 + 32'(phase % 2); end
          1: begin address = KF;    value = 32'h0000_0401 + 32'(phase % 2); end
          2: begin address = GEARS; value = 32'h0000_0333; end
          default: begin
            address = CODES;
            if (band == 5'd16)
              value = {9'd0, trim, fine + 8'd160, 3'd0, 5'd15};
            else
              value = {9'd0, trim, fine - 8'd160, 3'd0, 5'd16};
          end
        endcase

        // The write completes on the fifth pclk edge after the restart, placed
        // (phase + 0.5) / 16 of fb_clk after an fb_clk edge.
        pclk_run = 1'b0;
        #(2.0 * PCLK_HALF_PS + 1.0);
        @(posedge fb_clk);
        #((phase + 0.5) * fb_period / 16.0 + 7.0 * fb_period - 5.0 * PCLK_HALF_PS);
        pclk_run = 1'b1;
        apb_write(address, value);
        apb_read(address, data);
        if (data !== value)
          readback_errors++;
        #(20.0 * ref_period);
        if (address == CODES && band !== value[4:0])
          band_errors++;
      end
    end
    watching = 1'b0;
    check("band_takes_each_write", band_errors == 0, $sformatf("%0d writes not applied", band_errors));
    check("dco_code_never_steps", code_jumps == 0, $sformatf("%0d steps over 5 codes", code_jumps));
    check("lock_held", track_exits == 0 && lock === 1'b1, $sformatf("%0d state or lock changes", track_exits));
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
    check("readback", readback_errors == 0, $sformatf("%0d errors", readback_errors));
    apb_read(STATUS, data);
    check("status_reads_track_and_lock", data[2:0] == TRACK && data[4] == 1'b1, $sformatf("status %08h", data));
  endtask

  // reset values, read-back, a write that must wait, live codes and bypass
  task automatic case_register_map();
    logic [4:0]  band_code;
    logic [7:0]  fine_code;
    logic [31:0] data;
    bit          locked;
    int          waits;

    locked_codes(2'd1, band_code, fine_code);
    start_loop(2'd1, band_code, fine_code, 1'b1);
    #(50.0 * ref_period);
    apb_read(CONTROL, data);
    check("control_reset", data === 32'h0000_0001, $sformatf("%08h", data));
    apb_read(KP, data);
    check("kp_reset", data === 32'h0000_0613, $sformatf("%08h", data));
    apb_read(KI, data);
    check("ki_reset", data === 32'h0000_0801, $sformatf("%08h", data));
    apb_read(KF, data);
    check("kf_reset", data === 32'h0000_0401, $sformatf("%08h", data));
    apb_read(GEARS, data);
    check("gears_reset", data === 32'h0000_0333, $sformatf("%08h", data));
    apb_read(CODES, data);
    check("codes_reset", data === 32'h0000_8010, $sformatf("%08h", data));

    // back-to-back writes: the second waits for the first acknowledge
    apb_write(KI, 32'h0000_0902);
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= 1'b1;
    paddr   <= KF;
    pwdata  <= 32'h0000_0502;
    @(posedge pclk);
    penable <= 1'b1;
    waits = 0;
    @(posedge pclk);
    while (!pready) begin
      waits++;
      @(posedge pclk);
    end
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
    check("second_write_waits", waits > 0 && waits < 20, $sformatf("%0d pclk cycles", waits));
    apb_read(KI, data);
    check("ki_readback", data === 32'h0000_0902, $sformatf("%08h", data));
    apb_read(KF, data);
    check("kf_readback", data === 32'h0000_0502, $sformatf("%08h", data));
    apb_write(STATUS, 32'hffff_ffff);
    apb_read(STATUS, data);
    check("status_write_ignored", data[12] === 1'b0 && !$isunknown(data), $sformatf("%08h", data));

    // live codes while the loop runs
    wait_lock(10e6, locked);
    check("locked", locked);
    #(100.0 * ref_period);
    apb_read(LIVE, data);
    check("live_codes", data[4:0] === band && data[25:24] === nsel
          && magnitude(real'(data[15:8]) - real'(fine)) <= 3.0,
          $sformatf("%08h against band %0d fine %0d", data, band, fine));

    // bypass back to the reference and out again
    #(100.0 * ref_period);
    check("on_ring_after_lock", sel_pll === 1'b1);
    apb_write(CONTROL, 32'h0000_0011);
    #(20.0 * ref_period);
    check("bypass_selects_reference", sel_pll === 1'b0 && ref_dead === 1'b0 && state === TRACK);
    apb_write(CONTROL, 32'h0000_0001);
    #(20.0 * ref_period);
    check("bypass_cleared_returns_to_ring", sel_pll === 1'b1 && state === TRACK);
  endtask

  // the FTL pushed to a rail by a free ring off by more than the fine range
  task automatic case_ftl_rail(input bit high);
    logic [4:0] band_code;
    logic [7:0] fine_code;
    bit         locked;
    bit         left_track;
    locked_codes(2'd1, band_code, fine_code);
    start_loop(2'd1, band_code, fine_code, 1'b1);
    wait_lock(10e6, locked);
    check("locked_before_drift", locked);
    lock_falls = 0;
    drift_codes = high ? -400 : 400;
    fork : leaving
      wait (state !== TRACK);
      #(40e6);
    join_any
    disable leaving;
    #(ref_period);
    left_track = state !== TRACK;
    check("loss_of_lock_at_rail", left_track && lock_falls > 0, $sformatf("state %0d fine %0d", state, fine));
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
    wait_lock(60e6, locked);
    check("relocks", locked);
    check("no_cal_fail", cal_fail_rises == 0);
  endtask

  // band and fine both at a rail with the ring still too slow
  task automatic case_band_rail();
    start_loop(2'd2, 5'd31, 8'd200, 1'b0);
    #(20e6);
    check("cal_fail_set", cal_fail === 1'b1, $sformatf("band %0d fine %0d", band, fine));
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
    check("codes_known", unknown_outputs() == 0);
  endtask

  task automatic case_n_change();
    logic [4:0] band_code;
    logic [7:0] fine_code;
    bit         locked;
    bit         acquired;
    locked_codes(2'd1, band_code, fine_code);
    start_loop(2'd1, band_code, fine_code, 1'b1);
    wait_lock(10e6, locked);
    check("locked_at_16", locked);
    apb_write(CONTROL, 32'h0000_0000);
    fork : acquiring
      wait (state === ACQUIRE);
      #(1e6);
    join_any
    disable acquiring;
    acquired = state === ACQUIRE;
    check("new_n_forces_acquire", acquired, $sformatf("state %0d nsel %0d", state, nsel));
    wait_lock(40e6, locked);
    check("locked_at_14", locked && nsel === 2'd0, $sformatf("nsel %0d", nsel));
    check("no_cal_fail", cal_fail_rises == 0);
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
  endtask

  // reference dies while it is the selected output
  task automatic case_dead_reference_selected();
    logic [4:0] band_code;
    logic [7:0] fine_code;
    bit         seen;
    real        t_lor;
    locked_codes(2'd1, band_code, fine_code);
    start_loop(2'd1, band_code, fine_code, 1'b0);
    #(1e6);
    check("reference_selected", sel_pll === 1'b0 && ref_dead === 1'b0);
    sel_pll_edges  = 0;
    ref_dead_edges = 0;
    watching       = 1'b1;

    stop_reference(1'b0);
    wait_lor(20.0 * ref_period, seen);
    t_lor = $realtime;
    note_periods("selected", (t_lor - ref_first_missing) / ref_period);
    #(10.0 * ref_period);
    check("lor_flagged", seen);
    check("ref_dead_and_ring_selected", ref_dead === 1'b1 && sel_pll === 1'b1);
    check("hold_entered", state === HOLD, $sformatf("state %0d", state));
    ref_enable = 1'b1;
    #(200.0 * ref_period);
    watching = 1'b0;
    check("lor_clears", lor === 1'b0 && ref_dead === 1'b0 && sel_pll === 1'b0);
    check("one_clean_switch_each_way", sel_pll_edges == 2 && ref_dead_edges == 2,
          $sformatf("sel_pll %0d edges, ref_dead %0d edges", sel_pll_edges, ref_dead_edges));
  endtask

  // L1-13: the reference dies with the ring at the lowest frequency the
  // sequencer leaves it at, a start on the lowest code, once the detector has
  // seen its first window (150 periods) and before the sequencer's first band
  // raise. The closed loop gives one death phase, so the harness then repeats
  // the death at that ring frequency over every phase.
  task automatic case_lowest_ring();
    bit  seen;
    real ring_hz;
    real periods;
    start_loop(2'd1, 5'd0, 8'd1, 1'b0);
    #(150.0 * ref_period);
    check("band_not_raised_yet", band === 5'd0, $sformatf("band %0d", band));
    ring_hz = frequency;
    stop_reference(1'b1);
    wait_lor(20.0 * ref_period, seen);
    periods = seen ? ($realtime - ref_first_missing) / ref_period : 99.0;
    $display("ring %s %.0f", case_name, ring_hz);
    check("loop_lor_within_4", seen && periods <= 4.0,
          $sformatf("ring %.3f GHz, %.3f periods", ring_hz * 1e-9, periods));
    note_periods("loop", periods);
    sweep_phases(ring_hz);
  endtask

  // A death just after the band search steps down onto a ring below 3.2 GHz.
  // At N = 14 from band 31 the second trial is band 8 (2.99 GHz), reached from
  // band 16 (3.62 GHz), and the detector runs at k = 2 until its half-window
  // verdict. Each death comes 12 periods after the step, a sixteenth of a
  // div16 cycle later each time.
  task automatic case_search_step_low();
    bit  seen;
    real ring_hz;
    real periods;
    for (int phase = 0; phase < 16; phase++) begin
      start_loop(2'd0, 5'd31, 8'd128, 1'b0);
      wait (band === 5'd8);
      #1;
      ring_hz = frequency;
      #(12.0 * ref_period + phase * 16e12 / ring_hz / 16.0);
      stop_reference(1'b1);
      wait_lor(20.0 * ref_period, seen);
      periods = seen ? ($realtime - ref_first_missing) / ref_period : 99.0;
      note_periods($sformatf("phase%0d", phase), periods);
      check($sformatf("lor_within_4_phase%0d", phase), seen && periods <= 4.0,
            $sformatf("ring %.3f GHz, %.3f periods", ring_hz * 1e-9, periods));
    end
  endtask

  // R2-1: an outage during ACQUIRE, and one with a 40 MHz drift in HOLD
  task automatic case_outage(input bit in_acquire);
    logic [4:0] band_code;
    logic [7:0] fine_code;
    bit         locked;
    bit         seen;
    locked_codes(2'd1, band_code, fine_code);
    if (in_acquire) begin
      start_loop(2'd1, band_code >= 5'd1 ? band_code - 5'd1 : 5'd0, fine_code, 1'b0);
      #(2e6);
      check("in_acquire_at_outage", state === ACQUIRE, $sformatf("state %0d", state));
    end else begin
      start_loop(2'd1, band_code, fine_code, 1'b1);
      wait_lock(10e6, locked);
      check("locked_before_outage", locked);
    end
    stop_reference(1'b0);
    wait_lor(20.0 * ref_period, seen);
    note_periods(in_acquire ? "outage_acquire" : "outage_hold", seen ? ($realtime - ref_first_missing) / ref_period : 99.0);
    #(10.0 * ref_period);
    check("hold_entered", state === HOLD, $sformatf("state %0d", state));
    if (!in_acquire)
      drift_codes = int'(40e6 / dco_kdco_hz);
    #(2e6);
    ref_enable = 1'b1;
    wait_lock(in_acquire ? 50e6 : 40e6, locked);
    check("relocks", locked, $sformatf("state %0d", state));
    check("no_cal_fail", cal_fail_rises == 0);
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
  endtask

  // R2-2: slips of one to four output cycles in TRACK, either way. The slip is
  // given as kicks of 0.4 cycles 10 ps apart, because one large advance would
  // make the DCO emit several edges at one instant, which the divider can't count.
  task automatic case_slip(input int cycles);
    logic [4:0] band_code;
    logic [7:0] fine_code;
    bit         locked;
    logic [7:0] fine_before;
    real        left;
    real        piece;
    locked_codes(2'd1, band_code, fine_code);
    start_loop(2'd1, band_code, fine_code, 1'b1);
    wait_lock(10e6, locked);
    check("locked_before_slip", locked);
    fine_before = fine;
    lock_falls  = 0;
    @(negedge ref_clk);
    left = real'(cycles);
    while (magnitude(left) > 1e-9) begin
      piece = magnitude(left) > 0.4 ? (left > 0.0 ? 0.4 : -0.4) : left;
      slip_cycles = piece;
      slip_active = 1'b1;
      #0.001;
      slip_event  = !slip_event;
      #1;
      slip_active = 1'b0;
      left = left - piece;
      #9;
    end
    #(2000.0 * ref_period);
    check("lock_dropped", lock_falls > 0);
    wait_lock(20e6, locked);
    check("relocks", locked);
    check("no_cal_fail", cal_fail_rises == 0);
    check("fine_kept", magnitude(real'(fine) - real'(fine_before)) <= 16.0,
          $sformatf("fine %0d before, %0d after", fine_before, fine));
  endtask

  // -------------------------------------------------------------------------
  initial begin
    checks         = 0;
    failures       = 0;
    worst_periods  = 0.0;
    drift_codes    = 0;
    slip_event     = 1'b0;
    slip_active    = 1'b0;
    slip_cycles    = 0.0;
    fine_wraps     = 0;
    cal_fail_rises = 0;
    lock_falls     = 0;
    watching       = 1'b0;
    rst_n          = 1'b0;
    sweep_rst_n    = 1'b0;
    sweep_nsel     = 2'd1;
    sweep_ring_period = 250.0;
    start_track    = 1'b0;
    preset_nsel    = 2'd1;
    preset_band    = 5'd16;
    preset_fine    = 8'd128;
    preset_trim    = 7'd0;
    psel           = 1'b0;
    penable        = 1'b0;
    pwrite         = 1'b0;
    paddr          = 6'd0;
    pwdata         = 32'd0;

    ref_hz         = get("ref_hz");
    dco_freq_hz    = get("dco_freq_hz");
    dco_kdco_hz    = get("dco_kdco_hz");
    dco_band_codes = get("dco_band_codes");
    dco_band_cal   = get_int("dco_band");
    dco_fine_cal   = get_int("dco_fine");
    ref_period     = 1e12 / ref_hz;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_bench: no +case=NAME");

    if (case_name == "lor_sweep")
      case_lor_sweep();
    else if (case_name == "lor_offlock")
      case_lor_offlock();
    else if (case_name == "lor_start")
      case_lor_start();
    else if (case_name == "lowest_ring")
      case_lowest_ring();
    else if (case_name == "search_step_low")
      case_search_step_low();
    else if (case_name == "reset")
      case_reset();
    else if (case_name == "cold_start")
      case_cold_start(2'd1, 1'b0);
    else if (case_name == "trim_plus_4sigma")
      case_cold_start(2'd1, 1'b0);
    else if (case_name == "trim_minus_4sigma")
      case_cold_start(2'd1, 1'b0);
    else if (case_name == "trim_past_rail")
      case_cold_start(2'd1, 1'b1);
    else if (case_name == "register_map")
      case_register_map();
    else if (case_name == "register_writes")
      case_register_writes();
    else if (case_name == "ftl_rail_low")
      case_ftl_rail(1'b0);
    else if (case_name == "ftl_rail_high")
      case_ftl_rail(1'b1);
    else if (case_name == "band_rail")
      case_band_rail();
    else if (case_name == "n_change")
      case_n_change();
    else if (case_name == "dead_reference")
      case_dead_reference_selected();
    else if (case_name == "outage_acquire")
      case_outage(1'b1);
    else if (case_name == "outage_drift_hold")
      case_outage(1'b0);
    else if (case_name == "slip_advance_1")
      case_slip(1);
    else if (case_name == "slip_advance_2")
      case_slip(2);
    else if (case_name == "slip_advance_3")
      case_slip(3);
    else if (case_name == "slip_advance_4")
      case_slip(4);
    else if (case_name == "slip_retard_1")
      case_slip(-1);
    else if (case_name == "slip_retard_2")
      case_slip(-2);
    else if (case_name == "slip_retard_3")
      case_slip(-3);
    else if (case_name == "slip_retard_4")
      case_slip(-4);
    else
      $fatal(1, "logic_bench: unknown case %s", case_name);

    $display("worst %s %.3f", case_name, worst_periods);
    $display("done %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
