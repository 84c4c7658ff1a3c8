Real-number model
=================

``model/zt_analog.sv`` models the analog part of zaptrace-cap as a handful of real variables:
Vint, the level of S against Vmid, the electrode levels and the comparator's state. It sees
only the sequencer's outputs (SEL_OFF, SEL_REF, SEL_X, DRV_UP, CO1, CO2, DIR, HOLD, RET) and
drives CMP, so the same module runs under the real sequencer in ``model/tb_converter.sv`` and
under the sequencer's self-checking bench. It does not know the chop order. Whatever the
sequencer does with the drives is what reaches S.

The model is event driven. It never steps time. At every change of its inputs it brings Vint
and S up to date with the closed-form waveform of the half, applies the charge that the change
moves, and works out when Vint will next cross the comparator's threshold. It then schedules
the comparator decision for that moment and CMP a delay later. A frame at 10 pF takes about
70 events, and a run of three frames takes some 40 ms in Icarus.

What reaches S
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Charge into S
   * - CO1 or CO2 edge
     - Co vco_v, positive on a rising edge, with or without HOLD
   * - electrode edge, HOLD low
     - C vdrv_v for the selected sensor capacitor (Coff, Cref or Cx)
   * - electrode edge, HOLD high
     - none, the hold buffer supplies it
   * - I_int, DIR high
     - -i_int_low_a (Vint ramps up), -i_int_low_hold_a with HOLD
   * - I_int, DIR low
     - +i_int_high_a (Vint ramps down), +i_int_high_hold_a with HOLD

The selected electrode is at VDDA when DRV_UP is high. While HOLD is high it is at the rail
that RET names, which is where the return source takes it. Cp1 sits on the drive side and
carries no charge to S, so it has no term in the model. It is accepted as a plusarg for
symmetry with the transistor benches.

Integrator and its lag
----------------------

We take the OTA as an integrator with unity-gain frequency 2 pi GBW, so dVint/dt = -2 pi GBW
v_S, where v_S is S against Vmid. Charge balance on S, with C_S to ground and Cint to Vint, then
gives

.. code-block:: text

   dv_S/dt = i/(C_S + Cint) - v_S/tau,      tau = (Cint + C_S)/(2 pi GBW Cint)

for a current i into S. A charge q that arrives on S moves v_S by q/(C_S + Cint) at once and
Vint not at all. Within a half i is constant, v_S relaxes to v_ss = i tau/(C_S + Cint), and

.. code-block:: text

   Vint(t) = Vint(0) - i t/Cint - (v_S(0) - v_ss) (C_S + Cint)/Cint (1 - exp(-t/tau))

The half ends when Vint reaches the threshold. Counted in time at the half's current I, let D
be the distance of Vint from the threshold at the start, D = |Vint(0) - threshold| Cint/I, and A
the charge waiting on S divided by I, A = -sign(i) v_S(0) (C_S + Cint)/I. The half then lasts T
with

.. code-block:: text

   T = D + (A + tau)(1 - exp(-T/tau))

For a half that starts at the threshold with nothing carried (D = 0) and whose own step is T0
(the charge of its edges divided by I), A = T0 and this is the familiar
(A + tau)(1 - exp(-T/tau)) = T.

Nothing resets v_S at a comparator edge, so each half starts with what the last one left. At the
end of a half the charge still waiting, in that half's time, is -tau + (A + tau) exp(-T/tau),
which tends to -tau once the half is a few tau long: Vint trails the charge by tau I/Cint. The
next half counts that charge with the other sign, its own current I' and its own C_S', since v_S
is continuous across the edge:

.. code-block:: text

   A' = T0' + (tau - (A + tau) exp(-T/tau)) (I/I') (C_S' + Cint)/(C_S + Cint)

Between long halves of equal current, A = T0 + tau and T = T0 + 2 tau. Every half of the
converter is 4.5 us or longer, so the exponential terms are spent by the end of a half (tau is
45 ns at Cx 10 pF and 0.35 us with 420 pF on S) and the carry is tau times the ratios above.

A channel change is only a different T0, because every sensor capacitor stays on SNS and C_S
is the same in all three channels. A hidden half differs in three ways. HOLD opens the S switch,
so C_S drops to cs_hold_f for the half, tau with it, and the same v_S stands for less charge.
I_int is halved. The electrode's edge moves no charge into S. The hold buffer keeps SNS at S's
level throughout, so v_S is continuous at both ends of HOLD and no charge flows when the switch
closes.

Comparator
----------

The comparator decides when Vint crosses thr_rise_v going up (CMP rises) or thr_fall_v going
down (CMP falls). CMP follows after delay_rise_s or delay_fall_s, which stand for the whole
path from the crossing to the drive edge at the core. The drives, DIR and HOLD change with CMP,
so I_int keeps its old direction for the delay and Vint runs on past the threshold. D thus
holds the hysteresis and that overrun, and for steady halves of equal current a period gains
2 h Cint/I_int + 4 t_d over the first-order law.

The next crossing is found by Newton's method on the waveform above, in volts. Within a half
the waveform is a line plus one exponential, so it is convex or concave throughout. We start
Newton on the side from which it converges monotonically, which makes the first root the one
found, to well under a femtosecond.

Two timing details are deliberate. The model applies its inputs 1 fs after they change,
because the sequencer's outputs settle over several delta cycles after a CMP edge (the selects
and HOLD after the drives), and a drive seen before HOLD would be integrated in a half that is
hidden. This makes every half about 2 fs longer, under 0.001 ppm of the shortest half. The
testbench's time precision is 1 fs, so rounding of the decision times is of the same order.

Parameters
----------

Every parameter is a real plusarg of the same name. The defaults let a testbench without
plusargs run a typical converter at 3.3 V. They are design targets, not measurements: the
currents and capacitors of the porting note, the OTA's sizing estimate of 11 MHz, 30 mV of
hysteresis centred on Vmid, 50 ns of delay and an estimate of the fixed capacitance on S. The
runner takes the block-run parameters from a JSON file with exactly these keys (and corner,
vdda_v and temp_c), and refuses a file that lacks any of them.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Plusarg
     - Default
     - Meaning
   * - i_int_high_a, i_int_low_a
     - 2 uA
     - I_int while CMP is high (Vint ramps down) and low
   * - i_int_high_hold_a, i_int_low_hold_a
     - 1 uA
     - the same with HOLD high
   * - gbw_hz
     - 11 MHz
     - integrator OTA's unity-gain frequency with its load
   * - cint_f, co1_f, co2_f
     - 18, 3, 3 pF
     - integrator and Co capacitors
   * - cs_fixed_f
     - 8 pF
     - capacitance on S with SNS connected, apart from Coff, Cref, Cx and Cp2
   * - cs_hold_f
     - 7 pF
     - capacitance on S while HOLD opens the S switch
   * - vmid_v
     - 1.65 V
     - comparator reference, Vint's level at power-up
   * - thr_rise_v, thr_fall_v
     - 1.665, 1.635 V
     - Vint levels at which the comparator decides
   * - delay_rise_s, delay_fall_s
     - 50 ns
     - from the crossing to the drive edge at the core
   * - vco_v, vdrv_v
     - 3.3 V
     - swings of the Co drivers and of the selected electrode
   * - cx_f, cref_f, coff_f, cp1_f, cp2_f
     - 10, 15, 0, 0, 5 pF
     - the benches' sensor set (cp1_f has no effect)
   * - vdda_v, temp_c
     - 3.3 V, 27 C
     - carried for the record only

Testbench and runner
--------------------

``model/tb_converter.sv`` closes ``rtl/zt_sequencer.sv`` around the model, holds RST_N low for
the first 10 us and writes every edge of OUT and CMP, in ns, to a text file that ends in an END
line. It stops after a given number of OUT rises, or with an error after a given number of CMP
edges. We run it in Icarus (``iverilog -g2012``). The model relies on real delays, delayed
non-blocking assignments and real plusargs, which Icarus runs as written, and the three files
compile in a fraction of a second. The sequencer's reset test already runs in Icarus.
Verilator 5 accepts the sources with ``--timing`` in a lint run, but the model has not been run
there.

``python3 -m zaptrace.model run`` compiles the testbench into its work folder, passes the JSON
and the bench values as plusargs, and decodes OUT with the frame decoder that the transistor
benches use. It prints Toff, Tref, Tx and M of the last whole frame, and each channel's chopper
cycle counted on CMP from the rising edge that opens the channel to the one that opens the next.
A channel must hold exactly four periods. ``python3 -m zaptrace.model range`` runs Cx = 0 and
each pair c + c with totals of 1, 2, 5, 10, 20, 50, 100, 150, 200 and 300 pF, prints lambda =
(M12 + M0 - M1 - M2)/M12 for each and the worst, and with ``--records`` writes M against Cx
from 1 to 300 pF (Cp1 0 and 100 pF) and the sensor channel's chopper cycle against Cx and its
first-order value.

The model_range bench in ``signoff/zaptrace.toml`` runs the block-run extraction
(``python3 -m zaptrace.model_params``) and then ``range``. ``make model-records CORNER=tt`` runs
that bench at the corner and writes ``doc/records/model_m_tt.csv`` and
``doc/records/model_cycle_tt.csv`` from the parameters it extracted, each opening with a line
that names the command and commit. ``MODEL_PARAMS=FILE`` takes a parameter file instead.

Results with the design values
------------------------------

These figures come from the model, not from transistors, with the default parameters above
written into a JSON file, on commit 20fbf1d:

.. code-block:: text

   python3 -m zaptrace.model run --params PARAMS --cx 10e-12 --cref 15e-12 --coff 0 \
       --cp1 0 --cp2 5e-12 --frames 2 --workdir WORK
   python3 -m zaptrace.model range --params PARAMS --workdir WORK

.. list-table:: Chopper cycles at Cx 10 pF, Cref 15 pF, Coff 0 (us)
   :header-rows: 1

   * - Channel
     - First-order law
     - Model
     - Lag alone
     - Hysteresis alone
     - Delay alone
   * - offset
     - 49.500
     - 53.666
     - 50.116
     - 52.200
     - 50.350
   * - reference
     - 148.500
     - 152.666
     - 149.116
     - 151.200
     - 150.350
   * - sensor
     - 115.500
     - 119.666
     - 116.116
     - 118.200
     - 116.350

The first-order law is 4 VDDA (Co1 + Co2 + C)/I_int + 2 VDDA Co/I_int. The model adds 4.17 us
to every channel at 10 pF: 2.70 us of hysteresis (0.27 us in each of six halves, twice that in
the two hidden ones), 0.85 us of delay and 0.62 us of lag. The lag grows with C_S, so at 300 pF
the sensor channel is 6.73 us over the law, and so are the other two channels of that frame.

M is 0.13333333, 0.66666667 and 6.6666667 at 2, 10 and 100 pF, within 1e-8 of Cx/Cref. Lambda
is -5.0e-9 ppm at 5 + 5 pF and -2.1e-8 ppm at 75 + 75 pF, under 1e-7 ppm in size for every pair
up to 100 + 100 pF, and -3.7e-4 ppm at 150 + 150 pF, the worst. This is what the model should give. Every term it carries is the same in the
three channels of a frame, apart from the exponential carry, and that is spent within a half.
The model has none of the effects that move M on transistors: the throttled transfer and its
settling (and with it Cp1), the integrator's overload and slewing, the hidden halves that grow
with the returned electrode, the buffer's unsettled remainder at the reconnection, and any
memory in the bias. Its lambda is therefore a check of the lag terms only. Its chopper-cycle
period is what it is compared with the transistors on.
