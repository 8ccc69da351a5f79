`timescale 1ns / 1ps

// Loop logic on fb_clk. The sequencer runs the PI filter (with its spill into
// the band), the FTL and the trim loop in turn, and the MASH 1-1 drives the
// fine DAC. While rst_n is low or the sequencer sits in its load state, every
// output shows its preset or rest value straight from the inputs, so the DCO
// runs on the preset codes from the first instant, before any clock edge.
module datum_inject_logic (
  input  logic        fb_clk,
  input  logic        div16_clk,
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        dec,
  input  logic        start_track,
  input  logic [1:0]  preset_nsel,
  input  logic [4:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [6:0]  preset_trim,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [6:0]  trim,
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

  logic        preset_start;
  logic [2:0]  state_code;
  logic [2:0]  dither_code;
  logic        inj_en_code;
  logic        align_code;
  logic        mode_trim_code;
  logic        rst_sync_n;
  logic        load;
  logic        restart;
  logic        pi_enable;
  logic        ftl_enable;
  logic        trim_enable;
  logic [1:0]  boost;
  logic        dither_enable;
  logic        spilled;
  logic        trim_done;
  logic        frame_tick;
  logic        decision_valid;
  logic [4:0]  band_code;
  logic [23:0] word;
  logic [7:0]  fine_code;
  logic [6:0]  trim_code;
  logic [7:0]  preset_fine_held;

  // placeholders until the reference count, LOR detector, clock switch and registers land
  logic unused_periph;
  assign unused_periph = ^{div16_clk, ref_clk, pclk, psel, penable, pwrite, paddr, pwdata};
  assign sel_pll  = 1'b0;
  assign ref_dead = 1'b0;
  assign prdata   = 32'd0;
  assign pready   = 1'b1;
  assign lock     = 1'b0;
  assign lor      = 1'b0;
  assign cal_fail = 1'b0;

  reset_sync reset_sync (
    .clk        (fb_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  sequencer sequencer (
    .clk           (fb_clk),
    .rst_n         (rst_sync_n),
    .start_track   (start_track),
    .early         (early),
    .spilled       (spilled),
    .trim_done     (trim_done),
    .state         (state_code),
    .load          (load),
    .restart       (restart),
    .pi_enable     (pi_enable),
    .ftl_enable    (ftl_enable),
    .trim_enable   (trim_enable),
    .boost         (boost),
    .dither_enable (dither_enable),
    .inj_en        (inj_en_code),
    .mode_trim     (mode_trim_code)
  );

  pwc_frame pwc_frame (
    .clk            (fb_clk),
    .rst_n          (rst_sync_n),
    .run            (!load),
    .restart        (restart),
    .align          (align_code),
    .frame_tick     (frame_tick),
    .decision_valid (decision_valid)
  );

  loop_filter loop_filter (
    .clk            (fb_clk),
    .rst_n          (rst_sync_n),
    .load           (load),
    .preset_band    (preset_band),
    .preset_fine    (preset_fine),
    .pi_enable      (pi_enable),
    .spill_enable   (pi_enable),
    .boost          (boost),
    .early          (early),
    .ftl_enable     (ftl_enable),
    .decision_valid (decision_valid),
    .dec            (dec),
    .band           (band_code),
    .word           (word),
    .spilled        (spilled)
  );

  mash11 mash11 (
    .clk   (fb_clk),
    .rst_n (rst_sync_n),
    .word  (word),
    .code  (fine_code)
  );

  trim_loop trim_loop (
    .clk            (fb_clk),
    .rst_n          (rst_sync_n),
    .load           (load),
    .preset_trim    (preset_trim),
    .enable         (trim_enable),
    .frame_tick     (frame_tick),
    .decision_valid (decision_valid),
    .dec            (dec),
    .trim           (trim_code),
    .done           (trim_done)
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
  assign mode_trim = preset_start ? 1'b0 : mode_trim_code;
  assign nsel      = preset_nsel;
  assign state     = !rst_n ? 3'd0 : state_code;

  // a preset start injects from the first reference edge
  assign inj_en = preset_start ? start_track : inj_en_code;

endmodule
