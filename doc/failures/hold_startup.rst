zt_hold's return down after a supply ramp
=========================================

The hold bench starts with its supplies already up. A copy of it that starts from a supply ramp
(outside CI, ``signoff sim`` of that copy with the cells of commit c230cd2, everything else as in
the hold bench) was run at every corner and crossing. Its first hidden half starts at 20 us.

A first set of these runs ramped VDDA and VDDD together over 10 us (or 2 us) and seemed to show
no return at all at the slow corner. That was the bench, not the circuit: while VDDD is still low
the level shifter's HOLD output follows VDDA up, and at the slow corner it crossed the bench's
threshold for 0.3 us near 1 us, so every HOLD edge that the bench measured was one edge early. A
run that saved zt_hold's inner nodes showed both returns working. The runs below bring VDDD up
over 5 us and then VDDA over the next 5 us, as the converter's benches do, and every HOLD edge
falls where the bench expects it.

.. list-table::
   :header-rows: 1

   * - Corner (from a ramp, VDDA up at 10 us)
     - electrode from VSS at the end of the return down (mV, target 0.1)
     - sn from its static level at the reconnection (mV, target 0.5)
   * - tt
     - 11.8
     - 0.22
   * - slow
     - 133
     - 3.3
   * - fast
     - 0.021
     - 0.0003
   * - ff, 3.0 V, 125 C, bcs passives
     - 0.81
     - 0.087
   * - ss, 3.0 V, -40 C, bcs passives
     - 84
     - 2.2
   * - ff, 3.6 V, 125 C, wcs passives
     - 0.65
     - 0.22

The follower starts (its output within 0.4 to 2.0 mV of S at 17 us at every corner), and the
return up is complete (at most 0.014 mV) except at the slow corner (7.0 mV). The return down, 69.5
to 78.5 us into the run, leaves the electrode above VSS, worst at the slow corner, where the same
bench from a DC start leaves 0.004 mV. At the slow corner S also moves by up to 332 mV from Vmid
(target 300 mV) and 36.7 fC reach S during one HOLD (target 20 fC). So something in the return down
is not yet settled some 70 us after the supplies: its gate node dnr was up by about 20 us in the
slow run that saved it (both supplies together over 2 us), so the slow part is elsewhere, and the
cause is not found yet. There is no fix yet; the item hold_startup in the pending list carries it.

On the current zt_hold
----------------------

The same bench was rerun at tt and slow on the zt_hold of 13d64df, whose S switch opens 3 to 5 ns
after HOLD (Hidden returns, zt_hold). The bench and its configuration are the copies in
``build/hold_ramp.sp`` and ``build/holdramp.toml`` (outside CI), run from the worktree after
``make layout`` with ``signoff sim build/holdramp.toml hold_ramp --corner CORNER --at
tramp=5e-6``, so that VDDD rises over the first 5 us and VDDA over the next 5 us as above. The
figures are from the schematic of zt_hold, zt_ota, zt_bias and the level shifters, with the
drawn core's extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - target
     - tt, c230cd2
     - tt, now
     - slow, c230cd2
     - slow, now
   * - electrode from VSS at the end of the return down (mV)
     - 0.1
     - 11.8
     - 17.1
     - 133
     - 139
   * - sn from its static level at the reconnection (mV)
     - 0.5
     - 0.22
     - 0.13
     - 3.3
     - 3.3
   * - S from Vmid during a return (mV)
     - 300
     - 56
     - 73
     - 332
     - 334
   * - charge from zt_hold into S while HOLD is high, with a return (fC)
     - 20
     - 6.9
     - 9.5
     - 36.7
     - 4.7
   * - the same without a return (fC)
     - 20
     -
     - 9.4
     -
     - 25.0

The c230cd2 columns are the runs above; their S and charge figures at tt were read from the same
runs' logs. Opening the switch at the edge has not cured the fault. The return down still leaves the
electrode 17 mV (tt) and 139 mV (slow) above VSS, sn misses its static level by 3.3 mV at
slow, and S leaves the 0.3 V window at slow. The charge into S now stays under 20 fC in the
hidden half with a return at slow, but 25.0 fC reach S in the first hidden half without one
(20 to 29 us), right after the supplies. The bench as stored in ``build/hold_ramp.sp`` ramps
each supply over 10 us, so that VDDA is up only at 20 us, when the first HOLD rises. Run that
way (``--out build/signoff/holdramp_CORNER`` without ``--at``), the return down leaves 193 mV at
tt and 137 mV at slow, and S moves by 696 and 805 mV. The cause is still not found.

The converter's own runs are less exposed, because the sequencer holds HOLD low until the reset
is released 60 us after the ramp, but every whole-converter run at the slow corner stops with the
NaN of doc/slow_corner_nan.rst before it shows anything, so this is not covered by CI yet. Runs
outside CI at 150 and 300 pF reached the first return down at the slow corner 286 to 662 us
after the reset's release, and it left the electrode within 0.006 mV of VSS (Large sensors and cable,
Reconnection after the hidden returns).
