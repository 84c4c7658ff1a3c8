* model drive: swing of the selected electrode driven by the extracted core's transfer stage
vdda vdda 0 {vdd}
ibias vdda ibias 2u
rbias vdda ibias 20meg
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias

* Vint held at Vmid, a quarter of VDDA from Vb1 and Vb2, so each half drives at full current
* and finishes in triode, as at the end of a transfer
ev vint 0 vmid 0 1
es sn 0 vmid 0 1

* offset channel, 10 pF through the pin's 100 Ohm to SNS at Vmid; DRV_UP high from 1 to 11 us
vsel_off sel_off 0 {vdd}
vdrv_up drv_up 0 pwl(0 0 1u 0 1.001u {vdd} 11u {vdd} 11.001u 0)
xcore vdda 0 doff dref dx sns sn drv vint vr1 vr2 drv_up sel_off 0 0 ibias vbp zt_core
roff doff doff_e 100
coff doff_e sn 10p
cboff doff 0 1p

.option rshunt=1e12
.tran 2n 21u 0 100n
.csparam vdd_c={vdd}

.control
save v(doff)
run
meas tran low_before find v(doff) at=0.99u
meas tran high find v(doff) at=10.99u
meas tran low_after find v(doff) at=20.99u
let vdrv_v = high - (low_before + low_after)/2
echo "vdrv_v = $&vdrv_v"
echo "drive_low_v = $&low_after"
.endc
.end
