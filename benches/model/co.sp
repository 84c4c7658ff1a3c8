* model co: charge of each Co edge into S held at Vmid, and the swing of the bottom plates
vdda vdda 0 {vdd}
ibias vdda ibias 2u
rbias vdda ibias 20meg
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias

* S held at Vmid, Vint held 0.2 V above it, so that Cint carries no current
es sf 0 vmid 0 1
vsense sf s 0
ev vg0 0 vmid 0 1
vvint vint vg0 0.2

* Co1 up at 1 us and down at 4 us, Co2 up at 7 us and down at 10 us, 1 ns edges as from the
* level shifters
vco1 co1 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
vco2 co2 0 pwl(0 0 7u 0 7.001u {vdd} 10u {vdd} 10.001u 0)
vdir dir 0 {vdd}
xota vdda 0 vmid s vint co1 co2 dir 0 ibias vbp zt_ota

.option rshunt=1e12
.tran 2n 13u 0 20n

.control
save i(vsense) v(xota.bp1) v(xota.bp2)
run
* I_int flows through the sense source all the time, so each edge's charge is taken against
* the mean current of the 0.4 us before it
let into_s = i(vsense)
meas tran base1 avg into_s from=0.6u to=0.99u
meas tran q1r integ into_s from=0.99u to=3.99u
meas tran base2 avg into_s from=3.6u to=3.99u
meas tran q1f integ into_s from=3.99u to=6.99u
meas tran base3 avg into_s from=6.6u to=6.99u
meas tran q2r integ into_s from=6.99u to=9.99u
meas tran base4 avg into_s from=9.6u to=9.99u
meas tran q2f integ into_s from=9.99u to=12.99u
meas tran bp1_low find v(xota.bp1) at=0.99u
meas tran bp1_high find v(xota.bp1) at=3.99u
meas tran bp1_end find v(xota.bp1) at=6.99u
meas tran bp2_low find v(xota.bp2) at=6.99u
meas tran bp2_high find v(xota.bp2) at=9.99u
meas tran bp2_end find v(xota.bp2) at=12.99u
let co1_rise_c = q1r - base1*3u
let co1_fall_c = q1f - base2*3u
let co2_rise_c = q2r - base3*3u
let co2_fall_c = q2f - base4*3u
echo "co1_rise_c = $&co1_rise_c"
echo "co1_fall_c = $&co1_fall_c"
echo "co2_rise_c = $&co2_rise_c"
echo "co2_fall_c = $&co2_fall_c"
echo "bp1_low_v = $&bp1_low"
echo "bp1_high_v = $&bp1_high"
echo "bp1_end_v = $&bp1_end"
echo "bp2_low_v = $&bp2_low"
echo "bp2_high_v = $&bp2_high"
echo "bp2_end_v = $&bp2_end"
.endc
.end
