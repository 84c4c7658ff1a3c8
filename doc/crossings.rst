Crossings of the specification's ranges
=======================================

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges, by ``signoff sim`` of a scratch copy of the configuration whose corners were replaced by
the ones below (cells and benches of commit c230cd2; the block benches are unchanged since
71ac9c3). "Slow and cold at 3.0 V" is CI's own slow corner (ss, 3.0 V, -40 C, wcs passives) and
is not repeated here.

- ff_hot_3v0: ff, 3.0 V, 125 C, bcs passives, VDDD 1.08 V (fast and hot at the low supply)
- ss_cold_bcs: ss, 3.0 V, -40 C, bcs passives (slow transistors against fast passives)
- ff_hot_wcs: ff, 3.6 V, 125 C, wcs passives (fast transistors against slow passives)

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Bench and figure
     - Limit or target
     - ff_hot_3v0
     - ss_cold_bcs
     - ff_hot_wcs
   * - ota: phase margin (deg)
     - at least 45
     - 58.4
     - 57.8
     - 62.4
   * - loop: worst phase margin over Cx and Cp1 (deg)
     - at least 45
     - 59.3
     - 54.6
     - 61.5
   * - jitter: estimate over a chopper cycle at 10 pF (ppm)
     - at most 50
     - 45.1
     - 31.3
     - 33.4
   * - burst: Vint above Vb1, worst (V)
     - at most 0.3
     - 0.135
     - 0.129
     - 0.171
   * - burst: Vint below Vb2, worst (V)
     - at most 0.3
     - 0.128
     - 0.246
     - 0.146
   * - burst: S from Vmid, worst (mV)
     - at most 300
     - 35.3
     - 30.4
     - 37.5
   * - hold, from a supply ramp: sn from its static level at the reconnection (mV)
     - 0.5
     - 0.087
     - 2.2
     - 0.22
   * - hold, from a supply ramp: electrode from VSS after the return down (mV)
     - 0.1
     - 0.81
     - 84
     - 0.65
   * - hold, from a supply ramp: charge from zt_hold into S during a HOLD (fC)
     - 20
     - 14.0
     - 5.2
     - 17.4

Every row of the specification that these benches carry (the two phase margins and jitter) is
met at all three crossings. The burst rows above were judged against the plan's old limits,
Vb1 + 0.3 V and Vb2 - 0.3 V, and miss the window from Vb2 to Vb1. The jitter
estimate at ff_hot_3v0, 45.1 ppm, is the closest to its limit; the first stage's gain falls to
120 there.

The hold bench was run at the crossings from a supply ramp (VDDD over 5 us, then VDDA over the
next 5 us, the first HOLD at 20 us), as a start-up check of zt_hold, so its figures are not those
of the hold bench itself, which starts with the supplies up (it has no row, so CI does not run
it). From the ramp the return down misses its 0.1 mV target at all three crossings, by far at
ss_cold_bcs, as it does at tt and at the slow corner; from a DC start at ff_hot_wcs the same bench
gave 0.0006 mV and 0.010 mV. doc/failures/hold_startup.rst has these runs, and the pending list
keeps the item hold_startup open.

After the transfer stage's references moved 0.1 VDDA inside Vb1 and Vb2
(``doc/failures/vint_window.rst``), the burst and loop benches were run again at the crossings on
commit 33c1d45 (extracted core, same scratch configuration of corners). Vint stays inside the
window in every burst case, and the cable's transfer (1 pF behind 100 pF) still ends before Vint
reaches Vmid, by the smallest margin at ff_hot_3v0.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Bench and figure
     - Limit or target
     - ff_hot_3v0
     - ss_cold_bcs
     - ff_hot_wcs
   * - burst: highest Vint - Vb1 (mV)
     - at most 0
     - -45
     - -94
     - -87
   * - burst: Vb2 - lowest Vint (mV)
     - at most 0
     - -66
     - -48
     - -141
   * - burst: Vint from Vmid when the cable's electrode is within 10 mV of its rail (mV)
     -
     - 50
     - 174
     - 195
   * - burst: electrode 6 us after the edge, 1 pF behind 100 pF (uV)
     -
     - 35
     - 32
     - 37
   * - loop: worst phase margin over Cx and Cp1 (deg)
     - at least 45
     - 56.1
     - 52.4
     - 58.5
