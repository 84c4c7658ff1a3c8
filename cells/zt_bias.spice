* zt_bias: bias mirrors from IBIAS and the Vb1, Vmid, Vb2 string
.subckt zt_bias vdda vss ibias vbp vb1 vmid vb2

* bias mirrors
* IBIAS is the gate line vbn of every NMOS mirror in the IP
xmbn ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ unit NMOS, 2 uA
xmpn vbp ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xmbp vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u $ unit PMOS, 2 uA
xcbn ibias vss cap_cmim w=26u l=26u $ 1 pF against switching kicks
xcbp vbp vdda cap_cmim w=26u l=26u

* reference string, 4 x 110 kOhm: 7.5 uA at 3.3 V
xr1 vdda vb1 vss rhigh w=0.5u l=40u b=0
xr2 vb1 vmid vss rhigh w=0.5u l=40u b=0
xr3 vmid vb2 vss rhigh w=0.5u l=40u b=0
xr4 vb2 vss vss rhigh w=0.5u l=40u b=0
xcm vmid vss cap_cmim w=120u l=120u $ 21 pF on Vmid
xc1 vb1 vss cap_cmim w=60u l=60u $ 5.4 pF holds Vb1 against the pair's kickback
xc2 vb2 vss cap_cmim w=60u l=60u
.ends zt_bias
