* model delay: from Vint crossing a threshold at the operating slope to the DIR edge at the analog side
.include ../digital.inc
.param slope_up=0.12e6 slope_down=0.12e6 thr_rise=0.015 thr_fall=-0.015 span=0.04

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 2u
rbias vdda ibias 20meg
vrst rst_src 0 pwl(0 0 1u 0 1.02u {vddd})
rrst rst_src rst_n 1k

* The blocks on the path from Vint to the drives. With the integrator OTA on the up-shifters'
* outputs the run took twice as long, and the delay grew by 0.04 ns. The whole analog top took
* six times as long.
xdig vddd 0 rst_n cmp_d out sel_off sel_ref sel_x drv_up co1 co2 dir hold ret zt_digital
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias
xcomp vdda 0 vint vmid cmp_h ibias vbp zt_comp
xls vddd vdda 0 sel_off sel_ref sel_x drv_up co1 co2 dir hold ret cmp_h sel_off_h sel_ref_h sel_x_h
+ drv_up_h co1_h co2_h dir_h hold_h ret_h cmp_d zt_levelshift

* Vint follows Vmid plus the ramps
ev vr 0 vmid 0 1
.param t1=2u
.param t2={t1 + 2*span/slope_up}
.param t3={t2 + 3u}
.param t4={t3 + 2*span/slope_down}
.param tend={t4 + 1u}
vvint vint vr pwl(0 {-span} {t1} {-span} {t2} {span} {t3} {span} {t4} {-span})

.option rshunt=1e12
.tran 1n {tend} 0 200n

.csparam thr_rise={thr_rise} thr_fall={thr_fall} t1={t1} t3={t3} tend={tend} vdd_half={vdd/2} vddd_half={vddd/2}

.control
save v(vint) v(vmid) v(cmp_h) v(cmp_d) v(dir) v(dir_h)
run
let vrel = v(vint) - v(vmid)
* delays on the fast ramps, from Vint at the threshold through CMP, the down-shifter, the
* sequencer with its bridges (a fixed delay of the XSPICE models) and the up-shifter to DIR
meas tran t_cross_rise when vrel=$&thr_rise rise=1 from=$&t1
meas tran t_cmp_rise when v(cmp_h)=$&vdd_half rise=1 from=$&t1
meas tran t_cmpd_rise when v(cmp_d)=$&vddd_half rise=1 from=$&t1
meas tran t_dir_rise when v(dir)=$&vddd_half fall=1 from=$&t1
meas tran t_dirh_rise when v(dir_h)=$&vdd_half fall=1 from=$&t1
meas tran t_cross_fall when vrel=$&thr_fall fall=1 from=$&t3
meas tran t_cmp_fall when v(cmp_h)=$&vdd_half fall=1 from=$&t3
meas tran t_cmpd_fall when v(cmp_d)=$&vddd_half fall=1 from=$&t3
meas tran t_dir_fall when v(dir)=$&vddd_half rise=1 from=$&t3
meas tran t_dirh_fall when v(dir_h)=$&vdd_half rise=1 from=$&t3

let delay_rise_s = t_dirh_rise - t_cross_rise
let delay_fall_s = t_dirh_fall - t_cross_fall
let comp_delay_rise_s = t_cmp_rise - t_cross_rise
let comp_delay_fall_s = t_cmp_fall - t_cross_fall
let down_delay_rise_s = t_cmpd_rise - t_cmp_rise
let down_delay_fall_s = t_cmpd_fall - t_cmp_fall
let bridge_delay_rise_s = t_dir_rise - t_cmpd_rise
let bridge_delay_fall_s = t_dir_fall - t_cmpd_fall
let up_delay_rise_s = t_dirh_rise - t_dir_rise
let up_delay_fall_s = t_dirh_fall - t_dir_fall
echo "delay_rise_s = $&delay_rise_s"
echo "delay_fall_s = $&delay_fall_s"
echo "comp_delay_rise_s = $&comp_delay_rise_s"
echo "comp_delay_fall_s = $&comp_delay_fall_s"
echo "down_delay_rise_s = $&down_delay_rise_s"
echo "down_delay_fall_s = $&down_delay_fall_s"
echo "bridge_delay_rise_s = $&bridge_delay_rise_s"
echo "bridge_delay_fall_s = $&bridge_delay_fall_s"
echo "up_delay_rise_s = $&up_delay_rise_s"
echo "up_delay_fall_s = $&up_delay_fall_s"
.endc
.end
