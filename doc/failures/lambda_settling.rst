The frame after a capacitor joined was not settled
=================================================

The lambda bench measures M at Cx = 0, c1 and 2 c1 in one run. Two capacitors of c1 wait beside
the sensor with their plates held at SNS and DX by followers, and each joins Cx between two
frames, so no frame is thrown away. The post script takes the last frame of each segment and
prints dm_ppm, the change of M over the last two frames.

In CI's whole run on c230cd2 (tt, extracted zt_core, the other blocks as schematics) the pair
5+5 pF gave m1 = 0.332471, about 2700 ppm below 1/3, dm_ppm = +661 and lambda = +2913 ppm,
while the ratio bench, which starts with its capacitor in place, gave frames that agree within
30 ppm.

Cause
-----

Every hidden half (A1h and B1l of each channel) gets shorter as the capacitance on SNS grows, by
about 25 ns per pF at tt. HOLD rises with the comparator edge that opens the half, and the S
switch opens about 150 ns later, while the Co step of that edge still holds S about 28 mV below
Vmid in A1h (24 mV above it in B1l). SNS is left at that level, and the hold buffer brings it back
to S's level with charge that Cint would otherwise have given. At I_int/2 that is some 28 ns for
each pF on SNS. In steady state every channel of a frame has the same SNS load, so the term
cancels in M.

The bench joined each capacitor 1.2 to 1.4 us after SEL_OFF rose, that is after the hidden half
A1h of the offset channel. That half still ran with the old SNS load, so Toff of the first frame
after each join was about 120 ns too long (125 ns in A1h, less 5 ns in A1l, where the join itself
lands). With Tref - Toff = 88.3 us this lowers M by (1 - M) 120 ns / 88.3 us, which is the
2730 ppm at M = 1/3 and the 660 ppm at M = 2/3 that CI reported. Every later frame was settled.

Runs
----

Every run used ``signoff sim CONFIG BENCH --corner tt`` with a configuration holding the models
configuration's library, cell and spice settings, on commit ab53e0d (the cells are those of
c230cd2), tt, extracted zt_core with the other blocks as schematics. The first four are scratch
copies of the lambda deck that saved the nodes listed below. The last three use the lambda and
cable decks of this change. Every run printed M of every frame.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
     - Result
   * - join probe
     - lambda deck up to 10 us after the first join, with a 0 V source in series with the join
       switch on SNS
     - the join switch carries 0.6 fC, and SNS moves by 43 uV across the 150 ns gap between the
       wait and join switches (0.2 fC at 5 pF). The join itself is clean.
   * - lambda, 1 + 3 + 3 frames
     - one frame at Cx 0, three at 5 pF, three at 10 pF, joins as in the bench
     - M per frame: 0.000135644, 0.332471184, 0.333381978, 0.333382039, 0.666307031,
       0.666749878, 0.666749316. The first frame after each join differs from the next only in
       the offset channel's A1h (+125.1 ns and +122.0 ns) and A1l (-4.7 and -4.8 ns). Every other
       half agrees within 0.05 ns, and the frames after agree within 1 ppm. The settled 10 pF
       frames match the ratio bench's M of 0.666749 in CI.
   * - in place, 5 pF
     - the same deck with Cx = 5 pF from the start and no join, three frames
     - M 0.333400250, 0.333381531, 0.333382375. Frames 3 and 4 of the run above match it half by
       half within 0.05 ns.
   * - lambda with the new join, 1 + 2 + 2 frames
     - the bench as changed below, with a second frame at 5 pF
     - M per frame: 0.000135469, 0.333398177, 0.333380886, 0.666751697, 0.666749322. The post
       script gives m1 0.333380886, m12 0.666749322, lambda +184.5 ppm and dm_ppm -3.6. Each
       join carries under 0.1 fC through the switch on SNS, with DX within 0.11 mV of VDDA.
   * - lambda bench as changed, c1 = 5 pF
     - ``signoff sim`` of benches/lambda.sp itself, with its post script
     - M per frame: 0.000136100, 0.333396971, 0.666752187, 0.666749688; lambda +137.8 ppm and
       dm_ppm -3.7
   * - cable with the new join
     - the cable bench as changed below, Cx 10 pF
     - M 0.666756356, 0.666789806, 0.666789640; shift_pct 0.004992 and dm_ppm -0.25. The old
       cable deck was not run here. CI gave 0.0050 % at tt with it.

The nodes saved were S, SNS, Vint, Vmid, Vb1, Vb2, the I_int gates gn and gp, the cascode gates
vcin and vcip, the integrator OTA's mirror node a1 and output gates n2 and p2, zt_hold's bias
filters and buffer output, and the comparator's bias filters. Taken 20 ns before each comparator
edge, they agree between the first frame after a join and a settled frame within 15 uV from the
end of A1h on (gn within 5 uV). No node carries the old capacitance into a later half, so a long
memory in the converter was ruled out, as were the join itself, the followers and the board
capacitance of the electrode.

Fix
---

Each capacitor now joins in the last half of the frame before its own, A2l of the sensor channel,
which is the only half with SEL_X and CO1 high and HOLD low. Bench flip-flops are clocked when DX
comes within 20 mV of VDDA, and the join switches then move 1.2 to 1.4 us later, when DX has
settled and S only ramps. In the run above the joins landed 2.8 us into a 4.7 us half at Cx = 0
and 5.6 us into an 11.8 us half at 5 pF. The hidden half that opens the next frame then runs
with the capacitor in place. A segment mark, set by the same SEL_OFF edge that opens that frame,
tells the post script where the segment starts, so the script is unchanged, and a join that never
happens leaves the mark low and stops the script. The cable bench joins its cable in the same way,
with a follower of DX in place of the 0 V wait.

Frame 1 (Cx = 0) is the same as with the old join within 0.1 ns in every half. Frames 4 and 5
(10 pF) agree within 3.6 ppm.

What is left
------------

The first frame at 5 pF is still 52 ppm above the next one. Its hidden half A1h in the offset
channel is 2.2 ns shorter, and that is the only difference. The half before it, A2l of the sensor
channel, lasts 4.7 us at Cx = 0 and 11.8 us at 5 pF, and the comparator ends the short one with
Vint about 108 uV lower. That offset stays on Cint and shifts the whole A1h ramp by 130 uV, 2.2 ns
at I_int/2. At that decision the comparator's filtered PMOS bias is 0.96 mV away from its value
after the long half, after being 7.1 mV away 4 us earlier (it recovers with about 2 us), and the
cascode gate vcin differs by 1.07 mV. The comparator's second-stage load (M6) takes its bias from
that filtered node, so the swing of o2 at every edge may reach the first stage's tail and
hysteresis current through M6's gate-drain capacitance. A scratch run with only that gate moved
to the unfiltered vbp (the new lambda deck, frames 1 to 3) bears this out. The first frame at
5 pF came within 9.0 ppm of the next, A1h within 0.3 ns, the Vint offset in A1h fell to 22 uV and
the filtered bias at the decision to 0.11 mV, while vcin still differed by 0.24 mV. M there was
0.000091410, 0.333384034 and 0.333381022. The join from 5 to 10 pF follows an A2l of 11.8 us
rather than 19 us and leaves 0.3 ns.

This memory is part of the converter, not of the bench. In steady state the offset channel's A1h
always follows the sensor's A2l, so Toff carries a term that depends on Cx until the sensor halves
are long enough to saturate it. The bench can't remove it: a frame at the new Cx must follow the
last half of the old one. With one frame at c1, as in the bench, lambda came out at +137.8 ppm,
against +184.5 ppm with m1 taken from a second frame at c1.

M0 is the first frame after the release. In the 5 pF run without a join that frame was 56 ppm
above the next, mostly from A1h of the offset channel (1.4 ns), while gp relaxed by 0.24 mV after
the release. Applied to the Cx = 0 frame, this would put M0 about 2.5e-5 high, some +38 ppm of
lambda at 5+5 pF.

Not run: the pair 75+75 pF with the new join (at CI's old join the first frame after the 75 pF
join was 1530 ppm off, and the hidden halves there also return a large electrode, see
``doc/hidden_returns.rst``) and other corners. The vbp experiment is not a proposal as it stands,
because the comparator once coupled into the OTA through a shared bias line
(``doc/failures/comparator_bias_coupling.rst``). A local bias for M6, as the Co drivers have in
zt_ota, would keep o2's swing off both lines, and needs the loop and ota benches as well as a
lambda run.

A local bias for M6, tried
--------------------------

We gave M6 a bias of its own: a unit PMOS diode (12/2 um) fed by one NMOS bias unit from the
filtered vbn, with a 10/10 um PMOS gate capacitor of about 0.25 pF on the diode node. o2's kick
then lands on about 40 kOhm and recovers in some 20 ns, well inside blanking, and the first
stage's filtered bias no longer sees it. Both lambda decks were run once at tt outside CI, from
the folders of CI's whole run on 2929311 with only zt_comp replaced (extracted core, every other
block its schematic, ``/work/runs/lead/cmp``):

.. list-table::
   :header-rows: 1

   * - Pair
     - M0
     - M1
     - M12
     - lambda (ppm)
   * - 5+5 pF, shared bias (CI's run on 2929311)
     - 1.109e-4
     - 0.3333452
     - 0.6666743
     - +142.2
   * - 5+5 pF, local bias
     - 3.77e-5
     - 0.3333288
     - 0.6666639
     - +66.2
   * - 75+75 pF, shared bias (CI's run on 2929311)
     - 1.102e-4
     - 5.0021740
     - 10.0027595
     - -147.8
   * - 75+75 pF, local bias
     - 3.43e-5
     - 5.0015870
     - 10.0010180
     - -212.1

The local bias removes most of the memory: M0 falls by three quarters and lambda at 5+5 pF
halves. At 75+75 pF, though, lambda moves past the limit of the nonlinearity row. M12 - 2 M1,
the part that does not depend on M0, goes from -1.59e-3 to -2.16e-3, so the gain falls with Cx
between 75 and 150 pF by about 215 ppm, and the old memory had been hiding a third of that.
The local bias is therefore not on main. The next step is the mechanism of that fall at large
Cx (charge lost through a clamp, charge left on S at a decision, or a transfer cut short), with
the short runs the plan names, before the memory is removed.
