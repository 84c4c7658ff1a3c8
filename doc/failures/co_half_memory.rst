Co-only halves remembered the half before them
==============================================

In the frame bench at tt (schematic, Cx 10 pF, commit a64e760), the Co-only low halves that follow a sensor
transfer lasted 4.665 us in the reference and sensor channels and 4.679 us in the offset
channel, where the half before them is short. The spread was the same with the first cut's OTA
and with the class-AB one, so the OTA's own bias was not the cause. That spread does not cancel
in M, and it made M 587 ppm low at 10 pF.

Cause: a run that saved the inner nodes (a scratch copy of the frame deck) showed Vmid kicked by
about +3 mV at every rising comparator edge and -2.3 mV at every falling one, then relaxing
through the reference string and its 21 pF with about 1.2 us. S follows Vmid, so at the end of a
short half S was still moving by 0.6 mV/us and sat up to 1.3 mV away from where it sat after a
long half. That difference times the capacitance on S is charge that lands in the next half.
The kick came from the comparator's first stage, whose input device on Vmid had the swinging
output node o1 as its drain.

Fix: the comparator's reference now drives the input device on the diode side (d1), and Vint the
one whose drain swings. The output buffer takes qb instead of q, so CMP keeps its polarity. A
kick into Vint is absorbed by the OTA's output and changes no charge on Cint. In the frame bench
on the fixed netlist (commit 6ede448, tt, zt_core extracted and the other blocks as schematics),
co_spread_ns fell from about 14 ns to 4.3 ns (the high halves' spread from about 4 ns to 0.6 ns)
and M moved from 587 ppm to 55 ppm low at 10 pF.
