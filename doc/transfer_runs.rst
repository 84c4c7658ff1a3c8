Transfer and integrator runs
============================

These runs show the transfer stage and the class-AB integrator following a transfer without
overload. Every figure on this page is from the schematic of the blocks named, at the corner
named (tt: 3.3 V, 27 C; slow: ss, 3.0 V, -40 C, res and cap wcs; fast: ff, 3.6 V, 125 C, res and
cap bcs), and from runs made outside CI on this machine while it was shared with other
simulations.

The burst bench
---------------

``benches/burst.sp`` drives zt_core (schematic) into zt_ota with its Cint and the comparator as
the load on Vint, with zt_bias for the references. Controls at VDDA level switch at one comparator
edge with 2 ns edges through 1 kOhm. Cint is shorted for the first 2.5 us, so the integrator
starts settled at Vmid. Eight cases run in one deck: a falling (N half) and a rising (P half)
transfer of 300 pF, 300 pF behind 100 pF of cable (Cp1), 1 pF behind 100 pF of cable, and of Cref
with 300 pF behind 100 pF on S, with Cref = 15 pF on S and Cp2 = 5 pF. There is no comparator
decision in the run, so the window for Vint and S ends 6 us after the edge, before I_int carries
Vint to a rail. For the 1 pF cases the bench also prints the electrode's distance, 6 us after the
edge, from where it ends at 30 us (a half at 1 pF lasts about 6.6 us at 3.3 V and 6.0 us at
3.0 V), and how far Vint still is from Vmid when the electrode has come within 10 mV of its rail.

The table below is from the first six cases only, run with ``signoff sim signoff/zaptrace.toml
burst --corner CORNER`` on commit 901c40f, on the stage referenced to Vb1 and Vb2:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (worst of the six cases)
     - tt
     - slow
     - fast
   * - Vint above Vb1, falling transfers
     - 0.148 V
     - 0.133 V
     - 0.162 V
   * - Vint below Vb2, rising transfers
     - 0.155 V
     - 0.175 V
     - 0.142 V
   * - S away from Vmid
     - 29 mV
     - 26 mV
     - 36 mV
   * - electrode 6 us after the edge, 1 pF behind 100 pF
     - 32 uV
     - 31 uV
     - 41 uV

These figures were judged against Vb2 - 0.3 V and Vb1 + 0.3 V, a wider window than the
specification's, and they miss Vb2 to Vb1. The regulation level sat about 0.11 V beyond Vb1
(and Vb2), because the stage gave 4 uA (6 uA for the P half) with no lag and needed some negative
lag to come down to I_int. The reference case, added later, went further (Vb2 - 0.24 V at tt).
The stage is now referenced 0.1 VDDA inside the window (``doc/failures/vint_window.rst``).
The electrode of the 1 pF cable case is still about 30 uV from its final value 6 us after the
edge, which is at the plan's settling budget, so this case has no margin at 3.0 V.

How the stage got there
-----------------------

The same six cases were first run with a scratch copy of this deck (gear, reltol 1e-4) while the
stage was changed step by step. The first cut's stage with the new class-AB OTA already kept S
within 0.1 V, but Vint went 0.27 V past Vb1 at the slow corner with 300 pF. A longer hand-over
delay (1.2 us) made the bursts larger, not smaller: while the stage waits, I_int widens the lag
by 0.11 V/us, and at the slow corner a tail gate that started from the rail added up to 2.5 us of
dead time, after which Vint went 0.46 V below Vb2 with 300 pF behind 100 pF. The stage now
starts 0.6 us after the edge, and its tail gates start just below threshold and relax onto their
bias in about 0.5 us, which gave the figures above. The stronger P-half boost (200 kOhm in the
source of M5p) was needed for the 1 pF cable case at the fast corner, where the electrode was
still 0.75 V from VDDA 3 us after the edge with 100 kOhm.

Whole converter at tt
---------------------

The frame bench (first cut's deck, 1.2 ms from a supply ramp, reset released at 20 us) on
commit a64e760 gave three frames with M = 0.6662750, 0.6662752 and 0.6662752, so the converter
is settled from the first frame after the release (the first cut's M moved by about 1000 ppm
between frames). Vint stayed within 0.685 V to 2.588 V. The settled M is 587 ppm low at 10 pF.
The same run's Co-only halves still show a memory: the low halves that follow a sensor transfer
last 4.665 us in the reference and sensor channels and 4.679 us in the offset channel, where the
half before them is short. The high Co-only halves agree within 4 ns. The bench rework's frame
figure co_spread_ns prints this spread on every run.
