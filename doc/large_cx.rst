Large sensors and cable
=======================

The converter is specified for sensors up to 300 pF, and the plan sizes Cint, the transfer
stage's throttle and the hidden returns for 300 pF of sensor with 100 pF of cable. CI's rows
stop at 100 pF, so the whole converter was run outside CI at the large end and behind cable,
with the S switch opening at the edge of every hidden half (Hidden returns).

How the runs were made
----------------------

Every run is a copy of a whole-converter deck of CI's whole run on 2929311 (the frame deck of
``build/signoff/zaptrace/spec/frame/CORNER``), so every figure on this page is from the extracted
core (zt_core, capacitance only) with every other block as its schematic. The circuits have not
changed between 2929311 and this page. In each copy only the sensor's ``.param`` lines were
changed (cx, cp1 and cp2), and a few nodes were added to the saved vectors (Vb1, Vb2, sn, the
sensor electrode dx_e, sns_e) for the figures below. Cref is 15 pF, Coff 0 and Cp2 5 pF unless a
table says otherwise. Cp1 sits on the DX pin and Cp2 on the sense electrode, as in
``benches/converter.inc``. Each deck ran on one thread with ``ngspice -b run.sp`` in its folder
under ``/work/runs/h_big``, next to the copy of ``cells.spice`` from the same CI folder and with
the start-up file of that CI run (``set xtrtol=2``). Up to three ran at a time on a shared
machine, and each took 15 to 20 minutes at tt and fast. A run stops at the end of the second
whole frame after the release, as in CI.

The figures were read from the run's files with the project's own scripts, from the worktree:

- ``python3 -m zaptrace frames out.txt --cx CX --cref 15e-12 --vddd VDDD`` and
  ``python3 -m zaptrace ratio ...`` for M, its error against Cx/Cref and the frame count,
- ``python3 -m zaptrace halves halves.txt --vdda VDDA --vddd VDDD`` for Vint, S and the
  comparator edges in each half,
- ``python3 -m zaptrace.reconnect hold.txt --vddd VDDD`` for Vb1, Vb2 and the reconnection
  figures.

The corners are tt (3.3 V, 27 C), fast (ff, 3.6 V, 125 C, bcs passives) and slow (ss, 3.0 V,
-40 C, wcs passives). The limits used on this page are Vint within Vb2 - 0.3 V and Vb1 + 0.3 V
(Vb1 = 0.75 VDDA, Vb2 = 0.25 VDDA), S within 0.3 V of Vmid, exactly one crossing of Vmid by Vint
(one comparator edge) in every half, and M within 0.5 % of Cx/Cref. The Vint limit is wider than
the specification's window from Vb2 to Vb1, which every run on this page misses. The present
stage holds that window (``doc/failures/vint_window.rst``, the swing rows).

300 pF, and 1 pF behind cable
-----------------------------

Three sensors were run at tt and fast: 300 pF with no cable, 300 pF behind 100 pF of Cp1, and
1 pF behind 100 pF of Cp1. Every run decoded both whole frames after the release, and in every
run each half holds exactly one crossing of Vmid by Vint (counted with 5 mV of hysteresis, the
crossing that ends the half included). Vb1 and Vb2 are those of the same run, taken at their
least favourable value after the release (they move by under 1 mV).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt, 300 pF
     - tt, 300 pF, Cp1 100 pF
     - tt, 1 pF, Cp1 100 pF
     - fast, 300 pF
     - fast, 300 pF, Cp1 100 pF
     - fast, 1 pF, Cp1 100 pF
   * - run folder under /work/runs/h_big
     - tt_cx300_cp0
     - tt_cx300_cp100
     - tt_cx1_cp100
     - fast_cx300_cp0
     - fast_cx300_cp100
     - fast_cx1_cp100
   * - M (ideal 20 and 0.0666667)
     - 20.00840
     - 20.00841
     - 0.0666896
     - 20.00792
     - 20.00769
     - 0.0666882
   * - error of M against Cx/Cref (%, target 0.5)
     - 0.042
     - 0.042
     - 0.034
     - 0.040
     - 0.038
     - 0.032
   * - change of M between the two frames (ppm)
     - 0.5
     - 1.0
     - -626
     - 0.1
     - -0.3
     - 636
   * - Vint, highest (V)
     - 2.624
     - 2.615
     - 2.588
     - 2.935
     - 2.933
     - 2.827
   * - Vb1 + 0.3 V (V)
     - 2.775
     - 2.775
     - 2.775
     - 3.000
     - 3.000
     - 3.000
   * - Vint, lowest (V)
     - 0.550
     - 0.554
     - 0.683
     - 0.608
     - 0.613
     - 0.776
   * - Vb2 - 0.3 V (V)
     - 0.525
     - 0.525
     - 0.525
     - 0.600
     - 0.600
     - 0.600
   * - S from Vmid, largest (mV, target 300)
     - 37.4
     - 37.4
     - 37.4
     - 48.4
     - 48.4
     - 48.5
   * - Vint crossings of Vmid in one half, most and fewest (target 1)
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - halves after the release
     - 50
     - 49
     - 50
     - 49
     - 49
     - 50
   * - shortest half (us)
     - 4.864
     - 4.865
     - 4.596
     - 4.767
     - 4.767
     - 4.435

Every figure is inside its limit, but the lowest Vint at 300 pF leaves little room. The rising
transfers of the 300 pF electrode carry Vint down to 24.8 mV above Vb2 - 0.3 V at tt and 7.8 mV
above it at fast without cable (28.9 and 12.6 mV behind 100 pF of Cp1). The falling transfers stay
151 mV (tt) and 64 mV (fast) below Vb1 + 0.3 V. Cable helps here because Cp1 takes part of the
transfer stage's current. S moves no further than at 10 pF, since the hidden halves keep the
returns off S.

At 1 pF behind the cable the error of the last frame is 0.034 % (tt) and 0.032 % (fast), but M
moves by -626 and +636 ppm between the two frames, so the first frame after the release is about
0.1 % off at both corners. That is inside 0.5 %. It is a change of about 4e-5 in M, 0.6 fF on the
sensor, which weighs heavily only because M itself is small.

The slow corner
---------------

The same three decks at the slow corner stopped with "Timestep too small" after the solution
turned NaN (Slow-corner simulator stops), before the first whole frame: the 300 pF runs at 664.5 us
(no cable) and 690.9 us (Cp1 100 pF), the 1 pF run at 128.0 us. Each stop falls while Vint
approaches Vmid at the end of a half, as before. Because a half at 300 pF lasts about 500 us,
the 300 pF runs hold only 3 and 7 halves after the release, and the 1 pF run 9. Nothing about M
can be said at this corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, slow
     - 300 pF
     - 300 pF, Cp1 100 pF
     - 1 pF, Cp1 100 pF
   * - run folder under /work/runs/h_big
     - slow_cx300_cp0
     - slow_cx300_cp100
     - slow_cx1_cp100
   * - stop (us)
     - 664.5
     - 690.9
     - 128.0
   * - whole halves after the release
     - 3
     - 7
     - 9
   * - Vint at the release, and when it is back below Vb1 + 0.3 V (us)
     - 2.344 V
     - 3.000 V, 67.6
     - 1.666 V
   * - Vint, highest from the first comparator edge on (V, limit 2.550)
     - 2.011
     - 2.011
     - 2.011
   * - Vint, lowest (V, limit 0.450)
     - 0.586
     - 0.568
     - 0.986
   * - S from Vmid, largest from the first comparator edge on (mV)
     - 30.6
     - 30.6
     - 30.9
   * - Vint crossings of Vmid in one half, most and fewest
     - 1, 1
     - 1, 1
     - 1, 1

These figures come from the halves and reconnection files that the deck writes after the stop,
read by a scratch script in the run folder (``partial.py`` and ``extremes.py``), because
``zaptrace halves`` needs a whole frame. Vb1 and Vb2 were 2.2498 to 2.2502 V and 0.7496 to
0.7502 V.

One result at this corner is outside the plan's range. With 100 pF of Cp1 the converter leaves
its reset with Vint at VDDA (3.0 V, 0.45 V above Vb1 + 0.3 V). S is pulled 667 mV below Vmid
during the supply ramp and is still 55 mV below it at the release (60 us), and the integrator
brings Vint back below Vb1 + 0.3 V only at 67.6 us. The first comparator edge comes at 238.8 us,
so no half is affected, but the range is not held from the release on. At tt and fast the same
sensor leaves the reset with Vint at 0.704 and 0.805 V, and without cable at slow with Vint at
2.344 V. The cause was not looked into.

M at 150 and 300 pF
-------------------

These are records outside the ratio row, which stops at 100 pF. The frame deck differs from the
ratio deck only in the vectors it saves, so the 300 pF runs above serve here too. M is that of
the second whole frame after the release, from ``zaptrace ratio``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - Corner, Cx (Cp1 0)
     - run folder under /work/runs/h_big
     - M (ideal)
     - error (%)
     - change between frames (ppm)
   * - tt, 150 pF
     - tt_cx150_cp0
     - 10.00276 (10)
     - 0.028
     - -1.0
   * - tt, 300 pF
     - tt_cx300_cp0
     - 20.00840 (20)
     - 0.042
     - 0.5
   * - fast, 150 pF
     - fast_cx150_cp0
     - 10.00287 (10)
     - 0.029
     - -0.3
   * - fast, 300 pF
     - fast_cx300_cp0
     - 20.00792 (20)
     - 0.040
     - 0.1

With the 100 pF runs of CI (0.022 % at tt, 0.025 % at fast) the error grows by about 1 ppm per pF
above 100 pF, and stays well inside 0.5 % at 300 pF. The 150 pF runs also kept exactly one crossing per half, with
Vint from 0.628 to 2.622 V at tt and 0.695 to 2.860 V at fast and S within 37.4 and 48.4 mV of
Vmid. The slow corner has no M at these sizes, because its runs stop before the first whole frame. The
150 pF run there (slow_cx150_cp0) stopped at 356.4 us after 3 halves, with Vint from 0.587 to
2.336 V after the release, S within 30.7 mV of Vmid and one crossing per half.

Reconnection after the hidden returns
-------------------------------------

While HOLD is high, zt_hold's follower holds sn at S's level. When HOLD falls and the S switch
closes, sn and the electrode must be where they started, or the difference reaches Cint. The
hold bench measures this with timed halves (Hidden returns). Here it is measured in the
converter's own halves, 5 ns before each HOLD fall, with ``python3 -m zaptrace.reconnect``.

The sensor electrode returns up in the hidden half of its own channel and down in the hidden
half that opens the next offset channel (the one that ends at a rise of SEL_OFF). The two
returns of the offset electrode that follow carry no charge onto SNS (Coff = 0), so sn - S there
is the static level, and each sensor return is compared with the offset return in the same
direction. The electrode figure is VDDA - dx_e after a return up and dx_e after a return down.
Every figure below is the worst over the returns in the run (three returns down and two up at tt
and fast).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Run
     - sn from static, up (mV)
     - sn from static, down (mV)
     - static sn - S (mV)
     - electrode from VDDA, up (mV)
     - electrode from VSS, down (mV)
     - sns_e - sn (mV)
   * - target (hold bench)
     - 0.5
     - 0.5
     - 5
     - 0.1
     - 0.1
     -
   * - tt_cx300_cp0
     - -0.0055
     - 0.0027
     - 0.193
     - -0.042
     - -0.0032
     - 0.0023
   * - tt_cx300_cp100
     - 0.0009
     - 0.0014
     - 0.193
     - -0.049
     - -0.0054
     - 0.0022
   * - tt_cx1_cp100
     - -0.0002
     - -0.0002
     - 0.186
     - -0.038
     - 0.0003
     - 0.0007
   * - tt_cx150_cp0
     - -0.0066
     - 0.0020
     - 0.193
     - -0.039
     - 0.0016
     - 0.0016
   * - fast_cx300_cp0
     - -0.0087
     - 0.0040
     - 0.318
     - -0.044
     - 0.0052
     - 0.0016
   * - fast_cx300_cp100
     - 0.0004
     - 0.0021
     - 0.318
     - -0.057
     - 0.0024
     - 0.0018
   * - fast_cx1_cp100
     - -0.0003
     - 0.0001
     - 0.307
     - -0.044
     - 0.0065
     - 0.0007
   * - fast_cx150_cp0
     - -0.0098
     - 0.0030
     - 0.318
     - -0.040
     - 0.0096
     - 0.0010

The negative electrode figures after a return up mean that the electrode ends some 40 to 57 uV
above the VDDA node of the deck, which sits behind the supply's 0.5 Ohm. Every figure is far
inside the hold bench's targets, and the returns of 300 pF behind cable settle as well as those
of 1 pF.

At the slow corner only returns down were reached before the stops, one per run (the first
whole frame opens with the sensor electrode's return down, and its return up would follow some
2 ms later). No offset return down was reached either, so the static level is taken from the
return down of the 1 pF run (slow_cx1_cp100), whose 1 pF moves almost nothing onto SNS.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run, slow
     - sn - S at the return down (mV)
     - the same against the 1 pF run (mV)
     - electrode from VSS (mV)
   * - slow_cx1_cp100
     - -0.1269
     - 0
     - 0.0001
   * - slow_cx150_cp0
     - -0.1293
     - -0.0024
     - 0.0008
   * - slow_cx300_cp0
     - -0.1281
     - -0.0012
     - -0.0029
   * - slow_cx300_cp100
     - -0.1288
     - -0.0019
     - -0.0042
   * - slow_cx300_cp100_cp2100 (Cp2 100 pF)
     - -0.1291
     - -0.0022
     - -0.0056

These levels were read with the scratch script ``partial.py`` in the run folder, since
``zaptrace.reconnect`` needs the offset returns.

The plan's heaviest sensor at slow
----------------------------------

The run slow_cx300_cp100_cp2100 has Cx 300 pF, Cp1 100 pF and Cp2 100 pF, the largest
capacitance on S that the plan sizes for (design review, item R3.2). It stopped with the NaN at
759.7 us, after 7 halves and the first sensor return down.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - value
     - limit
   * - sn from its static level at the reconnection after the return down (mV)
     - -0.0022
     - 0.5
   * - electrode from VSS at that reconnection (mV)
     - 0.0056
     - 0.1
   * - Vint, lowest in the first rising transfer (V)
     - 0.435
     - 0.450
   * - Vint, highest from the first comparator edge on (V)
     - 2.011
     - 2.550
   * - S from Vmid, largest from the first comparator edge on (mV)
     - 30.6
     - 300
   * - Vint at VDDA after the release, until (us)
     - 135.8
     -
   * - S from Vmid at the release (mV)
     - -682
     - 300
   * - Vint crossings of Vmid in one half, most and fewest
     - 1, 1
     - 1

The reconnection after the return down is clean, but the run shows two failures of the Vint
range. The first rising transfer of the electrode (DRV_UP rises at 306.9 us) takes Vint to
0.435 V, 15 mV below Vb2 - 0.3 V, from 309.7 to 310.1 us. No extra crossing of Vmid followed.
And the run leaves its reset with Vint at VDDA and S 682 mV below Vmid, 0.38 V outside the S
limit. The integrator needs until 135.8 us to bring Vint below Vb1 + 0.3 V, still long before
the first comparator edge. The return up was not reached, so its reconnection at this corner is
not shown.

The same sensor at tt and fast
------------------------------

Cx 300 pF, Cp1 100 pF and Cp2 100 pF were also run at tt and fast, from the frame decks of CI's
whole run on 2929311 (extracted core, every other block its schematic, run folders
``tt_cx300_cp100_cp2100`` and ``fast_cx300_cp100_cp2100`` under /work/runs/h_big). Both decoded
their frames with one crossing of Vmid per half, and the reconnections were clean, but Vint left
its range in both:

.. list-table::
   :header-rows: 1

   * - Corner
     - M error (%)
     - Vint lowest and highest (V)
     - Limits Vb2 - 0.3 V and Vb1 + 0.3 V (V)
   * - tt
     - 0.050
     - 0.478 (lowest; the highest was inside its limit)
     - 0.525 (Vb2 - 0.3 V)
   * - fast
     - 0.043
     - 0.532 and 3.016
     - 0.600 and 3.000

These figures were read from the runs' outputs and are not yet broken down by half. So at the
plan's largest sensor, Vint leaves its range at every corner.
