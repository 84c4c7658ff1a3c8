* zaptrace_cap: analog top of the capacitance-to-period converter
.subckt zaptrace_cap vdda vss vddd ibias doff dref dx sns cmp_d sel_off sel_ref sel_x drv_up co1 co2 dir hold
+ ret
xbias vdda vss ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias
xls vddd vdda vss sel_off sel_ref sel_x drv_up co1 co2 dir hold ret cmp_h sel_off_h sel_ref_h sel_x_h drv_up_h
+ co1_h co2_h dir_h hold_h ret_h cmp_d zt_levelshift
xcore vdda vss doff dref dx sns sn drv vint vr1 vr2 drv_up_h sel_off_h sel_ref_h sel_x_h ibias vbp zt_core
xhold vdda vss sn s drv hold_h ret_h ibias vbp zt_hold
xota vdda vss vmid s vint co1_h co2_h dir_h hold_h ibias vbp zt_ota
xcomp vdda vss vint vmid cmp_h ibias vbp zt_comp

* estimated wire loads
xwvint vint vss cparasitic c=80f
xwvmid vmid vss cparasitic c=150f
xwvr1 vr1 vss cparasitic c=60f
xwvr2 vr2 vss cparasitic c=60f
xwbn ibias vss cparasitic c=150f
xwbp vbp vss cparasitic c=150f
xwcmp cmp_h vss cparasitic c=30f
xwup drv_up_h vss cparasitic c=40f
xwco1 co1_h vss cparasitic c=30f
xwco2 co2_h vss cparasitic c=30f
xwdir dir_h vss cparasitic c=40f
xwsoff sel_off_h vss cparasitic c=30f
xwsref sel_ref_h vss cparasitic c=30f
xwsx sel_x_h vss cparasitic c=30f
xwhold hold_h vss cparasitic c=60f
xwret ret_h vss cparasitic c=30f
xwsn sn vss cparasitic c=100f
xws s vss cparasitic c=100f
xwdrv drv vss cparasitic c=60f
.ends zaptrace_cap
