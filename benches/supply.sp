* supply: mean current from VDDA and VDDD over the first whole frame after the release, bias current included, Cx 10 pF
.include converter.inc
.param cx=10p cref=15p coff=0 cp1=0
.param tstop={trst + 1.5*kframe*(cframe + cx)}
.tran 20n {tstop} 0 1u

.control
save i(vdda) i(vddd) v(mark1) v(mark2)
stop when v(mark2) > 0.99
run
meas tran frame_start when v(mark1)=0.5 rise=1
meas tran frame_end when v(mark2)=0.5 rise=1
meas tran ia avg i(vdda) from=$&frame_start to=$&frame_end
meas tran id avg i(vddd) from=$&frame_start to=$&frame_end
let idd_ua = -(ia + id)*1e6
print idd_ua
.endc
.end
