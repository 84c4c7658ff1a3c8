* hold: hidden returns of a 300 pF sensor through zt_hold, with the integrator and the drawn core
.include top.inc
.param vdd=3.3 vddd=1.2
.param cx=300p cp1=100p cp2=100p cref=15p
.option method=gear reltol=1e-4
* The filtered bias nodes make the operating point fail without a shunt.
.option rshunt=1e12

* Half lengths as the converter runs them at this supply, VDDA Co/I_int, twice that when hidden.
* The halves are timed here, not by the comparator, so that every corner sees the same pattern.
.param th={1.5u*vdd} tw={3u*vdd}
.param t1=20u t2={t1+tw} t3={t2+th} t4={t3+th} t5={t4+tw} t6={t5+th} t7={t6+tw}
.param t8={t7+th} t9={t8+th} t10={t9+tw} tend={t10+th} e=1n

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdh vdda vdda_h 0
ibias vdda ibias 2u
rbias vdda ibias 20meg
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias

* controls at VDDD through the level shifters
* h1 hidden high half with the electrode already down (static level, down)
* h2, h3 Co-only halves
* h4 hidden low half, return up
* h5 Co-only, the electrode kept up
* h6 hidden low half with the electrode already up (static level, up)
* h7, h8 Co-only, the electrode kept up
* h9 hidden high half, return down
* h10 Co-only
vhold hold 0 pwl(0 0 {t1} 0 {t1+e} {vddd} {t2} {vddd} {t2+e} 0 {t4} 0 {t4+e} {vddd} {t5} {vddd}
+ {t5+e} 0 {t6} 0 {t6+e} {vddd} {t7} {vddd} {t7+e} 0 {t9} 0 {t9+e} {vddd} {t10} {vddd} {t10+e} 0)
vret ret 0 pwl(0 0 {t3} 0 {t3+e} {vddd} {t7} {vddd} {t7+e} 0)
vdir dir 0 pwl(0 {vddd} {t1} {vddd} {t1+e} 0 {t2} 0 {t2+e} {vddd} {t3} {vddd} {t3+e} 0 {t4} 0
+ {t4+e} {vddd} {t5} {vddd} {t5+e} 0 {t6} 0 {t6+e} {vddd} {t7} {vddd} {t7+e} 0 {t8} 0 {t8+e} {vddd}
+ {t9} {vddd} {t9+e} 0 {t10} 0 {t10+e} {vddd})
vup drv_up 0 pwl(0 0 {t4} 0 {t4+e} {vddd} {t9} {vddd} {t9+e} 0)
vco1 co1 0 pwl(0 {vddd} {t1} {vddd} {t1+e} 0 {t4} 0 {t4+e} {vddd} {t5} {vddd} {t5+e} 0 {t8} 0
+ {t8+e} {vddd} {t9} {vddd} {t9+e} 0)
vco2 co2 0 pwl(0 0 {t2} 0 {t2+e} {vddd} {t3} {vddd} {t3+e} 0 {t6} 0 {t6+e} {vddd} {t7} {vddd}
+ {t7+e} 0 {t10} 0 {t10+e} {vddd})
vsoff sel_off 0 0
vsref sel_ref 0 0
vsx sel_x 0 {vddd}
xls vddd vdda 0 sel_off sel_ref sel_x drv_up co1 co2 dir hold ret cmp_h sel_off_h sel_ref_h sel_x_h
+ drv_up_h co1_h co2_h dir_h hold_h ret_h cmp_d zt_levelshift

* core, integrator and the block under test
* vq carries every current from zt_hold into the integrator's S. The comparator is left out, since
* the halves are timed, and its input pair is replaced by its gate capacitance on Vint.
xcore vdda 0 doff dref dx sns sn drv vint vr1 vr2 drv_up_h sel_off_h sel_ref_h sel_x_h ibias vbp zt_core
xota vdda 0 vmid s vint co1_h co2_h dir_h hold_h ibias vbp zt_ota
ccomp vint 0 0.1p
vcmp cmp_h 0 0
xhold vdda_h 0 sn sh drv hold_h ret_h ibias vbp zt_hold
vq sh s 0

* S switch resistance: a second zt_hold with HOLD low passes 100 uA from sn to S at mid-rail
xron vdda 0 sn_r s_r 0 0 0 ibias vbp zt_hold
vs_r s_r 0 {vdd/2}
iron 0 sn_r 100u

* Cint starts shorted by a kit switch, so that the operating point exists with I_int on.
vrst rst 0 pwl(0 {vdd} 18u {vdd} 18.1u 0)
xrst vint rst s 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sensor: pins through 100 Ohm, Cp1 on the sensor's drive electrode, Cp2 on the sense electrode
roff doff doff_e 100
rref dref dref_e 100
rx dx dx_e 100
rsns sns sns_e 100
cref dref_e sns_e {cref}
cx dx_e sns_e {cx}
cboff doff_e 0 1p
cbref dref_e 0 1p
cp1 dx_e 0 {1p + cp1}
cp2 sns_e 0 {cp2}

* top-level wire loads, as estimated for zaptrace_cap
xwvint vint 0 cparasitic c=80f
xwvmid vmid 0 cparasitic c=150f
xwvr1 vr1 0 cparasitic c=60f
xwvr2 vr2 0 cparasitic c=60f
xwbn ibias 0 cparasitic c=150f
xwbp vbp 0 cparasitic c=150f
xwup drv_up_h 0 cparasitic c=40f
xwco1 co1_h 0 cparasitic c=30f
xwco2 co2_h 0 cparasitic c=30f
xwdir dir_h 0 cparasitic c=40f
xwsoff sel_off_h 0 cparasitic c=30f
xwsref sel_ref_h 0 cparasitic c=30f
xwsx sel_x_h 0 cparasitic c=30f
xwhold hold_h 0 cparasitic c=60f
xwret ret_h 0 cparasitic c=30f
xwsn sn 0 cparasitic c=100f
xws sh 0 cparasitic c=100f
xwdrv drv 0 cparasitic c=60f

.tran 5n {tend} 0 50n

.control
save v(sn) v(s) v(vmid) v(dx_e) v(vdda) v(hold_h) v(xhold.en) v(xhold.s_on) v(vint) i(vq) i(vdh) v(sn_r) v(s_r)
run
let vth = 0.5 * v(vdda)[0]
let sn_s = v(sn) - v(s)
let s_vmid = v(s) - v(vmid)
let electrode_gap = v(vdda) - v(dx_e)

* edges of HOLD: h1, h4, h6 and h9
meas tran hold_rise1 when v(hold_h)=vth rise=1
meas tran hold_fall1 when v(hold_h)=vth fall=1
meas tran hold_rise2 when v(hold_h)=vth rise=2
meas tran hold_fall2 when v(hold_h)=vth fall=2
meas tran hold_rise3 when v(hold_h)=vth rise=3
meas tran hold_fall3 when v(hold_h)=vth fall=3
meas tran hold_rise4 when v(hold_h)=vth rise=4
meas tran hold_fall4 when v(hold_h)=vth fall=4

* sn against S just before each reconnection
let before1 = hold_fall1 - 5n
let before2 = hold_fall2 - 5n
let before3 = hold_fall3 - 5n
let before4 = hold_fall4 - 5n
meas tran static_down find sn_s at=$&before1
meas tran returned_up find sn_s at=$&before2
meas tran static_up find sn_s at=$&before3
meas tran returned_down find sn_s at=$&before4
let sn_up_mv = 1e3 * (returned_up - static_up)
let sn_down_mv = 1e3 * (returned_down - static_down)
let sn_settle_mv = max(abs(sn_up_mv), abs(sn_down_mv))
let sn_offset_mv = 1e3 * max(abs(static_up), abs(static_down))

* the electrode against its rail at the reconnection
meas tran electrode_up find electrode_gap at=$&before2
meas tran electrode_down find v(dx_e) at=$&before4
let electrode_mv = 1e3 * max(abs(electrode_up), abs(electrode_down))

* S against Vmid during the two returns
meas tran s_max_up max s_vmid from=$&hold_rise2 to=$&hold_fall2
meas tran s_min_up min s_vmid from=$&hold_rise2 to=$&hold_fall2
meas tran s_max_down max s_vmid from=$&hold_rise4 to=$&hold_fall4
meas tran s_min_down min s_vmid from=$&hold_rise4 to=$&hold_fall4
let s_excursion_mv = 1e3 * max(max(abs(s_max_up), abs(s_min_up)), max(abs(s_max_down), abs(s_min_down)))

* sn against S during the returns
meas tran sn_max_up max sn_s from=$&hold_rise2 to=$&hold_fall2
meas tran sn_min_down min sn_s from=$&hold_rise4 to=$&hold_fall4
let sn_excursion_mv = 1e3 * max(abs(sn_max_up), abs(sn_min_down))

* S switch edges, the gate of its NMOS
meas tran switch_open1 when v(xhold.s_on)=vth fall=1
meas tran switch_open2 when v(xhold.s_on)=vth fall=2
meas tran switch_open3 when v(xhold.s_on)=vth fall=3
meas tran switch_open4 when v(xhold.s_on)=vth fall=4

* Charge from zt_hold into S while HOLD is high, from 5 ns after the switch opens to the edge
* that ends the half
let open2 = switch_open2 + 5n
let open4 = switch_open4 + 5n
meas tran charge_up integ i(vq) from=$&open2 to=$&hold_fall2
meas tran charge_down integ i(vq) from=$&open4 to=$&hold_fall4
let charge_fc = 1e15 * max(abs(charge_up), abs(charge_down))

* the same in the two hidden halves without a return, which leaves leakage and the Co edges
let open1 = switch_open1 + 5n
let open3 = switch_open3 + 5n
meas tran charge_static_down integ i(vq) from=$&open1 to=$&hold_fall1
meas tran charge_static_up integ i(vq) from=$&open3 to=$&hold_fall3
let charge_static_fc = 1e15 * max(abs(charge_static_up), abs(charge_static_down))

* return source timing in h4 and h9
meas tran enable_rise2 when v(xhold.en)=vth rise=2
meas tran enable_fall2 when v(xhold.en)=vth fall=2
meas tran enable_rise4 when v(xhold.en)=vth rise=4
meas tran enable_fall4 when v(xhold.en)=vth fall=4
let return_delay_ns = 1e9 * min(enable_rise2 - hold_rise2, enable_rise4 - hold_rise4)
let return_margin_ns = 1e9 * min(hold_fall2 - enable_fall2, hold_fall4 - enable_fall4)
let switch_delay_ns = 1e9 * max(switch_open2 - hold_rise2, switch_open4 - hold_rise4)
let return_after_switch_ns = 1e9 * min(enable_rise2 - switch_open2, enable_rise4 - switch_open4)
let return_on_us = 1e6 * max(enable_fall2 - enable_rise2, enable_fall4 - enable_rise4)

* block supply while HOLD is low, h2 and h3
let idle_from = hold_fall1 + 1u
let idle_to = hold_rise2 - 100n
meas tran idle_current avg i(vdh) from=$&idle_from to=$&idle_to
let idle_ua = 1e6 * idle_current

* switch resistance at the end of the run
let last = length(v(sn_r)) - 1
let s_switch_ohm = (v(sn_r)[last] - v(s_r)[last]) / 100u

echo "sn_up_mv = $&sn_up_mv"
echo "sn_down_mv = $&sn_down_mv"
echo "sn_settle_mv = $&sn_settle_mv"
echo "sn_offset_mv = $&sn_offset_mv"
echo "electrode_mv = $&electrode_mv"
echo "s_excursion_mv = $&s_excursion_mv"
echo "sn_excursion_mv = $&sn_excursion_mv"
echo "charge_fc = $&charge_fc"
echo "charge_static_fc = $&charge_static_fc"
echo "return_delay_ns = $&return_delay_ns"
echo "switch_delay_ns = $&switch_delay_ns"
echo "return_after_switch_ns = $&return_after_switch_ns"
echo "return_margin_ns = $&return_margin_ns"
echo "return_on_us = $&return_on_us"
echo "idle_ua = $&idle_ua"
echo "s_switch_ohm = $&s_switch_ohm"
.endc
.end
