// Sequencer for d_cosim with one input and one output vector, since vlnggen reorders single ports
module zt_sequencer_cosim (
    input  logic [1:0] in_bits,   // {RST_N, CMP}
    output logic [9:0] out_bits   // {OUT, SEL_OFF, SEL_REF, SEL_X, DRV_UP, CO1, CO2, DIR, HOLD, RET}
);

  zt_sequencer sequencer (
      .CMP    (in_bits[0]),
      .RST_N  (in_bits[1]),
      .OUT    (out_bits[9]),
      .SEL_OFF(out_bits[8]),
      .SEL_REF(out_bits[7]),
      .SEL_X  (out_bits[6]),
      .DRV_UP (out_bits[5]),
      .CO1    (out_bits[4]),
      .CO2    (out_bits[3]),
      .DIR    (out_bits[2]),
      .HOLD   (out_bits[1]),
      .RET    (out_bits[0])
  );

endmodule
