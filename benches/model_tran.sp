* model_tran: the offset channel's first chopper cycle after the release, Coff 10 pF, Cref 15 pF, Cx 10 pF
.include converter.inc

* The sensor channel would come third in the frame, after some 180 us of offset and reference
* channels. We put 10 pF on DOFF as well, so that the first channel after the release is a 10 pF
* one, and stop when it ends, about 110 us after the release. It is the same path through the
* same blocks, and a DOFF pin matches a DX pin within 2 fF. In CI's ratio runs at tt the offset
* cycle of the first frame differed from the second by 64 ppm, so the cycle right after the
* release is settled well enough, although the release leaves DX at VSS and this cycle's
* opening half has no electrode to return. Cx stays 10 pF, because the model's frames with Cx 0
* would not decode (its sensor channel would be shorter than half the offset channel, like a
* marker).
.param coff=10p cref=15p cx=10p cp1=0

* Release at 40 us, not 60 us as in the frame bench: the start-up took 40 % of the run's time,
* and the cycle moved by 28 ppm (Cx 0, tt).
.param trst=40u
.param tstop={trst + 2*kframe*(coff + 8p)}
.tran 20n {tstop} 0 1u

* OUT edge counter, mark high from the third rising edge of OUT after the release
Aoc_in [out] [out_oc] fc_adc
Aoc1 one_fc out_oc zero_fc clear_fc oc1 oc1_n fc_dff
Aoc2 oc1 out_oc zero_fc clear_fc oc2 oc2_n fc_dff
Aoc3 oc2 out_oc zero_fc clear_fc oc3 oc3_n fc_dff
Aoc_mark [oc3] [oc_mark] fc_dac

.control
save v(out) v(rst_n) v(oc_mark)
stop when v(oc_mark) > 0.99
run
set numdgt=15
wrdata out.txt v(out) v(rst_n)
.endc
.end
