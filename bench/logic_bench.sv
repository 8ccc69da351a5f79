`timescale 1ps / 1fs

// Logic sign-off bench: the model top (the real logic closed around the block
// models of model/) plus a detector harness that sweeps the reference's death
// over every div16 phase. One case runs per simulation, chosen by +case=NAME,
// and every check prints one line that bench/logic.py reads.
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

  // the trim's width as the script sets its offsets, and its top code
  int  trim_width;
  int  trim_top;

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
  // closed loop: the model top, driven through its own names
  datum_inject_model #(.OWN_CASE(1'b0)) model ();

  // pclk, parked low and restarted to place a write against fb_clk
  bit pclk_run;

  initial begin
    model.pclk = 1'b0;
    pclk_run   = 1'b1;
    forever begin
      wait (pclk_run);
      #(PCLK_HALF_PS);
      model.pclk = pclk_run ? !model.pclk : 1'b0;
    end
  end

  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    @(posedge model.pclk);
    model.psel    <= 1'b1;
    model.penable <= 1'b0;
    model.pwrite  <= 1'b1;
    model.paddr   <= address;
    model.pwdata  <= data;
    @(posedge model.pclk);
    model.penable <= 1'b1;
    do @(posedge model.pclk); while (!model.pready);
    model.psel    <= 1'b0;
    model.penable <= 1'b0;
    model.pwrite  <= 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
    @(posedge model.pclk);
    model.psel    <= 1'b1;
    model.penable <= 1'b0;
    model.pwrite  <= 1'b0;
    model.paddr   <= address;
    @(posedge model.pclk);
    model.penable <= 1'b1;
    do @(posedge model.pclk); while (!model.pready);
    data = model.prdata;
    model.psel    <= 1'b0;
    model.penable <= 1'b0;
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
                            input logic [7:0] fine_code, input bit track, input int trim_code = 0);
    model.rst_n       = 1'b0;
    model.start_track = track;
    model.preset_nsel = select;
    model.preset_band = band_code;
    model.preset_fine = fine_code;
    model.preset_trim = trim_code;
    model.ref_enable  = 1'b1;
    #(4.0 * ref_period);
    model.rst_n = 1'b1;
  endtask

  // waits for lock or the deadline, whichever comes first
  task automatic wait_lock(input real deadline_ps, output bit locked);
    fork : waiting
      wait (model.lock === 1'b1);
      #(deadline_ps);
    join_any
    disable waiting;
    locked = model.lock === 1'b1;
  endtask

  task automatic wait_lor(input real deadline_ps, output bit seen);
    fork : waiting
      wait (model.lor === 1'b1);
      #(deadline_ps);
    join_any
    disable waiting;
    seen = model.lor === 1'b1;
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

  always @(posedge model.fb_clk) begin
    if (model.rst_n === 1'b1 && model.state !== START
        && !$isunknown({fine_last, model.fine, model.band, band_last, band_before}))
      if ((int'(model.fine) - int'(fine_last) > 128 || int'(fine_last) - int'(model.fine) > 128)
          && model.band == band_last && band_last == band_before)
        fine_wraps++;
    if (watching && !$isunknown({fine_last, model.fine, model.band, band_last})) begin
      code_step = (int'(model.band) - int'(band_last)) * int'(dco_band_codes) + int'(model.fine) - int'(fine_last);
      if (code_step > 5 || code_step < -5)
        code_jumps++;
    end
    fine_last   <= model.fine;
    band_last   <= model.band;
    band_before <= band_last;
  end

  always @(posedge model.cal_fail) cal_fail_rises++;
  // time of the first fall of lock since lock_falls was cleared
  real first_lock_fall;

  always @(negedge model.lock) begin
    if (lock_falls == 0)
      first_lock_fall = $realtime;
    lock_falls++;
  end
  always @(posedge model.lock) lock_rises++;


  always @(model.state or model.lock)
    if (watching && (model.state !== TRACK || model.lock !== 1'b1))
      track_exits++;
  always @(model.sel_pll)
    if (watching)
      sel_pll_edges++;
  always @(model.ref_dead)
    if (watching)
      ref_dead_edges++;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // the trim code as the registers' 8-bit trim fields hold it
  function automatic logic [7:0] trim_field(input int code);
    return 8'(code);
  endfunction

  function automatic int unknown_outputs();
    int count = 0;
    if ($isunknown(model.band))       count++;
    if ($isunknown(model.fine))       count++;
    if ($isunknown(model.trim))       count++;
    if ($isunknown(model.dither))     count++;
    if ($isunknown(model.inj_en))     count++;
    if ($isunknown(model.align))      count++;
    if ($isunknown(model.mode_trim))  count++;
    if ($isunknown(model.nsel))       count++;
    if ($isunknown(model.sel_pll))    count++;
    if ($isunknown(model.ref_dead))   count++;
    if ($isunknown(model.prdata))     count++;
    if ($isunknown(model.pready))     count++;
    if ($isunknown(model.lock))       count++;
    if ($isunknown(model.lor))        count++;
    if ($isunknown(model.cal_fail))   count++;
    if ($isunknown(model.state))      count++;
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
    .ref_clk (model.ref_clk),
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
    model.ref_enable  = 1'b0;
    sweep_rst_n       = 1'b0;
    sweep_nsel        = select;
    sweep_ring_period = 1e12 / ring_hz;
    period16          = 16.0 * sweep_ring_period;
    #(2.0 * ref_period);
    model.ref_enable = 1'b1;
    @(posedge model.ref_clk);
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

    model.stop_reference(high);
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

    periods = (t_lor - model.ref_first_missing) / ref_period;
    check({"no_false_flag_", name}, !false_flag);
    check({"death_placed_", name}, model.ref_first_missing - ref_period > t_last - 1.0
          && model.ref_first_missing - ref_period < t_last + 1.0,
          $sformatf("last edge %.0f ps from plan", model.ref_first_missing - ref_period - t_last));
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
      model.ref_enable  = 1'b0;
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
      model.ref_enable = 1'b1;
      false_flag       = 1'b0;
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

    sweep_ring_run   = 1'b0;
    model.ref_enable = 1'b0;
    sweep_rst_n      = 1'b0;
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
      model.start_track = 1'(track);
      model.rst_n       = 1'b0;
      model.preset_nsel = 2'd1;
      model.preset_band = band_code;
      model.preset_fine = fine_code;
      model.preset_trim = '0;
      model.ref_enable  = 1'b1;
      #(10.0 * ref_period);
      unknown_during = unknown_outputs();
      model.rst_n    = 1'b1;
      unknown_after  = 0;
      repeat (20) begin
        @(posedge model.fb_clk);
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
      check("cal_fail_set", model.cal_fail === 1'b1);
      check("trim_at_rail", int'($signed(model.trim)) >= trim_top - 1 || int'($signed(model.trim)) <= -trim_top,
            $sformatf("trim %0d", $signed(model.trim)));
      check("codes_known", unknown_outputs() == 0, $sformatf("state %0d, sel_pll %b", model.state, model.sel_pll));
      // a failed trim keeps trying in TRIM, never locks and leaves the output on the reference
      check("stays_in_trim", model.state === TRIM, $sformatf("state %0d", model.state));
      check("never_locked", lock_rises == 0 && model.lock === 1'b0, $sformatf("%0d lock rises", lock_rises));
      check("output_on_reference", model.sel_pll === 1'b0 && model.ref_dead === 1'b0,
            $sformatf("sel_pll %b ref_dead %b", model.sel_pll, model.ref_dead));
    end else begin
      check("locked_within_25us", locked, $sformatf("state %0d", model.state));
      check("no_cal_fail", cal_fail_rises == 0);
      check("trim_cancels_offset",
            magnitude(real'($signed(model.trim)) - get("pwc_offset_s") / get("pwc_trim_step_s")) <= 2.0,
            $sformatf("trim %0d", $signed(model.trim)));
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
    // The trim starts on the offset, as TRIM would leave it. A CODES write
    // carries the trim's code but not its accumulator's fraction, and from a
    // trim still walking in TRACK that step can hold the FTL's decisions to one
    // sign for a whole decision run.
    start_loop(2'd1, band_code, fine_code, 1'b1, int'(get("pwc_offset_s") / get("pwc_trim_step_s")));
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
            if (model.band == 5'd16)
              value = {8'd0, trim_field(int'($signed(model.trim))), model.fine + 8'd160, 3'd0, 5'd15};
            else
              value = {8'd0, trim_field(int'($signed(model.trim))), model.fine - 8'd160, 3'd0, 5'd16};
          end
        endcase

        // The write completes on the fifth pclk edge after the restart, placed
        // (phase + 0.5) / 16 of fb_clk after an fb_clk edge.
        pclk_run = 1'b0;
        #(2.0 * PCLK_HALF_PS + 1.0);
        @(posedge model.fb_clk);
        #((phase + 0.5) * fb_period / 16.0 + 7.0 * fb_period - 5.0 * PCLK_HALF_PS);
        pclk_run = 1'b1;
        apb_write(address, value);
        apb_read(address, data);
        if (data !== value)
          readback_errors++;
        #(20.0 * ref_period);
        if (address == CODES && model.band !== value[4:0])
          band_errors++;
      end
    end
    watching = 1'b0;
    check("band_takes_each_write", band_errors == 0, $sformatf("%0d writes not applied", band_errors));
    check("dco_code_never_steps", code_jumps == 0, $sformatf("%0d steps over 5 codes", code_jumps));
    check("lock_held", track_exits == 0 && model.lock === 1'b1, $sformatf("%0d state or lock changes", track_exits));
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
    logic [31:0] value;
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
    @(posedge model.pclk);
    model.psel    <= 1'b1;
    model.penable <= 1'b0;
    model.pwrite  <= 1'b1;
    model.paddr   <= KF;
    model.pwdata  <= 32'h0000_0502;
    @(posedge model.pclk);
    model.penable <= 1'b1;
    waits         = 0;
    @(posedge model.pclk);
    while (!model.pready) begin
      waits++;
      @(posedge model.pclk);
    end
    model.psel    <= 1'b0;
    model.penable <= 1'b0;
    model.pwrite  <= 1'b0;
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
    check("live_codes", data[4:0] === model.band && data[25:24] === model.nsel
          && magnitude(real'(data[15:8]) - real'(model.fine)) <= 3.0,
          $sformatf("%08h against band %0d fine %0d", data, model.band, model.fine));

    // bypass back to the reference and out again
    #(100.0 * ref_period);
    check("on_ring_after_lock", model.sel_pll === 1'b1);
    apb_write(CONTROL, 32'h0000_0011);
    #(20.0 * ref_period);
    check("bypass_selects_reference", model.sel_pll === 1'b0 && model.ref_dead === 1'b0 && model.state === TRACK);
    apb_write(CONTROL, 32'h0000_0001);
    #(20.0 * ref_period);
    check("bypass_cleared_returns_to_ring", model.sel_pll === 1'b1 && model.state === TRACK);

    // a negative trim through CODES fills the whole trim field, sign bit included
    value = {8'd0, 8'h9c, model.fine, 3'd0, model.band};
    apb_write(CODES, value);
    apb_read(CODES, data);
    check("codes_trim_readback", data === value, $sformatf("%08h against %08h", data, value));
    #(20.0 * ref_period);
    apb_read(LIVE, data);
    check("live_trim", magnitude(real'($signed(data[23:16])) + 100.0) <= 1.0
          && magnitude(real'($signed(model.trim)) + 100.0) <= 1.0,
          $sformatf("%08h against trim %0d", data, $signed(model.trim)));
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
    lock_falls        = 0;
    model.drift_codes = high ? -400 : 400;
    fork : leaving
      wait (model.state !== TRACK);
      #(40e6);
    join_any
    disable leaving;
    #(ref_period);
    left_track = model.state !== TRACK;
    check("loss_of_lock_at_rail", left_track && lock_falls > 0,
          $sformatf("state %0d fine %0d", model.state, model.fine));
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
    wait_lock(60e6, locked);
    check("relocks", locked);
    check("no_cal_fail", cal_fail_rises == 0);
  endtask

  // band and fine both at a rail with the ring still too slow
  task automatic case_band_rail();
    start_loop(2'd2, 5'd31, 8'd200, 1'b0);
    #(20e6);
    check("cal_fail_set", model.cal_fail === 1'b1, $sformatf("band %0d fine %0d", model.band, model.fine));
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
      wait (model.state === ACQUIRE);
      #(1e6);
    join_any
    disable acquiring;
    acquired = model.state === ACQUIRE;
    check("new_n_forces_acquire", acquired, $sformatf("state %0d nsel %0d", model.state, model.nsel));
    wait_lock(40e6, locked);
    check("locked_at_14", locked && model.nsel === 2'd0, $sformatf("nsel %0d", model.nsel));
    check("no_cal_fail", cal_fail_rises == 0);
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
  endtask

  // L2-8: the reference dies within 64 periods of an N write from 18 to 14,
  // and again just after the search first takes the ring below 4 GHz, where
  // a k learnt on the faster ring would flag late. From a start_track lock
  // ACQUIRE has never completed, so the band search starts at once. After a
  // cold start ACQUIRE measures the ring for a window first. The periods count
  // from the edge where nsel changes, or where the ring's frequency first
  // falls below 16 reference periods' worth. A cold start costs ten times a
  // start_track lock, and its ring holds 4.5 GHz through the first 64 periods,
  // so it takes three points.
  task automatic case_lor_n_write(input bit cold);
    int         after_write [6] = '{4, 8, 16, 32, 48, 64};
    int         after_fall [4] = '{2, 8, 16, 32};
    int         write_points;
    int         fall_points;
    logic [4:0] band_code;
    logic [7:0] fine_code;
    bit         locked;
    bit         fell;
    bit         seen;
    real        ring_hz;
    real        periods;
    int         limit;
    int         wait_periods;
    string      name;
    write_points = 6;
    fall_points  = 4;
    if (cold) begin
      after_write  = '{4, 64, 0, 0, 0, 0};
      after_fall   = '{2, 0, 0, 0};
      write_points = 2;
      fall_points  = 1;
    end
    locked_codes(2'd2, band_code, fine_code);
    for (int index = 0; index < write_points + fall_points; index++) begin
      wait_periods = index < write_points ? after_write[index] : after_fall[index - write_points];
      if (index < write_points)
        name = $sformatf("write_%0d", wait_periods);
      else
        name = $sformatf("below_4ghz_%0d", wait_periods);
      if (cold)
        start_loop(2'd2, 5'd31, 8'd128, 1'b0);
      else
        start_loop(2'd2, band_code, fine_code, 1'b1, int'(get("pwc_offset_s") / get("pwc_trim_step_s")));
      wait_lock(30e6, locked);
      check({"locked_at_18_", name}, locked && model.nsel === 2'd2,
            $sformatf("state %0d nsel %0d", model.state, model.nsel));
      apb_write(CONTROL, 32'h0000_0000);
      fork : writing
        wait (model.nsel === 2'd0);
        #(1e6);
      join_any
      disable writing;
      fell = 1'b1;
      if (index >= write_points) begin
        fork : falling
          wait (model.frequency < 16.0 * ref_hz);
          #(20e6);
        join_any
        disable falling;
        fell = model.frequency < 16.0 * ref_hz;
      end
      #(wait_periods * ref_period);
      ring_hz = model.frequency;
      limit   = int'(model.logic_top.lor_detector.limit);
      model.stop_reference(index % 2 == 1);
      wait_lor(20.0 * ref_period, seen);
      periods = seen ? ($realtime - model.ref_first_missing) / ref_period : 99.0;
      note_periods(name, periods);
      check({"lor_within_4_", name}, model.nsel === 2'd0 && fell && seen && periods <= 4.0,
            $sformatf("ring %.3f GHz on band %0d, state %0d, k %0d, %.3f periods", ring_hz * 1e-9, model.band,
                      model.state, limit, periods));
    end
    check("no_cal_fail", cal_fail_rises == 0);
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
    check("reference_selected", model.sel_pll === 1'b0 && model.ref_dead === 1'b0);
    sel_pll_edges  = 0;
    ref_dead_edges = 0;
    watching       = 1'b1;

    model.stop_reference(1'b0);
    wait_lor(20.0 * ref_period, seen);
    t_lor = $realtime;
    note_periods("selected", (t_lor - model.ref_first_missing) / ref_period);
    #(10.0 * ref_period);
    check("lor_flagged", seen);
    check("ref_dead_and_ring_selected", model.ref_dead === 1'b1 && model.sel_pll === 1'b1);
    check("hold_entered", model.state === HOLD, $sformatf("state %0d", model.state));
    model.ref_enable = 1'b1;
    #(200.0 * ref_period);
    watching = 1'b0;
    check("lor_clears", model.lor === 1'b0 && model.ref_dead === 1'b0 && model.sel_pll === 1'b0);
    check("one_clean_switch_each_way", sel_pll_edges == 2 && ref_dead_edges == 2,
          $sformatf("sel_pll %0d edges, ref_dead %0d edges", sel_pll_edges, ref_dead_edges));
  endtask

  // L1-13: the reference dies with the ring at the lowest frequency the
  // sequencer leaves it at. A start on the lowest code leaves band 0 with the
  // search's first trial, so the case runs on a fast DCO whose band 1 lies just
  // above 3.5 GHz, where the search at N = 14 ends on band 0 and the PI loop
  // holds the ring there. The death comes 150 periods after the search's last
  // write, once the detector has seen a window, and before any band raise.
  // The closed loop gives one death phase, so the harness then repeats the
  // death at that ring frequency over every phase.
  task automatic case_lowest_ring();
    bit  seen;
    bit  searched;
    real ring_hz;
    real periods;
    start_loop(2'd0, 5'd0, 8'd1, 1'b0);
    fork : searching
      begin
        wait (model.logic_top.searching === 1'b1);
        wait (model.logic_top.searching === 1'b0);
      end
      #(3000.0 * ref_period);
    join_any
    disable searching;
    searched = model.logic_top.searching === 1'b0 && model.state === ACQUIRE;
    check("search_ended", searched, $sformatf("state %0d band %0d", model.state, model.band));
    #(150.0 * ref_period);
    check("band_not_raised_yet", model.band === 5'd0, $sformatf("band %0d", model.band));
    ring_hz = model.frequency;
    model.stop_reference(1'b1);
    wait_lor(20.0 * ref_period, seen);
    periods = seen ? ($realtime - model.ref_first_missing) / ref_period : 99.0;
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
      wait (model.band === 5'd8);
      #1;
      ring_hz = model.frequency;
      #(12.0 * ref_period + phase * 16e12 / ring_hz / 16.0);
      model.stop_reference(1'b1);
      wait_lor(20.0 * ref_period, seen);
      periods = seen ? ($realtime - model.ref_first_missing) / ref_period : 99.0;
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
      check("in_acquire_at_outage", model.state === ACQUIRE, $sformatf("state %0d", model.state));
    end else begin
      start_loop(2'd1, band_code, fine_code, 1'b1);
      wait_lock(10e6, locked);
      check("locked_before_outage", locked);
    end
    model.stop_reference(1'b0);
    wait_lor(20.0 * ref_period, seen);
    note_periods(in_acquire ? "outage_acquire" : "outage_hold",
                 seen ? ($realtime - model.ref_first_missing) / ref_period : 99.0);
    #(10.0 * ref_period);
    check("hold_entered", model.state === HOLD, $sformatf("state %0d", model.state));
    if (!in_acquire)
      model.drift_codes = int'(40e6 / dco_kdco_hz);
    #(2e6);
    model.ref_enable = 1'b1;
    wait_lock(in_acquire ? 50e6 : 40e6, locked);
    check("relocks", locked, $sformatf("state %0d", model.state));
    check("no_cal_fail", cal_fail_rises == 0);
    check("fine_never_wraps", fine_wraps == 0, $sformatf("%0d jumps over 128 codes", fine_wraps));
  endtask

  // Slips of one to four output cycles in TRACK, either way (positive cycles
  // advance the ring), with the locked feedback edge at the case's lag. The
  // trim starts on the offset, as TRIM would leave it. From trim 0 the FTL
  // holds the ring a few MHz off while TRACK's trim frames walk the offset
  // out, and the drift between flips then moves the edge by 3 ps or more.
  task automatic case_slip(input int cycles);
    logic [4:0] band_code;
    logic [7:0] fine_code;
    bit         locked;
    logic [7:0] fine_before;
    real        target_ps;
    real        tolerance_ps;
    real        ring_period_ps;
    real        lag_before;
    real        lag_after;
    real        slip_time;
    target_ps      = get("case_lock_lag_s") * 1e12;
    tolerance_ps   = get("case_lag_tolerance_s") * 1e12;
    ring_period_ps = ref_period / ratio_of(2'd1);
    locked_codes(2'd1, band_code, fine_code);
    start_loop(2'd1, band_code, fine_code, 1'b1, int'(get("pwc_offset_s") / get("pwc_trim_step_s")));
    wait_lock(10e6, locked);
    check("locked_before_slip", locked);
    lag_before = model.lock_lag() * 1e12;
    $display("lag %s before %.3f", case_name, lag_before);
    check("lock_lag_on_target", magnitude(lag_before - target_ps) <= tolerance_ps,
          $sformatf("%.2f ps against %.2f ps", lag_before, target_ps));
    fine_before = model.fine;
    lock_falls  = 0;
    @(negedge model.ref_clk);
    slip_time = $realtime;
    model.slip(real'(cycles));
    #(2000.0 * ref_period);
    if (lock_falls > 0)
      check("lock_dropped", 1'b1, $sformatf("%.1f periods after the slip", (first_lock_fall - slip_time) / ref_period));
    else
      check("lock_dropped", 1'b0);
    wait_lock(20e6, locked);
    check("relocks", locked);
    lag_after = model.lock_lag() * 1e12;
    $display("lag %s after %.3f", case_name, lag_after);
    check("edge_moved_by_slip", magnitude(lag_after - lag_before + cycles * ring_period_ps) <= tolerance_ps,
          $sformatf("%.2f ps after, %.2f ps before", lag_after, lag_before));
    check("no_cal_fail", cal_fail_rises == 0);
    check("fine_kept", magnitude(real'(model.fine) - real'(fine_before)) <= 16.0,
          $sformatf("fine %0d before, %0d after", fine_before, model.fine));
  endtask

  // -------------------------------------------------------------------------
  initial begin
    checks            = 0;
    failures          = 0;
    worst_periods     = 0.0;
    fine_wraps        = 0;
    cal_fail_rises    = 0;
    lock_falls        = 0;
    watching          = 1'b0;
    model.rst_n       = 1'b0;
    sweep_rst_n       = 1'b0;
    sweep_nsel        = 2'd1;
    sweep_ring_period = 250.0;
    model.start_track = 1'b0;
    model.preset_nsel = 2'd1;
    model.preset_band = 5'd16;
    model.preset_fine = 8'd128;
    model.preset_trim = '0;

    ref_hz         = get("ref_hz");
    dco_freq_hz    = get("dco_freq_hz");
    dco_kdco_hz    = get("dco_kdco_hz");
    dco_band_codes = get("dco_band_codes");
    dco_band_cal   = get_int("dco_band");
    dco_fine_cal   = get_int("dco_fine");
    ref_period     = 1e12 / ref_hz;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_bench: no +case=NAME");
    if (!$value$plusargs("trim_width=%d", trim_width))
      $fatal(1, "logic_bench: no +trim_width=BITS");
    if (trim_width != $bits(model.trim))
      $fatal(1, "logic_bench: the script's trim is %0d bits and the logic's %0d", trim_width, $bits(model.trim));
    trim_top = (1 << (trim_width - 1)) - 1;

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
    else if (case_name == "lor_n_write_start_track")
      case_lor_n_write(1'b0);
    else if (case_name == "lor_n_write_cold_start")
      case_lor_n_write(1'b1);
    else if (case_name == "dead_reference")
      case_dead_reference_selected();
    else if (case_name == "outage_acquire")
      case_outage(1'b1);
    else if (case_name == "outage_drift_hold")
      case_outage(1'b0);
    else if (case_name.substr(0, 4) == "slip_")
      case_slip(get_int("case_slip_cycles"));
    else
      $fatal(1, "logic_bench: unknown case %s", case_name);

    $display("worst %s %.3f", case_name, worst_periods);
    $display("done %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
