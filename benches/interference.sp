* interference: M at Cx 100 pF without and with a pickup current ramping at 3.1 uA/s into SNS, one whole frame each
.include converter.inc
.param cx=100p cref=15p coff=0 cp1=0

* one frame after the release, with half as much again in reserve
.param tstop={trst + 1.5*kframe*(cframe + cx)}
.tran 20n {tstop} 0 1u

* pickup
* 10 nA of 50 Hz near its zero crossing ramps at 2 pi 50 Hz 10 nA = 3.1 uA/s. It crosses zero
* about the middle of the first frame and runs from the start, so the converter settles with it.
.param slope=0
.param tcross={trst + 0.5*kframe*(cframe + cx)}
ipickup 0 sns_e pwl(0 {-slope*tcross} {tstop} {slope*(tstop - tcross)})

.control
save v(out) v(rst_n) v(mark2)
set numdgt=15

* without pickup
stop when v(mark2) > 0.99
run
wrdata out_a.txt v(out) v(rst_n)

* with pickup
* The second run starts from time zero with RST_N low, which resets the sequencer as well.
alterparam slope=3.1e-6
reset
delete all
stop when v(mark2) > 0.99
run
wrdata out_b.txt v(out) v(rst_n)
.endc
.end
