* zt_core: the drawn core, selector, four clamps and the transfer stage
.subckt zt_core vdda vss doff dref dx sns s drv vint vr1 vr2 drv_up sel_off sel_ref sel_x vbn vbp
xcoff doff doff_i vdda vss zt_clamp
xcref dref dref_i vdda vss zt_clamp
xcx dx dx_i vdda vss zt_clamp
xcsns sns s vdda vss zt_clamp
xsel vdda vss drv doff_i dref_i dx_i sel_off sel_ref sel_x zt_selector
xxfer vdda vss drv vint vr1 vr2 drv_up vbn vbp zt_xfer

* estimated wire loads
xwdrv drv vss cparasitic c=120f
xwoff doff_i vss cparasitic c=30f
xwref dref_i vss cparasitic c=30f
xwx dx_i vss cparasitic c=30f
.ends zt_core
