* zt_bias: bias mirrors from IBIAS, and the string of the swing limits and the transfer stage's references
.subckt zt_bias vdda vss ibias vbp vb1 vr1 vmid vr2 vb2

* bias mirrors
* IBIAS is the gate line vbn of every NMOS mirror in the IP
xmbn ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ unit NMOS, 2 uA
xmpn vbp ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xmbp vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u $ unit PMOS, 2 uA
xcbn ibias vss cap_cmim w=26u l=26u $ 1 pF against switching kicks
xcbp vbp vdda cap_cmim w=26u l=26u

* reference string, 7.5 uA at 3.3 V
* The transfer stage settles about 0.2 V beyond its references at I_int, and a light electrode
* moving into a heavily loaded S carries Vint some tens of mV further, so the references Vr1 and Vr2
* sit 0.1 VDDA inside the swing limits Vb1 and Vb2.
xr1 vdda vb1 vss rhigh w=0.5u l=40u b=0 $ 110 kOhm, Vb1 = 0.75 VDDA
xr2 vb1 vr1 vss rhigh w=0.5u l=16u b=0 $ Vr1 = 0.65 VDDA
xr3 vr1 vmid vss rhigh w=0.5u l=24u b=0
xr4 vmid vr2 vss rhigh w=0.5u l=24u b=0
xr5 vr2 vb2 vss rhigh w=0.5u l=16u b=0 $ Vr2 = 0.35 VDDA
xr6 vb2 vss vss rhigh w=0.5u l=40u b=0 $ Vb2 = 0.25 VDDA
xcm vmid vss cap_cmim w=120u l=120u $ 21 pF on Vmid
xc1 vr1 vss cap_cmim w=60u l=60u $ 5.4 pF holds Vr1 against the pair's kickback
xc2 vr2 vss cap_cmim w=60u l=60u
.ends zt_bias
