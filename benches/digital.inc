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

* bridges out
* The bridges drive the level shifters' inputs directly with 1 ns ramps, as the sequencer's own
* output cells would. Ten kit buffers here added about a tenth to the cost of every time point
* and changed no figure that they were meant to show.
Aout [out_dig sel_off_dig sel_ref_dig sel_x_dig drv_up_dig co1_dig co2_dig dir_dig hold_dig ret_dig]
+ [%vd(out vss) %vd(sel_off vss) %vd(sel_ref vss) %vd(sel_x vss) %vd(drv_up vss)
+ %vd(co1 vss) %vd(co2 vss) %vd(dir vss) %vd(hold vss) %vd(ret vss)] zt_dac
.model zt_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n
.ends zt_digital
