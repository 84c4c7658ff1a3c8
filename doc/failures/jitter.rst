Jitter estimate misses the specification
========================================

The jitter bench estimates 307 uV rms of u_nc at the comparator input and 74 ppm of jitter over
a chopper cycle at Cx = 10 pF, against the specification's 50 ppm (73 ppm at the slow and fast
corners, from the block runs of the integrator and comparator). The plan's budget was 120 uV.

Cause: the low frequencies dominate. Referred to the comparator input, the noise is about
3.3 uV/sqrt(Hz) at 9.5 kHz and falls roughly as 1/f; that is the flicker noise of the I_int
source (bias diode and mirror) integrated on Cint. The white part, about 50 nV/sqrt(Hz) up to
about 5 MHz, adds some 140 uV by itself: the OTA's input noise times a noise gain of 2.1, and a
wide comparator first stage.

Not fixed in the first cut. The likely fixes are a larger, source-degenerated I_int source with
a low-corner filter on its gate, more current in the OTA's input pair, and a narrower
comparator first stage. The row stands in signoff/pending with its figure.
