Design review
=============

The plan was reviewed three times: twice before and during the first cut, and once more for its
second revision. Each finding below was worked
through with a concrete case. The last column names the bench, run or test that covers it,
or says that it is still to come. Rows of the specification that are not met yet stand in
``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - With I_int 5 uA, Co 1 pF and Cint 6 pF a Co-only half lasts 1.5 us, while S settles
       with up to 0.7 us at 150 pF. The charge left at the comparator edge gives Toff
       another constant than Tref and Tx: 0.3 % ratio error at 100 pF.
     - serious
     - I_int 2 uA, Co 3 pF, Cint 18 pF; settling rule with the virtual-ground resistance
     - ratio at 100 pF and lambda at 75+75 pF (CI, every corner); the point Coff 0,
       Cref 15 pF, Cx 150 pF outside CI
   * - O2
     - The rising transfer is followed by the fall at the next edge. With 4.5 kOhm in
       series, 2.1 mV stays on 150 pF: lambda about -500 ppm.
     - serious
     - Same values; 6.75 us of tail after regulation against a time constant under 0.6 us
     - lambda at 75+75 pF
   * - O3
     - A hard Co edge kicks Vint back through the threshold; the comparator toggles twice.
     - serious
     - Slew-limited Co drivers and comparator blanking
     - frame prints edges_max (exactly one crossing per half); runs at Cx = Coff = 0 and at
       300 pF with 100 pF of cable outside CI
   * - O4
     - The first-order period leaves out the charge that moves S at each reversal, about
       5 % at 10 pF.
     - moderate
     - Full period equation in the plan
     - model_period; the model is not built yet
   * - O5
     - OUT toggling every period pair in the offset channel gives no frame marker.
     - moderate
     - Offset channel: OUT high in A periods, low in B periods
     - Python tests of the decoder with Cx = 0; frame bench
   * - L1
     - At each decision the whole sensor sits on S (up to 318 pF), so the integrator lags
       by up to a fifth of the shortest half, and the all-short offset channel lags
       differently: -0.6 to -1.5 % ratio error at 100 pF.
     - serious
     - Lag rule; Co 3 pF and Cint 18 pF; electrode paths to a rail under 0.5 kOhm
       unselected (180 Ohm at 3.0 V, -40 C with the clamp, from a DC run of the selector and clamp schematics); OTA stable with 8 to 320 pF
     - ratio at 100 pF, lambda at 75+75 pF, ota bench at 8 and 320 pF; ratio record at
       300 pF outside CI
   * - L2
     - The integrator delay, taken as a constant, adds about 5 % at 10 pF and moves with
       C_S and GBW.
     - serious
     - The model steps each half with the lag
     - model_period; the model is not built yet
   * - L3
     - At full steer 93 uA reach S and carry Vint 1.07 V past Vb1 even at 10 pF.
     - moderate
     - Shaped drive and the delayed hand-over
     - frame prints Vint's extremes; Cx 300 pF with and without 100 pF of cable outside CI
   * - B1
     - A fully steered pair needs gm/I of 12 to 33 /V at regulation, so the loop crosses at
       1.6 to 4.4 MHz against 0.48 MHz of beta GBW: 20 to 39 deg of phase margin.
     - serious
     - Shaped drive with a low gm/I at regulation; OTA and loop for C_S from 6 to 320 pF
     - loop bench, sensor and reference transfers, both halves
   * - B2
     - The loop point Cx 1 pF with Cp1 100 pF needs n >= 101; with n = 20 there is no
       regulation point.
     - serious
     - Peak drive of about 125 I_int at tt
     - loop at (1 pF, 100 pF); the regulation level of Vint at that point outside CI
   * - B3
     - The settling budget used a whole half as its window; Appendix A's window is the
       1.3 us after regulation. About 179 ppm is left on 150 pF at the slow corner.
     - serious
     - Settling rule at the slow corner with M6's triode resistance
     - lambda and cable at the slow corner
   * - B4
     - The fully steered burst pushes 95 uA into S and overshoots Vint by volts.
     - moderate
     - Shaped drive, OTA of 80 uA, delayed hand-over
     - frame's Vint extremes; 300 pF with 100 pF of cable outside CI

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2.1
     - At 3.0 V with Cx = 300 pF the N half turns on while Co2 is still ramping, sees 0.75 V of
       lag and sinks over 200 uA; with 0.3 us of integrator lag Vint heads above the supply.
     - serious
     - The stage starts about 0.6 us after the edge and its tail rises over about 0.5 us (soft
       start), and the integrator OTA has a class-AB output. In the burst bench (schematic) Vint
       stays within Vb1 + 0.16 V and Vb2 - 0.18 V, and S within 36 mV of Vmid, at every corner,
       with 300 pF, 300 pF behind 100 pF and 1 pF behind 100 pF. A longer delay was tried and
       made the burst larger (``doc/transfer_runs.rst``).
     - burst bench at every corner (CI); frame and ratio print Vint's extremes and S's
       excursion; whole-converter runs at 300 pF outside CI are still to be made
   * - R2.2
     - The accuracy rows run on the schematic core, while the requirements want them with the
       core extracted. A 20 fF asymmetry of DX and DOFF to SNS is a 1 % error at 2 pF.
     - serious
     - zt_core is drawn, and the models configuration gives it its layout key, so every
       transistor row simulates the core as extracted (capacitance only). The extracted
       differential pin capacitances have a row of their own.
     - every transistor row; pin_cap_dx and pin_cap_dref in ``signoff/zt_core.toml``
   * - R2.3
     - The chop order + - + - leaves about 120 ppm of a 50 Hz pickup of 10 nA at 100 pF, where
       + - - + leaves about 5 ns a cycle.
     - moderate
     - + - - + restored. The sequencer runs A B B A and asserts HOLD in the low half of the
       first B and in the high half that opens each channel. zt_hold then cuts SNS off from
       S, holds it at S's level with a class-AB follower and returns the drive line to its
       rail.
     - the sequencer's reset test and cosimulation smoke test, the hold bench, the
       interference bench and its own row (at most 20 ppm at tt): 4.15 ppm in a single run on
       the first A B B A netlist, 29.5 ppm in CI's whole run on c230cd2, so still open (pending)

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3.1
     - At 3.6 V, 125 C with Cx = 300 pF the burst rule allows only 12 uA into S. Started at the
       edge, the stage sees 0.885 V of lag, pushes about 30 pC and Vint clips; a 1 us gate ramp
       alone still leaves Vb1 + 0.27 to 0.4 V.
     - serious
     - As R2.1: delayed start, soft start of the tail, class-AB output. At the fast corner the
       burst bench gives Vint at most Vb1 + 0.16 V with 300 pF, with or without cable.
     - burst bench at every corner (CI)
   * - R3.2
     - At 3.0 V with 300 pF, 100 pF of cable and a large Cp2, the hidden return and the hold
       buffer are still 7 to 10 mV off at the reconnection: M about 3 to 4 % low.
     - serious
     - I_int is halved while HOLD is high, so a hidden half lasts about 9 us. The return source
       gives about 300 uA up and 330 uA down and stops after a one-shot of about 4.3 us. In the
       hold bench (schematic, 300 pF, 100 pF of cable, 100 pF of Cp2) the sense pin is within
       0.002 mV of its static level and the electrode within 0.01 mV of its rail at the
       reconnection, at every corner.
     - hold bench at every corner; the interference bench
   * - R3.3
     - Nothing orders the return source after the S switch; 0.5 ns of overlap leaks a
       channel-dependent 0.18 pC into Cint at 2 pF.
     - serious
     - zt_hold opens the S switch 3 to 5 ns after HOLD rises, connects the buffer 16 to 22 ns
       after HOLD and starts the return 54 to 98 ns after the opening (hold bench, slow to
       fast). When HOLD falls the return is gated off at once, and the S switch closes a few
       ns after the buffer has let go. The opening was first about 150 ns after HOLD, which let
       the electrode's start and the Co step reach Cint (doc/hidden_returns.rst).
     - hold bench (return start after the switch opens); frame prints s_switch_fc, the
       largest charge through the S switch during one HOLD (with the slow gate edges it reads
       about 0, and the hold bench's charge into S, 9 to 18 fC, is the figure that counts)

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q6.4
     - The plan allowed Vint 0.3 V past Vb1 and Vb2; 300 pF behind 100 pF went 232 mV above Vb1
       and 286 mV below Vb2.
     - serious
     - Stage references 0.1 VDDA inside; smaller M5, M5p
     - swing rows, every corner
