Vint left the window between Vb2 and Vb1
========================================

The specification sizes Cint so that the integrator output stays between Vb1 and Vb2 with 300 pF
of sensor and 100 pF of cable. With the transfer stage referenced to Vb1 and Vb2 themselves, it did
not. The swing deck (``benches/swing.sp``: one whole frame after the release, Cx 300 pF behind
Cp1 100 pF, Cref 15 pF, extracted zt_core) was run outside CI on f5dec4f's circuit with a 20 ns
step, one run per corner:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26

   * - Corner
     - highest Vint - Vb1 (mV)
     - Vb2 - lowest Vint (mV)
   * - tt
     - +139.5
     - +269.2
   * - slow
     - +120.8
     - +284.4
   * - fast
     - +232.4
     - +285.8

With a 1 us step the tt and fast figures were within 1.6 mV of these.

Cause
-----

Two things added up. First, the stage settles where M6 carries about I_int, and with the narrow
pair transistor on Vb1 (Vb2) that point lay beyond the reference: 115 mV above Vb1 and 162 mV below
Vb2 at tt (DC sweep of the stage in the analog top, drive line held at mid-rail). Second, the worst
extremes came from reference transfers with the 300 pF sensor on S, not from the sensor's own. In
the tt run the lowest Vint (0.554 V) fell in a rising transfer of the 15 pF reference: the electrode
moved 0.9 V in 0.5 us while the integrator, with about 330 pF on S, followed only after some
0.3 us. That burst came from a dead time. While a half is off its M6 gate is held at the rail, and
at the enable only the small mirror current near the balance point charges it towards threshold.
In the burst bench at the slow corner the P half's M6 conducted 1.3 us after the enable, by when
I_int had carried Vint about 0.15 V further from the balance point, and the stage then fired hard.

Attempts
--------

All in scratch copies of the burst bench (one transfer of each direction, now with the reference
case added) and DC sweeps, on the schematic of zt_core.

1. An offset voltage at M1's gate, from a bias unit through 150 kOhm (N) and 200 kOhm (P) of rppd,
   with the mirrors at k = 0.75 and 1: the window held in the burst bench (Vint at least 83 mV
   inside at every corner), but the shift follows the rppd sheet resistance, largest at the slow
   corner where the least is needed, and there the transfer of 1 pF behind 100 pF of cable ended
   only 72 mV before Vint reached Vmid, with 214 uV still to go 6 us after the edge (31 uV before).
   Its loop phase margin fell to 47.3 deg at the slow corner (reference transfer, 300 pF on S).
2. The same with M5 and M5p at half length and half width: the smaller gate took the dead time
   down and the phase margin back to 53.6 deg, but the N half's reference transfer at the fast
   corner still came within 21 mV of Vb1.

Fix
---

The stage's references moved inside the window: zt_bias's string gives Vr1 = 0.65 VDDA and
Vr2 = 0.35 VDDA beside Vb1 and Vb2, so the offset scales with the supply as the window does. The
N half's mirror is at k = 0.75, the P half's at k = 1, and M5 (4/1 um) and M5p (12/1 um) have a
quarter of their former gate area, so M6 conducts soon after the enable. The swing deck on the
extracted core (20 ns step, one run per corner outside CI, circuit of 33c1d45) then gave:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26

   * - Corner
     - highest Vint - Vb1 (mV)
     - Vb2 - lowest Vint (mV)
   * - tt
     - -114.4
     - -104.9
   * - slow
     - -104.3
     - -108.5
   * - fast
     - -72.5
     - -98.8

At tt the same deck with the step and reltol halved (10 ns, 5e-5) gave -114.4 and -105.2 mV, so
the figures have converged at 20 ns.

The burst bench on the extracted core keeps Vint at least 78 mV inside Vb1 and 108 mV inside Vb2,
the cable's transfer ends at least 135 mV before Vint reaches Vmid with 32 uV or less left 6 us
after the edge, and the loop's worst phase margin is 55.4, 54.3 and 54.7 deg at tt, slow and fast
(58.1, 56.5 and 59.7 before). The swing rows now hold the window in CI with 300 pF behind 100 pF at
every corner, and the frame rows at 10 pF.
