// Reset testbench of zt_sequencer for Icarus Verilog
`timescale 1ns / 1ps

module tb_seq_reset;

  localparam real HalfPeriod = 50.0;
  localparam int Frames = 3;
  localparam int Outputs = 10;

  logic cmp;
  logic rst_n;
  wire out, sel_off, sel_ref, sel_x, drv_up, co1, co2, dir, hold, ret;

  zt_sequencer dut (
      .CMP    (cmp),
      .RST_N  (rst_n),
      .OUT    (out),
      .SEL_OFF(sel_off),
      .SEL_REF(sel_ref),
      .SEL_X  (sel_x),
      .DRV_UP (drv_up),
      .CO1    (co1),
      .CO2    (co2),
      .DIR    (dir),
      .HOLD   (hold),
      .RET    (ret)
  );

  wire [Outputs-1:0] outputs = {out, sel_off, sel_ref, sel_x, drv_up, co1, co2, dir, hold, ret};
  string names[Outputs] = '{"OUT", "SEL_OFF", "SEL_REF", "SEL_X", "DRV_UP", "CO1", "CO2", "DIR",
                            "HOLD", "RET"};

  logic [Outputs-1:0] seen_unknown = '0;
  int failures = 0;
  int checks = 0;

  // expected OUT in periods A1, B1, B2, A2, per channel
  localparam logic [3:0] OutOffset = 4'b1010;
  localparam logic [3:0] OutOther = 4'b1100;

  // period 0 to 3 is A1, B1, B2, A2; channel 0 offset, 1 reference, 2 sensor
  int period;
  int channel;

  // output changes since the last check
  // An output may change at most once per CMP edge. Two changes at one edge are a glitch.
  logic [Outputs-1:0] last_outputs;
  int changes[Outputs];

  always @(outputs) begin
    for (int bit_index = 0; bit_index < Outputs; bit_index++)
      if (outputs[bit_index] !== last_outputs[bit_index]) changes[bit_index]++;
    last_outputs = outputs;
  end

  task automatic look_for_unknowns(input string where);
    for (int bit_index = 0; bit_index < Outputs; bit_index++) begin
      if (outputs[Outputs-1-bit_index] !== 1'b0 && outputs[Outputs-1-bit_index] !== 1'b1) begin
        if (!seen_unknown[Outputs-1-bit_index])
          $display("unknown %s (%b) %s at %0d ns", names[bit_index], outputs[Outputs-1-bit_index],
                   where, $time);
        seen_unknown[Outputs-1-bit_index] = 1'b1;
      end
    end
  endtask

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0d ns, channel %0d period %0d CMP %b: %s (outputs %b)", $time, channel,
             period, cmp, what, outputs);
  endtask

  task automatic check_state;
    logic       opening;
    logic [3:0] pattern;
    logic [2:0] selects;
    int         selected;
    opening  = period == 0 && cmp;
    selected = opening ? (channel + 2) % 3 : channel;
    pattern  = (channel == 0) ? OutOffset : OutOther;
    selects  = {sel_off, sel_ref, sel_x};
    checks++;

    if (selects !== (3'b100 >> selected)) fail("selects not one-hot on the expected channel");
    if (out !== pattern[3-period]) fail("OUT");
    if (cmp) begin
      if ({drv_up, co1, co2, dir} !== 4'b0000) fail("a drive is high while CMP is high");
    end else begin
      if (drv_up !== (period != 2)) fail("DRV_UP");
      if (co1 !== (period == 1 || period == 3)) fail("CO1");
      if (co2 !== (period == 0 || period == 2)) fail("CO2");
      if (dir !== 1'b1) fail("DIR");
    end
    if (hold !== (opening || (period == 1 && !cmp))) fail("HOLD");
    if (hold === 1'b1 && ret !== (period == 1)) fail("RET");

    for (int bit_index = 0; bit_index < Outputs; bit_index++) begin
      if (changes[bit_index] > 1) fail({names[Outputs-1-bit_index], " changed more than once"});
      changes[bit_index] = 0;
    end
  endtask

  initial begin
    // power-up: state unknown, reset not yet asserted
    cmp   = 1'b0;
    rst_n = 1'b1;
    #10;
    $display("outputs before reset: %b", outputs);

    // reset asserted with CMP low, then a CMP pulse during reset
    // The reset state is the last period of the sensor channel.
    rst_n = 1'b0;
    #1;
    look_for_unknowns("right after reset");
    period  = 3;
    channel = 2;
    for (int bit_index = 0; bit_index < Outputs; bit_index++) changes[bit_index] = 0;
    check_state();
    #20 cmp = 1'b1;
    #1 look_for_unknowns("with CMP high in reset");
    check_state();
    #20 cmp = 1'b0;
    #1 look_for_unknowns("in reset");
    check_state();

    // release, then run a few frames
    #20 rst_n = 1'b1;
    #1 look_for_unknowns("after release");
    check_state();
    for (int cycle = 0; cycle < Frames * 12; cycle++) begin
      #(HalfPeriod) cmp = 1'b1;
      period = (period + 1) % 4;
      if (period == 0) channel = (channel + 1) % 3;
      #1 look_for_unknowns("after a rising CMP edge");
      check_state();
      #(HalfPeriod) cmp = 1'b0;
      #1 look_for_unknowns("after a falling CMP edge");
      check_state();
    end

    if (checks < Frames * 24) fail("too few checks ran");
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $display("failures = %0d", failures);
    $display("tb_seq_reset done");
    $finish;
  end

endmodule
