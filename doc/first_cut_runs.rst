First-cut runs
==============

These runs put the whole converter through the cases that the design review named but CI
does not cover. Every analog block is simulated as its schematic in ngspice, with junction
areas and estimated wire loads, and the sequencer runs as RTL through d_cosim. The core is
not drawn yet, so every figure on this page is a schematic figure. The runs were made once,
outside CI, with the models of the typical corner (3.3 V, 27 C, VDDD 1.2 V) unless the
table says otherwise.

The runs used the netlists and benches as they stood before the latest changes to the
comparator (wider pair, 28 uA tail), the OTA (filtered I_int bias), the wire loads of
zt_selector and zt_xfer, the benches (``set numdgt=15`` in frame, ratio, cable and lambda)
and the posts (``--after 30e-6``). The figures below therefore
describe the previous state. The section on the current netlists lists what was repeated.

The machine has 8 cores and was shared with other simulations during all runs (load average
between 4 and 10). We ran at most two of our own simulations at once, and the slow lambda
run alone. Wall times are therefore longer than on an idle machine and only roughly
comparable.

Results
-------

Vb1 and Vb2 measured 2.475 V and 0.825 V at 3.3 V, so the Vint window is 0.525 V to
2.775 V. Vmid measured 1.650 V. "Scratch" names a bench of the scratch configuration
described at the end of this page.

.. list-table::
   :header-rows: 1
   :widths: 22 6 14 30 7 21

   * - Run and command
     - Corner
     - Conditions
     - Figures
     - Wall time
     - Against the check
   * - Frame at the lightest load, scratch ``frame_light``:
       ``signoff sim signoff/scratch.toml frame_light --corner tt``
     - tt
     - Cx 0, Coff 0, Cref 15 pF, no cable, 1 ms
     - frames 2, M -6.4e-5, Toff 37.55 us, Tref 124.78 us, Tx 37.54 us; Vint 0.701 V to
       2.814 V; edges_max 1, edges_min 1; shortest half 4.64 us
     - 10 min 11 s
     - Frames and one edge per half pass. Vint window missed: 2.814 V is 39 mV above
       Vb1 + 0.3 V.
   * - Frame at the heaviest load, scratch ``frame_heavy``:
       ``signoff sim signoff/scratch.toml frame_heavy --corner tt``
     - tt
     - Cx 300 pF, Cp1 100 pF on DX, Coff 0, Cref 15 pF, 6.5 ms
     - frames 1 (the frame from 4.13 ms to 6.08 ms), M 20.123, Toff 39.82 us, Tref
       126.39 us, Tx 1782.0 us; Vint 0.616 V to 3.301 V (2.850 V after start-up);
       edges_max 1, edges_min 1; shortest half 4.91 us
     - 7 min 24 s
     - Frame decoded and one edge per half pass. Vint window missed: Vint sits at VDDA
       during start-up and reaches 2.850 V in every later frame.
   * - Ratio at 300 pF, bench ``ratio``: ``signoff sim signoff/zaptrace.toml ratio
       --corner tt --samples 0 -j 2 --at cx=150e-12,300e-12``
     - tt
     - Cx 300 pF, Coff 0, Cref 15 pF, no cable, 5.53 ms
     - M 0.167, err_pct 99.17
     - 6 min 20 s (both points)
     - Missed (0.5 %). OUT does not show a valid frame, see below.
   * - Ratio at 300 pF with more nodes saved, scratch ``ratio_halves``:
       ``signoff sim signoff/scratch.toml ratio_halves --corner tt``
     - tt
     - as the ratio at 300 pF
     - M 0.167, err_pct 99.17; Vint 0.614 V to 3.304 V; edges_max 1, edges_min 1;
       shortest half 0.32 us
     - 5 min 25 s
     - Missed (0.5 %, Vint window). The same waveform as the bench, see below.
   * - Ratio at 150 pF, bench ``ratio``, same command as above
     - tt
     - Cx 150 pF, Coff 0, Cref 15 pF, 3.08 ms
     - no value: "no complete frame (2 bad)"
     - (as above)
     - Missed as a run, because the bench ends too early for the decoder (see below).
   * - Ratio at 150 pF, scratch ``ratio_long``:
       ``signoff sim signoff/scratch.toml ratio_long --corner tt``
     - tt
     - Cx 150 pF, Coff 0, Cref 15 pF, 4.61 ms
     - M 10.0212, err_pct 0.212 (three whole frames, all with the same M)
     - 8 min 38 s
     - Pass (0.5 %)
   * - Lambda at 75 + 75 pF, bench ``lambda``: ``signoff sim signoff/zaptrace.toml lambda
       --corner tt --at c1=75e-12``
     - tt
     - Cx 0, 75 pF and 150 pF in one run, Coff 0, Cref 15 pF, 5.51 ms
     - no value: the post refused ``out.txt`` ("time not increasing"). From the same
       waveform by hand: M0 -6.4e-5, M1 5.00218, M12 10.02116, lambda about +1670 ppm
     - 17 min 52 s
     - Missed (200 ppm), both as a run and by the hand figure.
   * - Sensor plateau, scratch ``plateau``:
       ``signoff sim signoff/scratch.toml plateau --corner tt``
     - tt
     - Cx 1 pF, Cp1 100 pF on DX, Coff 0, Cref 15 pF, 1 ms
     - lowest Vint during B transfers 1.964 V, highest during A transfers 1.487 V, Vmid
       1.650 V; Vint 0.701 V to 2.792 V; edges_max 1; shortest half 4.64 us
     - 8 min 30 s
     - Regulation level passes on both sides of Vmid (0.31 V and 0.16 V of margin). One
       edge per half passes. Vint window missed by 17 mV (2.792 V).
   * - Lambda at the slow corner, bench ``lambda``: ``signoff sim signoff/zaptrace.toml
       lambda --corner slow --at c1=75e-12``
     - slow
     - ss, 3.0 V, -40 C, res and cap wcs, c1 75 pF
     - no value: "Timestep too small" at 222.4 us of the planned 5.51 ms
     - 4 min 21 s to the failure
     - Missed. lambda_ppm was not produced, and the 8 minute bar can't be judged because
       the run did not finish. The same bench took 17 min 52 s at tt.
   * - Frame at the lightest load at the slow corner, scratch ``frame_light``:
       ``signoff sim signoff/scratch.toml frame_light --corner slow``
     - slow
     - as the lightest-load frame, at ss, 3.0 V, -40 C
     - no value: "Timestep too small" at 232.0 us of 1 ms. Up to there Vint 0.614 V to
       3.005 V
     - 4 min 6 s to the failure
     - Missed. Vint also leaves the window (Vb1 + 0.3 V is 2.55 V at 3.0 V).

Findings
--------

**Ratio at 300 pF without cable.** OUT repeats the intervals 340.9, 19.9, 126.4 and
1311.1 us, where a frame of 19.9, 19.9, 126.4 and about 1770 us is expected. The decoder
then takes 19.9 and 126.4 us as the marker pair, which gives the M of 0.167. A scratch copy
of the bench that also saves the comparator, Vint and DX (``ratio_halves``, same M) shows
why. The A transfers of the sensor are normal (449 us). In each B period the sensor and Co2
fall at the comparator's rising edge, and DX drops from 3.3 V to 0.43 V within about
1.1 us. Vint, which had stepped up to 2.08 V, is pulled back through Vmid (to 1.52 V), so
the comparator toggles twice more (halves of 0.92 us and 0.32 us). Vint then saturates at
VDDA (3.30 V) while DX creeps back up to about 0.8 V. The sequencer counts the extra pair
of toggles as a period, so the sensor channel ends one transfer early and the cut transfer
spills into the next channel. The halves check still reports one crossing per half,
because Vint really crosses Vmid in each of the short halves. The shortest half (0.32 us)
is the sign. With
100 pF of cable on DX (the heavy frame run) the same Cx behaves normally.

**Vint above Vb1 + 0.3 V.** In every typical-corner run that saved Vint, it overshoots for
a moment just after the comparator's rising edge that starts a B period of the reference
channel, when Cref and Co2 fall together. The peak is 2.814 V (22 ns wide) with Cx 0,
2.792 V with Cx 1 pF, and 2.850 V and 2.846 V (1.2 to 1.3 us wide) with 300 pF on the
sense node, with and without cable. The lowest Vint stays above Vb2 - 0.3 V in every run
(0.614 V at worst). At the slow corner the same B periods of the
reference channel hold Vint at VDDA (3.005 V) for about 10 us each (from 95.8 us and from
155.5 us).

**Start-up with 300 pF and cable.** After the supply ramp Vint goes to VDDA within 10 us and
stays there until about 230 us, with the comparator high. Conversion then starts normally.

**Decoder and bench length.** After the supply ramp OUT has a short pulse at 1 us and a
start-up span of four intervals. The frame decoder rejects that span and also the frame
right after it, so a run must hold at least two whole frames after start-up. The ratio bench
at 150 pF ends after one whole frame. The Cx = 0 segment of the lambda bench at 75 pF holds
two whole frames, but the first follows the start-up span and the first capacitor joins in
the middle of the third, which hides the marker that should close the second. Neither bench
gives a value. The scratch ratio bench, which only runs longer
(40 us + 3.3 frames), gives 0.212 % from three identical frames.

**Lambda at the typical corner.** ngspice stores more time points than ``wrdata`` can print
apart at 11 digits when the second bench switch closes (2.4657 ms), so 22 rows of ``out.txt``
repeat a time and the post stops. We removed those rows by hand and read M from every frame
that has the Toff/2, Toff/2, Tref, Tx pattern. M at 75 pF is 5.00218 (0.04 % high) and at
150 pF 10.02116 (0.21 % high), both from one frame, so the gain error grows with Cx and
lambda is about +1670 ppm. This is a hand figure from the bench's own waveform and is not a
substitute for the bench's value.

**Slow corner.** The lambda run stopped with "Timestep too small" (step 1.25e-18 s) at
222.4 us, while Cx was still 0 and before either bench switch had moved. OUT had toggled
normally up to that point (rising edges at 45.6, 64.8 and 184.1 us). To see whether the
bench switches play a part, we ran the lightest-load frame deck at the slow corner as well.
It stopped in the same way at 232.0 us, in the offset channel, with Vint 9 mV short of
Vmid at the end of a low half. The failure therefore comes with the converter at this
corner and not with the lambda bench's switches.

Sensor plateau with 1 pF behind 100 pF of cable
-----------------------------------------------

The transfer windows are the times that DX spends between 5 % and 95 % of VDDA. Vint does
not settle on a flat level during a transfer. DX moves at about 1.1 V/us, so the sensor
supplies only about half of I_int, and Vint keeps moving towards Vmid at about 0.07 V/us
(I_int alone gives 0.11 V/us). The transfer still ends well before Vint reaches Vmid.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Transfer
     - Vint at start
     - Vint at end
     - Reference level
     - Margin to Vmid
   * - B period, DX falling (8 transfers)
     - 2.160 V
     - 1.964 V
     - Vb1 2.475 V
     - 0.313 V above
   * - A period, DX rising (8 transfers)
     - 1.212 V
     - 1.487 V
     - Vb2 0.825 V
     - 0.163 V below

Between 20 % and 80 % of the DX swing Vint stays between 1.990 V and 2.109 V in B periods
and between 1.312 V and 1.455 V in A periods. All sixteen transfers agree within 13 mV.

Scratch configuration
---------------------

The scratch benches were not committed. ``signoff/scratch.toml`` is a copy of
``signoff/zaptrace.toml`` with the benches below added. Each deck is the committed bench
with the change listed, and each post runs the same ``python3 -m zaptrace`` commands as the
committed bench with the values listed.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Bench
     - Based on
     - Change
   * - ``frame_light``
     - ``frame.sp``
     - ``.param cx=0``; post ``frames --cx 0 --cref 15e-12`` and ``halves --after 60e-6``
   * - ``frame_heavy``
     - ``frame.sp``
     - ``.param cx=300p cp1=100p``, ``.tran 20n 6.5m 0 1u``; post ``frames --cx 300e-12``
       and ``halves`` as in ``frame``
   * - ``plateau``
     - ``frame.sp``
     - ``.param cx=1p cp1=100p``; also saves Vb1, Vb2, SEL_X, CO1, CO2, DRV and DX to
       ``plateau.txt``; post ``halves`` as in ``frame``, and the transfer windows read from
       ``plateau.txt`` by a short script
   * - ``ratio_long``
     - ``ratio.sp``
     - ``.param cx=150p``, ``tstop = 40u + 3.3*tframe``; post ``ratio --cx 150e-12``
   * - ``ratio_halves``
     - ``ratio.sp``
     - ``.param cx=300p``; also saves CMP, Vint, Vmid, SEL_X, SEL_OFF and DX; post
       ``ratio --cx 300e-12`` and ``halves --after 60e-6``

Current netlists
----------------

Four of the runs were repeated at tt on the netlists, benches and configuration that
include the changes listed at the top. The scratch benches are the same as above. The
picture changes at 300 pF without cable: the sensor channel now decodes, but M is 1.2 %
high, and the 150 pF point now misses too.

.. list-table::
   :header-rows: 1
   :widths: 30 40 8 22

   * - Run and command
     - Figures
     - Wall time
     - Against the check
   * - Ratio at 300 pF: ``signoff sim signoff/zaptrace.toml ratio --corner tt --samples 0
       --at cx=300e-12``
     - M 20.243, err_pct 1.216 (Toff 39.97 us, Tref 127.04 us, Tx 1802.5 us)
     - 5 min 34 s
     - Missed (0.5 %)
   * - Ratio at 150 pF: ``signoff sim signoff/zaptrace.toml ratio --corner tt --samples 0
       --at cx=150e-12``
     - M 10.060, err_pct 0.595
     - 5 min 55 s
     - Missed (0.5 %)
   * - Frame at the lightest load, scratch ``frame_light``
     - frames 2, M -5.6e-5; Vint 0.705 V to 2.763 V; edges_max 1, edges_min 1; shortest
       half 4.62 us
     - 8 min 45 s
     - Pass (frames, one edge per half, Vint window with 12 mV to spare)
   * - Frame at the heaviest load, scratch ``frame_heavy``
     - frames 1, M 20.244; Vint 0.617 V to 3.301 V (2.832 V after start-up); edges_max 1,
       edges_min 1; shortest half 4.68 us
     - 8 min 10 s
     - Frame and one edge per half pass. Vint window missed: VDDA until 246 us
       during start-up, then 2.832 V in the reference channel's B periods.

The lambda benches, the sensor plateau and the slow corner were not repeated on these
netlists. The estimated wire loads inside zt_ota and zt_comp, and the shunt in the loop bench,
came after these runs; the figures of CI's run on the final netlists are in the README.

Not run
-------

No run was made at the fast corner and none with mismatch samples. At the slow corner only
the lambda bench and the lightest-load frame were started, and neither finished. The
bench's own lambda figure at 75 + 75 pF (at tt and at slow) and the slow corner's wall time
are therefore still open.

CI's whole run on the final netlists (README, results) later ran the lambda bench at every
corner. At 75 + 75 pF it still gave no value, and it took 38 min 37 s at the slow corner with
eight runs side by side on 8 cores (17 min 48 s at tt); both stand in ``signoff/pending``.
