// Receive sequencer of the Beawick wake-up receiver.
// It runs on the gated clock, which starts when the wake latch sets and stops once busy falls.
// A frame precharges the amplifier, holds the detector in reset for one settling cycle, then
// captures detector pulses (each one toggles rx_data) until the line goes quiet, the frame
// limit is reached or det stays high, and ends with a discharge of the core and the wake hold.
`timescale 1ns/1ps
module rx_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic wake_latch,
  input  logic det,
  output logic off,
  output logic pre,
  output logic pre_b,
  output logic det_rst,
  output logic wake_clr,
  output logic busy,
  output logic latch_clear,
  output logic rx_edge,
  output logic rx_data
);
  localparam int PRECHARGE_CYCLES = 5;
  localparam int DISCHARGE_CYCLES = 16;
  localparam int FRAME_CYCLES = 250;
  localparam int QUIET_CYCLES = 128;

  // The latch is let go for the last cycles of DISCHARGE, so that a wake still high
  // at that point reaches sync_second before the exit decision.
  localparam int LATCH_RELEASE = DISCHARGE_CYCLES - 4;

  typedef enum logic [2:0] {
    SLEEP     = 3'd0,
    PRECHARGE = 3'd1,
    SETTLE    = 3'd2,
    ARMED     = 3'd3,
    DISCHARGE = 3'd4
  } state_t;

  state_t state, state_next;
  logic [7:0] count, count_next;
  logic [6:0] quiet, quiet_next;
  logic sync_first, sync_second;
  logic det_q, det_previous, det_cleared;
  logic clear_q;
  logic capture, stuck;

  // wake synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_first <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first <= wake_latch;
      sync_second <= sync_first;
    end

  // det_q is the only flop that samples det. It has no reset, because the reset device in
  // a reset flop's master loop doubles the metastable window. PRECHARGE flushes it to 0
  // long before ARMED reads it.
  always_ff @(posedge clk)
    det_q <= det && state_next == ARMED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      det_previous <= 1'b0;
    else
      det_previous <= det_q;

  assign capture = state == ARMED && det_q && !det_previous;
  assign stuck = state == ARMED && det_q && det_previous;

  // next state
  always_comb begin
    state_next = state;
    case (state)
      SLEEP:     if (sync_second) state_next = PRECHARGE;
      PRECHARGE: if (count == PRECHARGE_CYCLES - 1) state_next = SETTLE;
      SETTLE:    state_next = ARMED;
      ARMED:     if (stuck || count == FRAME_CYCLES - 1 || (!capture && quiet == QUIET_CYCLES - 1))
                   state_next = DISCHARGE;
      DISCHARGE: if (count == DISCHARGE_CYCLES - 1) begin
                   if (sync_second) state_next = PRECHARGE;
                   else state_next = SLEEP;
                 end
      default:   state_next = SLEEP;
    endcase
  end

  always_comb begin
    count_next = state_next != state ? 8'd0 : count + 8'd1;
    if (state_next == SLEEP) count_next = 8'd0;
    quiet_next = state_next != ARMED || capture ? 7'd0 : quiet + 7'd1;
  end

  // Every flop keeps its value at rest in SLEEP, and busy falls only at an edge where
  // nothing else changes, so a clock pulse cut short by the gate can only reach sync_first.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= SLEEP;
      count <= 8'd0;
      quiet <= 7'd0;
      busy <= 1'b0;
      clear_q <= 1'b0;
      rx_edge <= 1'b0;
      rx_data <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      quiet <= quiet_next;
      busy <= !(state == SLEEP && !sync_first && !sync_second);
      clear_q <= busy && state != SLEEP && !(state == DISCHARGE && count >= LATCH_RELEASE - 1);
      rx_edge <= capture;
      if (state_next == PRECHARGE)
        rx_data <= 1'b0;
      else if (capture)
        rx_data <= !rx_data;
    end

  // det_rst of a capture ends at the next falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      det_cleared <= 1'b0;
    else
      det_cleared <= det_q;

  // outputs
  assign off = state == SLEEP || state == DISCHARGE;
  assign pre = state == PRECHARGE;
  assign pre_b = !pre;
  assign det_rst = state != ARMED || (det_q && !det_cleared);
  assign wake_clr = state == DISCHARGE;

  // The latch is held clear during reset, when the gated clock may be stopped.
  assign latch_clear = clear_q || !rst_n;
endmodule
