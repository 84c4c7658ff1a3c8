* converter: supplies, bias current, reset, sequencer, analog top, sensor and frame counter
.include top.inc
.include digital.inc
.param vdd=3.3 vddd=1.2
.param cx=10p cref=15p coff=0 cp1=0 cp2=5p tramp=2u trst=60u

* Bound on a frame's length, for the stop times: first-order chopper cycles at the highest supply
* and the planned I_int, with Co1 + Co2 and 2 pF of pins on every channel. Runs end on the frame
* counter below, so the bound only matters when the converter stops converting.
.param vframe=3.6 iframe=2u
.param kframe={4*vframe/iframe}
.param cframe={coff + cref + 3*(6p + 2p)}

* supplies and bench inputs
* VDDD comes up first and VDDA over the next tramp, so that no logic level is decided while VDDD
* is half up: with both ramps together, runs at tt stopped near VDDD = 0.6 V with the NaN of
* doc/slow_corner_nan.rst.
vdda vdda_src 0 pwl(0 0 {tramp} 0 {2*tramp} {vdd})
rvdda vdda_src vdda 0.5
vddd vddd_src 0 pwl(0 0 {tramp} {vddd})
rvddd vddd_src vddd 0.5
ibias vdda ibias 2u
rbias vdda ibias 20meg

* RST_N stays low while the analog side settles
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+20n} {vddd})
rrst rst_src rst_n 1k

* sequencer and analog top
xdig vddd 0 rst_n cmp_d out sel_off sel_ref sel_x drv_up co1 co2 dir hold ret zt_digital
xdut vdda 0 vddd ibias doff dref dx sns cmp_d sel_off sel_ref sel_x drv_up co1 co2 dir hold ret
+ zaptrace_cap

* sensor: three drive electrodes and one sense electrode, 100 Ohm each, 1 pF of board per pin
roff doff doff_e 100
rref dref dref_e 100
rx dx dx_e 100
rsns sns sns_e 100
coff doff_e sns_e {max(coff, 1e-18)}
cref dref_e sns_e {cref}
cx dx_e sns_e {max(cx, 1e-18)}
cboff doff 0 1p
cbref dref 0 1p
cbx dx 0 {1p + cp1}
cp2 sns_e 0 {cp2}

* Frame counter. SEL_OFF rises at the end of the hidden half that opens every offset channel, so
* frame1 to frame5 go high one half into each of the first five frames after the release. Reset
* leaves the sequencer in the sensor channel's last period, so the first comparator edge after the
* release opens a whole frame.
Afc_in [sel_off rst_n] [sel_off_fc rst_n_fc] fc_adc
.model fc_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
Afc_clear rst_n_fc clear_fc fc_inv
.model fc_inv d_inverter
Afc_one one_fc fc_one
.model fc_one d_pullup
Afc_zero zero_fc fc_zero
.model fc_zero d_pulldown
Afc1 one_fc sel_off_fc zero_fc clear_fc frame1 frame1_n fc_dff
Afc2 frame1 sel_off_fc zero_fc clear_fc frame2 frame2_n fc_dff
Afc3 frame2 sel_off_fc zero_fc clear_fc frame3 frame3_n fc_dff
Afc4 frame3 sel_off_fc zero_fc clear_fc frame4 frame4_n fc_dff
Afc5 frame4 sel_off_fc zero_fc clear_fc frame5 frame5_n fc_dff
.model fc_dff d_dff

* Marks at 0 and 1 V for the control scripts. Their 100 ns ramp lets a run that stops on a mark
* see the OUT edge that closes the last frame.
Afc_out [frame1 frame2 frame3 frame4 frame5] [mark1 mark2 mark3 mark4 mark5] fc_dac
.model fc_dac dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n
