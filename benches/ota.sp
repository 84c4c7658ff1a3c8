* zaptrace-cap ota: loop gain of the integrator through Cint, sense-node loads 8 to 420 pF
.param vdd=3.3 cs=8p
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/zt_ota.spice
.include ../cells/zt_comp.spice

* supplies and bias
vdda vdda 0 {vdd}
ibn vdda vbn 2u
xbn vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ibp vbp 0 2u
xbp vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Loop probe: the test voltage rides on Vmid, the input pair sees vmid - s only, so
* T = v(s)/(v(vmid) - v(s)) is the return ratio at the pair. We checked it against a
* loop broken at the gate of the inverting input device: within 0.3 deg.
vmid vmid 0 dc {vdd/2} ac 1
vref vref 0 {vdd/2}

* integrator, one Co high and one low, I_int drawn from s
vdir dir 0 {vdd}
vco1 co1 0 0
vco2 co2 0 {vdd}
xota vdda 0 vmid s vint co1 co2 dir 0 vbn vbp zt_ota
* Co1, Co2 and 0.5 pF of wire sit inside the block, so the bench adds the rest of C_S.
cs s 0 {cs-6.5p}
* The inductor closes the integrator at DC only, so the operating point exists.
ldc vint s 1e9

* loads on Vint: comparator and the transfer-stage pair gates
xcomp vdda 0 vint vref cmp vbn vbp zt_comp
cxfer vint 0 0.2p

* The filtered bias nodes (vbnf and the I_int gates) make the operating point fail without a
* shunt, and the transient fallback leaves the slow I_int gate filter unsettled.
.option rshunt=1e12

.control
let pm_worst = 1000
let gbw_worst = 1000
let count = 0
foreach load 8p 30p 100p 420p
  alterparam cs=$load
  reset
  ac dec 50 10 1g
  let t = v(s)/(v(vmid)-v(s))
  let a = v(vint)/(v(vmid)-v(s))
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let adb = db(a)
* sentinels stay if a measure fails
  let fc = -1
  let phc = 1000
  let a200k = -1000
  meas ac fc when tdb=0
  meas ac phc find tph at=fc
  meas ac a200k find adb at=200k
  if fc > 0 & phc < 999 & a200k > -999
    let pm = 180+phc
* cph starts at the lowest frequency, so the margin can come out a turn off
    while pm > 180
      let pm = pm-360
    end
    while pm <= -180
      let pm = pm+360
    end
    let gbw = 200e3*10^(a200k/20)/1e6
    let count = count + 1
    echo "load $load: crossover $&fc Hz, pm $&pm deg, gbw $&gbw MHz"
    if pm < pm_worst
      let pm_worst = pm
    end
    if gbw < gbw_worst
      let gbw_worst = gbw
    end
    if $load = 8p
      set pm8 = $&pm
    end
    if $load = 420p
      set pm420 = $&pm
    end
  else
    echo "error: loop measure failed at $load"
  end
end

* figures only when every load was measured
if count = 4
  echo "pm_deg = $&pm_worst"
  echo "gbw_mhz = $&gbw_worst"
  echo "pm_8p_deg = $pm8"
  echo "pm_420p_deg = $pm420"
end
.endc
.end
