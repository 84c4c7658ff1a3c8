Jitter estimate missed the specification
========================================

The first run of the jitter bench on the schematic estimated 307 uV rms of u_nc at the comparator input and 74 ppm of
jitter over a chopper cycle at Cx = 10 pF (73 ppm at the slow and fast corners), against the
specification's 50 ppm and the plan's 120 uV.

Cause: a per-device breakdown of the .noise run showed that the I_int bias chain made about
270 of the 307 uV. The largest part was the thermal noise of the 544 kOhm bias-filter resistor
in front of the I_int mirrors, then the flicker noise of the bias diode and the mirror, all
integrated on Cint. The OTA's input noise times a noise gain of 2.1 and a wide comparator
first stage added the white part.

Fix: the I_int sink and source now have L = 4 um and about 420 kOhm of rppd in their sources,
and each takes its gate from its own degenerated replica through a filter of about 2 kHz.
That filter would take some 500 us to settle after power-up, which cost the first frame, so a
start-up bypass shorts the filter resistors for about 30 us after the supply ramp. The OTA's
mirror load went to 4/4 um for a lower gm/ID, and the comparator's first stage got more
current and a longer mirror. In CI's whole run (schematic) the jitter bench now estimates
107 uV and 25.7 ppm at tt, 22.7 ppm at the slow corner and 30.8 ppm at the fast one (u_nc
139 uV there, above the plan's 120 uV budget but inside the specification's limit). The comparator's delay at the fast corner rose to
41 ns (limit 50 ns) and its current to about 35 uA (limit 40 uA).

The same work found that the ota bench could report a phase margin a whole turn off (426
degrees), which its worst-case search then ignored; the margin is now wrapped into +-180
degrees.
