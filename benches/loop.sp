* loop: integrator and charge-transfer loop gain at the regulation point of each half
.include top.inc
.param vdd=3.3 cx=10p cp1=0 cref=15p cp2=5p
.csparam vdd={vdd}
.csparam cx={cx}
.csparam cp1={cp1}
.csparam cref={cref}

* supplies and bias
vdda vdda 0 {vdd}
ibias vdda ibias 2u
rbias vdda ibias 20meg
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias

* control levels at VDDA, set per case below
vup drv_up 0 0
vdir dir 0 0
vsoff sel_off 0 0
vsref sel_ref 0 0
vsx sel_x 0 {vdd}
vco co1 0 0

* transfer stage driven from the probe, integrator returns vint
xcore vdda 0 doff dref dx sns s drv vint_x vr1 vr2 drv_up sel_off sel_ref sel_x ibias vbp zt_core
xota vdda 0 vmid s vint co1 co1 dir 0 ibias vbp zt_ota
xcomp vdda 0 vint vmid cmp ibias vbp zt_comp
ccmp cmp 0 20f

* loop probe: vtest sets the transfer stage's input; lint and vofs hold the integrator's
* output at the same level at DC and leave the loop open far below its crossover
vtest vint_x 0 dc 2.4 ac 1
lint vint ofs 1e9
vofs ofs s 0
* The selected pin is held mid-rail at DC through a large inductor, so M6 stays saturated and
* carries the regulation current, while the drive line moves freely in the .ac run.
lholdx dx holdx 1e9
vholdx holdx 0 {vdd/2}
lholdr dref holdr 1e9
vholdr holdr 0 0

* sensor
roff doff doff_e 100
rref dref dref_e 100
rx dx dx_e 100
rsns sns sns_e 100
coff doff_e sns_e 1e-18
cref dref_e sns_e {cref}
cx dx_e sns_e {cx}
cboff doff 0 1p
cbref dref 0 1p
cbx dx 0 {1p + cp1}
cp2 sns_e 0 {cp2}

* the operating points need more iterations than the default, and a 1 TOhm shunt on every
* node for the I_int gate filters at the slow corner
.option itl1=1000 itl2=500 rshunt=1e12

.control
let worst = 1000
let missing = 0
let iint = 2e-6
let cdrv_x = cx + cp1 + 1.3e-12
let cdrv_r = cref + 1.3e-12
* case: 0 sensor N half, 1 sensor P half, 2 reference N half, 3 reference P half
let case = 0
while case < 4
  * each case starts from the parsed circuit, since a failed operating point would otherwise
  * fall back to a transient one, which the large inductors leave unsettled
  reset
  let half_p = case % 2
  let on_ref = floor(case / 2)
  let level_up = half_p * vdd
  let level_x = (1 - on_ref) * vdd
  let level_ref = on_ref * vdd
  let hold_x = level_x / 2
  let hold_ref = level_ref / 2
  alter vup dc = $&level_up
  alter vdir dc = $&level_up
  alter vsx dc = $&level_x
  alter vsref dc = $&level_ref
  alter vholdx dc = $&hold_x
  alter vholdr dc = $&hold_ref
  if on_ref
    let target = iint * cdrv_r / cref
  else
    let target = iint * cdrv_x / cx
  end
  * regulation level of the transfer stage's input, where M6 carries the target current
  dc vtest 0.2 $&vdd 0.005
  if half_p
    let idrv = i(vholdx) + i(vholdr)
  else
    let idrv = -(i(vholdx) + i(vholdr))
  end
  let above = idrv - target
  let vreg = -1
  meas dc vreg when above=0 cross=1
  if vreg < 0
    let missing = missing + 1
  end
  set vreg_now = "$&vreg"
  alter vtest dc = $vreg_now
  let vofs_now = $vreg_now - vdd / 2
  alter vofs dc = $&vofs_now
  ac dec 40 100 100meg
  let lg = -v(vint)/v(vint_x)
  let lgdb = db(lg)
  let fc = -1
  meas ac fc when lgdb=0 fall=last
  if fc < 0
    let missing = missing + 1
  end
  let angle = 180/pi*ph(lg)
  let k = 0
  let pm = 1000
  while k < length(frequency) - 1
    if (real(frequency[k]) <= fc) & (real(frequency[k+1]) > fc)
      let at = angle[k]
      if at > 0
        let pm = at - 180
      else
        let pm = at + 180
      end
    end
    let k = k + 1
  end
  echo "case $&case vreg $vreg_now fc $&fc pm $&pm"
  if pm < worst
    let worst = pm
  end
  let case = case + 1
end
* a case without a regulation point or a crossover leaves the figure unprinted
if missing = 0
  let pm_deg = worst
  print pm_deg
else
  echo "loop: $&missing measures found nothing"
end
.endc
.end
