* model gbw: unity-gain frequency of the integrator OTA with Cint, the analog top and the bench's sensor on S
.include ../../cells/zaptrace_cap.spice
.param coff=0 cref=15p cx=10p cp2=5p

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 2u
rbias vdda ibias 20meg

* sequencer outputs held: sensor channel, drive low, DIR high
vsel_off sel_off 0 0
vsel_ref sel_ref 0 0
vsel_x sel_x 0 {vddd}
vdrv_up drv_up 0 0
vco1 co1 0 0
vco2 co2 0 {vddd}
vdir dir 0 {vddd}
vhold hold 0 0
vret ret 0 0
xdut vdda 0 vddd ibias doff dref dx sns cmp_d sel_off sel_ref sel_x drv_up co1 co2 dir hold ret
+ zaptrace_cap

* sensor and board as in the converter benches, Cp1 0
roff doff doff_e 100
rref dref dref_e 100
rx dx dx_e 100
rsns sns sns_e 100
coff doff_e sns_e {max(coff, 1e-18)}
cref dref_e sns_e {max(cref, 1e-18)}
cx dx_e sns_e {max(cx, 1e-18)}
cboff doff 0 1p
cbref dref 0 1p
cbx dx 0 1p
cp2 sns_e 0 {max(cp2, 1e-18)}

* The inductor closes the integrator at DC only. Its 0.2 V source keeps Vint clear of the
* comparator's band, where the operating point is hard to find; S sits at Vmid.
ldc xdut.vint vl 1e9
vl vl xdut.s 0.2
isg 0 xdut.s dc 0 ac 1n

.option rshunt=1e12
.ac dec 20 10k 100meg

.control
run
let gain = v(xdut.vint)/(v(xdut.vmid) - v(xdut.s))
let gain_db = db(gain)
meas ac gain_200k find gain_db at=200k
let gbw_hz = 200e3*10^(gain_200k/20)
echo "gbw_hz = $&gbw_hz"
meas ac gain_20k find gain_db at=20k
let gbw_20k_hz = 20e3*10^(gain_20k/20)
echo "gbw_20k_hz = $&gbw_20k_hz"
.endc
.end
