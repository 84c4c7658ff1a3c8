* cable: Cx 10 pF measured with Cp1 0 for one whole frame and with 100 pF on the drive line for two
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0 cable=100p tjoin=1.5u
.param tstop={trst + 1.5*3*kframe*(cframe + cx)}
.tran 20n {tstop} 0 1u

* The cable waits at 0 V and joins the drive line at the start of frame 2, while DX is unselected
* and held at VSS, over break before make as its control ramps up over tjoin.
Ajoin [frame2] [join_cable] join_dac
.model join_dac dac_bridge out_low=0 out_high=1 t_rise={tjoin} t_fall={tjoin}
swait cable_top 0 0 join_cable wait_switch
sjoin cable_top dx join_cable 0 join_switch
ccable cable_top 0 {cable}

* the wait switch opens above 0.81 V of the control, the join switch closes above 0.91 V
.model wait_switch sw vt=-0.8 vh=0.01 ron=1 roff=1e12
.model join_switch sw vt=0.9 vh=0.01 ron=1 roff=1e12

.control
save v(out) v(rst_n) v(join_cable) v(mark4)
stop when v(mark4) > 0.99
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out) v(rst_n) v(join_cable)
.endc
.end
