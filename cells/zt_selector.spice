* zt_selector: selected pin to DRV, the other two to VSS
.subckt zt_selector vdda vss drv doff dref dx sel_off sel_ref sel_x

* select complements
xiop seln_off sel_off vdda vdda sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xion seln_off sel_off vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xirp seln_ref sel_ref vdda vdda sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xirn seln_ref sel_ref vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xixp seln_x sel_x vdda vdda sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xixn seln_x sel_x vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* transmission gates, identical for the three pins
* Ron under 1 kOhm at mid-rail, 3.0 V, -40 C; equal sizes keep the injection mismatch to the layout
xtgon doff sel_off drv vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xtgop doff seln_off drv vdda sg13_hv_pmos w=14u l=0.45u ng=2 as=4.8p ad=2.7p ps=29.4u pd=14.8u
xtgrn dref sel_ref drv vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xtgrp dref seln_ref drv vdda sg13_hv_pmos w=14u l=0.45u ng=2 as=4.8p ad=2.7p ps=29.4u pd=14.8u
xtgxn dx sel_x drv vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
xtgxp dx seln_x drv vdda sg13_hv_pmos w=14u l=0.45u ng=2 as=4.8p ad=2.7p ps=29.4u pd=14.8u

* ground the unselected pins, under 0.5 kOhm
xgon doff seln_off vss vss sg13_hv_nmos w=18u l=0.45u ng=2 as=6.1p ad=3.4p ps=37.4u pd=18.8u
xgrn dref seln_ref vss vss sg13_hv_nmos w=18u l=0.45u ng=2 as=6.1p ad=3.4p ps=37.4u pd=18.8u
xgxn dx seln_x vss vss sg13_hv_nmos w=18u l=0.45u ng=2 as=6.1p ad=3.4p ps=37.4u pd=18.8u

* estimated wire loads
xwseln_off seln_off vss cparasitic c=10f
xwseln_ref seln_ref vss cparasitic c=10f
xwseln_x seln_x vss cparasitic c=10f
.ends zt_selector
