`timescale 1ns / 1fs

// The sequencer closed around the analog model. Writes every edge of OUT and CMP.
module tb_converter;

  logic RST_N;
  logic CMP;
  logic OUT;
  logic SEL_OFF;
  logic SEL_REF;
  logic SEL_X;
  logic DRV_UP;
  logic CO1;
  logic CO2;
  logic DIR;
  logic HOLD;
  logic RET;

  zt_sequencer sequencer (.*);
  zt_analog_model analog (.*);

  string edges_file;
  integer edges;
  integer out_rises;
  integer cmp_edges;
  integer out_rises_wanted;
  integer cmp_edges_limit;
  real release_s;

  initial begin
    if (!$value$plusargs("edges=%s", edges_file)) edges_file = "edges.txt";
    if (!$value$plusargs("out_rises=%d", out_rises_wanted)) out_rises_wanted = 24;
    if (!$value$plusargs("cmp_edges_limit=%d", cmp_edges_limit)) cmp_edges_limit = 20000;
    if (!$value$plusargs("release_s=%f", release_s)) release_s = 10e-6;
    edges = $fopen(edges_file, "w");
    if (edges == 0) $fatal(1, "tb_converter: cannot write %s", edges_file);
    out_rises = 0;
    cmp_edges = 0;

    RST_N = 1'b0;
    #(release_s * 1e9);
    RST_N = 1'b1;
    $fdisplay(edges, "RST_N %.6f 1", $realtime);
  end

  // edge record, times in ns
  always @(OUT) begin
    $fdisplay(edges, "OUT %.6f %0d", $realtime, OUT);
    if (RST_N === 1'b1 && OUT === 1'b1) out_rises = out_rises + 1;
    if (out_rises >= out_rises_wanted) begin
      $fdisplay(edges, "END %.6f %0d", $realtime, cmp_edges);
      $fclose(edges);
      $finish;
    end
  end

  always @(CMP) begin
    $fdisplay(edges, "CMP %.6f %0d", $realtime, CMP);
    cmp_edges = cmp_edges + 1;
    if (cmp_edges >= cmp_edges_limit) begin
      $fdisplay(edges, "LIMIT %.6f %0d", $realtime, cmp_edges);
      $fflush(edges);
      $fatal(1, "tb_converter: %0d comparator edges without %0d rises of OUT", cmp_edges,
             out_rises_wanted);
    end
  end

endmodule
