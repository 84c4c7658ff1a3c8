* model thresholds: Vint levels at which CMP rises and falls, from slow ramps, and Vmid
.param slope=0.024e6 span=0.03

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 2u
rbias vdda ibias 20meg

* comparator with the down-shifter on its output, controls idle
* The integrator OTA is left out. With its output held by the ramp source it sat at a rail and
* the runs stopped with "timestep too small" at node ibias at tt or slow, depending on the
* maximum step. Vmid sees only its gate, which the wire load below stands for.
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias
xcomp vdda 0 vint vmid cmp_h ibias vbp zt_comp
xls vddd vdda 0 0 0 0 0 0 0 0 0 0 cmp_h sel_off_h sel_ref_h sel_x_h drv_up_h co1_h co2_h dir_h
+ hold_h ret_h cmp_d zt_levelshift

* wire loads of the analog top on the bias lines and Vmid
cw_ibias ibias 0 150f
cw_vbp vbp 0 150f
cw_vmid vmid 0 150f

* Vint, Vmid plus the ramps
ev vr 0 vmid 0 1
.param t1=1u
.param t2={t1 + 2*span/slope}
.param t3={t2 + 1u}
.param t4={t3 + 2*span/slope}
.param tend={t4 + 1u}
vvint vint vr pwl(0 {-span} {t1} {-span} {t2} {span} {t3} {span} {t4} {-span})

.option rshunt=1e12
* With steps of up to 200 ns the run stopped at the falling edge with "timestep too small" at
* node ibias, and the rising threshold came out 1.8 mV low.
.tran 1n {tend} 0 20n
.csparam t1={t1} t3={t3} tend={tend} vdd_half={vdd/2}

.control
save v(vint) v(vmid) v(cmp_h)
run
let vrel = v(vint) - v(vmid)
meas tran vmid avg v(vmid) from=$&t1 to=$&tend
meas tran t_rise when v(cmp_h)=$&vdd_half rise=1 from=$&t1
meas tran thr_rise find vrel at=t_rise
meas tran t_fall when v(cmp_h)=$&vdd_half fall=1 from=$&t3
meas tran thr_fall find vrel at=t_fall
let thr_rise_v = thr_rise + vmid
let thr_fall_v = thr_fall + vmid
echo "vmid_v = $&vmid"
echo "thr_rise_v = $&thr_rise_v"
echo "thr_fall_v = $&thr_fall_v"
.endc
.end
