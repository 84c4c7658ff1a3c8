A later transfer start made the burst larger
============================================

The plan asks for the transfer stage to start only after the Co ramp has passed the integrator,
300 ns plus 3 tau, about 1.2 us with 320 pF on S. With the hand-over delay raised to 1.2 us and a
soft start whose tail gates were pulled to their rails while off, scratch copies of the burst bench
(schematic, zt_core with zt_ota) gave worse bursts than the first cut's 0.5 us delay: Vint went
0.44 V below Vb2 at the slow corner with 300 pF behind 100 pF of cable, against the plan's 0.3 V.

Cause: during the wait, I_int keeps moving Vint away from the regulation level by about
0.11 V/us, so a later start meets a larger lag and the shaped drive answers with more current.
The tail gates added to the wait, because a gate pulled to its rail conducts only once it has
relaxed past threshold: at the slow corner the P half's current started 2.5 us after the edge,
when the lag had grown to 0.46 V.

Fix: the delay is 0.6 us, and while a half is off a divider holds its tail gate just below
threshold, so its current starts at once and rises over about 0.5 us. The burst bench now gives
Vint within Vb1 + 0.16 V and Vb2 - 0.18 V at every corner (``doc/transfer_runs.rst``). The plan's
3 tau at the largest C_S (420 pF with 100 pF of sense cable) is not met by 0.6 us, and that case
is not run yet.
