CI time
=======

CI time is a design figure. The whole ``.ci/run`` must fit within 200 CPU-minutes, so that CI
also lands on a machine with 2 cores (CI stops at 120 minutes), and about 30 minutes on 8 cores
is the aim; until then a landing stays within 100 minutes on 8 cores. Every whole run of the
sign-off is recorded below, with its wall and CPU time.

Whole runs
----------

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 48

   * - Run
     - Wall
     - CPU
     - Notes
   * - first cut, ``.ci/run`` on a clean clone
     - 68 min
     - 994 CPU-min
     - 8 cores, machine otherwise idle; SIGNOFF FAIL (a slow-corner ratio miss not yet
       listed). The same run on a busy machine took 138 min and stopped on two time-outs.
   * - class-AB OTA, soft start, extracted core, ``.ci/run`` on a clean clone of commit 33101da
     - 128 min
     - 706 CPU-min
     - 8 cores, shared with one helper's two simulations; SIGNOFF FAIL: at the slow corner the
       frame, the ratio at 2 pF and the cable runs stopped with "timestep too small" (48 us to
       478 us), and the run is past CI's 120-minute limit
   * - hidden returns, gear with KLU, ``.ci/run`` on a clean clone of commit 763278f
     - not finished
     - not finished
     - 8 cores, machine otherwise idle. Recorded 30 minutes into the sign-off: each whole
       transient run at tt and fast took 25 to 26 minutes with eight in parallel (frame, and the
       ratio at 2, 10 and 100 pF), against about 15 minutes for the same runs before the hidden
       returns. The slow ratio run at 10 pF went through in 28 minutes with KLU; those at 2 and
       100 pF stopped with the NaN of doc/slow_corner_nan.rst. At that rate the 24 ratio runs
       alone take over 600 CPU-minutes, so this run is past CI's 120-minute limit as well.

   * - xtrtol 2, the sequencer's outputs through 3 kOhm, VDDD before VDDA, ``.ci/run`` on a
       clean clone of commit c230cd2
     - 102 min
     - 650 CPU-min
     - 8 cores, shared for about 40 minutes with one or two outside runs (the crossings, the hold
       bench from a ramp, a frame at 100 pF). SIGNOFF FAIL, only because the slow frame run's
       stop and the interference row were not yet in the pending list; every failure is listed
       since. The runs that went through took 18 to 31 minutes; every whole-converter run at the
       slow corner stopped with the NaN (1 to 20 minutes). The runs started in the order of the
       benches, so the lambda runs (28 to 31 minutes where they went through) started an hour
       in and set the end; the benches were then listed longest first, which did not move
       them (the runs start in the order of the rows).
       Two earlier whole runs were stopped part way: the one on 2e1af7a for the change to the
       sequencer's output drive, and the one on 04937c7 when its tt runs at 2 pF (nominal and
       one sample) stopped during the supply ramp, which led to the sequenced supplies.
   * - benches listed longest first, CI's own run on commit d6f6319 (no simulation differs
       from c230cd2)
     - 95.5 min
     - not recorded
     - CI's landing job, SIGNOFF OPEN. CI reports only the wall time (5730 s), so the CPU time
       and the order in which the runs ended are not known. It was 6.5 minutes shorter than
       the run on c230cd2, which shared the machine with outside runs for part of its time, so
       the gain from the order is not separated from that.
   * - zt_hold opening at the edge, the model, its block runs and fault, the sequencer's bench
       and flow, ``.ci/run`` on a clean clone of commit 2929311
     - 126 min
     - 766 CPU-min
     - 8 cores, shared with outside runs (two in the first 30 minutes, one in the last 20).
       SIGNOFF FAIL: the planted model fault's slow run stopped with the NaN (listed since), and
       the interference row was
       still under the main configuration's name. The runs start in the order of the rows, not
       of the benches: the lambda runs started at 57 to 64 minutes and ended at 95 to 102, and
       the interference bench, whose two 100 pF transients run one after the other in one ngspice
       run, started at 101 minutes, after every other row, and ended at 118. The faults took the
       last 7 minutes. The interference row is now a configuration of its own
       (``signoff/interference.toml``) that ``make check`` runs beside the main one, so it starts
       at once. Alone on the machine it took 18 minutes.
   * - the interference row in its own configuration beside the main one, CI's own run on
       commit 13d64df
     - 93 min
     - not recorded
     - CI's landing job, passed (every failure on the pending list). CI reports only the wall
       time (5594 s). Against the run on 2929311, which shared the machine with outside runs,
       this is 33 minutes shorter, so the gain from running the interference row beside the main
       configuration is not separated from the machine's load.
   * - stage references inside the swing limits, swing rows, ``.ci/run`` on a clean clone of
       commit 5266ada with an empty HOME
     - 56.7 min
     - 355.5 CPU-min
     - 8 cores, shared for its first 7 minutes with one outside run (the swing deck at half step and
       tolerance). SIGNOFF FAIL on two pending rows under which nothing failed any more: the
       interference row (19.2 ppm against 20) and the planted fault of the OTA's HOLD input, now
       caught at every corner. The whole-converter transients took 4 to 15 minutes each (frame
       8 minutes at tt, lambda at 75+75 pF 14 to 15, swing 4 at tt and fast, swing_slow 11 at the
       slow corner with its 20 ns step); the slow corner's 1 us runs stopped at 23 to 544 us. The
       figures of the README and the datasheet are those of this run.
   * - the same circuits with the two pending rows removed, ``.ci/run`` on a clean clone of commit
       2394799 with an empty HOME
     - 57.2 min
     - 344.1 CPU-min
     - 8 cores, machine otherwise idle. Exit 0: SIGNOFF OPEN for the main configuration (every
       failure on the pending list), SIGNOFF PASS for interference and zt_core. Every figure equals
       the run on 5266ada. Still 1.7 times the plan's 200 CPU-minutes.

Where the time goes
-------------------

A profile of a 300 us cut of the frame deck (Cx 10 pF, tt, schematic, gear with reltol 1e-4)
gave 23.8k accepted and 10.4k rejected time points and 112.6k Newton iterations. The 26
comparator edges take about 800 points each, 21.1k of the total, and only about 110 points fall
in each half between edges. Within one edge the comparator's decision takes about 185 points,
the bridges, kit buffers and level shifters 60 to 115, the first stage's hysteresis recovery
and the Co driver's start 115 to 170, the end of blanking about 130 and the transfer stage 85 to
145. A frame therefore costs about the same at any Cx, because it always has 24 halves.

Settings that were tried on the same deck (each also run once with every tolerance halved):

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Setting
     - Accepted
     - Iterations
     - Points per edge
     - Against its own halved-tolerance run
   * - gear, reltol 1e-4 (kept)
     - 23763
     - 112611
     - 851
     - half durations within 0.61 ns, M within 20 ppm
   * - trap
     - 17323
     - 87696
     - 613
     - within 0.43 ns, 15 ppm; stopped with "timestep too small" at the slow corner
   * - trap, maxstep 0.25 us
     - 17727
     - 88155
     - 616
     - within 0.025 ns, 1.7 ppm; ran at every corner, but only with this maxstep
   * - gear, xtrtol=2
     - 19053
     - 95111
     - 682
     - within 1.1 ns, 38 ppm

ngspice sets trtol to 1 whenever XSPICE devices are present, which is why trtol=20 changed
nothing in the first cut's profile; ``set xtrtol=N`` overrides it. Looser tolerances (gear
reltol 1e-3, gear xtrtol=7, trap with xtrtol=2) stopped at the first comparator decision after
the reset, at 34 us. The step that reaches the decision after a long quiet stretch at the 1 us
maximum step is rejected and cut to the minimum. A 20 fF load on the comparator's second stage
gets that first decision through, but the run then stops at the end of blanking, so the
comparator needs a decision that survives long steps before the tolerances can be eased.

The stops turned out to be a NaN in the solution rather than a hard decision, and they come at
the slow corner with every setting we tried except backward Euler (doc/slow_corner_nan.rst), so
no setting buys robustness there. Trapezoidal integration takes about a quarter fewer points
than gear, but outside CI it also stopped at the fast corner (ratio at 100 pF, 772 us) and at the
slow corner (frame at 193 us, cable at 132 us), so we kept gear with reltol 1e-4.

The slow corner cost two to three times as much as tt because Sparse spent most of each run
refactoring: a whole ratio run at 2 pF (trap) spent 1175 s of 1834 s in the factorisation,
6.6 ms an iteration against 0.4 ms at tt. With KLU (``.option klu``) 150 us of the slow frame deck
took 248 s, 21 s of it in the factorisation, about what 150 us of the ratio deck costs at tt
with Sparse (246 s). At tt the two solvers cost the same. CI now uses gear, reltol 1e-4 and KLU.

The benches now hold RST_N until 60 us, start decoding at the release, and stop on a frame
counter (bench logic on SEL_OFF) once their last frame has closed. The sequencer resets into
the sensor channel's last period, so the first frame after the release is whole; before that
change 22 % of a ratio run's points fell in a cut frame and 30 % before the release. The
ratio bench at 10 pF went from 19 min 14 s to 13 min 1 s of wall time at tt (single runs on a
shared machine).

With the hidden returns
-----------------------

The hidden returns put HOLD, RET and their level shifters, the hold buffer and the halved I_int
into every comparator edge. A whole ratio run at 10 pF (tt, gear, reltol 1e-4, KLU, xtrtol 1)
made 61.8k accepted time points over 678 us, 22 min of wall time with six runs in parallel
(``signoff sim`` on 71ac9c3, mismatch samples included). Binned from its own output, 5.2k points
fall before the release at 60 us (3.4k of them in the first 10 us, the supply ramp and the bias
start-up) and the rest in the two frames: about 1000 points at each comparator edge and about 40
in the quiet part of each half. A 95 us cut of the same deck, with every node saved, put 400 to
570 points of an edge in the 10 ns after it, at steps of 3 to 20 ps, where DIR, HOLD and their
level shifters, the I_int steering gates and the class-AB output all move. The device
evaluations take 85 % of the time (3.7 ms an iteration, about 440 PSP instances, each with its
own internal nodes).

Cuts that were measured on that 95 us cut (tt, each run once, outside CI):

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Setting or change
     - Accepted
     - Seconds
     - Result
   * - CI setting on 71ac9c3 (gear, reltol 1e-4, KLU)
     - 7545
     - 172
     - through
   * - ``itl4=40`` or ``trtol=30``
     - 7545
     - 177
     - no change at all; ngspice uses xtrtol in place of trtol with XSPICE devices
   * - dac_bridge ramps of 5 ns
     - 7530
     - 177
     - through
   * - ``set xtrtol=2``
     - 6038
     - 133
     - through
   * - ``set xtrtol=2``, the ten kit output buffers of the bench's digital side removed
     - 5982
     - 118
     - through (kept)
   * - ``set xtrtol=4`` or ``7``
     - 763, 1327
     - 26, 41
     - stop at 1.1 us and 5.3 us (the NaN of doc/slow_corner_nan.rst)
   * - reltol 2e-4
     - 6038
     - 128
     - through
   * - reltol 3e-4
     - 3068
     - 89
     - stop at 51.6 us

The kept change was checked on whole ratio runs (``signoff sim``, extracted core, one run each,
six in parallel) against the figures of the setting before it, whose truncation tolerance is half
as large: at 10 pF and tt the error went from 0.012489 % to 0.01246 % and the change of M between
the frames from -23.4 to -23.1 ppm; at 100 pF the error was 0.3726 % at tt and 0.42542 % at fast,
against 0.373 % and 0.425 % in the whole run on 763278f (given there to three digits). No figure
moved by more than 5 ppm, far below a tenth of any limit. Each of these runs took 13.5 to 15.6
minutes of wall time, against 22 minutes before. At the slow corner the ratio run at 10 pF stopped
at 149 us with the NaN.
