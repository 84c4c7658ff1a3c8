Sequencer: flow and bench
=========================

zt_sequencer is about thirty cells of the kit's 1.2 V library: ten flops and the decode of the
drives. Two command benches judge it. seq_flow takes the RTL through the stock ORFS flow and
reports routing violations and derated slack, and seq_bench closes the RTL around the
real-number analog model and checks the frame half by half.

Flow
----

``flow/seq_flow.sh`` runs ORFS on ``flow/config.mk`` from synthesis (Yosys with read_slang) to the
filled layout, in ``build/flow``. We leave out the flow's ``lvs`` target, which fails as installed
on this kit. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries,
and times again with the SDC sourced after the clock tree is built, so that the repair sees the
propagated clock. The die is 150 um square because the platform's power ring needs a core of about
100 um.

The script then reads ``6_final.odb`` and the flow's extraction once with each library, applies a
5 % derate (early 0.95, late 1.05) and prints the worst setup and hold slack. Violations are the
entries of the detailed router's DRC report plus the antenna pin violations of the route step's
last antenna check. A missing report, a router count that disagrees with its report or a corner
with no constrained path stops the script with an error.

Constraints
~~~~~~~~~~~

CMP clocks the state on both edges, so we time it with the shortest half of the converter. That is
a Co-only half, VDDA Co/I_int = 4.5 us at 3.0 V, and the SDC uses 4 us halves (period 8 us). The
slack that matters is therefore not the register-to-register one but the output budget.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - CMP and RST_N transition
     - 0.5 ns
     - the down level shifter ends in a 6 um high-voltage PMOS on VDDD
   * - load on SEL_OFF to RET
     - 30 fF
     - an up level shifter's input (low-voltage inverter and a 4 um high-voltage gate) and wire
   * - load on OUT
     - 100 fF
     - OUT leaves the IP
   * - every output after its CMP edge
     - 0 to 5 ns
     - a tenth of the comparator's 50 ns delay budget; drives must not move before the edge
   * - RST_N to the flops
     - at most 20 ns, no hold check
     - the release has no defined relation to CMP

The drives are combinational in CMP, so the output budget is a path delay from the clock
(``set_max_delay -from [get_clocks cmp]``) and not an output delay. OpenSTA times the paths from
the CMP pin through the gates to the ports as data.

Bench
-----

``benches/seq_bench.sh`` compiles ``rtl/tb_seq_bench.sv``, the sequencer and ``model/zt_analog.sv``
with Icarus and runs them at the model's defaults (Cx 10 pF, Cref 15 pF, Coff 0). The testbench
releases the reset 200 ns after a CMP edge, checks three whole frames, resets again in the low
half of the reference channel's second B, and checks three more whole frames after that release.
It reads every output 0.5 ns after each CMP edge and counts the halves from the rising edge that
opens the first channel. Each failure is printed with its time, frame, channel and half, and the
last lines give ``frames``, ``halves`` and ``failures``. ``ZT_MODEL_DIR`` points the script at another
copy of the model.

.. list-table::
   :header-rows: 1

   * - Check
     - What fails
   * - selects
     - not one-hot, a channel other than off, ref, x in turn, or a change at any edge but the
       falling one that ends the opening half
   * - transfers
     - visible electrode edges of a channel other than + - - + (A B B A), a rise in a high half,
       a fall in a low one, or an unselected electrode moving
   * - Co
     - other than exactly one Co edge per half, a Co rising in a high half or falling in a low
       one, the same Co pulsing twice in a row, or Co1 sharing a half with the sensor in A1 or
       B1 (Co2 in B2 or A2)
   * - HOLD and RET
     - HOLD outside the opening half and the low half of the first B, or missing there; RET not
       1 during the return up and 0 during the return down; RET changing while HOLD is high or at
       an edge of HOLD
   * - OUT
     - a level other than the offset channel's 1 0 1 0 and the others' 1 1 0 0 per period, a
       change at a falling edge, or offset intervals that are not both shorter than Tref and Tx
   * - edges
     - an output that changes away from a CMP edge, or twice at one edge; DIR other than the
       inverse of CMP
   * - run
     - fewer than three whole frames on either side of the reset, or CMP quiet for 500 us

An electrode is taken to follow RET while HOLD is high and DRV_UP otherwise, as in the model. An
electrode edge is visible when HOLD is low after the edge.

Results
-------

``signoff sim signoff/zaptrace.toml seq_flow --corner tt`` on commit 9c913a9 took 64 s on two
cores:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack (ns)
     - 2.885
     - 3.956
   * - worst hold slack (ns)
     - 0.380
     - 0.127
   * - routing DRC and antenna violations
     - 0
     -

The setup figure is the output budget (CMP to HOLD at slow), and the hold figure is a
register-to-register path. The bench, run with the model of the model branch at its commit
20fbf1d (``ZT_MODEL_DIR`` set to it), checked 160 halves in 6 frames with 0 failures in 0.1 s.
With ``tests/faults/hold_released_late.patch`` applied to a copy, it reported 60 failures.

Not covered
-----------

- Each drive gate takes CMP and a period bit that changes on the same edge. The period bit must
  arrive after CMP's own edge, or the drive glitches. OpenSTA infers no gating check on a gate
  that drives a port, so this race is not timed. In the routed block at slow, the period bits
  leave their flops 0.92 ns after the CMP edge at the pin, and CMP itself reaches the drive
  outputs by 0.68 ns.
- Both corners read the flow's single OpenRCX extraction. The platform's rules have one corner.
- RST_N is not synchronised to CMP. A release within the flops' recovery window of a rising CMP
  edge can skip or repeat the first channel, and the frame after it is whole again.
