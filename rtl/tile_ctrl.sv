// tile_ctrl: serial control of the tile's four channels
//
// A frame of 24 bits is shifted in on MOSI and counted while CSN is low. When CSN rises, the
// frame waits for LOAD if exactly 24 SCLK edges came since CSN fell, and any other frame cancels
// the one waiting. A LOAD rising edge with CSN high applies the waiting frame to all four
// channels at once, through the phase table into the shadow registers that drive the outputs.
// RSTN clears every register, so all channels come up off with zero DAC words.
//
// | Frame bits | Field                        |
// |------------|------------------------------|
// | 23         | channel 3 EN (first on MOSI) |
// | 22:18      | channel 3 phase code         |
// | 17:12      | channel 2 EN, phase code     |
// | 11:6       | channel 1 EN, phase code     |
// | 5:0        | channel 0 EN, phase code     |
//
// SCLK, CSN and LOAD are separate clocks. Every crossing between them is held by the protocol,
// which keeps SCLK quiet around both CSN edges, and CSN high and SCLK quiet around LOAD.

module tile_ctrl (
  input  logic            SCLK,
  input  logic            CSN,
  input  logic            MOSI,
  input  logic            LOAD,
  input  logic            RSTN,
  output logic [3:0]      EN,
  output logic [3:0]      I_SIGN,
  output logic [3:0][4:0] I_MAG,
  output logic [3:0]      Q_SIGN,
  output logic [3:0][4:0] Q_MAG
);

  `include "tile_table.svh"

  localparam int FRAME_BITS = 24;
  localparam logic [4:0] COUNT_OVER = 5'(FRAME_BITS + 1);

  // frame start mark, set on CSN falling
  // The mark is set unlike what the SCLK side last saw rather than toggled, so that two CSN
  // falls with no SCLK edge between them still leave the next frame's first edge marked.
  logic frame_mark;
  logic mark_seen;

  always_ff @(negedge CSN or negedge RSTN)
    if (!RSTN) frame_mark <= 1'b0;
    else       frame_mark <= ~mark_seen;

  // shift register and bit count
  // A count of 0 means no frame has started since reset, and it stays there until the first
  // edge of a marked frame, so bits clocked after a reset in mid-frame never make a whole frame.
  // The count saturates one past a whole frame, so no long frame wraps back to 24.
  logic [FRAME_BITS-1:0] shift;
  logic [4:0]            count;
  logic                  first_edge;

  assign first_edge = frame_mark != mark_seen;

  always_ff @(posedge SCLK or negedge RSTN)
    if (!RSTN) begin
      shift     <= '0;
      count     <= '0;
      mark_seen <= 1'b0;
    end else begin
      shift     <= {shift[FRAME_BITS-2:0], MOSI};
      mark_seen <= frame_mark;
      if (first_edge)
        count <= 5'd1;
      else if (count != '0 && count != COUNT_OVER)
        count <= count + 5'd1;
    end

  // frame end, on CSN rising
  // A CSN pulse with no SCLK edge leaves mark_seen behind frame_mark, which marks the frame
  // broken although the count may still hold the last frame's 24.
  logic [FRAME_BITS-1:0] frame;
  logic                  whole;
  logic                  closed_mark;
  logic                  frame_toggle;
  logic                  load_toggle;

  assign whole = count == 5'(FRAME_BITS) && mark_seen == frame_mark;

  always_ff @(posedge CSN or negedge RSTN)
    if (!RSTN) begin
      frame        <= '0;
      closed_mark  <= 1'b0;
      frame_toggle <= 1'b0;
    end else begin
      frame        <= shift;
      closed_mark  <= frame_mark;
      frame_toggle <= whole ? ~load_toggle : load_toggle;
    end

  // apply on LOAD
  // A frame waits while the two toggles differ. Whenever one waits, the next CSN fall moves
  // frame_mark away from closed_mark until CSN rises, so a LOAD with CSN low applies nothing.
  logic pending;

  assign pending = frame_toggle != load_toggle && closed_mark == frame_mark;

  always_ff @(posedge LOAD or negedge RSTN)
    if (!RSTN) begin
      load_toggle <= 1'b0;
      EN          <= '0;
      I_SIGN      <= '0;
      I_MAG       <= '0;
      Q_SIGN      <= '0;
      Q_MAG       <= '0;
    end else if (pending) begin
      load_toggle <= frame_toggle;
      for (int channel = 0; channel < 4; channel++) begin
        EN[channel] <= frame[6*channel + 5];
        {I_SIGN[channel], I_MAG[channel], Q_SIGN[channel], Q_MAG[channel]}
          <= phase_table(frame[6*channel +: 5]);
      end
    end

endmodule
