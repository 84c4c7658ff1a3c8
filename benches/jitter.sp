* zaptrace-cap jitter: .noise of the integrator and the comparator first stage at the decision
.param vdd=3.3
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/zt_ota.spice
.include ../cells/zt_comp.spice

* KLU gives wrong .noise results, so the sparse solver is named here
.option sparse

.param cx=10p cint=18p co=3p iint=2u
.param tcycle={4*vdd*(2*co+cx)/iint}
.csparam vdd={vdd} tcycle={tcycle} cint={cint} iint={iint}

* supplies and bias
vdda vdda 0 {vdd}
ibn vdda vbn 2u
xbn vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ibp vbp 0 2u
xbp vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Vmid as the reference string presents it: half of 330 kOhm, 20 pF decoupling
vref ref 0 {vdd/2}
rref ref vmid 82.5k
cref vmid 0 20p

* integrator at the decision, I_int drawn from s
vdir dir 0 {vdd}
vco1 co1 0 0
vco2 co2 0 0
xota vdda 0 vmid s vint co1 co2 dir 0 vbn vbp zt_ota
cpins s 0 {cx+3p}
cxfer vint 0 0.2p
* The inductor closes the integrator at DC only, so the operating point exists.
ldc vint s 1e9

* comparator first stage with the hysteresis held, inn moved to its trip point
voff innx vmid 0 ac 1
xpre vdda 0 vint innx o1 vbn vbp vdda zt_comp_pre
* gate of the cascoded second stage
co1 o1 0 10f

* The filtered bias nodes (vbnf and the I_int gates) make the operating point fail without a
* shunt, and the transient fallback leaves the slow I_int gate filter unsettled.
.option rshunt=1e12

.control
* ngspice has no periodic noise analysis, so u_nc and the jitter are estimates from .noise
let fail = 0

* trip point: offset at which the first stage is balanced
* the sentinel stays if the measure fails
let vtrip = 1
dc voff -0.06 0.06 0.0005
meas dc vtrip when v(o1)=v(xpre.d1)
if vtrip < -0.059 | vtrip > 0.059
  let fail = 1
end
alter voff dc = vtrip
op
let vtrip_mv = vtrip*1000
echo "trip_offset_mv = $&vtrip_mv"

* first-stage gain to refer the noise back to its input
ac lin 1 10k 10k
let a1 = mag(v(o1))
set gain = $&a1
echo "first_stage_gain = $gain"

* noise from one cycle rate up, where it moves single decisions
* The top of the band lies far above the first stage's pole (about 5 MHz at tt), which already
* bounds the noise at o1, so no noise that reaches the decision is cut off.
let fstart = 1/tcycle
noise v(o1) voff dec 20 $&fstart 1g
setplot noise2
let unc = onoise_total/$gain
let u_nc_uv = unc*1e6
let jitter_ppm = 1e6*2*sqrt(2)*unc*cint/iint/tcycle
if fail = 0
  echo "u_nc_uv = $&u_nc_uv"
  echo "jitter_ppm = $&jitter_ppm"
else
  echo "error: trip point of the first stage not found"
end
.endc
.end
