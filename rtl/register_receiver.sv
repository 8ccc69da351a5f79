`timescale 1ns / 1ps

// fb_clk side of the register block. A write arrives as a toggle with its data
// held on the pclk side until the acknowledge toggle comes back, and it is
// taken at a frame boundary as a one-cycle load pulse. Status going the other
// way is captured on each request toggle and held for the pclk side.
module register_receiver #(
  parameter int CONFIG_BITS = 58,
  parameter int STATUS_BITS = 43,
  parameter int REGISTERS   = 6,
  parameter logic [CONFIG_BITS-1:0] CONFIG_RESET = '0
) (
  input  logic                   fb_clk,
  input  logic                   rst_n,
  input  logic                   frame_boundary,

  input  logic                   config_toggle,
  input  logic [CONFIG_BITS-1:0] config_held,
  input  logic [REGISTERS-1:0]   written_held,
  output logic                   config_ack,
  output logic [CONFIG_BITS-1:0] config_value,
  output logic [REGISTERS-1:0]   written,
  output logic                   load,

  input  logic                   status_request,
  input  logic [STATUS_BITS-1:0] status_live,
  output logic                   status_ack,
  output logic [STATUS_BITS-1:0] status_held
);

  logic [1:0] config_sync;
  logic [1:0] status_sync;
  logic       config_new;

  assign config_new = config_sync[1] != config_ack;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      config_sync  <= 2'b00;
      status_sync  <= 2'b00;
      config_ack   <= 1'b0;
      config_value <= CONFIG_RESET;
      written      <= '0;
      load         <= 1'b0;
      status_ack   <= 1'b0;
      status_held  <= '0;
    end else begin
      config_sync <= {config_sync[0], config_toggle};
      status_sync <= {status_sync[0], status_request};

      // write, taken at a frame boundary
      load <= config_new && frame_boundary;
      if (config_new && frame_boundary) begin
        config_value <= config_held;
        written      <= written_held;
        config_ack   <= config_sync[1];
      end

      // status snapshot
      if (status_sync[1] != status_ack) begin
        status_held <= status_live;
        status_ack  <= status_sync[1];
      end
    end
  end

endmodule
