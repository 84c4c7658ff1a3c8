Model bench
===========

The model bench holds the real-number model to the transistors on one figure, the chopper-cycle
period at 10 pF (the specification's model row, at most 0.5 %). It is a command bench
(``python3 -m zaptrace.model_bench``) with the six leaf cells in its cell list, so every
simulation in it takes the corner's models and the extracted zt_core from signoff. It makes three
steps at each corner:

1. Block runs (``python3 -m zaptrace.model_params``) simulate the cells at the corner and write
   ``params.json``, one value for each key that the model reads.
2. A short transistor run of the whole converter (``benches/model_tran.sp``) gives the first
   10 pF chopper cycle after the reset release.
3. The model runs with the same capacitors, and the bench prints both periods and
   ``period_err_pct``.

Block runs
----------

Each deck in ``benches/model`` has a title line and no models or cells of its own. The command
writes it out behind ``.include`` lines for ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and
appends the corner's supplies. A deck that includes a level above the listed cells
(``zaptrace_cap``, ``digital.inc``) gets that file inlined, while the kit's ``.lib`` lines and the
files of the listed cells are dropped. Any ngspice error, a failed measure or a missing figure
stops the command with exit code 1.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Keys
     - Deck
     - Method
   * - ``i_int_*``
     - iint.sp
     - zt_ota with zt_bias, S held at Vmid by a source, DC at both DIR levels, HOLD low and high
   * - ``co1_f``, ``co2_f``, ``vco_v``
     - co.sp
     - charge of each Co edge into S held at Vmid, against the swing of its bottom plate
   * - ``cint_f``, ``cs_fixed_f``, ``cs_hold_f``
     - caps.sp
     - the analog top with S and Vint held by sources, AC at 100 kHz with Vint a quarter turn
       ahead of S, HOLD low and high, no sensor on SNS
   * - ``gbw_hz``
     - gbw.sp
     - the analog top closed at DC through an inductor, the bench's sensor and cable on SNS,
       200 kHz times the OTA's gain there
   * - ``vmid_v``, ``thr_*``
     - thresholds.sp
     - zt_comp with zt_bias, the down-shifter and the OTA, Vint ramped at a fifth of its
       operating slope
   * - ``delay_*``
     - delay.sp
     - Vint ramped at its operating slope through zt_comp, the level shifters and the sequencer
       of ``benches/digital.inc`` to the DIR edge at the analog side
   * - ``vdrv_v``
     - drive.sp
     - the extracted core driving 10 pF at full drive, both rails
   * - (record)
     - hold.sp
     - delay from HOLD to the gate of the S switch, opening and closing

The thresholds are taken at a slower ramp than the delay, and the delay is measured from those
thresholds on the operating slope. The comparator's own delay is therefore split between the
two, but a Vint that crosses the thresholds at the operating slope reaches the drive edge at the
simulated time. The delay includes 2.2 ns from the XSPICE bridges and the cosimulated sequencer
(``bridge_delay_*``).

Results of the block runs on commit c67d31f, the schematic with the extracted core. The tt column
is from ``signoff sim signoff/zaptrace.toml model --corner tt``; slow and fast are from
``python3 -m zaptrace.model_params`` run as a command bench at those corners.

.. list-table::
   :header-rows: 1

   * - Key
     - tt
     - slow
     - fast
   * - i_int_high_a
     - 2.1816 uA
     - 2.0928 uA
     - 2.2488 uA
   * - i_int_low_a
     - 2.3080 uA
     - 2.2488 uA
     - 2.3625 uA
   * - i_int_high_hold_a
     - 1.0856 uA
     - 1.0429 uA
     - 1.1174 uA
   * - i_int_low_hold_a
     - 1.0797 uA
     - 1.0310 uA
     - 1.1101 uA
   * - gbw_hz
     - 12.09 MHz
     - 12.81 MHz
     - 10.85 MHz
   * - cint_f
     - 18.00 pF
     - 19.80 pF
     - 16.20 pF
   * - co1_f, co2_f
     - 3.007 pF
     - 3.306 pF
     - 2.705 pF
   * - cs_fixed_f
     - 7.544 pF
     - 8.191 pF
     - 6.882 pF
   * - cs_hold_f
     - 6.931 pF
     - 7.594 pF
     - 6.265 pF
   * - vmid_v
     - 1.650 V
     - 1.500 V
     - 1.800 V
   * - thr_rise_v - vmid_v
     - 15.4 mV
     - 13.5 mV
     - 18.5 mV
   * - thr_fall_v - vmid_v
     - -15.8 mV
     - -13.9 mV
     - -18.9 mV
   * - delay_rise_s
     - 37.8 ns
     - 36.8 ns
     - 40.5 ns
   * - delay_fall_s
     - 34.1 ns
     - 34.6 ns
     - 34.0 ns
   * - vco_v, vdrv_v
     - 3.300 V
     - 3.000 V
     - 3.600 V
   * - S switch opens after HOLD
     - 153 ns
     - 153 ns
     - 156 ns

All block runs together took 45 s of one core at tt alone, and 55 s (``blocks_cpu_s``) beside
another run. Most of it goes into the two analog-top
operating points of caps.sp and the one of gbw.sp (about 5 s each, all in dynamic gmin stepping)
and into the comparator edges of the two ramp decks.

Transistor run
--------------

The row asks for the period at 10 pF. The sensor channel comes third in a frame, so we put 10 pF
on DOFF as well (Coff 10 pF, Cref 15 pF, Cx 10 pF) and stop the run at the third rising edge of
OUT after the release. The first two intervals are the two halves of the offset channel's
chopper cycle, the first with both hidden halves in it. The release is at 40 us; against 60 us
the cycle moved by 28 ppm. At tt the run simulates 0.15 ms (the frame bench some 0.65 ms) and took
175 s of one core (``transistor_cpu_s``), and the cycle is 105.647 us (56.872 us + 48.775 us).

With Cx 0 the model's frames do not decode, because its sensor channel is then shorter than half
the offset channel and looks like a frame marker. With Cx 0 the transistor cycle was 0.34 %
longer (106.010 us), all of it in the first interval, which holds the hidden halves.

Model against transistors
-------------------------

Since zt_hold opens the S switch at the edge of a hidden half (``doc/hidden_returns.rst``), the
model and the transistors agree at every corner. The whole ``.ci/run`` on a clean clone of
2929311 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - period_err_pct
   * - tt
     - 107.457 us
     - 107.517 us
     - 0.056
   * - slow
     - 105.586 us
     - 105.666 us
     - 0.076
   * - fast
     - 109.400 us
     - 109.401 us
     - 0.001

At the slow corner this short run is the only whole-converter run of CI that goes through, the
others stop with the NaN of doc/slow_corner_nan.rst. The planted fault that ties the OTA's HOLD
input low in the analog top runs the hidden halves at full current on transistors only, since the
block run drives HOLD itself. It gave 11.3 % at tt before the change to zt_hold
(``signoff sim`` on a patched copy of 6f95106, outside CI).

Before that change
------------------

A scratch copy of this branch (29c5e16) with the model's files added (model branch at 0041c84)
gave, with ``signoff sim signoff/zaptrace.toml model --corner tt``, a model cycle of 107.517 us against
105.647 us, so ``period_err_pct`` = 1.77, against the limit of 0.5. At fast it gave 109.400 us
against 107.200 us, 2.05 %. The slow corner was not run, because the whole converter stops there
with the NaN of doc/slow_corner_nan.rst. CMP saved in a copy of the
transistor deck shows where the difference is:

.. list-table::
   :header-rows: 1

   * - Half of the offset channel
     - Transistors
     - Model
   * - A1 high (hidden, opens the channel)
     - 8.793 us
     - 9.830 us
   * - A1 low (DOFF rises)
     - 18.906 us
     - 18.964 us
   * - B1 high (DOFF falls)
     - 20.101 us
     - 20.105 us
   * - B1 low (hidden)
     - 9.072 us
     - 9.873 us
   * - B2 high (DOFF falls)
     - 20.098 us
     - 20.057 us
   * - B2 low
     - 4.703 us
     - 4.706 us
   * - A2 high
     - 4.977 us
     - 4.978 us
   * - A2 low (DOFF rises)
     - 18.997 us
     - 19.004 us

The six ordinary halves agree within 0.31 %, and the two hidden halves are 1.04 us and 0.80 us
shorter on transistors, which is nearly all of the difference (1.84 of 1.87 us). The likely
cause: the S switch opens 153 ns after HOLD, when the Co ramp that starts with HOLD has moved S
away from Vmid (by -41 mV and +12 mV in this run), so part of the Co charge stays on the SNS side
of the switch, where the hold buffer takes it, and never reaches Cint.

A scratch deck outside the bench supports this (tt, zt_bias, zt_ota and zt_hold, 40 pF from SNS
to ground, 10 pF on DRV, the integrator closed at DC through an inductor). It starts a high half
at 2 us (DIR low, and Co1 falling or held) with HOLD low or high, and reads Vint 4 us later.
Against the same half without HOLD, and after the halved I_int is taken out, HOLD left 0.16 pC
less on Cint without the Co edge and 1.33 pC less with it. The 1.17 pC that goes with the Co edge
is close to the 1.13 pC (1.04 us at 1.086 uA) that the opening hidden half of the transistor run
lacks.

The model has no opening delay and no charge split at the switch, so its hidden halves carry the
whole Co charge. Rather than give the model a switch delay, zt_hold now opens the switch at the
edge, which also removed the growth of the hidden halves with the returned electrode's
capacitance. The bench still records ``hold_open_delay_s``.
