* burst: one transfer of each direction into the real integrator, heaviest and cable loads
.include top.inc
.param vdd=3.3 cx=300p cp1=0 cp2=5p rise=0 t0=3u
.param v0={vdd*(1-rise)} v1={vdd*rise}
.csparam vdd={vdd}

* supplies and bias
vdda vdda 0 {vdd}
ibias vdda ibias 2u
rbias vdda ibias 20meg
xbias vdda 0 ibias vbp vb1 vr1 vmid vr2 vb2 zt_bias

* controls at VDDA: a comparator edge at t0 with 2 ns edges through 1 kOhm
vup up_src 0 pwl(0 {v0} {t0} {v0} {t0+2n} {v1})
vco2 co2_src 0 pwl(0 {v0} {t0} {v0} {t0+2n} {v1})
vdir dir_src 0 pwl(0 {v0} {t0} {v0} {t0+2n} {v1})
rup up_src drv_up 1k
rco2 co2_src co2 1k
rdir dir_src dir 1k
vsoff sel_off 0 0
vsref sel_ref 0 0
vsx sel_x 0 {vdd}

* core and integrator, with the comparator's input as the load on Vint
xcore vdda 0 doff dref dx sns s drv vint vr1 vr2 drv_up sel_off sel_ref sel_x ibias vbp zt_core
xota vdda 0 vmid s vint 0 co2 dir 0 ibias vbp zt_ota
xcomp vdda 0 vint vmid cmp ibias vbp zt_comp
ccmp cmp 0 20f

* Cint is shorted until 2.5 us, so that the run starts from a settled integrator at Vmid.
vhc hc 0 pwl(0 1 2.5u 1 2.51u 0)
shold vint s hc 0 benchswitch
.model benchswitch sw vt=0.5 vh=0.1 ron=1k roff=1e13

* The I_int gate filters need a shunt for the operating point, which otherwise falls back to a
* transient one and leaves the bias unsettled.
.option rshunt=1e12 itl1=1000 itl2=500

* sensor: 100 Ohm pins, 1 pF of board per pin, cable on DX
roff doff doff_e 100
rref dref dref_e 100
rx dx dx_e 100
rsns sns sns_e 100
coff doff_e sns_e 1e-18
cref dref_e sns_e 15p
cx dx_e sns_e {cx}
cboff doff 0 1p
cbref dref 0 1p
cbx dx 0 {1p + cp1}
cp2 sns_e 0 {cp2}

.control
save vint s vmid vb1 vb2 dx
let over_n = -1
let over_p = -1
let s_dev = 0
let rest_uv = 0
let margin = 10
let runs = 0

* cases: falling and rising transfer, each of 300 pF, 300 pF behind 100 pF, 1 pF behind 100 pF,
* and of Cref with 300 pF behind 100 pF on S, where the light electrode moves fast into a slow
* integrator
foreach case 0 1 2 3 4 5 6 7
  if $case < 4
    alterparam rise=0
  else
    alterparam rise=1
  end
  let k = $case - 4 * floor($case / 4)
  if k = 0
    alterparam cx=300p
    alterparam cp1=0
  end
  if k = 1
    alterparam cx=300p
    alterparam cp1=100p
  end
  if k = 2
    alterparam cx=1p
    alterparam cp1=100p
  end
  if k = 3
    alterparam cx=300p
    alterparam cp1=100p
  end
  reset
  if k = 3
    alter vsx dc = 0
    alter vsref dc = $&vdd
  end
  tran 2n 30u

* The window ends 6 us after the edge, before I_int carries Vint to a rail with no comparator.
  meas tran vint_hi max v(vint) from=3u to=9u
  meas tran vint_lo min v(vint) from=3u to=9u
  meas tran s_hi max v(s) from=3u to=9u
  meas tran s_lo min v(s) from=3u to=9u
  meas tran vb1_now find v(vb1) at=2u
  meas tran vb2_now find v(vb2) at=2u
  meas tran vmid_now find v(vmid) at=2u
  meas tran dx_6u find v(dx) at=9u
  meas tran dx_end find v(dx) at=30u
  let dev = max(s_hi - vmid_now, vmid_now - s_lo)
  let rest = 1e6 * abs(dx_6u - dx_end)
  if $case < 4
    let over = vint_hi - vb1_now
    if over > over_n
      let over_n = over
    end
  else
    let over = vb2_now - vint_lo
    if over > over_p
      let over_p = over
    end
  end
  if dev > s_dev
    let s_dev = dev
  end
  if k = 2
    if rest > rest_uv
      let rest_uv = rest
    end

    * Vint must still be on its side of Vmid when the cable's electrode has come within 10 mV
    * of its rail, or the comparator would end the half with the charge only partly moved.
    let t_done = -1
    if $case < 4
      meas tran t_done when v(dx)=0.01 fall=1
      let side = 1
    else
      let near_top = vdd - 0.01
      meas tran t_done when v(dx)=$&near_top rise=1
      let side = -1
    end
    if t_done > 0
      meas tran vint_done find v(vint) at=$&t_done
      let gap = side * (vint_done - vmid_now)
    else
      let gap = -1
    end
    if gap < margin
      let margin = gap
    end
  end
  echo "case $case: Vint $&vint_lo to $&vint_hi V, S off Vmid by $&dev V, electrode 6 us after the edge $&rest uV from its end"
  let runs = runs + 1
end

* figures only when every case ran
if runs = 8
  echo "vint_over_vb1_v = $&over_n"
  echo "vint_under_vb2_v = $&over_p"
  echo "s_dev_v = $&s_dev"
  echo "cable_rest_uv = $&rest_uv"
  echo "cable_vint_margin_v = $&margin"
end
.endc
.end
