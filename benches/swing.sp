* swing: Vint against Vb1 and Vb2 over the first whole frame after the release, Cx 300 pF behind Cp1 100 pF
.include converter.inc
.param cx=300p cref=15p coff=0 cp1=100p

* one frame after the release, with half as much again in reserve
.param tstop={trst + 1.5*kframe*(cframe + cx)}
.tran 20n {tstop} 0 1u

.control
save v(xdut.cmp_h) v(xdut.vint) v(xdut.vb1) v(xdut.vb2) v(sel_off) v(rst_n) v(mark2)
stop when v(mark2) > 0.99
run
set numdgt=15
wrdata swing.txt v(xdut.cmp_h) v(xdut.vint) v(xdut.vb1) v(xdut.vb2) v(sel_off) v(rst_n)
.endc
.end
