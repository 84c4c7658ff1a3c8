Porting note
============

zaptrace-cap ports the front end of "Features and Design Constraints for an Optimized SC
Front-End Circuit for Capacitive Sensors With a Wide Dynamic Range" (Heidary and Meijer,
Sections II, III and Appendix A) from a 5 V, 0.7 um process to the sg13_hv devices of IHP
SG13G2 at 3.0 to 3.6 V. The table lists each change, the value we chose and the reason. The
values are those of the netlists in ``cells/``. The stage's balance points quoted here come from
DC sweeps of the extracted zt_core with zt_bias at tt (Vint swept, the drive line held at
mid-rail); the other figures are from the schematic benches that the README's results table
names, unless a row names its run.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Change
     - Value here
     - Reason
   * - Swing limits Vb1 and Vb2, and the transfer stage's references
     - Vb1 and Vb2 at 0.75 and 0.25 VDDA, the references Vr1 and Vr2 at 0.65 and 0.35 VDDA,
       from one string of rhigh resistors (110, 44, 66, 66, 44 and 110 kOhm, 7.5 uA at 3.3 V);
       Vmid decoupled with 21 pF, Vr1 and Vr2 with 5.4 pF each
     - The paper's 4.5 V and 0.5 V do not fit in 3.0 V. The OTA swings from about 0.3 V to
       VDDA - 0.3 V at 3.0 V, and the accuracy of these levels does not enter the result. The
       stage settles about 0.2 V beyond its reference at I_int (DC sweep of the stage in the
       analog top, extracted core, tt), so its references sit 0.1 VDDA inside the swing limits.
   * - Integrator and Co capacitors
     - Cint 18 pF, Co1 = Co2 = 3.0 pF, all cap_cmim; I_int 2 uA in each direction
     - Cint is sized so that Vint stays between Vb1 and Vb2 with 300 pF of sensor and 100 pF of
       cable. The swing rows hold it there over the first whole frame after the release with Cx
       300 pF behind Cp1 100 pF: in runs of the swing deck outside CI (extracted core, 20 ns step)
       Vint stayed 114, 104 and 72 mV inside Vb1 and 105, 109 and 99 mV inside Vb2 at tt, slow
       and fast. The Co2 step, VDDA Co/Cint = VDDA/6, leaves Vint about 0.15 V short of the
       stage's balance point (tt), so the stage starts with a few I_int. A larger Cint would
       shrink the overshoot of a transfer but raise the jitter estimate, which grows with
       Cint/I_int. The shortest half is VDDA Co/I_int = 4.5 us at 3.0 V, which leaves room for
       the integrator lag with up to 320 pF on the sense node.
   * - Source resistor and shaped drive
     - rppd of 150 kOhm in the source of M5 and 200 kOhm in that of M5p; M6 40/0.6 um, M6p
       80/0.6 um, M5 4/1 um, M5p 12/1 um; mirror ratios k of 0.75 (N) and 1 (P); the pair
       transistor on Vr1 (Vr2) is 8 (16) times narrower than the one on Vint
     - M6 is driven through the M5 diode plus resistor, so its current grows much faster than
       the pair's output. The narrow pair transistor moves the balance point so that the
       stage gives I_int about 0.2 V beyond its reference and its peak only at large lag. The
       P half got the larger resistor and mirror ratio because its PMOS is weaker. M5 and M5p
       are small so that M6 conducts soon after the enable: with twice their length and width,
       the P half's M6 started 1.3 us late at the slow corner, I_int had widened the lag
       meanwhile, and a light electrode then got a burst (``doc/failures/vint_window.rst``).
   * - P half of the transfer stage
     - Mirror image of the N half, PMOS pair on Vint and Vr2
     - The sense pin stays on virtual ground, so the rising electrode edge is integrated
       too and must be throttled as well.
   * - Delayed hand-over and soft start of the transfer stage
     - DRV_UP reaches the two halves through a current-starved delay of about 0.6 us; each
       half's tail then rises over about 0.5 us, its gate relaxing from a local diode through
       0.5 MOhm onto 1 pF, from a divider that holds it just below threshold while the half is off
     - The stage must start only once the Co ramp (300 ns) has passed the integrator's lag.
       It must not start much later either, because I_int keeps widening the lag (0.11 V/us)
       and a later start meets a larger lag and a larger burst. The soft start lets the current
       into S rise no faster than the integrator follows. We chose it over a stage throttled
       by S's excursion because the class-AB integrator holds S within a few tens of mV during
       a transfer, too little to throttle on. Held at the rail while off, the tail gates gave
       up to 2.5 us of dead time at the slow corner before the current started.
   * - Class-AB integrator OTA
     - Folded-cascode first stage (PMOS pair 120/1 um at 16 uA), output pair M6/M7 of about
       35 uA idle set by translinear loops, Miller compensation of 2 x 1 pF to both output gates
     - The transfer current flows through Cint, so the output must source and sink more than
       the burst. The first cut's class-A output sourced 48 uA and let S dip 0.21 V at 100 pF.
       Its output current source sat on the filtered bias line and coupled each Vint step into
       the bias of the pair and the I_int replicas, which kept a memory of the previous half.
   * - Chop order
     - + - - + (A B B A) in every channel, with two hidden returns per channel: up in the
       low half of the first B, down in the high half that opens the next channel
     - + - - + cancels a linearly drifting pickup on SNS, which + - + - leaves. Two like
       transfers in a row need the electrode back at its rail without its charge reaching
       Cint, so during HOLD the sense pin is cut off from S and held at S's level, and the
       drive line is returned to its rail. I_int is halved in both hidden halves, so they
       last about 9 us at 3.0 V and the return settles inside them.
   * - Hidden returns (zt_hold)
     - S switch 48/144 um (72 Ohm at 3.0 V, -40 C). Class-AB follower from S in its own loop,
       reaching the sense pin through a small transmission gate of a few hundred Ohm. Return
       source of 300 uA up and 330 uA down (ss, -40 C), started some 55 to 100 ns after the S
       switch opens and on for a one-shot of 4.2 to 4.4 us
     - The follower runs all the time, so it is settled when HOLD rises, and the series gate
       keeps its loop stable from 0 to 420 pF on the pin. HOLD ends at a comparator edge that
       the analog side cannot predict, so the return source has a one-shot whose on-time
       grows with VDDA, as the charge to be returned does. The design note on the hidden
       returns gives the sequence and the block bench's figures.
   * - S switch opening at the comparator edge
     - The S switch opens 3 to 5 ns after HOLD rises, its gates driven from a copy of HOLD
       through 55 and 20 kOhm of rhigh; the follower connects 16 to 22 ns after HOLD
     - With the switch opening 150 ns after the edge, the electrode about to be returned moved
       charge through Cint in proportion to its capacitance, a gain error of 0.37 % at 100 pF
       (tt). The slow gate edges turn both devices off together, because a
       step of channel charge from the NMOS alone moved Vint back across Vmid. The design note
       on the hidden returns gives the runs.
   * - Comparator reference on the quiet side
     - Vmid drives the first-stage input device on the diode side, Vint the one on the output
       side; the output buffer takes the latch's other node
     - With Vmid on the output side, each decision kicked Vmid by about 3 mV through the
       swinging drain. S follows Vmid, so the charge on S at a decision depended on the length
       of the half before it (``doc/failures/co_half_memory.rst``).
   * - Slew-limited Co drivers and comparator blanking
     - Co ramps of about 300 ns (334 ns rising, 301 ns falling at tt), blanking of 340 ns
     - The sg13_hv logic edges would otherwise kick Vint back through the hysteresis.
   * - I_int sources
     - 2 uA sink and source with L = 4 um and about 420 kOhm of rppd in their sources,
       cascoded, gates from degenerated replicas through a 10 kHz filter, bypassed for the
       first 30 us; each source feeds two equal cascodes, one of which goes to the rail while
       HOLD is high
     - The flicker and resistor noise of the bias chain, integrated on Cint, set the jitter.
       The cascodes keep the steered drains off the filtered gates, so I_int does not follow
       the duty of the halves. The first cut's 2 kHz filter settled too slowly for the first
       frame (M moved by 240 ppm from the first frame to the second at 10 pF), so the filter
       is faster and the bias line's own filter resistor, the largest noise source, is gone.
   * - Logic supply
     - Sequencer at 1.2 V, level shifters to VDDA
     - The kit's standard cells are 1.2 V cells.
