Slow-corner simulator stops
===========================

At the slow corner (ss, 3.0 V, -40 C, wcs passives) the whole-converter runs stop with
"Timestep too small" at a time that moves with every change of setting or circuit. In CI's whole
run on 33101da the cable run stopped at 48 us, the ratio run at 2 pF at 82 us and the frame run
at 478 us, all with gear and reltol 1e-4. The typical and fast corners never stopped in that run
(30 transient runs).

What we found
-------------

The step is cut by 8 over and over down to the minimum, which is the path taken when the Newton
iteration fails, not the truncation-error path. With ``set ngdebug`` the log shows why:
"non-convergence, node vdda is nan". The solution turns NaN inside one iteration, and every later
attempt at a shorter step fails in the same way, so the run cannot recover. The OSDI devices do
not report a trouble instance, which is why ngspice prints "cause unrecorded".

The runs below were made outside CI from the slow-corner cable deck of that whole run (the
extracted core, the sequencer through d_cosim), each with one change. The first column says
where the run stopped, or how far it went without a stop. The rows from the KLU run down were
made on a reduced copy that stops within 30 us (``xtrtol=7``, and for most of them the sequencer
replaced by XSPICE gates and the kit resistors by ideal ones), so each shows only whether one
change removes the stop.

.. list-table::
   :header-rows: 1
   :widths: 46 24

   * - Setting or change
     - Result
   * - gear, maxstep 1 us (as in CI)
     - stop at 48.4 us
   * - gear with ``itl4=100``
     - stop at 48.4 us
   * - gear with ``gmin=1e-10``
     - same stop, to the last digit
   * - gear with ``xtrtol=7``
     - stop at 38.1 us
   * - gear, maxstep 0.25 us
     - through 120 us
   * - gear with ``cshunt=1e-16``
     - through 120 us
   * - trap, maxstep 1 us
     - through 120 us
   * - trap, maxstep 0.25 us
     - stop at 38.5 us
   * - trap, maxstep 0.25 us, ``rshunt=1e12``
     - through 70 us; a whole frame run stopped at 38 us
   * - gear, ``xtrtol=7``, KLU in place of Sparse
     - stop at 28.6 us
   * - gear, ``xtrtol=7``, ``maxord=1`` (backward Euler)
     - through 150 us of the frame deck, with about three times the points
   * - sequencer replaced by XSPICE gates (DIR = not CMP, reset levels)
     - still stops
   * - kit resistors replaced by ideal ones
     - still stops
   * - schematic core in place of the extracted one
     - still stops
   * - kit buffers and thin-oxide devices removed
     - still stops
   * - MOS gate capacitors replaced by MIM capacitors
     - still stops
   * - the comparator's hysteresis cascode or its second-stage cascode removed
     - still stops
   * - the start-up bypass of the OTA removed
     - through 70 us once, with ``xtrtol=7``
   * - ss models at 27 C
     - still stops

Whole runs outside CI: with trapezoidal integration at the slow corner the ratio run at 2 pF went
through (M error 0.005 %, 30.6 min on a loaded machine), the frame run stopped at 193 us and the
cable run at 132 us. Trapezoidal integration also stopped at the fast corner, in the ratio run at
100 pF (772 us) and in the frame run with the hidden returns (93 us), where gear had never
stopped. With gear and KLU, whole runs of the ratio deck at fast 100 pF and at tt 2 pF (mismatch
sample 3) went through.

Most stops fall in the comparator's approach to a decision, with the first stage's output
moving slowly, and the reset phase has a decision every 5 us, which is why so many come early.
A larger gmin left the stop where it was, to the last digit. At the slow corner the matrix
factorisation took 64 % of a run's time (6.6 ms an iteration, against 0.4 ms at tt), which points at very small
pivots. Neither an added shunt conductance nor KLU removed the stop, so the source of the NaN is
still open. We read ngspice's OSDI load routine for a lead: gmin reaches the compiled
models only through ``$simparam("gmin")``, and their limiting takes the previous Newton iterate
as its reference. If one iterate turns NaN, every shorter retry may start its limiting from that
NaN, which would explain why no retry succeeds. This has not been tested yet.
Only backward Euler got through every case that was tried, and it is too slow for CI.

The lead, read and tested
-------------------------

We read ngspice's transient loop and Newton iteration (DCtran and NIiter) and its OSDI load
routine. After a failed Newton iteration DCtran only shortens the step; it does not put the last
accepted solution back into the vector of the previous iterate. The built-in device models take
their starting point for a new step from the stored state of the last accepted point, but an
OSDI model evaluates itself at that vector of the previous iterate, always. So once one iterate
holds a NaN, every retry at a shorter step evaluates the compiled models at that NaN, fails the
same way, and the step is cut down to the minimum. That matches every stop above.

What makes the first NaN was narrowed with a fast reproducer: 200 us of the ratio deck (10 pF,
the extracted core, the sequencer through d_cosim) at the slow corner with chgtol 1e-13 and
abstol 1e-10 on top of the CI setting. It stops at 7.9 us, in under a minute. The kit's PSP103
model cards set three current terms that are negligible for thick-oxide devices at these
voltages: gate tunnelling (swigate), impact ionisation (swimpact) and, on the PMOS, GIDL
(swgidl). On copies of the model cards outside the project, each run once:

.. list-table::
   :header-rows: 1
   :widths: 46 24

   * - Change to a copy of the kit's model cards
     - Result
   * - none
     - stop at 7.9 us (NaN, ``set ngdebug``)
   * - impact ionisation off
     - stop at 8.3 us
   * - gate current off
     - stop at 34.9 us
   * - GIDL off
     - stop at 1.3 us
   * - all three off
     - through 200 us
   * - gear, reltol 3e-4, slow corner: none / impact ionisation off
     - stop at 72.8 us / through 200 us
   * - gear, reltol 3e-4, tt: none / impact ionisation off
     - stop at 51.6 us / through 95 us

The same NaN also stops runs at tt whenever a setting or a small change of the netlist happens to
put an iterate on it. With ``set xtrtol=2`` (the CI setting from 2e1af7a on) a 95 us cut of the
ratio deck at tt went through with the sequencer's outputs driven by the bridges alone or through
3 kOhm with 300 ps or 1 ns ramps, and stopped at 1.13 us, during the supply ramp, with 100 ps
ramps through 2 or 3 kOhm; ``set xtrtol=4`` and ``7`` stopped at 1.1 and 5.3 us. A stop repeats
to the last digit when the same deck is run again here (the slow reproducer twice at 7.92515 us,
the tt one twice at 5.42717 us), so a given netlist and setting either runs or stops; any change
to the netlist draws again.

With all three terms off the loose setting runs where the kit's cards stop, which points at
these terms' formulae (a square root, a power or a division that meets an exact zero on some
iterate) as the source of the NaN, and at the OSDI retry as the reason it is fatal. One term
alone is not the whole cause. Neither can be mended in the project: the kit's model cards and the
simulator are used as installed, so every figure is still made with the kit's cards, and the
copies above were only a diagnosis. A MOS capacitor driven through accumulation on its own
(ss, -40 C) gave no NaN.

Until the NaN is avoided, the slow-corner rows of the transient benches stand in the pending
list. CI runs gear with reltol 1e-4, KLU and xtrtol 2 (doc/ci_time.rst). In CI's whole run on
c230cd2 every whole-converter run at the slow corner stopped (frame at 430 us; ratio at 339, 430
and 707 us for 2, 10 and 100 pF; lambda at 87 and 214 us; cable at 68 us), and no run at tt or
fast stopped. The three slow ratio decks had stopped at the same times, to the last digit, when
they were run outside CI from another folder before that run.
