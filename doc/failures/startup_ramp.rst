Start-up from a slow supply ramp stops the simulator
====================================================

With both supplies ramped from 0 V over 10 us, the frame bench stopped at about 5.1 us with
"timestep too small". At that moment VDDD was 0.61 V, about the bridges' fixed threshold of
VDDD/2 at the nominal supply, and VDDA was 1.7 V. The converter itself had not started yet
(the reset was still held). The exact element that made the step collapse was not isolated;
the event bridges of the sequencer are the likely cause, since the run stalled where the kit
buffers in front of them passed the threshold while their supply was still rising.

Fix: the benches ramp both supplies over 2 us, which still starts the converter from 0 V and
releases the reset at 20 us. The 10 us ramp is still to be looked at together with a
power-on reset, which the IP does not have yet.
