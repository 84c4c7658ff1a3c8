* model caps: Cint, and the capacitance on S with SNS connected and with HOLD, S and Vint held by sources
.include ../../cells/zaptrace_cap.spice
.param hold=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 2u
rbias vdda ibias 20meg

* sequencer outputs held: offset channel, drive low, DIR high
vsel_off sel_off 0 {vddd}
vsel_ref sel_ref 0 0
vsel_x sel_x 0 0
vdrv_up drv_up 0 0
vco1 co1 0 0
vco2 co2 0 {vddd}
vdir dir 0 {vddd}
vhold hold 0 {hold*vddd}
vret ret 0 0
xdut vdda 0 vddd ibias doff dref dx sns cmp_d sel_off sel_ref sel_x drv_up co1 co2 dir hold ret
+ zaptrace_cap

* SNS and the drive pins open: no sensor, no cable

* S held at Vmid and Vint 0.2 V above it, clear of the comparator's band
es sf 0 xdut.vmid 0 1
vsg xdut.s sf dc 0 ac 0
ev vg0 0 xdut.vmid 0 1
vvg0 vg vg0 0.2
vvg xdut.vint vg dc 0 ac 0

.option rshunt=1e12

.control
* One AC run gives both: with Vint a quarter turn ahead of S, the current delivered into S is
* j w (Cint + C_S) + w Cint, so Cint is its real part and Cint + C_S its imaginary part. At
* 1 MHz the real part read 1 % low.
alter vsg acmag=1
alter vvg acmag=1
alter vvg acphase=90
ac lin 1 100k 100k
let into_s = -i(vsg)/(2*pi*100e3)
let c_vint = real(into_s)
let c_s = imag(into_s)
echo "c_vint_f = $&c_vint"
echo "c_s_total_f = $&c_s"

alterparam hold=1
reset
alter vsg acmag=1
alter vvg acmag=1
alter vvg acphase=90
ac lin 1 100k 100k
let into_s = -i(vsg)/(2*pi*100e3)
let c_s_hold = imag(into_s)
echo "c_s_hold_total_f = $&c_s_hold"
.endc
.end
