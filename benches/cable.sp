* cable: Cx 10 pF measured with Cp1 0 for one whole frame and with 100 pF on the drive line for two
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0 cable=100p tjoin=1.5u
.param tstop={trst + 1.5*3*kframe*(cframe + cx)}
.tran 20n {tstop} 0 1u

* The cable joins the drive line for frame 2. While it waits, a follower holds it at DX. It joins
* in the last half of frame 1 (A2l of the sensor channel), once DX has risen to within 20 mV of
* VDDA, over break before make as its control ramps up over tjoin, so that the hidden half that
* opens frame 2 returns DX with the cable in place (doc/failures/lambda_settling.rst).
edrive drive_copy 0 dx 0 1
swait cable_top drive_copy 0 join_cable wait_switch
sjoin cable_top dx join_cable 0 join_switch
ccable cable_top 0 {cable}

* the wait switch opens above 0.81 V of the control, the join switch closes above 0.91 V
.model wait_switch sw vt=-0.8 vh=0.01 ron=1 roff=1e12
.model join_switch sw vt=0.9 vh=0.01 ron=1 roff=1e12

* join timing, as in the lambda bench
Ajoin_in [sel_x co1 hold] [sel_x_j co1_j hold_j] fc_adc
Ajoin_hold hold_j hold_n_j fc_inv
edx_top dx_top 0 dx_e vdda 1
Adx_top [dx_top] [dx_high] dx_adc
.model dx_adc adc_bridge in_low=-20m in_high=-20m
Aarm [sel_x_j co1_j hold_n_j frame1 frame2_n] arm join_and
.model join_and d_and
Akeep [arm joined] next join_or
.model join_or d_or
Ajoined next dx_high zero_fc clear_fc joined joined_n fc_dff
Ajoin [joined] [join_cable] join_dac
.model join_dac dac_bridge out_low=0 out_high=1 t_rise={tjoin} t_fall={tjoin}

* segment mark for the post script, up with SEL_OFF at the start of frame 2
Aseg joined sel_off_fc zero_fc clear_fc seg_d seg_n fc_dff
Aseg_out [seg_d] [seg] fc_dac

.control
save v(out) v(rst_n) v(seg) v(mark4)
stop when v(mark4) > 0.99
run
* full precision, so that the short steps near a switching event keep distinct times
set numdgt=15
wrdata out.txt v(out) v(rst_n) v(seg)
.endc
.end
