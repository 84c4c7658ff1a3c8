Comparator coupled into the OTA through the shared bias lines
=============================================================

With the comparator's first stage balanced, its high-gain output coupled back through the
shared vbn and vbp lines into the OTA's output current source. The integrator loop then had
-3 degrees of phase margin, and the noise showed a peak at 3 MHz.

Fix: the OTA and the comparator each take their bias through an RC filter of about 300 kHz
(an rhigh resistor and a MOS gate capacitor). The operating point now prints a "singular
matrix" warning at the filtered node and converges to the right value.

A second failure in the same block: anti-parallel clamp devices on the comparator's first-stage
output made transient runs stop with "timestep too small". They were removed.
