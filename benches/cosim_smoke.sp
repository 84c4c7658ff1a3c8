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

Xdigital vddd 0 rst_n cmp_d out sel_off sel_ref sel_x drv_up co1 co2 dir zt_digital
Xshift vddd vdda 0 sel_off sel_ref sel_x drv_up co1 co2 dir cmp_h sel_off_h sel_ref_h sel_x_h drv_up_h
+ co1_h co2_h dir_h cmp_d zt_levelshift

* analog-side loads
Cout out 0 20f
Csel_off sel_off_h 0 300f
Csel_ref sel_ref_h 0 300f
Csel_x sel_x_h 0 300f
Cdrv_up drv_up_h 0 300f
Cco1 co1_h 0 100f
Cco2 co2_h 0 100f
Cdir dir_h 0 200f

.control
save vdda vddd cmp_h cmp_d rst_n out sel_off_h sel_ref_h sel_x_h drv_up_h co1_h co2_h dir_h
tran 2n 41u
let vth = 0.5 * v(vddd)[0]
let vth_h = 0.5 * v(vdda)[0]

* delays from CMP to the drives on the analog side, over an A and a B period
meas tran dir_rise trig v(cmp_h) val=vth_h fall=1 td=2.5u targ v(dir_h) val=vth_h rise=1 td=2.5u
meas tran drv_up_rise trig v(cmp_h) val=vth_h fall=1 td=2.5u targ v(drv_up_h) val=vth_h rise=1 td=2.5u
meas tran co2_rise trig v(cmp_h) val=vth_h fall=1 td=2.5u targ v(co2_h) val=vth_h rise=1 td=2.5u
meas tran co1_rise trig v(cmp_h) val=vth_h fall=1 td=4.5u targ v(co1_h) val=vth_h rise=1 td=4.5u
meas tran dir_fall trig v(cmp_h) val=vth_h rise=1 td=3.5u targ v(dir_h) val=vth_h fall=1 td=3.5u
meas tran drv_up_fall trig v(cmp_h) val=vth_h rise=1 td=3.5u targ v(drv_up_h) val=vth_h fall=1 td=3.5u
meas tran co2_fall trig v(cmp_h) val=vth_h rise=1 td=3.5u targ v(co2_h) val=vth_h fall=1 td=3.5u
meas tran co1_fall trig v(cmp_h) val=vth_h rise=1 td=5.5u targ v(co1_h) val=vth_h fall=1 td=5.5u
let rises = vector(4)
let rises[0] = dir_rise
let rises[1] = drv_up_rise
let rises[2] = co2_rise
let rises[3] = co1_rise
let falls = vector(4)
let falls[0] = dir_fall
let falls[1] = drv_up_fall
let falls[2] = co2_fall
let falls[3] = co1_fall
let skew_ns = 1e9 * max(vecmax(rises) - vecmin(rises), vecmax(falls) - vecmin(falls))
let delay_ns = 1e9 * max(vecmax(rises), vecmax(falls))
echo "skew_ns = $&skew_ns"
echo "delay_ns = $&delay_ns"

* OUT rising edges from the first after the release: offset periods 0 and 2, reference, sensor, offset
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

let timing_bad = (frame_bad gt 0) + (skew_ns gt 3) + (delay_ns gt 50)

* Sample every half period 0.5 us after its CMP edge. Half k starts at 2 us + k us, and even k
* is a high half. Reset leaves the sensor channel's last period, so the first rising edge after
* the release starts period 0 of the offset channel.
* linearize makes a new plot, so the figures above are carried over as variables.
set timing_bad = "$&timing_bad"
linearize vdda vddd cmp_h out sel_off_h sel_ref_h sel_x_h drv_up_h co1_h co2_h dir_h
let step = 2n
let vth = 0.5 * v(vddd)[0]
let vth_h = 0.5 * v(vdda)[0]
let i = floor(1u / step + 0.5)
let reset_bad = (v(sel_off_h)[i] gt vth_h) + (v(sel_ref_h)[i] gt vth_h) + (v(sel_x_h)[i] lt vth_h)
let reset_bad = reset_bad + (v(out)[i] gt vth)
let wrong_halves = 0
echo "period channel half CMP OUT SEL_OFF SEL_REF SEL_X DRV_UP CO1 CO2 DIR"
let k = 0
while k < 36
  let i = floor((2.5u + k * 1u) / step + 0.5)
  let edges = floor(k / 2)
  let period = edges - 4 * floor(edges / 4)
  let channel = floor(edges / 4) - 3 * floor(edges / 12)
  let high = (k - 2 * floor(k / 2)) eq 0
  let a_period = (period - 2 * floor(period / 2)) eq 0
  let cmp_l = v(cmp_h)[i] gt vth_h
  let out_l = v(out)[i] gt vth
  let off_l = v(sel_off_h)[i] gt vth_h
  let ref_l = v(sel_ref_h)[i] gt vth_h
  let x_l = v(sel_x_h)[i] gt vth_h
  let drv_l = v(drv_up_h)[i] gt vth_h
  let co1_l = v(co1_h)[i] gt vth_h
  let co2_l = v(co2_h)[i] gt vth_h
  let dir_l = v(dir_h)[i] gt vth_h

  * expected levels
  let out_e = (channel eq 0) * a_period + (channel ne 0) * (period lt 2)
  let drv_e = (1 - high) * a_period
  let co1_e = (1 - high) * (1 - a_period)
  let bad = (cmp_l ne high) + (out_l ne out_e) + (off_l ne (channel eq 0)) + (ref_l ne (channel eq 1))
  let bad = bad + (x_l ne (channel eq 2)) + (drv_l ne drv_e) + (co2_l ne drv_e) + (co1_l ne co1_e)
  let bad = bad + (dir_l ne (1 - high))
  let wrong_halves = wrong_halves + (bad gt 0)
  if bad gt 0
    echo "$&period $&channel $&k $&cmp_l $&out_l $&off_l $&ref_l $&x_l $&drv_l $&co1_l $&co2_l $&dir_l wrong"
  else
    echo "$&period $&channel $&k $&cmp_l $&out_l $&off_l $&ref_l $&x_l $&drv_l $&co1_l $&co2_l $&dir_l"
  end
  let k = k + 1
end

let failures = wrong_halves + (reset_bad gt 0) + $timing_bad
echo "failures = $&failures"
.endc
.end
