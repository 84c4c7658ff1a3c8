Hidden returns
==============

Every channel runs four periods A B B A, so the electrode must be back at its rail twice
without its charge reaching Cint: up during the low half of the first B, and down during the
high half that opens the next channel. In both halves the sequencer asserts HOLD, and zt_hold
takes the sense pin off the integrator and holds it at S's own level while the drive line is
returned. I_int is halved while HOLD is high, so a hidden half lasts about 9 us at 3.0 V. Both
hidden halves are alike in every channel, so their length cancels in M.

Sequence
--------

The sequencer's outputs per half of a channel are listed below. The state moves on CMP's
rising edge, so every drive is low while CMP is high. DIR is the inverse of CMP in every half.

.. list-table::
   :header-rows: 1

   * - Half
     - A1h
     - A1l
     - B1h
     - B1l
     - B2h
     - B2l
     - A2h
     - A2l
   * - DRV_UP
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 0
     - 1
   * - CO1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 1
   * - CO2
     - 0
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - HOLD
     - 1
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
   * - electrode
     - returns down
     - rises
     - falls
     - returns up
     - falls
     - low
     - low
     - rises

RET is 1 from B1 to B2 and 0 otherwise, so it is settled a whole half before each HOLD. During
A1h the selector still connects the previous channel's electrode, and the new one is selected
at the falling CMP edge that ends A1h, when both electrodes are at VSS. The reset state is the
last period of the sensor channel, so the first channel after reset also opens with a hidden
half.

zt_hold
-------

zt_hold contains three parts.

- The S switch (48/144 um transmission gate) joins the SNS clamp's inner node sn to the
  integrator's S while HOLD is low. Its gates are driven through 55 and 20 kOhm, so that both
  devices turn off together.
- A class-AB follower (a folded cascode with the integrator OTA's translinear output control)
  runs all the time in its own loop on its output bo, and reaches sn through a small
  transmission gate of a few hundred Ohm while HOLD is high. The follower is therefore settled
  when HOLD rises, and the gate's resistance isolates bo from the sensor, which keeps the loop
  stable from 0 to 420 pF on sn. The Miller zero sits near 3 MHz for the same reason.
- The return source is a PMOS source and an NMOS sink, each behind a series switch with a soft
  gate edge of about 0.3 us. RET picks the direction. In a scratch transient of zt_hold alone
  with the drive line held at mid-rail, the source gives 301, 317 and 334 uA and the sink 332,
  370 and 405 uA at slow, tt and fast.

The timing inside zt_hold is fixed by the analog side alone, because HOLD ends at a comparator
edge that nothing can predict.

1. HOLD rises with the CMP edge, and I_int is halved at once.
2. The S switch opens 3 to 5 ns later, before the Co ramp has moved S, so that nothing the
   electrode does after the edge reaches Cint. Its gates follow a copy of HOLD
   through the two resistors, which take about 5 ns. With plain inverter edges the NMOS turned
   off a few ns ahead of the PMOS, and the charge of that step moved Vint back across Vmid.
3. The follower connects 16 to 22 ns after HOLD, behind a stage that discharges a node with one
   bias unit.
4. The return source starts 54 to 98 ns after the S switch has opened and runs for a one-shot
   of 4.2 to 4.4 us. The one-shot charges a capacitor from one bias unit to an inverter
   threshold near VDDA/2, so its length grows with VDDA, as the charge to be returned does.
5. When HOLD falls, the return source is gated off at once (it has normally stopped some 4 us
   earlier), the follower lets go within 2 ns, and the S switch closes 4 to 6 ns after HOLD.

Because the switch opens at the edge, the sensor is already off S when the Co ramp starts. S
then carries little more than Cint and the two Co capacitors, and the Co driver's current pulls
it by some 30 mV in the first 20 ns, before the OTA has taken that current over. Vint follows S
through Cint, so for those 20 ns it moves back toward Vmid. In the frame bench at 100 pF it
comes to within 0.1 mV of Vmid in every return up at tt, and crosses it by 2.8 mV at fast, 10 to
15 ns after the edge (see the runs below). That is well inside the comparator's 340 ns of
blanking, so the comparator cannot toggle there. In the block bench the same move is 16, 19 and
25 mV at slow, tt and fast (the largest move of Vint against its Co step in the first 100 ns
after HOLD, from the bench's waveforms), against 3 mV at tt when the switch opened 150 ns after
HOLD. The margin could be won back by letting the Co driver's current rise over some tens
of ns, or by more capacitance on S while HOLD is high. Neither has been tried.

Block bench
-----------

``benches/hold.sp`` runs zt_hold with the integrator OTA and its Cint, the drawn core's
schematic for the pins and the transfer stage, and the level shifters for the controls. The
sensor is the worst case of the plan: Cx = 300 pF between electrode and SNS through 100 Ohm
pins, 100 pF of Cp1 on the electrode, 100 pF of Cp2 on SNS and Cref = 15 pF. The halves are
timed by the bench (VDDA Co/I_int, twice that when hidden) in the order hidden without a return,
two Co-only halves, return up, a Co-only half, hidden without a return, two Co-only halves,
return down. The two hidden halves without a return give the static level of sn against S.

The figures below are from the schematic, by ``signoff sim`` of this bench at each corner on
dba8ea1 (run outside CI from a copy of the deck that also writes Vint, S and sn).

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - slow
     - tt
     - fast
   * - sn from its static level at the reconnection (mV)
     - 0.5
     - 0.0018
     - 0.0008
     - 0.0002
   * - electrode from its rail at the reconnection (mV)
     - 0.1
     - 0.0047
     - 0.0083
     - 0.011
   * - static offset of sn to S (mV)
     - 5
     - 0.13
     - 0.18
     - 0.32
   * - sn from S during a return (mV)
     - 300
     - 192
     - 142
     - 145
   * - S from Vmid during a hidden half (mV)
     - 300
     - 31
     - 37
     - 48
   * - charge from zt_hold into S while HOLD is high, with a return (fC)
     - 20
     - 8.9
     - 9.3
     - 17.9
   * - the same without a return (fC)
     -
     - 8.9
     - 9.4
     - 17.8
   * - S switch opening after HOLD rises (ns)
     -
     - 5.0
     - 3.9
     - 2.7
   * - return start after the S switch opens (ns)
     - 20
     - 98
     - 72
     - 54
   * - return on-time (us)
     - 4 to 4.5
     - 4.37
     - 4.33
     - 4.24
   * - return end before HOLD falls (us)
     -
     - 4.52
     - 5.49
     - 6.50
   * - supply of zt_hold while HOLD is low (uA)
     - 40
     - 36.1
     - 37.8
     - 39.0
   * - S switch resistance at mid-rail (Ohm)
     - 100
     - 72
     - 54
     - 52

The charge into S is the same with and without a return, so it is not returned charge. It is
leakage of the S switch's junctions on S at 125 C and the Co edge coupling through the open
switch, both present in every hidden half. The supply includes about 3 uA for the return
source's diodes.

The follower's stability was checked outside the bench, in scratch .ac runs of zt_hold alone
with the loop broken at the feedback input by a large inductor and 0 to 420 pF on sn. The phase
margin is 45 to 108 degrees at tt, 49 to 84 at slow and 36 to 130 at fast, the least at the
fast corner with 100 to 420 pF. At the slow corner the operating point of that loop-broken
deck first settled with bo at VDDA and both output gates near VSS, and a nodeset was needed.
The follower starts normally in every transient run so far, but a start-up check of it is
still to be done.

In the converter
----------------

The whole converter runs with the A B B A order and zt_hold in the frame bench (Cx = 10 pF,
Cref = 15 pF, Coff = 0). The figures below are from ``signoff sim signoff/zaptrace.toml frame
--corner tt`` on the extracted core with every other block as its schematic. The slow and
fast corners were not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - whole frames after the release, M within 2 %
     - 2
   * - M (ideal 0.666667)
     - 0.666750
   * - Vint, highest and lowest (V)
     - 2.588 and 0.683
   * - S from Vmid, largest (mV)
     - 56
   * - comparator edges in one half
     - 1
   * - spread of the Co-only halves between channels (ns)
     - 0.26 high, 2.68 low
   * - largest charge through the S switch during one HOLD, s_switch_fc (fC)
     - 12.0

The hidden halves last 9.03 us (high) and 9.28 us (low) in every channel. The charge through the
S switch is integrated from its channel current, from the earlier of the switch opening and the
return starting to the later of the switch closing and the return stopping, so a return that
overlaps a closed switch is counted. It is 9.7 fC in every opening half and 11.8 to 12.0 fC in
every return up, alike in all three channels.

The interference bench runs two frames at Cx = 100 pF, one without and one with a pickup current
into SNS that ramps at 3.1 uA/s through zero near the middle of the frame. At tt
(``signoff sim signoff/zaptrace.toml interference --corner tt``) M moves by 4.1 ppm.


The gain error that grew with Cx
--------------------------------

With the hidden returns the ratio error at 100 pF rose from 0.014 % (A B A B, whole run on
33101da) to 0.373 % at tt and 0.425 % at fast (whole runs on 763278f and c230cd2), while it
stayed near 0.01 to 0.03 % at 2 and 10 pF. A lead, from the frame run at tt in CI's whole run on
c230cd2 (Cx 10 pF, extracted core, S and the S switch's gates saved): S is not at the same level
when the S switch opens and when it closes again. Taking S - Vmid at the two instants:

.. list-table::
   :header-rows: 1

   * - Hidden half
     - S - Vmid at the opening (mV)
     - at the closing (mV)
     - closing - opening, the three channels (mV)
   * - opening half of a channel (A1 high)
     - 11.3 to 11.9
     - -2.3
     - -13.6 to -14.2
   * - return up (B1 low)
     - -41.2 to -41.7
     - 18.3 to 18.5
     - 59.7 to 60.1

While the switch is open the hold buffer keeps sn on S, so the change of S over a hidden half is
carried to the sensor side by the buffer and not by Cint, and Cint misses the sensor side's
capacitance times that change. Alike in every channel, that is a fixed fraction of each
channel's charge and cancels in M. The same was measured at 100 pF (``signoff sim`` of the frame
bench at tt with Cx 100 pF on c230cd2, outside CI): the changes were -9.6 to -9.8 mV in the
opening halves and 54.6 to 55.1 mV in the returns up, again alike in the three channels within
0.6 mV of about 45 mV. That spread accounts for some tens of ppm, not for 0.37 %, so this lead is
ruled out.

The same run, split into halves at the edges of OUT (the frame's own channel boundaries), shows
where the error is. The transfer halves of the sensor channel agree with those of the reference
channel within 40 to 240 ppm of Cx/Cref. The hidden halves that return the 100 pF electrode do
not: the return up (in the sensor channel) lasts 8.444 us against 8.207 and 8.214 us in the offset
and reference channels, and the return down, which falls in the opening half of the next offset
channel, lasts 8.173 us against 7.840 and 7.856 us in the other two opening halves. The return
down thus adds 0.33 us to Toff and the return up 0.23 us to Tx, and Toff acts on M with the lever
(Tx - Tref)/(Tref - Toff)^2. With those two halves at the lengths of the others, the frame's M
would be 6.6679 (+0.02 %) instead of 6.6915 (+0.37 %). So nearly all of the gain error at 100 pF
is these two hidden halves growing with the returned electrode's capacitance. The same run says
when the charge comes. Vint in the opening half that returns the 100 pF electrode runs 1.2 mV
above Vint in the opening half that returns the offset electrode 50 ns after the edge, 12 mV at
100 ns, 17.8 mV at 200 ns and 19.9 mV at 300 ns, and then stays 20 mV above it to the end of the
half. 20 mV on Cint is 0.36 pC, the 0.33 us of I_int/2 that the half is too long. So the charge
lands in the first 300 ns, while the S switch is still closed (it opens some 150 ns after the
edge) and mostly before the return source starts, some 200 ns after the edge. A short run of the
same deck to 249 us, saving DRV, the electrode, sn and the S switch's gates around the edge that
starts the first such half (outside CI), shows the electrode leaving its rail as the transfer
stage turns off: DRV_UP falls 5 ns after the edge, the electrode dips by 10.7 mV at 50 ns and is
still 6.2 mV below the rail at 150 ns, when the S switch opens, while S follows it down by some 20
mV. With the switch closed, 100 pF times that dip is charge through Cint, and it falls in the next
channel's opening half. Note that zt_xfer hands over from one half to the other only 0.6 us
after DRV_UP, so the stage still holds the electrode during those 150 ns. The dip is more likely
S's own move (the Co ramp pulls S by some 20 mV while the sensor is on it) coupled through Cx,
which the drive path then settles back with its resistance and Cx. No run has separated the two,
and opening the switch at the edge removes both.

One scratch run tested the mechanism (outside CI, not built into the cells): the same 100 pF deck
with zt_hold's delay capacitor Ch cut from 0.15 pF to about 6 fF, so that the S switch opens
within a few ns of the edge. The opening half that returns the 100 pF electrode then lasted
9.4528 us against 9.4065 us for the one that returns the offset electrode, 0.046 us apart, where
the cell as drawn gives 8.1725 and 7.8398 us, 0.333 us apart (the frame deck at Cx 100 pF and tt,
run to 312 and 305 us).

Opening at the edge
-------------------

zt_hold now opens the S switch from a copy of HOLD, 3 to 5 ns after it rises, and the 150 ns
delay is gone (see the timing above). We ran it at Cx = 100 pF, outside CI, each run with
``signoff sim`` on a copy of ``signoff/zaptrace.toml`` that holds only the bench in question, on
the extracted core with every other block as its schematic. The frame deck ran with
``--at cx=100e-12`` and its frames check given that Cx; the ratio deck ran with the same
``--at``. The halves are split at the channel boundaries of OUT as above.

.. list-table::
   :header-rows: 1

   * - Figure
     - before, tt
     - dba8ea1, tt
     - dba8ea1, fast
   * - hidden half returning down, offset / reference / sensor channel (us)
     - 8.1725 / 7.8398 / 7.8563
     - 9.7548 / 9.7523 / 9.7541
     - 9.3486 / 9.3469 / 9.3480
   * - hidden half returning up, offset / reference / sensor channel (us)
     - 8.2073 / 8.2144 / 8.4439
     - 9.9258 / 9.9223 / 9.9207
     - 9.5867 / 9.5820 / 9.5807
   * - M from OUT (ideal 6.666667), error
     - 6.6915, 0.373 %
     - 6.66815, 0.022 %
     - 6.66831, 0.025 %
   * - Vint crossings of Vmid in one half, edges_max
     - 1
     - 1
     - 1
   * - Vint closest to Vmid within 340 ns of a hidden half's edge, on its own side (mV)
     - 13.3
     - 0.0
     - -2.8
   * - Vint, highest and lowest (V)
     - 2.6194 and 0.6703
     - 2.6195 and 0.6703
     - 2.8579 and 0.7373
   * - S from Vmid, largest (mV)
     - 55
     - 37
     - 48
   * - charge through the S switch during one HOLD, s_switch_fc (fC)
     - 11.4
     - 0.0
     - 0.0
   * - shortest half (us)
     - 4.685
     - 4.686
     - 4.545

The first column is the cell before this change (the run in the section above). The fast
column is the same frame run at the fast corner. The closest approach of Vint to Vmid is taken
from the saved waveforms, not printed by the bench. It falls in the returns up, 10 to 15 ns after
the edge. At fast, Vint crosses 2.8 mV past Vmid there and comes back within 15 ns, which
edges_max does not count because it counts crossings with 5 mV of hysteresis. That is far
inside the comparator's blanking, and no half ended early.

The opening halves that return the 100 pF electrode are now within 2.5 ns of the others, and the returns up
within 5.1 ns, where they were 333 and 230 ns longer. Every hidden half is 1.5 to 1.9 us longer
than before, alike in all three channels within those few ns, so it cancels in M. Both frames
after the release decode.

The charge through the S switch now reads zero because the window of that figure starts when the
NMOS gate crosses VDDA/2, and with the slow gate edges both devices are off by then. What passes
while they turn off is in the block bench's figure above (9.3 fC at tt).

A first version (0ca2245) drove the switch gates from HOLD with plain inverter edges. In the same
frame run it gave the same half lengths (9.7581 / 9.7552 / 9.7575 and 9.9331 / 9.9289 / 9.9272
us, M 6.66822), but the NMOS turned off before the PMOS, and Vint went back across Vmid by 4.2
mV in the opening halves and 6.4 mV in the returns up, within 10 ns of the edge. The comparator
did not toggle (50 halves, the same shortest half), but edges_max was 3 and the charge through the
switch 22.7 fC. That netlist also stopped the block bench at tt with NaN node voltages in its
operating point. So did the slow edges with HOLD itself on the NOR gates, and a copy of HOLD
without the slow edges. Only the netlist with both started at all three corners. Which small
edits converge there looks arbitrary, so the block bench must be rerun after any change to
zt_hold.

The ratio bench at Cx = 100 pF gives an error of M of 0.0223 % at tt and 0.0246 % at fast on
dba8ea1, against 0.373 % and 0.425 % before (whole runs on 763278f and c230cd2). M changes by
0.7 and -4.9 ppm between the two frames of those runs. Both are the nominal runs of
``signoff sim CONFIG ratio --corner tt --at cx=100e-12``, with fast in place of tt. Their
mismatch samples were stopped, and the slow corner was not run (doc/slow_corner_nan.rst). At
the small end, the same bench at tt with ``--samples 0`` gives 0.0075 % at 2 pF and 0.0011 % at
10 pF, against 0.032 % and 0.012 % in CI's whole run on c230cd2, with M changing by -18 and -10
ppm between the two frames.
