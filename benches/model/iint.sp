* model iint: I_int both ways, with and without HOLD, S held at Vmid by a source
vdda vdda 0 {vdd}
ibias vdda ibias 2u
rbias vdda ibias 20meg
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias

* S follows Vmid, and the sense source carries what flows into S
es sf 0 vmid 0 1
vsense sf s 0

* DIR high draws I_int from S (low half), DIR low pushes it into S (high half)
vdir dir 0 0
vhold hold 0 0
vco1 co1 0 0
vco2 co2 0 {vdd}
xota vdda 0 vmid s vint co1 co2 dir hold ibias vbp zt_ota

* The filtered I_int gates need a shunt for the operating point, as in the OTA bench.
.option rshunt=1e12
.dc vdir 0 {vdd} {vdd} vhold 0 {vdd} {vdd}

.control
run
let into_s = i(vsense)
let i_int_high_a = -into_s[0]
let i_int_low_a = into_s[1]
let i_int_high_hold_a = -into_s[2]
let i_int_low_hold_a = into_s[3]
let vmid_dc = v(vmid)[0]
echo "i_int_high_a = $&i_int_high_a"
echo "i_int_low_a = $&i_int_low_a"
echo "i_int_high_hold_a = $&i_int_high_hold_a"
echo "i_int_low_hold_a = $&i_int_low_hold_a"
echo "iint_vmid_v = $&vmid_dc"
.endc
.end
