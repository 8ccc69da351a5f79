`timescale 1ns / 1ps

// PWC frame timing. Align is high for one fb_clk period and low for the next,
// and dec is taken at the edge where align rises again, so it belongs to the
// frame just finished. Every PARITY_FRAMES frames align stays low for one more
// period, which moves slot 0 to the other reference period and so to the other
// flip direction of the injection. In TRACK a burst of TRIM_FRAMES trim-mode
// frames comes every TRIM_INTERVAL frames, centred on a parity change so that
// both directions lose the same number of FTL decisions.
module pwc_frame #(
  parameter int PARITY_FRAMES = 32,
  parameter int TRIM_INTERVAL = 128,
  parameter int TRIM_FRAMES   = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic restart,
  input  logic realign,
  input  logic background,
  output logic align,
  output logic frame_tick,
  output logic decision_valid,
  output logic trim_frame,
  output logic parity
);

  logic [1:0] idle;
  logic [1:0] drop;
  logic [1:0] drop_shifted;
  logic [6:0] frames;
  logic [6:0] frames_next;
  logic       trim_frame_next;
  logic       trim_armed;
  logic       trim_window;

  assign frame_tick      = run && !align && idle == 2'd0;
  assign decision_valid  = frame_tick && !drop[0];
  assign frames_next     = frames + 7'd1;
  assign trim_window     = frames_next >= 7'(TRIM_INTERVAL - TRIM_FRAMES / 2)
                           || trim_armed && frames_next < 7'(TRIM_FRAMES / 2);
  assign trim_frame_next = background && trim_window;
  assign drop_shifted    = {1'b0, drop[1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      align      <= 1'b0;
      idle       <= 2'd0;
      drop       <= 2'b01;
      frames     <= 7'd0;
      trim_frame <= 1'b0;
      trim_armed <= 1'b0;
      parity     <= 1'b0;
    end else if (realign || !run) begin
      align      <= 1'b0;
      idle       <= realign ? 2'd2 : 2'd0;
      drop       <= 2'b11;
      frames     <= 7'd0;
      trim_frame <= 1'b0;
      trim_armed <= 1'b0;
    end else begin
      if (align) begin
        align <= 1'b0;
        if (frames % 7'(PARITY_FRAMES) == 7'(PARITY_FRAMES - 1))
          idle <= 2'd1;
      end else if (idle != 2'd0) begin
        // the frame after an idle period has no EN pulse behind it
        idle   <= idle - 2'd1;
        drop   <= drop | 2'b10;
        parity <= !parity;
      end else begin
        align      <= 1'b1;
        frames     <= frames_next;
        if (frames_next == 7'(TRIM_INTERVAL - TRIM_FRAMES / 2))
          trim_armed <= 1'b1;
        trim_frame <= trim_frame_next;
        drop       <= drop_shifted | {1'b0, trim_frame_next != trim_frame};
      end

      if (restart) begin
        drop       <= 2'b01;
        frames     <= 7'd0;
        trim_armed <= 1'b0;
        if (!background)
          trim_frame <= 1'b0;
      end
    end
  end

endmodule
