zt_hold after a supply ramp at the slow corner
==============================================

The hold bench starts with its supplies already up. A copy of it that ramps VDDA and VDDD from
0 V together (outside CI, ``signoff sim`` of that copy with the cells of commit c230cd2,
everything else as in the hold bench) showed that zt_hold's follower itself starts:
its output bo was within 0.3 to 1.4 mV of S at 17 us at every corner. But the return did not
work at the slow corner. The hidden halves start at 20 us.

.. list-table::
   :header-rows: 1

   * - Start
     - sn from S at the end of the first hidden half (mV)
     - electrode from its rail at the return up / down (mV)
   * - DC, slow (the hold bench, doc/hidden_returns.rst)
     - 0.13
     - 0.0037
   * - 2 us ramp, tt
     - 0.19
     - 0.009
   * - 10 us ramp, tt
     - 0.25
     - 0.002 / 6.6
   * - 10 us ramp, fast
     - 0.32
     - 0.010
   * - 2 us ramp, slow
     - 555
     - 2999 / 3000
   * - 10 us ramp, slow
     - 41
     - 2981 / 2997
   * - 10 us ramp, ss, -40 C, 3.0 V, bcs passives
     - 94
     - 3000

At the slow corner the follower had not yet driven sn to S by the end of the first hidden half
(20 to 29 us), although sn was within 0.5 mV of S in the later hidden halves. The electrode was
not returned in either return half, and the measured start of the return fell at about 2.2 us,
during the ramp: the return enable went high while the supplies came up. So the one-shot or the
enable gate of the return source starts in a wrong state after a ramp at the slow corner and is
not put right by the first HOLD. The cause inside zt_hold is not found yet, and there is no fix
yet; the item hold_startup in the pending list carries it.

The converter's own runs are less exposed, because the sequencer holds HOLD low until 60 us
after the ramp, but the whole-converter runs at the slow corner stop with the NaN of
doc/slow_corner_nan.rst before they show anything, so this is not covered by CI yet.
