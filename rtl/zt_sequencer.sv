// The chopper and channel sequencer is clocked by the comparator output CMP. Each of the offset,
// reference and sensor channels runs four periods A B B A, and the electrode is brought back to
// its rail twice per channel behind HOLD (in the low half of the first B and in the high half
// that opens the next channel). The state moves on CMP's rising edge while every drive is low,
// the selects move on the falling edge that ends a channel's opening half, and OUT is registered
// so that a frame reads as four rising-to-rising intervals: two short ones whose sum is Toff (the
// first is the longer, since it holds both of the offset channel's hidden halves), then Tref and Tx.
module zt_sequencer (
    input  logic CMP,
    input  logic RST_N,
    output logic OUT,
    output logic SEL_OFF,
    output logic SEL_REF,
    output logic SEL_X,
    output logic DRV_UP,
    output logic CO1,
    output logic CO2,
    output logic DIR,
    output logic HOLD,
    output logic RET
);

  // The period is a two-bit Johnson count, so a single bit changes at every edge and no decode
  // of it can glitch. The reset value is the last period (A2) of the sensor channel, so the
  // first channel after reset opens with a hidden half like every other one.
  localparam logic [1:0] PeriodA2 = 2'b00;
  localparam logic [1:0] PeriodA1 = 2'b01;
  localparam logic [1:0] PeriodB1 = 2'b11;
  localparam logic [1:0] PeriodB2 = 2'b10;

  logic [1:0] period;
  logic [1:0] period_next;
  logic       in_a1;
  logic       in_b1;
  logic       in_b2;
  logic       in_a2;

  logic       channel_off;
  logic       channel_ref;
  logic       channel_x_n;
  logic       channel_x;
  logic       sel_x_n;
  logic       opened;
  logic       opening;

  // period decode
  assign in_a1 = period == PeriodA1;
  assign in_b1 = period == PeriodB1;
  assign in_b2 = period == PeriodB2;
  assign in_a2 = period == PeriodA2;
  assign period_next = {period[0], !period[1]};

  // period, channel and frame output
  // The sensor channel's bits are stored inverted so that every flop resets to 0. A simulator
  // that starts at 0 without a reset edge (Verilator under d_cosim) then starts in the reset state.
  always_ff @(posedge CMP or negedge RST_N) begin
    if (!RST_N) begin
      period      <= PeriodA2;
      channel_off <= 1'b0;
      channel_ref <= 1'b0;
      channel_x_n <= 1'b0;
      OUT         <= 1'b0;
    end else begin
      period <= period_next;
      if (in_a2) begin
        channel_off <= channel_x;
        channel_ref <= channel_off;
        channel_x_n <= !channel_ref;
      end

      // OUT for the period being entered
      // The offset channel is high in its first and third periods, so its two short intervals
      // mark the frame. The other channels are high in their first two periods.
      if (in_a2) OUT <= 1'b1;
      else if (in_a1) OUT <= !channel_off;
      else if (in_b1) OUT <= channel_off;
      else OUT <= 1'b0;
    end
  end

  assign channel_x = !channel_x_n;

  // selects and the opening half
  // A channel opens with a high half in which the previous channel's electrode returns to VSS,
  // still selected. The selects follow the channel at the falling CMP edge that ends that half,
  // when both electrodes are at VSS. The opening half is a flop pair, not a decode of CMP, so
  // that HOLD cannot glitch at the rising edge that leaves A1.
  always_ff @(negedge CMP or negedge RST_N) begin
    if (!RST_N) begin
      SEL_OFF <= 1'b0;
      SEL_REF <= 1'b0;
      sel_x_n <= 1'b0;
      opened  <= 1'b0;
    end else begin
      SEL_OFF <= channel_off;
      SEL_REF <= channel_ref;
      sel_x_n <= channel_x_n;
      opened  <= in_a1;
    end
  end

  assign SEL_X   = !sel_x_n;
  assign opening = in_a1 && !opened;

  // drives
  // Halves in a channel use Co1, Co2, Co2, Co1, Co1, Co2, Co2, Co1. Each Co driver is high for
  // one low half and falls in the high half that follows it.
  assign DRV_UP = !CMP && !in_b2;
  assign CO1    = !CMP && (in_b1 || in_a2);
  assign CO2    = !CMP && (in_a1 || in_b2);
  assign DIR    = !CMP;

  // hidden returns, up in the low half of B1 and down in the opening half of A1
  assign HOLD = opening || (in_b1 && !CMP);
  assign RET  = period[1];

endmodule
