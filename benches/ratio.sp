* ratio: M Cref/Cx after settling, Cref 15 pF, Coff 0
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0
* a frame lasts about kper (Coff + Cref + Cx + 3 (Co1 + Co2 + pins)) at 3.6 V
.param kper={4*3.7/2u}
.param tframe={kper*(cref + cx + 22p)}
.param tstop={40u + 2.2*tframe}
.tran 20n {tstop} 0 1u

.control
save v(out)
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out)
.endc
.end
