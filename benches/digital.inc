* zt_digital: the sequencer through d_cosim, with kit buffers on its inputs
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

* bridges out, with the output stage of the sequencer's cells
* Each output leaves the bridge with a 300 ps ramp through 3 kOhm, the output resistance of the
* kit's sg13g2_buf_1 at 1.2 V (143 ps and 114 ps from 10 to 90 % into 20 fF, tt), into the level
* shifter's input. With 100 ps ramps the run at tt stopped during the supply ramp with the NaN of
* doc/slow_corner_nan.rst. Ten kit buffers here instead added about a tenth to the cost of
* every time point (doc/ci_time.rst).
Aout [out_dig sel_off_dig sel_ref_dig sel_x_dig drv_up_dig co1_dig co2_dig dir_dig hold_dig ret_dig]
+ [%vd(out_dac vss) %vd(sel_off_dac vss) %vd(sel_ref_dac vss) %vd(sel_x_dac vss) %vd(drv_up_dac vss)
+ %vd(co1_dac vss) %vd(co2_dac vss) %vd(dir_dac vss) %vd(hold_dac vss) %vd(ret_dac vss)] zt_dac
.model zt_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=300p t_fall=300p
Rout out_dac out 3k
Rsel_off sel_off_dac sel_off 3k
Rsel_ref sel_ref_dac sel_ref 3k
Rsel_x sel_x_dac sel_x 3k
Rdrv_up drv_up_dac drv_up 3k
Rco1 co1_dac co1 3k
Rco2 co2_dac co2 3k
Rdir dir_dac dir 3k
Rhold hold_dac hold 3k
Rret ret_dac ret 3k
.ends zt_digital
