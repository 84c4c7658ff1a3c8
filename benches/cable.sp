* cable: Cx 10 pF measured with Cp1 0 and then 100 pF on the drive line
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0 cable=100p
.param kper={4*3.7/2u}
.param tframe={kper*(cref + cx + 22p)}
.param t1={40u + 2.2*tframe}
.param tstop={t1 + 2.2*tframe}
.csparam t1={t1}
.tran 20n {tstop} 0 1u

* the cable joins the drive line at t1 through a bench switch
vcab cab_ctl 0 pwl(0 0 {t1} 0 {t1+10n} 1)
scab dx cab_top cab_ctl 0 benchswitch
ccab cab_top 0 {cable}
.model benchswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
save v(out)
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out)
echo "$&t1" > bounds.txt
.endc
.end
