* lambda: one whole frame at Cx 0, one at c1 and two at 2 c1 in one run
.include converter.inc
.param c1=5p cx=0 cref=15p coff=0 cp1=0 tjoin=1.5u
.param tstop={trst + 1.5*kframe*(4*cframe + 5*c1)}
.tran 20n {tstop} 0 1u

* Two capacitors of c1 join Cx, ca for frame 2 and cb for frame 3. While one waits, followers hold
* its plates at SNS and DX, so it carries the charge it will carry in place.
* Each joins in the last half of the frame before its own (A2l of the sensor channel), once DX has
* risen to within 20 mV of VDDA, over break before make as its control ramps up over tjoin. The
* hidden half that opens the next frame then returns DX and holds SNS with the capacitor in place.
* A join at the start of the frame, after that half, left the half at its length for the old Cx (it
* shortens by some 25 ns per pF on SNS), and M of that frame low by 2700 ppm at 5 pF
* (doc/failures/lambda_settling.rst).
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

* join timing
* A2l of the sensor channel is the only half with SEL_X and CO1 high and HOLD low. The flops are
* clocked by DX reaching its rail, by which time the sequencer's outputs are steady, and each
* holds its 1 once set.
Ajoin_in [sel_x co1 hold] [sel_x_j co1_j hold_j] fc_adc
Ajoin_hold hold_j hold_n_j fc_inv
edx_top dx_top 0 dx_e vdda 1
Adx_top [dx_top] [dx_high] dx_adc
.model dx_adc adc_bridge in_low=-20m in_high=-20m
Aarm_a [sel_x_j co1_j hold_n_j frame1 frame2_n] arm_a join_and
Aarm_b [sel_x_j co1_j hold_n_j frame2 frame3_n] arm_b join_and
.model join_and d_and
Akeep_a [arm_a joined_a] next_a join_or
Akeep_b [arm_b joined_b] next_b join_or
.model join_or d_or
Ajoined_a next_a dx_high zero_fc clear_fc joined_a joined_a_n fc_dff
Ajoined_b next_b dx_high zero_fc clear_fc joined_b joined_b_n fc_dff
Ajoin [joined_a joined_b] [join_a join_b] join_dac
.model join_dac dac_bridge out_low=0 out_high=1 t_rise={tjoin} t_fall={tjoin}

* Segment marks for the post script: each rises with SEL_OFF at the start of the frame that its
* capacitor has joined, so it lies in that frame's first interval. A join that never happened
* leaves its mark low, and the script stops.
Aseg_a joined_a sel_off_fc zero_fc clear_fc seg_a_d seg_a_n fc_dff
Aseg_b joined_b sel_off_fc zero_fc clear_fc seg_b_d seg_b_n fc_dff
Aseg [seg_a_d seg_b_d] [seg_a seg_b] fc_dac

.control
save v(out) v(rst_n) v(seg_a) v(seg_b) v(mark5)
stop when v(mark5) > 0.99
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out) v(rst_n) v(seg_a) v(seg_b)
.endc
.end
