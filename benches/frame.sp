* frame: start-up from a supply ramp, three frames at Cx 10 pF, Cref 15 pF, Coff 0
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0
.tran 20n 1.2m 0 1u

.control
save v(out) v(xdut.cmp_h) v(xdut.vint) v(xdut.vmid)
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out)
wrdata halves.txt v(xdut.cmp_h) v(xdut.vint) v(xdut.vmid)
.endc
.end
