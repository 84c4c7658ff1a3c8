* zt_clamp: sensor pin clamp, series rppd and gate-grounded sg13_hv pair
.subckt zt_clamp pad core vdda vss
xr pad core vss rppd w=4u l=1.3u b=0 $ about 100 Ohm with contacts, in every electrode path
xmn core vss vss vss sg13_hv_nmos w=20u l=0.6u ng=2 as=6p ad=9.6p ps=26.4u pd=21.2u $ ggNMOS, under 0.2 pF and 1 nA at 125 C
xmp core vdda vdda vdda sg13_hv_pmos w=20u l=0.6u ng=2 as=6p ad=9.6p ps=26.4u pd=21.2u $ ggPMOS
.ends zt_clamp
