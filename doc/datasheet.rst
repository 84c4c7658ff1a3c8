zaptrace-cap datasheet
======================

zaptrace-cap converts a sensor capacitance into the period of a digital square wave. It is a
throttled charge-transfer relaxation oscillator for capacitive sensors of 1 to 300 pF, built with
sg13_hv devices on IHP SG13G2 and running from 3.0 to 3.6 V over -40 to 125 C. The sensor's own
charge is pumped into an integrator, and negative feedback limits the transfer current so that the
integrator follows every transfer. A microcontroller reads three periods per frame from OUT
(offset, reference and sensor) and forms

    M = (Tx - Toff) / (Tref - Toff) = Cx / Cref

which removes the converter's offset and gain. The front end follows "Features and Design
Constraints for an Optimized SC Front-End Circuit for Capacitive Sensors With a Wide Dynamic Range"
(Heidary and Meijer), Sections II and III and Appendix A.

Block diagram
-------------

::

     DOFF   DREF   DX                    SNS
      |      |      |                     |
   [clamp][clamp][clamp]               [clamp]          zt_clamp: series rppd, ggNMOS, ggPMOS
      |      |      |                     | sn
   +--+------+------+--+              [zt_hold]  S switch, hold buffer, return source on DRV
   |    zt_selector    |                  | S (virtual ground at Vmid)
   +---------+---------+                  |
             | DRV                        +--||-- Cint --+
   +---------+---------+                  |              |
   | zt_xfer           |<---- Vint -------+--[zt_ota]----+--> Vint --> [zt_comp] --> CMP
   | N half near Vr1   |    Co1, Co2 slew-limited drivers, I_int up/down by DIR      |
   | P half near Vr2   |                                                           v
   +-------------------+   zt_bias: IBIAS mirrors, Vb1 to Vb2 string     [zt_levelshift]
                                                                                   |
                                    zt_sequencer (SystemVerilog, 1.2 V) <----------+--> OUT

zt_core holds the selector, the four clamps and the transfer stage, and is the drawn part of the
IP. The sequencer is synthesised from ``rtl/zt_sequencer.sv`` on the kit's 1.2 V cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - VDDA, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and the one ground of the IP
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer and the low side of the level shifters
   * - IBIAS
     - input
     - sinks 2 uA
     - bias current into an NMOS diode, the source of every bias
   * - DOFF, DREF, DX
     - output
     - 0 to VDDA
     - drive electrodes of Coff, Cref and Cx
   * - SNS
     - input
     - VDDA/2
     - common sense electrode
   * - OUT
     - output
     - VDDD
     - period-modulated output, four intervals per frame
   * - RST_N
     - input
     - VDDD
     - asynchronous reset of the sequencer, low while the supplies settle

Operation
---------

The sense electrode SNS sits on the integrator's virtual ground S. The selected drive electrode
is switched between VSS and VDDA, and the other two are held at VSS. Every edge of the selected
electrode puts Cx VDDA of charge into S, which steps Vint, and I_int ramps Vint back to Vmid, where
the comparator toggles and the sequencer starts the next half. The transfer stage (M1 to M6 in the
reference paper) moves the electrode with a current that falls as Vint nears the stage's
references Vr1 and Vr2, so a large sensor is moved slowly and the integrator never runs out of
range. The references sit 0.1 VDDA inside the swing limits Vb1 (0.75 VDDA) and Vb2 (0.25 VDDA), and
Vint stays between the swing limits with sensors up to 300 pF behind 100 pF of cable. Every half also carries
one edge of Co1 or Co2 (3 pF each), so a half never lasts less than VDDA Co/I_int, about 4.5 us at
3.0 V.

Each channel is one chopper cycle of four periods in the order A B B A (+ - - +), which cancels a
constant and a linearly drifting pickup current on SNS. Between the two B periods and at the end
of the channel the electrode is brought back to its rail behind HOLD: zt_hold opens the switch
between SNS and S, holds SNS at S's level with its buffer, and returns DRV to the rail with its own
source, so the returned charge never reaches Cint. I_int runs at half current in these two hidden
halves, which are alike in every channel and cancel in M.

OUT is high in the first and third periods of the offset channel and in the first two periods of
the reference and sensor channels, so a frame on OUT is four rising-to-rising intervals: two short
ones whose sum is Toff, then Tref and Tx. The first short interval is the longer, since it holds
both of the offset channel's hidden halves: with Cx 10 pF, Cref 15 pF and Coff 0 they last 29.24
and 19.31 us at tt and 28.15 and 18.68 us at fast (frame bench of the run in the results below),
and 30.35 and 19.86 us at the slow corner (the same deck with a 20 ns step, outside CI). A
microcontroller must add the two to get Toff, never double one of them. The two short intervals
mark the frame, also with Cx = 0.

To first order a chopper cycle lasts

    T = 4 VDDA (Co1 + Co2 + Cx) / I_int + 2 VDDA Co / I_int

with I_int = 2 uA, plus the hysteresis, four comparator-to-drive delays and the integrator's lag.
These add the same time to every channel of a frame and cancel in M. At 3.3 V the sensor's period
is about 26 us at 10 pF and 175 us at 100 pF, and a frame with Cx = 10 pF and Cref = 15 pF lasts
about 0.28 ms.

Start-up: VDDD comes up first and then VDDA, and RST_N is held low until the analog side has
settled (60 us after the start of the ramp in every bench). The IP has no power-on reset of its
own.

Real-number model
-----------------

``model/zt_analog.sv`` is a real-number SystemVerilog model of the analog part that runs under
the real sequencer (``doc/model.rst``). It steps Vint with every charge that reaches S, ramps it
with I_int, carries the integrator's lag from half to half and runs the comparator with its
hysteresis and delay. Its parameters come from block runs of the cells at the same corner
(``doc/model_bench.rst``), never from constants fitted to the result. The model bench compares
its chopper-cycle period at 10 pF with a short transistor run at each corner.

The model has no term that differs between the three channels of a frame, so its M equals
Cx/Cref within 0.03 ppm and its lambda stays within 0.03 ppm over pairs from 1 to 300 pF. The
transistor lambda comes from effects that the model leaves out, so the model's lambda row
says little about the converter.

Results
-------

The table below is generated from signoff's values of a whole ``.ci/run`` on a clean clone of
commit 5266ada (``python3 -m zaptrace.datasheet``), run outside CI's own job. Every transistor row
simulates the extracted zt_core, capacitance only, with every other block as its schematic. A
row's figure is the worst over its runs at that corner (for ratio_error the three capacitances,
for the mismatch row its fifteen samples at tt). "no value" means that every run of the row at
that corner stopped with "timestep too small" after the solution turned NaN
(``doc/slow_corner_nan.rst``); an empty cell is a corner that the row does not take. The swing
rows hold Vint against the swing limits over the first whole frame after the release with 300 pF
behind 100 pF of Cp1, at the slow corner with a 20 ns step (swing_slow), and the frame rows do the
same at 10 pF; a negative figure is the margin inside the window.

The rows hold with the sensor network of the benches: 100 Ohm in series with each electrode, 1 pF
of board on each pin and 5 pF from SNS to ground (Cp2). The jitter estimate rises with the
capacitance on S, Cp2 included, because the integrator's noise gain grows with it. Its bench puts
Cx and 3 pF of pins on S and leaves out Cref and Cp2.

.. include:: datasheet_rows.rst

At the slow corner only the model bench's short transistor run and the swing_slow run went
through, so the converter's accuracy rows are shown there by none of CI's runs. The block rows (loop, OTA, jitter) hold at
all three corners and at the crossings of the specification's ranges (``doc/crossings.rst``).
``signoff/pending`` lists every open item with its figure and reason.

Curves
------

.. figure:: plots/frame_tt.png

   The first frame after the reset release at tt, Cx 10 pF, Cref 15 pF, Coff 0 (frame bench,
   transistors with the extracted core). OUT's rising edges mark two short intervals whose sum
   is Toff (the first is the longer, since it holds both of the offset channel's hidden halves),
   then Tref and Tx.

.. figure:: plots/period_cx.png

   The sensor channel's chopper cycle against Cx, from the model with each corner's block-run
   parameters (``doc/records``).

.. figure:: plots/ratio_error.png

   Ratio error against Cx with Cref 15 pF: transistor points from the ratio bench (extracted
   core) and the model's curves. The model's error stays below 0.03 ppm, since it has no term
   that differs between channels.

.. figure:: plots/lambda.png

   Lambda against the total of the pair: transistor points at 5+5 and 75+75 pF from the lambda
   bench, and the model's curves over 1 to 300 pF.

.. figure:: zt_core.png

   The drawn zt_core (``layout/zt_core.py``, picture by ``layout/zt_core_png.py``).
