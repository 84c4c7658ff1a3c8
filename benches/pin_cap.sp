* pin_cap: coupling from each drive pin to the sense pins of zt_core, the selected pin driven
.param vdd=3.3
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/zt_clamp.spice
.include ../cells/zt_selector.spice
.include ../cells/zt_xfer.spice
.include ../cells/zt_core.spice
.csparam vdd={vdd}

* supplies and bias
vdda vdda 0 {vdd}
ibn vdda vbn 2u
xbn vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ibp vbp 0 2u
xbp vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
vr1 vr1 0 {0.65*vdd}
vr2 vr2 0 {0.35*vdd}
vint vint 0 {vdd/2}
vup drv_up 0 0

* selection, set per case below
vsoff sel_off 0 0
vsref sel_ref 0 0
vsx sel_x 0 0

* Every pin sits at VSS, as a held electrode does. The selected one carries the test signal and
* takes DRV with it through its transmission gate. SNS and S stay on the integrator's virtual
* ground, and the current into their sources gives the coupling. Each is fed through 100 Ohm, as
* from a sensor electrode.
vdoff doff_e 0 dc 0 ac 0
vdref dref_e 0 dc 0 ac 0
vdx dx_e 0 dc 0 ac 0
vsns sns_e 0 {vdd/2}
vs s_e 0 {vdd/2}
roff doff_e doff 100
rref dref_e dref 100
rx dx_e dx 100
rsns sns_e sns 100
rs s_e s 100
xcore vdda 0 doff dref dx sns s drv vint vr1 vr2 drv_up sel_off sel_ref sel_x vbn vbp zt_core

* a known coupling from a pin of the bench's own, measured the same way
vcal cal_e 0 dc 0 ac 0
rcal cal_e cal 100
ccal cal sns 5f

* The extracted core holds floating pieces (resistor bodies), so every node gets a 1 TOhm shunt.
* It adds to the real part of the current only.
.option rshunt=1e12 itl1=1000

.control
let freq = 1e6
* case 0 measures the known 5 fF, cases 1 to 3 the pins DOFF, DREF and DX
let case = 0
while case < 4
  alter @vdoff[acmag] = 0
  alter @vdref[acmag] = 0
  alter @vdx[acmag] = 0
  alter @vcal[acmag] = 0
  alter vsoff dc = 0
  alter vsref dc = 0
  alter vsx dc = 0
  if case = 0
    alter @vcal[acmag] = 1
  end
  if case = 1
    alter @vdoff[acmag] = 1
    alter vsoff dc = $&vdd
  end
  if case = 2
    alter @vdref[acmag] = 1
    alter vsref dc = $&vdd
  end
  if case = 3
    alter @vdx[acmag] = 1
    alter vsx dc = $&vdd
  end
  ac lin 1 $&freq $&freq
  * current into the + terminals of the sense sources, in fF per volt of the driven pin
  let into = i(vsns) + i(vs)
  let coupling = imag(into) / (2 * pi * freq) * 1e15
  set reading_$&case = "$&coupling"
  echo "case $&case: $&coupling fF"
  let case = case + 1
end
let cal = $reading_0
let doff = $reading_1
let dref = $reading_2
let dx = $reading_3

* the figures only once the known 5 fF reads back within 1 %
if abs(cal - 5) < 0.05
  let cal_ff = cal
  let doff_sns_ff = doff
  let dref_sns_ff = dref
  let dx_sns_ff = dx
  let dx_ff = dx - doff
  let dref_ff = dref - doff
  print cal_ff doff_sns_ff dref_sns_ff dx_sns_ff dx_ff dref_ff
else
  echo "pin_cap: the known 5 fF reads $&cal fF, so no figure is printed"
end
.endc
.end
