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
  integrator's S while HOLD is low.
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
2. About 150 ns later, the S switch opens, and some 4 ns after that the follower connects. The
   delay lets the Co ramp carry Vint well away from Vmid first, because the opening kicks S
   by some 40 mV now that the sensor is off it. An earlier opening moved Vint back across Vmid
   within the comparator's blanking.
3. The return source starts 35 to 90 ns after the S switch has opened and runs for a one-shot
   of 4.2 to 4.4 us. The one-shot charges a capacitor from one bias unit to an inverter
   threshold near VDDA/2, so its length grows with VDDA, as the charge to be returned does.
4. When HOLD falls, the return source is gated off at once (it has normally stopped some 4 us
   earlier), the follower lets go within a few ns, and the S switch closes a few ns after that.

Block bench
-----------

``benches/hold.sp`` runs zt_hold with the integrator OTA and its Cint, the drawn core's
schematic for the pins and the transfer stage, and the level shifters for the controls. The
sensor is the worst case of the plan: Cx = 300 pF between electrode and SNS through 100 Ohm
pins, 100 pF of Cp1 on the electrode, 100 pF of Cp2 on SNS and Cref = 15 pF. The halves are
timed by the bench (VDDA Co/I_int, twice that when hidden) in the order hidden without a return,
two Co-only halves, return up, a Co-only half, hidden without a return, two Co-only halves,
return down. The two hidden halves without a return give the static level of sn against S.

The figures below are from the schematic, by ``signoff sim signoff/zaptrace.toml hold`` at each
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - slow
     - tt
     - fast
   * - sn from its static level at the reconnection (mV)
     - 0.5
     - 0.0015
     - 0.0006
     - 0.0002
   * - electrode from its rail at the reconnection (mV)
     - 0.1
     - 0.0037
     - 0.0054
     - 0.010
   * - static offset of sn to S (mV)
     - 5
     - 0.13
     - 0.18
     - 0.32
   * - sn from S during a return (mV)
     - 300
     - 189
     - 139
     - 163
   * - S from Vmid during a hidden half (mV)
     - 300
     - 39
     - 54
     - 73
   * - charge from zt_hold into S while HOLD is high, with a return (fC)
     - 20
     - 5.7
     - 6.9
     - 16.9
   * - the same without a return (fC)
     -
     - 5.8
     - 7.0
     - 17.0
   * - S switch opening after HOLD rises (ns)
     -
     - 153
     - 153
     - 156
   * - return start after the S switch opens (ns)
     - 20
     - 86
     - 58
     - 35
   * - return on-time (us)
     - 4 to 4.5
     - 4.37
     - 4.33
     - 4.24
   * - return end before HOLD falls (us)
     -
     - 4.39
     - 5.35
     - 6.37
   * - supply of zt_hold while HOLD is low (uA)
     - 40
     - 36.1
     - 37.8
     - 38.9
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


Open: the gain error that grows with Cx
---------------------------------------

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
channel's opening half. The fix is to open the S switch before the transfer stage lets go of the
electrode, or to let go without a kick; the 150 ns delay of the opening is there to keep the
opening's own kick from crossing the comparator's threshold again (see the timing above), so both
have to be solved together, in zt_hold and zt_xfer, with a review of the change.

One scratch run tested the mechanism (outside CI, not built into the cells): the same 100 pF deck
with zt_hold's delay capacitor Ch cut from 0.15 pF to about 6 fF, so that the S switch opens
within a few ns of the edge. The opening half that returns the 100 pF electrode then lasted
9.4528 us against 9.4065 us for the one that returns the offset electrode, 0.046 us apart, where
the cell as drawn gives 8.1725 and 7.8398 us, 0.333 us apart (the frame deck at Cx 100 pF and tt, run
to 312 and 305 us). Every hidden half grew by about 1.3 us, the opening's own kick, which is alike in every
channel; whether that kick still crosses the comparator's threshold within blanking at every
corner, the reason for the delay, was not checked.
