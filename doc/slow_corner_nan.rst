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

Where the runaway starts
------------------------

The reproducer was rebuilt on the netlist of CI's whole run on 2929311 (the extracted core, the
folder ``ratio/slow_cx_1e-11`` of that run with chgtol 1e-13, abstol 1e-10 and a 200 us stop). It
stops at 30.3959 us with the kit's model cards and ngspice as installed, in 27 s. To see the Newton
iterates, the kit's PSP103 Verilog-A was compiled again outside the project with openvaf-r (generic
target). Compiled unchanged, it gives the same stop to the last digit. A copy with ``$strobe`` lines for
every instance's terminal voltages in each evaluation stops at 29.8983 us in the same way, and the
node voltages of every iterate were rebuilt from those lines and the flattened netlist. These
copies were used for this diagnosis only.

The last accepted point is at 29.898 us, in the reset phase, after a quiet stretch in which the
step has grown to the 1 us maximum while Vint ramps down and the comparator's first stage
approaches a decision. The attempt at 30.898 us runs through the decision in one step:

#. The first eight iterates stay within the supplies. Then the comparator's internal nodes swing
   by tens of volts (o2c to -12.5 V, hm to -19.4 V, the first stage's tail to -17.5 V, o1 to
   -14.1 V), and by the 20th iterate they are back within 3.8 V of the rails.
#. In the next iterate the keeper node kn of the blanking latch jumps from 1.49 V to 191 V, while q
   overshoots to 8.3 V. Within five more iterates the comparator, the level shifter and the kit
   buffer on cmp_d are at hundreds to thousands of volts, VDDD at -25 kV, and then the solution is
   near 1e29 V. The gate current of the thin-oxide buffer devices reaches 1e62 A there, and the
   next evaluation is NaN.
#. The step is cut to 0.125 us, and the first evaluation of the retry sees exactly the voltages of
   the failed attempt's last iterate, so every retry is NaN.

kn lies between XMKN (gate q, off while q is low) and XMKNE (gate enb), and nothing else holds it
when cold. In the iterate before the jump, XMKNE carries 29 nA in weak inversion with qb as its
source. The Newton update on kn is then the change of XMKNE's gate-source voltage times its gm/gds.
At that bias (ss, -40 C) gm/gds is 163 (1.10 uS over 6.7 nS, an operating point of the device on
its own), and kn moved by 190 V for a 1.17 V move of qb, a ratio of 162.

So kn is a node with almost no DC conductance when cold, but it is not the cause on its own. The
same reproducer built on the tt folder of that run (tt, 27 C, same tolerances) also stops, at
31.15 us with the installed models. With the printing copy it stops at 30.67 us, and there the
runaway starts in the comparator's second stage (o2c at -243 V in the fifth iterate of a 1 us step
into a decision) and reaches the hold block and NaN within the same attempt. The checks below were
each run once on the slow reproducer:

.. list-table::
   :header-rows: 1
   :widths: 46 24

   * - Change
     - Result
   * - ``rshunt=1e12`` / ``rshunt=1e9`` (1 nS on every node)
     - stop at 29.88 us / 30.54 us
   * - ``rshunt=1e7``
     - runs to 200 us in 970 points, but OUT never toggles after the release: 100 nS on every
       node stops the converter
   * - maximum step 0.25 us in place of 1 us
     - stop at 30.44 us
   * - ``itl4=4`` / ``itl4=100``
     - stop at 30.3959 us, both, the same as without
   * - blanking latch and keeper as inverters with transmission gates, so that no node sits
       between two series devices
     - stop at 29.90 us; the runaway then starts at o2c, hm, the tail and o1 and goes on through
       the XNOR's series nodes, and the 1 us attempt never converges

So the NaN is made by a Newton iteration that does not converge across a comparator decision
taken in one long step. The compiled PSP103 has no voltage limiting, so the iterates run to
hundreds of volts at high-impedance nodes of the comparator, where the gate current, impact
ionisation and GIDL terms overflow, and ngspice's OSDI retry starts from that iterate. With CI's
tolerances only the slow corner meets it; why cold makes it more likely was not measured (the
larger gm/gds of weakly conducting devices and the missing leakage beside them would fit). No
single node or shunt removes it. A design change would have to give
the comparator a decision that Newton can follow in a 1 us step; none was found yet.

Until the NaN is avoided, the slow-corner rows of the transient benches stand in the pending
list. CI runs gear with reltol 1e-4, KLU and xtrtol 2 (doc/ci_time.rst). In CI's whole run on
c230cd2 every whole-converter run at the slow corner stopped (frame at 430 us; ratio at 339, 430
and 707 us for 2, 10 and 100 pF; lambda at 87 and 214 us; cable at 68 us), and no run at tt or
fast stopped. The three slow ratio decks had stopped at the same times, to the last digit, when
they were run outside CI from another folder before that run.
