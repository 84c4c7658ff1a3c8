Transfer stage: the shaped drive is flatter than planned
========================================================

The plan asks for an M6 current that grows about e-fold per 0.14 V of lag: a few I_int just
after the Co2 step (0.275 V of lag at 3.3 V) and n I_int with n >= 101 at 0.65 V. A pair with
a diode and source resistor in front of M6 cannot give both. DC sweeps of the N half over
about 800 combinations of pair size, pair offset, mirror ratio, M5, resistor and M6 reached at
best a factor of 35 between 0.05 V and 0.65 V of lag, where the plan's curve needs about 100.

The first cut keeps the peak (250 uA at 0.65 V at tt for the N half, 120 uA for the P half)
and accepts 47 uA at 0.275 V. To keep that burst from overloading the integrator, the hand-over
between the halves is delayed by about 0.5 us (see the second design review, case 1), so the
stage starts once the Co2 ramp has landed. In a scratch run of one transfer on the schematic
of zt_core at tt, with an ideal 10 MHz integrator standing in for zt_ota, Vint then peaked
0.24 V above Vb1 at 300 pF behind 100 pF of cable, inside the plan's 0.3 V. On the whole
circuit it still peaks at Vb1 + 0.36 V there (``doc/first_cut_runs.rst``).

The DC figures above are from sweeps of the stage's schematic alone. Still open: at the fast
corner the N half reaches n = 61 at 0.65 V (123 at full steer) and
the P half n = 32 (59 at full steer), short of the plan's 101. The loop row at Cx = 1 pF
behind 100 pF is the one that depends on it.
