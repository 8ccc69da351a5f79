`timescale 1ns / 1ps

// APB register block on pclk with its fb_clk receiver. Each write to a loop
// register crosses as one toggle, with the whole configuration held until the
// receiver acknowledges it, and a second write waits (pready low) until then.
// Status from fb_clk is refreshed by a running request and acknowledge loop, so
// a read always returns one coherent snapshot. The trim fields of CODES and
// LIVE are bits 23:16, so TRIM_WIDTH is 8 at most, and a narrower code reads
// back sign-extended.
module apb_registers #(
  parameter int TRIM_WIDTH = 8
) (
  input  logic        pclk,
  input  logic        fb_clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  input  logic [1:0]  preset_nsel,
  output logic        bypass,

  input  logic        frame_boundary,
  output logic        load,
  output logic [5:0]  written,
  output logic [1:0]  nsel,
  output logic [4:0]  kp_mantissa,
  output logic [3:0]  kp_shift,
  output logic [4:0]  ki_mantissa,
  output logic [3:0]  ki_shift,
  output logic [4:0]  kf_mantissa,
  output logic [3:0]  kf_shift,
  output logic [1:0]  gear_count,
  output logic [2:0]  kp_gear_bits,
  output logic [2:0]  ki_gear_bits,
  output logic [4:0]  manual_band,
  output logic [7:0]  manual_fine,
  output logic [TRIM_WIDTH-1:0] manual_trim,

  input  logic [2:0]  state,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  input  logic [TRIM_WIDTH-1:0] trim,
  input  logic [15:0] gain_factor,
  input  logic        lor,
  input  logic        sel_pll,
  input  logic        ref_dead
);

  // word addresses
  localparam logic [5:0] CONTROL  = 6'h00;
  localparam logic [5:0] KP       = 6'h01;
  localparam logic [5:0] KI       = 6'h02;
  localparam logic [5:0] KF       = 6'h03;
  localparam logic [5:0] GEARS    = 6'h04;
  localparam logic [5:0] CODES    = 6'h05;
  localparam logic [5:0] STATUS   = 6'h08;
  localparam logic [5:0] LIVE     = 6'h09;
  localparam logic [5:0] GAIN_CAL = 6'h0a;

  localparam int CONFIG_BITS = 51 + TRIM_WIDTH;
  localparam int STATUS_BITS = 36 + TRIM_WIDTH;
  localparam int CODES_BITS  = 13 + TRIM_WIDTH;

  if (TRIM_WIDTH > 8) begin : trim_too_wide
    $error("apb_registers: TRIM_WIDTH is wider than the 8-bit trim fields");
  end

  // reset values, equal to the loop's built-in gains
  localparam logic [8:0]  KP_RESET    = {4'd6, 5'd19};
  localparam logic [8:0]  KI_RESET    = {4'd8, 5'd1};
  localparam logic [8:0]  KF_RESET    = {4'd4, 5'd1};
  localparam logic [7:0]  GEARS_RESET = {3'd3, 3'd3, 2'd3};
  localparam logic [CODES_BITS-1:0] CODES_RESET = {TRIM_WIDTH'(0), 8'd128, 5'd16};

  localparam logic [CONFIG_BITS-1:0] CONFIG_RESET =
    {CODES_RESET, GEARS_RESET, KF_RESET, KI_RESET, KP_RESET, 1'b0, 2'd0};

  logic [1:0]  nsel_register;
  logic        nsel_written;
  logic [8:0]  kp_register;
  logic [8:0]  ki_register;
  logic [8:0]  kf_register;
  logic [7:0]  gears_register;
  logic [CODES_BITS-1:0] codes_register;
  logic [5:0]  written_register;

  logic        access;
  logic        writable;
  logic        busy;
  logic        write_done;
  logic        config_toggle;
  logic [1:0]  config_ack_sync;
  logic        config_ack;
  logic [CONFIG_BITS-1:0] config_held;
  logic [CONFIG_BITS-1:0] config_value;

  logic        status_request;
  logic [1:0]  status_ack_sync;
  logic        status_ack;
  logic [STATUS_BITS-1:0] status_live;
  logic [STATUS_BITS-1:0] status_held;
  logic [STATUS_BITS-1:0] status_copy;
  logic [1:0]  lor_sync;
  logic [1:0]  sel_pll_sync;
  logic [1:0]  ref_dead_sync;

  logic [2:0]  status_state;
  logic        status_lock;
  logic        status_cal_fail;
  logic [4:0]  status_band;
  logic [7:0]  status_fine;
  logic [TRIM_WIDTH-1:0] status_trim;
  logic [1:0]  status_nsel;
  logic [15:0] status_gain;
  logic [1:0]  nsel_value;
  logic        nsel_value_written;

  // APB handshake
  assign access     = psel && penable;
  assign writable   = paddr <= CODES;
  assign busy       = config_toggle != config_ack_sync[1];
  assign pready     = !(pwrite && writable && busy);
  assign write_done = access && pwrite && writable && !busy;

  assign config_held = {codes_register, gears_register, kf_register, ki_register, kp_register,
                        nsel_written, nsel_register};

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      nsel_register    <= 2'd0;
      nsel_written     <= 1'b0;
      bypass           <= 1'b0;
      kp_register      <= KP_RESET;
      ki_register      <= KI_RESET;
      kf_register      <= KF_RESET;
      gears_register   <= GEARS_RESET;
      codes_register   <= CODES_RESET;
      written_register <= 6'd0;
      config_toggle    <= 1'b0;
      config_ack_sync  <= 2'b00;
    end else begin
      config_ack_sync <= {config_ack_sync[0], config_ack};

      if (write_done) begin
        config_toggle    <= !config_toggle;
        written_register <= 6'd1 << paddr[2:0];
        case (paddr)
          CONTROL: begin
            nsel_register <= pwdata[1:0];
            nsel_written  <= 1'b1;
            bypass        <= pwdata[4];
          end
          KP:      kp_register    <= {pwdata[11:8], pwdata[4:0]};
          KI:      ki_register    <= {pwdata[11:8], pwdata[4:0]};
          KF:      kf_register    <= {pwdata[11:8], pwdata[4:0]};
          GEARS:   gears_register <= {pwdata[10:8], pwdata[6:4], pwdata[1:0]};
          default: codes_register <= {pwdata[16 +: TRIM_WIDTH], pwdata[15:8], pwdata[4:0]};
        endcase
      end
    end
  end

  // status snapshot, refreshed as soon as the last one is in
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      status_request  <= 1'b0;
      status_ack_sync <= 2'b00;
      status_copy     <= '0;
      lor_sync        <= 2'b00;
      sel_pll_sync    <= 2'b00;
      ref_dead_sync   <= 2'b00;
    end else begin
      status_ack_sync <= {status_ack_sync[0], status_ack};
      lor_sync        <= {lor_sync[0], lor};
      sel_pll_sync    <= {sel_pll_sync[0], sel_pll};
      ref_dead_sync   <= {ref_dead_sync[0], ref_dead};
      if (status_ack_sync[1] == status_request) begin
        status_copy    <= status_held;
        status_request <= !status_request;
      end
    end
  end

  assign status_live = {gain_factor, nsel, trim, fine, band, cal_fail, lock, state};
  assign {status_gain, status_nsel, status_trim, status_fine, status_band, status_cal_fail, status_lock,
          status_state} = status_copy;

  // the trim fields are 8 bits wide
  function automatic logic [7:0] sign_extend(input logic [TRIM_WIDTH-1:0] code);
    return 8'(signed'(code));
  endfunction

  // read words
  logic [31:0] control_word;
  logic [31:0] kp_word;
  logic [31:0] ki_word;
  logic [31:0] kf_word;
  logic [31:0] gears_word;
  logic [31:0] codes_word;
  logic [31:0] status_word;
  logic [31:0] live_word;
  logic [31:0] gain_word;

  assign control_word = {27'd0, bypass, 2'd0, nsel_written ? nsel_register : preset_nsel};
  assign kp_word      = {20'd0, kp_register[8:5], 3'd0, kp_register[4:0]};
  assign ki_word      = {20'd0, ki_register[8:5], 3'd0, ki_register[4:0]};
  assign kf_word      = {20'd0, kf_register[8:5], 3'd0, kf_register[4:0]};
  assign gears_word   = {21'd0, gears_register[7:5], 1'b0, gears_register[4:2], 2'd0, gears_register[1:0]};
  assign codes_word   = {8'd0, sign_extend(codes_register[CODES_BITS-1:13]), codes_register[12:5], 3'd0,
                         codes_register[4:0]};
  assign status_word  = {19'd0, busy, 2'd0, ref_dead_sync[1], sel_pll_sync[1], 1'b0, status_cal_fail,
                         lor_sync[1], status_lock, 1'b0, status_state};
  assign live_word    = {6'd0, status_nsel, sign_extend(status_trim), status_fine, 3'd0, status_band};
  assign gain_word    = {16'd0, status_gain};

  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite) begin
      case (paddr)
        CONTROL:  prdata = control_word;
        KP:       prdata = kp_word;
        KI:       prdata = ki_word;
        KF:       prdata = kf_word;
        GEARS:    prdata = gears_word;
        CODES:    prdata = codes_word;
        STATUS:   prdata = status_word;
        LIVE:     prdata = live_word;
        GAIN_CAL: prdata = gain_word;
        default:  prdata = 32'd0;
      endcase
    end
  end

  // bits of pwdata that no register holds
  logic unused_pwdata;
  assign unused_pwdata = ^{pwdata[31:16+TRIM_WIDTH], pwdata[7]};

  // fb_clk side
  register_receiver #(
    .CONFIG_BITS  (CONFIG_BITS),
    .STATUS_BITS  (STATUS_BITS),
    .REGISTERS    (6),
    .CONFIG_RESET (CONFIG_RESET)
  ) receiver (
    .fb_clk         (fb_clk),
    .rst_n          (rst_n),
    .frame_boundary (frame_boundary),
    .config_toggle  (config_toggle),
    .config_held    (config_held),
    .written_held   (written_register),
    .config_ack     (config_ack),
    .config_value   (config_value),
    .written        (written),
    .load           (load),
    .status_request (status_request),
    .status_live    (status_live),
    .status_ack     (status_ack),
    .status_held    (status_held)
  );

  assign {manual_trim, manual_fine, manual_band, ki_gear_bits, kp_gear_bits, gear_count, kf_shift,
          kf_mantissa, ki_shift, ki_mantissa, kp_shift, kp_mantissa, nsel_value_written, nsel_value} = config_value;
  assign nsel = nsel_value_written ? nsel_value : preset_nsel;

endmodule
