* frame: start-up from a supply ramp, two whole frames after the release at Cx 10 pF, Cref 15 pF, Coff 0
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0
.param tstop={trst + 1.5*2*kframe*(cframe + cx)}
.tran 20n {tstop} 0 1u

.control
save v(out) v(rst_n) v(mark3) v(xdut.cmp_h) v(xdut.vint) v(xdut.vmid) v(xdut.s) v(drv_up) v(sel_off)
save v(xdut.hold_h) v(xdut.xhold.s_on) v(xdut.xhold.en) v(vdda) v(xdut.vb1) v(xdut.vb2)
save @n.xdut.xhold.xmsn.nsg13_hv_nmos[ids] @n.xdut.xhold.xmsp.nsg13_hv_pmos[ids]
stop when v(mark3) > 0.99
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out) v(rst_n)
wrdata halves.txt v(xdut.cmp_h) v(xdut.vint) v(xdut.vmid) v(xdut.s) v(drv_up) v(sel_off) v(rst_n)
wrdata swing.txt v(xdut.cmp_h) v(xdut.vint) v(xdut.vb1) v(xdut.vb2) v(sel_off) v(rst_n)

* S switch channel current from sn to S, with the controls that time it
let switch_current = @n.xdut.xhold.xmsn.nsg13_hv_nmos[ids] + @n.xdut.xhold.xmsp.nsg13_hv_pmos[ids]
wrdata switch.txt v(xdut.hold_h) v(xdut.xhold.s_on) v(xdut.xhold.en) v(vdda) switch_current
.endc
.end
