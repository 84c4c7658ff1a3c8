* zt_digital: the sequencer through d_cosim, with kit buffers on its pins
.param vddd=1.2

.subckt zt_digital vddd vss rst_n cmp_d out sel_off sel_ref sel_x drv_up co1 co2 dir hold ret

* input buffers, so that the analog side drives a real gate
Xrst_n rst_n_buf rst_n vddd vss sg13g2_buf_1
Xcmp cmp_buf cmp_d vddd vss sg13g2_buf_1

* bridges in
Ain [%vd(rst_n_buf vss) %vd(cmp_buf vss)] [rst_n_dig cmp_dig] zt_adc
.model zt_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* sequencer, bit order {RST_N, CMP} in and {OUT, SEL_OFF, SEL_REF, SEL_X, DRV_UP, CO1, CO2, DIR, HOLD, RET} out
Aseq [rst_n_dig cmp_dig] [out_dig sel_off_dig sel_ref_dig sel_x_dig drv_up_dig co1_dig co2_dig dir_dig hold_dig
+ ret_dig]
+ zt_sequencer_model
.model zt_sequencer_model d_cosim simulation="$ROOT/build/cosim/zt_sequencer.so"

* bridges out
Aout [out_dig sel_off_dig sel_ref_dig sel_x_dig drv_up_dig co1_dig co2_dig dir_dig hold_dig ret_dig]
+ [%vd(out_dac vss) %vd(sel_off_dac vss) %vd(sel_ref_dac vss) %vd(sel_x_dac vss) %vd(drv_up_dac vss)
+ %vd(co1_dac vss) %vd(co2_dac vss) %vd(dir_dac vss) %vd(hold_dac vss) %vd(ret_dac vss)] zt_dac
.model zt_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}

* output buffers
Xout out out_dac vddd vss sg13g2_buf_1
Xsel_off sel_off sel_off_dac vddd vss sg13g2_buf_1
Xsel_ref sel_ref sel_ref_dac vddd vss sg13g2_buf_1
Xsel_x sel_x sel_x_dac vddd vss sg13g2_buf_1
Xdrv_up drv_up drv_up_dac vddd vss sg13g2_buf_1
Xco1 co1 co1_dac vddd vss sg13g2_buf_1
Xco2 co2 co2_dac vddd vss sg13g2_buf_1
Xdir dir dir_dac vddd vss sg13g2_buf_1
Xhold hold hold_dac vddd vss sg13g2_buf_1
Xret ret ret_dac vddd vss sg13g2_buf_1
.ends zt_digital
