* cells of the deck test
.subckt zt_bias vdda vss ibias vbp vb1 vmid vb2
.ends zt_bias
