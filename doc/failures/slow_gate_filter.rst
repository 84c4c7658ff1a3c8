The I_int gate filter settled over several frames
=================================================

With the class-AB OTA in place and the first cut's 2 kHz filter on the I_int gates, the frame bench
at tt (schematic, Cx 10 pF, reset released at 20 us) gave M errors of -822, -586 and -565 ppm in
three consecutive frames: the first frame after the release was 236 ppm off, the second 14 ppm.

Cause: the filters' start-up bypass ends about 30 us after the supply ramp, and what the bypass
leaves on the gates then settles with the filter's own 80 us. The ratio of successive frame
differences (236 to 14 ppm over 262 us) gives about 90 us.

Fix: the gate filter is about 10 kHz (1.5 pF instead of 7.5 pF behind the same 11 MOhm), and the
OTA takes vbn and vbp without a filter resistor of its own, which was the largest noise source in
the I_int bias chain. The jitter estimate went from 30.2 to 31.7 ppm at tt and from 36.3 to 39.3 ppm
at the fast corner (jitter bench, schematic). In the frame bench on commit a64e760 the three frames
then agreed within 0.3 ppm.
