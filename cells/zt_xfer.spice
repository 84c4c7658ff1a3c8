* zt_xfer: throttled charge-transfer stage, N half and P half
.subckt zt_xfer vdda vss drv vint vr1 vr2 drv_up vbn vbp

* enable delay, both edges
* The half changes about 0.6 us after DRV_UP, once the Co ramp (300 ns) has mostly passed the
* integrator, so the new half starts with Vint about 0.15 V short of its balance point (tt). A later
* start is worse, because I_int keeps widening the lag (0.11 V/us) and the stage then starts with a
* larger burst.
xmdp1 dsp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u $ 2 uA starve
xmdp2 dly drv_up dsp vdda sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xmdn2 dly drv_up dsn vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xmdn1 dsn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ 2 uA starve
xcd dly vss cap_cmim w=22u l=22u $ 0.73 pF: 0.73p x VDDA/2 / 2u = 0.6 us
xmi1p up dly vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ long L limits crowbar on the slow ramp
xmi1n up dly vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u

* soft start, local tail bias
* Each tail gate relaxes from a local diode through about 0.5 MOhm onto 1 pF, so the stage
* current rises over some 0.5 us after the delay. While its half is off the gate is held just
* below threshold by a divider to the rail, so the ramp starts at once instead of after a dead
* time in which I_int would keep widening the lag. The charge comes from the local diodes, not
* from vbn or vbp.
xmbtn tbn vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u $ one bias unit
xmdtn tbn tbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xrssn tbn gtn vss rhigh w=0.5u l=180u b=0
xcssn gtn vss cap_cmim w=25.8u l=25.8u $ 1 pF
xr2n gtn pgn vss rhigh w=0.5u l=400u b=0 $ with xrssn holds gtn near 0.7 tbn
xmgn pgn up vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ N tail off while the P half drives
xmbtp tbp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ one bias unit
xmdtp tbp tbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u
xrssp tbp gtp vss rhigh w=0.5u l=180u b=0
xcssp gtp vdda cap_cmim w=25.8u l=25.8u $ 1 pF
xr2p pgp gtp vss rhigh w=0.5u l=400u b=0
xmgp pgp up vdda vdda sg13_hv_pmos w=2u l=0.6u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ P tail off while the N half drives

* N half: sinks DRV, holds Vint near Vr1, inside Vb1
xmtn tsn gtn vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ Ib = 4 uA = 2 I_int
xm1 vdda vint tsn vss sg13_hv_nmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ strong inversion spreads the steer over 0.6 V
xm2 d2 vr1 tsn vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ 8:1 offsets the balance below Vr1
xm3 d2 d2 vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u
xm4 g6 d2 vdda vdda sg13_hv_pmos w=9u l=2u ng=1 as=5.4p ad=5.4p ps=19.2u pd=19.2u $ k = 0.75
xm5 g6 g6 s5 vss sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ small gate, so that M6 turns on soon after the enable
xr5 s5 vss vss rppd w=0.5u l=288u b=0 $ 150 kOhm: peak drive n I_int only at large lag
xm6 drv g6 vss vss sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 2 uA at 0.2 V above Vr1, 200 uA at 0.22 V below it (tt)
xmoffn g6 up vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ M6 hard off while the P half drives

* P half: sources DRV, holds Vint near Vr2, inside Vb2
xmtp tsp gtp vdda vdda sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u $ Ib = 4 uA
xm1p vss vint tsp vdda sg13_hv_pmos w=12u l=4u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u
xm2p d2p vr2 tsp vdda sg13_hv_pmos w=0.75u l=4u ng=1 as=0.45p ad=0.45p ps=3.2u pd=3.2u $ 16:1, the PMOS curve is flatter
xm3p d2p d2p vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xm4p g6p d2p vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ k = 1 steepens the flatter PMOS curve
xm5p g6p g6p s5p vdda sg13_hv_pmos w=12u l=1u ng=1 as=7.2p ad=7.2p ps=25.2u pd=25.2u $ small gate, as M5
xr5p vdda s5p vss rppd w=0.5u l=384u b=0 $ 200 kOhm, the PMOS needs the larger boost
xm6p drv g6p vdda vdda sg13_hv_pmos w=80u l=0.6u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ 2 uA at 0.21 V below Vr2, 200 uA at 0.26 V above it (tt)
xmoffp g6p up vdda vdda sg13_hv_pmos w=3u l=0.6u ng=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u

* estimated wire loads
xwdly dly vss cparasitic c=5f
xwup up vss cparasitic c=5f
xwtbn tbn vss cparasitic c=3f
xwgtn gtn vss cparasitic c=3f
xwpgn pgn vss cparasitic c=3f
xwtbp tbp vss cparasitic c=3f
xwgtp gtp vss cparasitic c=3f
xwpgp pgp vss cparasitic c=3f
xwdsp dsp vss cparasitic c=2f
xwdsn dsn vss cparasitic c=2f
xwtsn tsn vss cparasitic c=3f
xwd2 d2 vss cparasitic c=3f
xwg6 g6 vss cparasitic c=10f
xws5 s5 vss cparasitic c=5f
xwtsp tsp vss cparasitic c=3f
xwd2p d2p vss cparasitic c=3f
xwg6p g6p vss cparasitic c=15f
xws5p s5p vss cparasitic c=5f
.ends zt_xfer
