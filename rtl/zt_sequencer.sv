// The chopper and channel sequencer is clocked by the comparator output CMP and counts four
// periods (A B A B) in each of the offset, reference and sensor channels. The drive levels are
// combinational in CMP and the chop bit, and the state moves only while CMP is high and every
// drive is low, so no drive can glitch. OUT is registered and carries the frame as four
// rising-to-rising intervals Toff/2, Toff/2, Tref and Tx.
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
    output logic DIR
);

  logic [1:0] period;
  logic [1:0] period_n;
  logic [1:0] period_next;
  logic       offset_next;
  logic       sel_x_n;
  logic       chop_b;

  // next state
  assign period_next = period + 2'd1;
  assign offset_next = (period == 2'd3) ? SEL_X : SEL_OFF;

  // period, channel and frame output
  // Reset leaves the sequencer in the last period of the sensor channel with OUT low, so the
  // first comparator edge after the release starts a whole frame with a rising OUT edge.
  // The period and SEL_X are stored inverted so that every flop resets to 0. A simulator that
  // starts at 0 without seeing a reset edge (Verilator under d_cosim) then still starts in the
  // reset state.
  always_ff @(posedge CMP or negedge RST_N) begin
    if (!RST_N) begin
      period_n <= 2'd0;
      SEL_OFF  <= 1'b0;
      SEL_REF  <= 1'b0;
      sel_x_n  <= 1'b0;
      OUT      <= 1'b0;
    end else begin
      period_n <= ~period_next;
      if (period == 2'd3) begin
        SEL_OFF <= SEL_X;
        SEL_REF <= SEL_OFF;
        sel_x_n <= !SEL_REF;
      end
      // The offset channel toggles OUT every period, so its two short intervals mark the frame.
      OUT <= offset_next ? !period_next[0] : !period_next[1];
    end
  end

  assign period = ~period_n;
  assign SEL_X  = !sel_x_n;

  // drives
  assign chop_b = period[0];
  assign DRV_UP = !CMP && !chop_b;
  assign CO2    = !CMP && !chop_b;
  assign CO1    = !CMP && chop_b;
  assign DIR    = !CMP;

endmodule
