* ratio: M Cref/Cx from the first two whole frames after the release, Cref 15 pF, Coff 0
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0

* two frames after the release, with half as much again in reserve
.param tstop={trst + 1.5*2*kframe*(cframe + cx)}
.tran 20n {tstop} 0 1u

.control
save v(out) v(rst_n) v(mark3)
stop when v(mark3) > 0.99
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out) v(rst_n)
.endc
.end
