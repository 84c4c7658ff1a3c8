* lambda: frames at Cx 0, c1 and 2 c1 in one run
.include converter.inc
.param c1=5p cx=0 cref=15p coff=0 cp1=0
.param kper={4*3.7/2u}
.param t1={40u + 2.2*kper*(cref + 22p)}
.param t2={t1 + 2.2*kper*(cref + c1 + 22p)}
.param tstop={t2 + 2.2*kper*(cref + 2*c1 + 22p)}
.csparam t1={t1}
.csparam t2={t2}
.tran 20n {tstop} 0 1u

* two equal sensor capacitors join the drive electrode at t1 and t2 through bench switches
va ca_ctl 0 pwl(0 0 {t1} 0 {t1+10n} 1)
vb cb_ctl 0 pwl(0 0 {t2} 0 {t2+10n} 1)
sa dx_e ca_top ca_ctl 0 benchswitch
sb dx_e cb_top cb_ctl 0 benchswitch
ca ca_top sns_e {c1}
cb cb_top sns_e {c1}
.model benchswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
save v(out)
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out)
echo "$&t1,$&t2" > bounds.txt
.endc
.end
