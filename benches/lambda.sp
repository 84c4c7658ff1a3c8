* lambda: one whole frame at Cx 0, one at c1 and two at 2 c1 in one run
.include converter.inc
.param c1=5p cx=0 cref=15p coff=0 cp1=0 tjoin=1.5u
.param tstop={trst + 1.5*kframe*(4*cframe + 5*c1)}
.tran 20n {tstop} 0 1u

* Two capacitors of c1 join Cx, ca at the start of frame 2 and cb at the start of frame 3. While one
* waits, followers hold its plates at SNS and DX, so it carries the charge it will carry in place.
* It moves over break before make as its control ramps up over tjoin, after the Co step of the
* offset channel's first half has passed the integrator, while DX is unselected.
Ajoin [frame2 frame3] [join_a join_b] join_dac
.model join_dac dac_bridge out_low=0 out_high=1 t_rise={tjoin} t_fall={tjoin}
esense sense_copy 0 sns_e 0 1
edrive drive_copy 0 dx_e 0 1

swait_a_sense ca_sense sense_copy 0 join_a wait_switch
swait_a_drive ca_drive drive_copy 0 join_a wait_switch
sjoin_a_sense ca_sense sns_e join_a 0 join_switch
sjoin_a_drive ca_drive dx_e join_a 0 join_switch
ca ca_drive ca_sense {c1}

swait_b_sense cb_sense sense_copy 0 join_b wait_switch
swait_b_drive cb_drive drive_copy 0 join_b wait_switch
sjoin_b_sense cb_sense sns_e join_b 0 join_switch
sjoin_b_drive cb_drive dx_e join_b 0 join_switch
cb cb_drive cb_sense {c1}

* wait switches open above 0.81 V of the control, join switches close above 0.91 V
.model wait_switch sw vt=-0.8 vh=0.01 ron=1 roff=1e12
.model join_switch sw vt=0.9 vh=0.01 ron=1 roff=1e12

.control
save v(out) v(rst_n) v(join_a) v(join_b) v(mark5)
stop when v(mark5) > 0.99
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out) v(rst_n) v(join_a) v(join_b)
.endc
.end
