// Self-checking testbench of zt_sequencer closed around the real-number analog model
`timescale 1ns / 1fs

module tb_seq_bench;

  localparam int Frames = 3;
  localparam int Outputs = 10;
  localparam int HalvesPerChannel = 8;
  localparam int HalvesPerFrame = 3 * HalvesPerChannel;

  // Outputs are read this long after every CMP edge. The model answers in microseconds.
  localparam real SettleNs = 0.5;

  // The release comes this long after a CMP edge, so that it never races an edge.
  localparam real ReleaseAfterEdgeNs = 200.0;

  // A run stops when CMP has been quiet this long (ten of the longest halves at the defaults).
  localparam real QuietNs = 500e3;

  logic CMP;
  logic RST_N;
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

  // output bits, most significant first as in names
  wire [Outputs-1:0] outputs = {OUT, SEL_OFF, SEL_REF, SEL_X, DRV_UP, CO1, CO2, DIR, HOLD, RET};
  string names[Outputs] = '{"OUT", "SEL_OFF", "SEL_REF", "SEL_X", "DRV_UP", "CO1", "CO2", "DIR",
                            "HOLD", "RET"};
  localparam int BitOut = 9;
  localparam int BitCo1 = 4;
  localparam int BitCo2 = 3;
  localparam int BitHold = 1;
  localparam int BitRet = 0;
  string channel_names[3] = '{"offset", "reference", "sensor"};

  int failures = 0;

  // position
  // half counts the halves from the rising CMP edge that opens the first channel after a
  // release, and is -1 until that edge. Slot 0 of a channel is its opening half, so the slot
  // gives the period (A1 B1 B2 A2) and the side of the half.
  int run = 0;
  int half = -1;
  int channel = 0;
  int slot = 0;
  int halves_in_run[2] = '{0, 0};
  int frames_in_run[2] = '{0, 0};
  logic in_reset = 1'b1;

  // edges and output changes since the last read
  realtime edge_time = 0;
  int cmp_edges = 0;
  logic [Outputs-1:0] last_outputs;
  int changes[Outputs];
  realtime change_time[Outputs];

  // state carried from one half to the next
  logic [2:0] electrodes_before = 3'b000;
  logic hold_before = 1'b0;
  int co_raised = 0;
  string chop = "";
  logic chop_whole = 1'b0;
  realtime out_rises[4];

  task automatic fail(input string what);
    failures++;
    if (half >= 0)
      $display("FAIL at %0.3f us, run %0d, frame %0d, %s channel, half %0d (CMP %b): %s",
               $realtime / 1e3, run, half / HalvesPerFrame, channel_names[channel], slot, CMP,
               what);
    else
      $display("FAIL at %0.3f us, run %0d, before the first channel (CMP %b): %s",
               $realtime / 1e3, run, CMP, what);
  endtask

  always @(outputs) begin
    for (int bit_index = 0; bit_index < Outputs; bit_index++) begin
      if (outputs[bit_index] !== last_outputs[bit_index]) begin
        changes[bit_index]++;
        change_time[bit_index] = $realtime;
      end
    end
    last_outputs = outputs;
  end

  function automatic string output_name(input int bit_index);
    return names[Outputs-1-bit_index];
  endfunction

  function automatic int selected();
    case ({SEL_OFF, SEL_REF, SEL_X})
      3'b100: return 0;
      3'b010: return 1;
      3'b001: return 2;
      default: return -1;
    endcase
  endfunction

  // Electrode levels as the analog side sets them: the selected one follows RET during HOLD
  // and DRV_UP otherwise, the others stay at VSS.
  function automatic logic [2:0] electrodes();
    logic level;
    level = HOLD ? RET : DRV_UP;
    return {SEL_OFF & level, SEL_REF & level, SEL_X & level};
  endfunction

  // OUT by channel and slot: the offset channel is high in its first and third periods, the
  // others in their first two.
  function automatic logic out_expected(input int which_channel, input int which_slot);
    if (which_channel == 0) return which_slot < 2 || (which_slot >= 4 && which_slot < 6);
    return which_slot < 4;
  endfunction

  // changes since the last read
  task automatic check_changes(input logic at_edge);
    for (int bit_index = 0; bit_index < Outputs; bit_index++) begin
      if (changes[bit_index] > 1)
        fail($sformatf("%s changed %0d times at one edge", output_name(bit_index),
                       changes[bit_index]));
      if (changes[bit_index] > 0 && (!at_edge || change_time[bit_index] != edge_time))
        fail($sformatf("%s changed %0.3f us away from a CMP edge", output_name(bit_index),
                       (change_time[bit_index] - edge_time) / 1e3));
    end
  endtask

  task automatic clear_changes();
    for (int bit_index = 0; bit_index < Outputs; bit_index++) changes[bit_index] = 0;
  endtask

  // visible electrode edges of this half, and the chop order of the channel
  task automatic check_transfers(input int owner);
    logic [2:0] now;
    now = electrodes();
    for (int index = 0; index < 3; index++) begin
      // bit 2 is the offset electrode
      logic before_level, now_level;
      before_level = electrodes_before[2-index];
      now_level = now[2-index];
      if (before_level !== now_level && HOLD !== 1'b1) begin
        if (index != owner)
          fail($sformatf("the %s electrode moved in a half of the %s channel",
                         channel_names[index], channel_names[owner]));
        if (now_level && CMP) fail("an electrode rises in a high half");
        if (!now_level && !CMP) fail("an electrode falls in a low half");
        chop = {chop, now_level ? "+" : "-"};
      end
    end
    electrodes_before = now;
  endtask

  // exactly one Co edge per half, rising in a low half and falling in the next high half, the
  // pulses of Co1 and Co2 taking turns
  task automatic check_co();
    int moved;
    logic rose;
    if (changes[BitCo1] + changes[BitCo2] != 1) begin
      fail($sformatf("%0d Co edges in the half (Co1 %0d, Co2 %0d)",
                     changes[BitCo1] + changes[BitCo2], changes[BitCo1], changes[BitCo2]));
      co_raised = 0;
      return;
    end
    moved = changes[BitCo1] ? 1 : 2;
    rose = moved == 1 ? CO1 : CO2;
    if (rose === CMP) fail($sformatf("Co%0d %s in a %s half", moved, rose ? "rises" : "falls",
                                     CMP ? "high" : "low"));
    if (rose) begin
      if (co_raised == moved) fail($sformatf("Co%0d pulses twice in a row", moved));
      co_raised = moved;
    end else if (co_raised != 0 && co_raised != moved) begin
      fail($sformatf("Co%0d falls after Co%0d rose", moved, co_raised));
    end

    // The Co edge that shares a half with the sensor is Co2 in the first two periods.
    if ((slot == 1 || slot == 2) && moved != 2) fail("the sensor's half in A1 or B1 moves Co1");
    if ((slot == 4 || slot == 7) && moved != 1) fail("the sensor's half in B2 or A2 moves Co2");
  endtask

  // OUT rises that bound the frame's four intervals
  task automatic check_out();
    if (OUT !== out_expected(channel, slot)) fail($sformatf("OUT is %b", OUT));
    if (changes[BitOut] > 0 && !CMP) fail("OUT changed at a falling CMP edge");
    if (OUT === 1'b1 && changes[BitOut] > 0) begin
      if (channel == 0 && slot == 0) begin
        if (half >= HalvesPerFrame) begin
          realtime first_half, second_half, reference, sensor;
          first_half = out_rises[1] - out_rises[0];
          second_half = out_rises[2] - out_rises[1];
          reference = out_rises[3] - out_rises[2];
          sensor = $realtime - out_rises[3];
          if (first_half >= reference || first_half >= sensor || second_half >= reference ||
              second_half >= sensor)
            fail($sformatf("the offset intervals (%0.3f, %0.3f us) do not mark the frame against Tref %0.3f us and Tx %0.3f us",
                           first_half / 1e3, second_half / 1e3, reference / 1e3, sensor / 1e3));
        end
        out_rises[0] = $realtime;
      end else if (channel == 0 && slot == 4) out_rises[1] = $realtime;
      else if (channel == 1 && slot == 0) out_rises[2] = $realtime;
      else if (channel == 2 && slot == 0) out_rises[3] = $realtime;
    end
  endtask

  // one read of the outputs, SettleNs after a CMP edge
  task automatic check_half();
    int owner;
    int expected_selection;

    check_changes(1'b1);
    if (selected() < 0) fail($sformatf("selects %b are not one-hot", {SEL_OFF, SEL_REF, SEL_X}));
    if (DIR !== !CMP) fail("DIR does not follow CMP");

    if (half < 0) begin
      electrodes_before = electrodes();
      hold_before = HOLD;
      if (changes[BitCo1] + changes[BitCo2] == 1) co_raised = changes[BitCo1] ? (CO1 ? 1 : 0) :
                                                                                  (CO2 ? 2 : 0);
      clear_changes();
      return;
    end

    channel = (half / HalvesPerChannel) % 3;
    slot = half % HalvesPerChannel;
    if (CMP !== (slot % 2 == 0)) fail("CMP is not on the side that the half count gives");

    // selects: a channel opens with the previous one still selected
    expected_selection = slot == 0 ? (channel + 2) % 3 : channel;
    if (selected() >= 0 && selected() != expected_selection)
      fail($sformatf("%s channel selected, %s expected", channel_names[selected()],
                     channel_names[expected_selection]));
    if (changes[Outputs-2] + changes[Outputs-3] + changes[Outputs-4] > 0 && slot != 1)
      fail("the selects changed away from the end of the opening half");

    // transfers, then the chop order of the channel just finished
    owner = expected_selection;
    check_transfers(owner);
    if (slot == 0) begin
      if (chop_whole && chop != "+--+")
        fail($sformatf("%s channel's transfers were %s, not + - - + (A B B A)",
                       channel_names[owner], chop));
      chop = "";
      chop_whole = 1'b1;
    end

    // hidden halves: the opening half and the low half of the first B
    if (HOLD !== (slot == 0 || slot == 3)) fail($sformatf("HOLD is %b", HOLD));
    if (HOLD === 1'b1 && RET !== (slot == 3))
      fail($sformatf("RET is %b during the return %s", RET, slot == 3 ? "up" : "down"));
    if (changes[BitRet] > 0 && (hold_before === 1'b1 || HOLD === 1'b1))
      fail("RET changed at an edge of HOLD or inside it");
    hold_before = HOLD;

    check_co();
    check_out();

    clear_changes();
    halves_in_run[run]++;
    if (slot == 0 && channel == 0 && half > 0) frames_in_run[run]++;
  endtask

  // edges
  always @(CMP) begin
    edge_time = $realtime;
    cmp_edges++;
    #(SettleNs);
    if (in_reset) begin
      check_changes(1'b1);
      clear_changes();
    end else begin
      if (half >= 0) half++;
      else if (CMP) half = 0;
      check_half();
    end
  end

  // CMP watchdog
  initial begin
    int seen;
    forever begin
      seen = cmp_edges;
      #(QuietNs);
      if (cmp_edges == seen) begin
        fail($sformatf("CMP quiet for %0.0f us", QuietNs / 1e3));
        finish_bench();
      end
    end
  end

  task automatic finish_bench();
    for (int index = 0; index < 2; index++)
      if (frames_in_run[index] < Frames)
        fail($sformatf("run %0d checked %0d whole frames, fewer than %0d", index,
                       frames_in_run[index], Frames));
    $display("frames = %0d", frames_in_run[0] + frames_in_run[1]);
    $display("halves = %0d", halves_in_run[0] + halves_in_run[1]);
    $display("failures = %0d", failures);
    $display("tb_seq_bench done");
    $finish;
  endtask

  // release after a CMP edge
  task automatic release_reset();
    @(CMP);
    #(ReleaseAfterEdgeNs);
    check_changes(1'b1);
    clear_changes();
    electrodes_before = electrodes();
    hold_before = HOLD;
    co_raised = 0;
    chop = "";
    chop_whole = 1'b0;
    half = -1;
    RST_N = 1'b1;
    #0 in_reset = 1'b0;
  endtask

  initial begin
    RST_N = 1'b0;
    #(SettleNs);
    clear_changes();
    repeat (4) @(CMP);
    release_reset();

    // whole frames, then a reset in the middle of the reference channel's B2 low half
    wait (half == Frames * HalvesPerFrame + HalvesPerChannel + 5);
    #(1000.0);
    check_changes(1'b1);
    in_reset = 1'b1;
    RST_N = 1'b0;
    #(SettleNs);
    clear_changes();
    if (selected() != 2) fail("the reset does not select the sensor channel");
    if (HOLD !== 1'b0) fail("HOLD is high in reset");

    // a few CMP edges in reset, then whole frames again
    run = 1;
    repeat (3) @(CMP);
    release_reset();
    wait (half == Frames * HalvesPerFrame + 1);
    finish_bench();
  end

endmodule
