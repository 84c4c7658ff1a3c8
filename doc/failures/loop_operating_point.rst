Loop bench: false operating points
==================================

The loop bench holds the integrator and the drive line at DC through 1 GH inductors and steps
through four cases (sensor and reference transfer, N and P half) with ``alter``. In the P half
cases the ordinary operating point did not converge, ngspice fell back to a transient operating
point, and the inductors left it unsettled: the drive pin sat at 2.9 V with the hold source at
1.65 V, the loop gain stayed 20 dB below unity, and the case reported no crossover. With
``alter`` lines that took expressions, ngspice had also silently kept the old source values.

Fix: every case starts with ``reset`` and sets its sources from vectors (``alter v dc =
$&vector``); the deck raises the DC iteration limits (itl1 = 1000, itl2 = 500) and, since
the I_int gate filters of the integrator arrived, puts a 1 TOhm shunt on every node (rshunt),
which the slow corner needs; and a case whose regulation point or crossover is not found leaves
pm_deg unprinted, so the row fails rather than passing on the other cases. The crossover is
taken as the last downward crossing of 0 dB, since at Cx = 1 pF the inductor's own
resonance gave an extra crossing near 12 Hz.
