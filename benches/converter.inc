* converter: supplies, bias current, reset, sequencer, analog top and sensor
.include top.inc
.include digital.inc
.param vdd=3.3 vddd=1.2
.param cx=10p cref=15p coff=0 cp1=0 cp2=5p tramp=2u trst=20u

* supplies and bench inputs
vdda vdda_src 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_src vdda 0.5
vddd vddd_src 0 pwl(0 0 {tramp} {vddd})
rvddd vddd_src vddd 0.5
ibias vdda ibias 2u
rbias vdda ibias 20meg
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+20n} {vddd})
rrst rst_src rst_n 1k

* sequencer and analog top
xdig vddd 0 rst_n cmp_d out sel_off sel_ref sel_x drv_up co1 co2 dir zt_digital
xdut vdda 0 vddd ibias doff dref dx sns cmp_d sel_off sel_ref sel_x drv_up co1 co2 dir zaptrace_cap

* sensor: three drive electrodes and one sense electrode, 100 Ohm each, 1 pF of board per pin
roff doff doff_e 100
rref dref dref_e 100
rx dx dx_e 100
rsns sns sns_e 100
coff doff_e sns_e {max(coff, 1e-18)}
cref dref_e sns_e {cref}
cx dx_e sns_e {max(cx, 1e-18)}
cboff doff 0 1p
cbref dref 0 1p
cbx dx 0 {1p + cp1}
cp2 sns_e 0 {cp2}
