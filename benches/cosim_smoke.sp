* cosim_smoke: sequencer through d_cosim and the level shifters on a slow CMP square wave
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include digital.inc
.include $ROOT/cells/zt_levelshift.spice
.option method=gear reltol=1e-4
.param vdd=3.3
.param vddd=1.2
.param half=1u

* supplies and stimulus
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrst rst_src 0 PWL(0 0 1.5u 0 1.51u {vddd})
Vcmp cmp_src 0 PULSE(0 {vdd} {2*half} 5n 5n {half-5n} {2*half})
Rrst rst_src rst_n 1k
Rcmp cmp_src cmp_h 1k

Xdigital vddd 0 rst_n cmp_d out sel_off sel_ref sel_x drv_up co1 co2 dir hold ret zt_digital
Xshift vddd vdda 0 sel_off sel_ref sel_x drv_up co1 co2 dir hold ret cmp_h sel_off_h sel_ref_h sel_x_h
+ drv_up_h co1_h co2_h dir_h hold_h ret_h cmp_d zt_levelshift

* analog-side loads
Cout out 0 20f
Csel_off sel_off_h 0 300f
Csel_ref sel_ref_h 0 300f
Csel_x sel_x_h 0 300f
Cdrv_up drv_up_h 0 300f
Cco1 co1_h 0 100f
Cco2 co2_h 0 100f
Cdir dir_h 0 200f
Chold hold_h 0 200f
Cret ret_h 0 100f

.control
save vdda vddd cmp_h cmp_d rst_n out sel_off_h sel_ref_h sel_x_h drv_up_h co1_h co2_h dir_h hold_h ret_h
tran 2n 41u
let vth = 0.5 * v(vddd)[0]
let vth_h = 0.5 * v(vdda)[0]

* delays from CMP to the drives on the analog side, over the offset channel and the next opening
* CMP rises at 2 us + 2k us. The first rising edge after reset opens the offset channel.
meas tran dir_rise trig v(cmp_h) val=vth_h fall=1 td=4.5u targ v(dir_h) val=vth_h rise=1 td=4.5u
meas tran drv_up_rise trig v(cmp_h) val=vth_h fall=1 td=4.5u targ v(drv_up_h) val=vth_h rise=1 td=4.5u
meas tran co1_rise trig v(cmp_h) val=vth_h fall=1 td=4.5u targ v(co1_h) val=vth_h rise=1 td=4.5u
meas tran hold_rise_low trig v(cmp_h) val=vth_h fall=1 td=4.5u targ v(hold_h) val=vth_h rise=1 td=4.5u
meas tran co2_rise trig v(cmp_h) val=vth_h fall=1 td=6.5u targ v(co2_h) val=vth_h rise=1 td=6.5u
meas tran ret_rise trig v(cmp_h) val=vth_h rise=1 td=3.5u targ v(ret_h) val=vth_h rise=1 td=3.5u
meas tran hold_rise_high trig v(cmp_h) val=vth_h rise=1 td=9.5u targ v(hold_h) val=vth_h rise=1 td=9.5u
meas tran dir_fall trig v(cmp_h) val=vth_h rise=1 td=5.5u targ v(dir_h) val=vth_h fall=1 td=5.5u
meas tran drv_up_fall trig v(cmp_h) val=vth_h rise=1 td=5.5u targ v(drv_up_h) val=vth_h fall=1 td=5.5u
meas tran co1_fall trig v(cmp_h) val=vth_h rise=1 td=5.5u targ v(co1_h) val=vth_h fall=1 td=5.5u
meas tran hold_fall_low trig v(cmp_h) val=vth_h rise=1 td=5.5u targ v(hold_h) val=vth_h fall=1 td=5.5u
meas tran co2_fall trig v(cmp_h) val=vth_h rise=1 td=7.5u targ v(co2_h) val=vth_h fall=1 td=7.5u
meas tran ret_fall trig v(cmp_h) val=vth_h rise=1 td=7.5u targ v(ret_h) val=vth_h fall=1 td=7.5u
meas tran hold_fall_high trig v(cmp_h) val=vth_h fall=1 td=10.5u targ v(hold_h) val=vth_h fall=1 td=10.5u
let rises = vector(7)
let rises[0] = dir_rise
let rises[1] = drv_up_rise
let rises[2] = co1_rise
let rises[3] = hold_rise_low
let rises[4] = co2_rise
let rises[5] = ret_rise
let rises[6] = hold_rise_high
let falls = vector(7)
let falls[0] = dir_fall
let falls[1] = drv_up_fall
let falls[2] = co1_fall
let falls[3] = hold_fall_low
let falls[4] = co2_fall
let falls[5] = ret_fall
let falls[6] = hold_fall_high
let skew_ns = 1e9 * max(vecmax(rises) - vecmin(rises), vecmax(falls) - vecmin(falls))
let delay_ns = 1e9 * max(vecmax(rises), vecmax(falls))
echo "skew_ns = $&skew_ns"
echo "delay_ns = $&delay_ns"

* OUT rising edges from the first channel after reset
meas tran out_rise1 when v(out)=vth rise=1 from=1.6u
meas tran out_rise2 when v(out)=vth rise=2 from=1.6u
meas tran out_rise3 when v(out)=vth rise=3 from=1.6u
meas tran out_rise4 when v(out)=vth rise=4 from=1.6u
meas tran out_rise5 when v(out)=vth rise=5 from=1.6u
let interval1_us = 1e6 * (out_rise2 - out_rise1)
let interval2_us = 1e6 * (out_rise3 - out_rise2)
let interval3_us = 1e6 * (out_rise4 - out_rise3)
let interval4_us = 1e6 * (out_rise5 - out_rise4)
echo "interval1_us = $&interval1_us"
echo "interval2_us = $&interval2_us"
echo "interval3_us = $&interval3_us"
echo "interval4_us = $&interval4_us"
let frame_bad = (abs(interval1_us - 4) gt 0.01) + (abs(interval2_us - 4) gt 0.01)
let frame_bad = frame_bad + (abs(interval3_us - 8) gt 0.01) + (abs(interval4_us - 8) gt 0.01)
let frame_bad = frame_bad + (abs(out_rise1 - 2u) gt 10n)

let timing_bad = (frame_bad gt 0) + (skew_ns gt 3) + (delay_ns gt 50)

* Sample every half 0.5 us after its CMP edge. Half k starts at 2 us + k us, and even k is a
* high half. The reset state is the last period of the sensor channel, so the first rising edge
* enters period 0 (A1) of the offset channel. Periods 0 to 3 are A1, B1, B2, A2.
* linearize makes a new plot, so the figures above are carried over as variables.
set timing_bad = "$&timing_bad"
linearize vdda vddd cmp_h out sel_off_h sel_ref_h sel_x_h drv_up_h co1_h co2_h dir_h hold_h ret_h
let step = 2n
let vth = 0.5 * v(vddd)[0]
let vth_h = 0.5 * v(vdda)[0]

* reset state, CMP low: sensor selected, OUT low, DRV_UP and CO1 high, HOLD low
let i = floor(1u / step + 0.5)
let reset_bad = (v(sel_off_h)[i] gt vth_h) + (v(sel_ref_h)[i] gt vth_h) + (v(sel_x_h)[i] lt vth_h)
let reset_bad = reset_bad + (v(out)[i] gt vth) + (v(drv_up_h)[i] lt vth_h) + (v(co1_h)[i] lt vth_h)
let reset_bad = reset_bad + (v(co2_h)[i] gt vth_h) + (v(hold_h)[i] gt vth_h)
let wrong_halves = 0
echo "period channel half CMP OUT SEL_OFF SEL_REF SEL_X DRV_UP CO1 CO2 DIR HOLD RET"
let k = 0
while k < 36
  let i = floor((2.5u + k * 1u) / step + 0.5)
  let edges = floor(k / 2)
  let period = edges - 4 * floor(edges / 4)
  let channel = floor(edges / 4) - 3 * floor(edges / 12)
  let high = (k - 2 * floor(k / 2)) eq 0
  let low = 1 - high
  let opening = high * (period eq 0)
  let selected = channel + opening * (2 - 3 * (channel gt 0))
  let cmp_l = v(cmp_h)[i] gt vth_h
  let out_l = v(out)[i] gt vth
  let off_l = v(sel_off_h)[i] gt vth_h
  let ref_l = v(sel_ref_h)[i] gt vth_h
  let x_l = v(sel_x_h)[i] gt vth_h
  let drv_l = v(drv_up_h)[i] gt vth_h
  let co1_l = v(co1_h)[i] gt vth_h
  let co2_l = v(co2_h)[i] gt vth_h
  let dir_l = v(dir_h)[i] gt vth_h
  let hold_l = v(hold_h)[i] gt vth_h
  let ret_l = v(ret_h)[i] gt vth_h

  * expected levels
  let out_e = (channel eq 0) * ((period eq 0) + (period eq 2)) + (channel ne 0) * (period lt 2)
  let drv_e = low * (period ne 2)
  let co1_e = low * ((period eq 1) + (period eq 3))
  let co2_e = low * ((period eq 0) + (period eq 2))
  let hold_e = opening + low * (period eq 1)
  let bad = (cmp_l ne high) + (out_l ne out_e) + (off_l ne (selected eq 0)) + (ref_l ne (selected eq 1))
  let bad = bad + (x_l ne (selected eq 2)) + (drv_l ne drv_e) + (co1_l ne co1_e) + (co2_l ne co2_e)
  let bad = bad + (dir_l ne low) + (hold_l ne hold_e) + hold_e * (ret_l ne (period eq 1))
  let wrong_halves = wrong_halves + (bad gt 0)
  if bad gt 0
    echo "$&period $&channel $&k $&cmp_l $&out_l $&off_l $&ref_l $&x_l $&drv_l $&co1_l $&co2_l $&dir_l $&hold_l $&ret_l wrong"
  else
    echo "$&period $&channel $&k $&cmp_l $&out_l $&off_l $&ref_l $&x_l $&drv_l $&co1_l $&co2_l $&dir_l $&hold_l $&ret_l"
  end
  let k = k + 1
end

let failures = wrong_halves + (reset_bad gt 0) + $timing_bad
echo "failures = $&failures"
.endc
.end
