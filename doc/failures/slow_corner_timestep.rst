Slow corner: the frame run stopped at a comparator decision
===========================================================

At the slow corner (ss, 3.0 V, -40 C) the frame bench stopped with "timestep too small" at
293 us, and outside-CI runs stopped the same way at 222 us and 232 us. Each stop came as Vint
reached the comparator's threshold at the end of a half, while the comparator's hysteresis
loop regenerated. The place of the stop moved with unrelated changes (a longer save list, a
decoupling capacitor on the supply), so the run was on the edge of what the time step control
could follow.

Cause: the comparator and the integrator had no wire loads on their inner nodes, so the
hysteresis and blanking loop regenerated through device capacitances alone, much faster than
any real layout allows.

Fix: estimated wire loads of 3 fF on every inner node of zt_comp and zt_ota (and of 2 to
15 fF in zt_xfer and zt_selector), as the schematics should carry anyway. In a scratch repeat
of the failing run the stop went away, and the frame bench then ran at all three corners in
CI's whole run with three frames each.
