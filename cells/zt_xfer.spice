* zt_xfer: throttled charge-transfer stage, N half and P half
.subckt zt_xfer vdda vss drv vint vb1 vb2 drv_up vbn vbp

* enable delay, both edges
* The half changes about 0.6 us after DRV_UP, once the Co2 ramp (300 ns) has landed on Vint,
* so the new half starts near VDDA/12 of lag instead of the full VDDA/4.
xmdp1 dsp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u $ 2 uA starve
xmdp2 dly drv_up dsp vdda sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmdn2 dly drv_up dsn vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmdn1 dsn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ 2 uA starve
xcd dly vss cap_cmim w=20u l=20u $ 0.6 pF: 0.6p x VDDA/2 / 2u = 0.5 us
xmi1p up dly vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ long L limits crowbar on the slow ramp
xmi1n up dly vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
xmi2p upb up vdda vdda sg13_hv_pmos w=4u l=0.6u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xmi2n upb up vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* N half: sinks DRV, holds Vint near Vb1
xmtn tn vbn vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ Ib = 4 uA = 2 I_int
xmsn tsn upb tn vss sg13_hv_nmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xm1 vdda vint tsn vss sg13_hv_nmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ strong inversion spreads the steer over 0.6 V
xm2 d2 vb1 tsn vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ 8:1 offsets the balance below Vb1
xm3 d2 d2 vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u
xm4 g6 d2 vdda vdda sg13_hv_pmos w=6u l=2u ng=1 as=3.6p ad=3.6p ps=13.2u pd=13.2u $ k = 0.5
xm5 g6 g6 s5 vss sg13_hv_nmos w=8u l=2u ng=1 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xr5 s5 vss vss rppd w=0.5u l=192u b=0 $ 100 kOhm: peak drive n I_int only at large lag
xm6 drv g6 vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 250 uA at 0.65 V lag, 4 uA at none (tt)
xmoffn g6 up vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ M6 hard off while the P half drives

* P half: sources DRV, holds Vint near Vb2
xmtp tp vbp vdda vdda sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u $ Ib = 4 uA
xmsp tsp upb tp vdda sg13_hv_pmos w=6u l=0.6u ng=1 as=3.6p ad=3.6p ps=13.2u pd=13.2u
xm1p vss vint tsp vdda sg13_hv_pmos w=12u l=4u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u
xm2p d2p vb2 tsp vdda sg13_hv_pmos w=0.75u l=4u ng=1 as=0.45p ad=0.45p ps=3.2u pd=3.2u $ 16:1, the PMOS curve is flatter
xm3p d2p d2p vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xm4p g6p d2p vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ k = 0.5
xm5p g6p g6p s5p vdda sg13_hv_pmos w=24u l=2u ng=1 as=14.4p ad=14.4p ps=49.2u pd=49.2u
xr5p vdda s5p vss rppd w=0.5u l=192u b=0 $ 100 kOhm
xm6p drv g6p vdda vdda sg13_hv_pmos w=80u l=0.6u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ 120 uA at 0.65 V lag, 6 uA at none (tt)
xmoffp g6p up vdda vdda sg13_hv_pmos w=3u l=0.6u ng=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u

* estimated wire loads
xwdly dly vss cparasitic c=5f
xwup up vss cparasitic c=5f
xwupb upb vss cparasitic c=8f
xwdsp dsp vss cparasitic c=2f
xwdsn dsn vss cparasitic c=2f
xwtn tn vss cparasitic c=3f
xwtsn tsn vss cparasitic c=3f
xwd2 d2 vss cparasitic c=3f
xwg6 g6 vss cparasitic c=10f
xws5 s5 vss cparasitic c=5f
xwtp tp vss cparasitic c=3f
xwtsp tsp vss cparasitic c=3f
xwd2p d2p vss cparasitic c=3f
xwg6p g6p vss cparasitic c=15f
xws5p s5p vss cparasitic c=5f
.ends zt_xfer
