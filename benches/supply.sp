* supply: mean current from VDDA and VDDD over a frame, bias current included, Cx 10 pF
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0
.param kper={4*3.7/2u}
.param tframe={kper*(cref + cx + 22p)}
.param tstop={60u + 1.2*tframe}
.tran 20n {tstop} 0 1u
.csparam tstop={tstop}

.control
save i(vdda) i(vddd)
run
meas tran ia avg i(vdda) from=60e-6 to=$&tstop
meas tran id avg i(vddd) from=60e-6 to=$&tstop
let idd_ua = -(ia + id)*1e6
print idd_ua
.endc
.end
