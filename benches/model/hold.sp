* model hold: delay from HOLD to the S switch's gate, opening and closing
vdda vdda 0 {vdd}
ibias vdda ibias 2u
rbias vdda ibias 20meg
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias

* S held at Vmid; SNS with the bench's sensor and cable, DRV with an electrode
es s 0 vmid 0 1
csn sn 0 30p
cdrv drv 0 10p
vhold hold 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
xhold vdda 0 sn s drv hold 0 ibias vbp zt_hold

.option rshunt=1e12
.tran 1n 15u 0 50n
.csparam vdd_half={vdd/2}

.control
save v(hold) v(xhold.s_on)
run
meas tran t_hold_rise when v(hold)=$&vdd_half rise=1
meas tran t_open when v(xhold.s_on)=$&vdd_half fall=1
meas tran t_hold_fall when v(hold)=$&vdd_half fall=1
meas tran t_close when v(xhold.s_on)=$&vdd_half rise=1 from=t_hold_fall
let hold_open_delay_s = t_open - t_hold_rise
let hold_close_delay_s = t_close - t_hold_fall
echo "hold_open_delay_s = $&hold_open_delay_s"
echo "hold_close_delay_s = $&hold_close_delay_s"
.endc
.end
