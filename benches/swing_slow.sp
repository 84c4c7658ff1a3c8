* swing_slow: the swing deck with a 20 ns step, which the slow corner needs to get through a frame
.include converter.inc
.param cx=300p cref=15p coff=0 cp1=100p

* one frame after the release, with half as much again in reserve
.param tstop={trst + 1.5*kframe*(cframe + cx)}
* With a 1 us step a comparator decision can fall in one step, and at the slow corner the run
* then stops with the NaN of doc/slow_corner_nan.rst.
.tran 20n {tstop} 0 20n

.control
save v(xdut.cmp_h) v(xdut.vint) v(xdut.vb1) v(xdut.vb2) v(sel_off) v(rst_n) v(mark2)
stop when v(mark2) > 0.99
run
set numdgt=15
wrdata swing.txt v(xdut.cmp_h) v(xdut.vint) v(xdut.vb1) v(xdut.vb2) v(sel_off) v(rst_n)
.endc
.end
