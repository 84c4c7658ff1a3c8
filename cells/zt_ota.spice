* Integrator OTA with Cint, the Co drivers and the I_int sources

.subckt zt_ota vdda vss vmid s vint co1 co2 dir vbn vbp

* bias filter
* The Co drivers kick vbn and vbp through their large mirrors, so the amplifier and the I_int
* sources take their bias through an RC filter of about 300 kHz.
XRfn vbn vbnf vss rhigh w=0.5u l=200u b=0
XMFN vss vbnf vss vss sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor, about 1 pF
XRfp vbp vbpf vss rhigh w=0.5u l=200u b=0
XMFP vdda vbpf vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor, about 1 pF

* input pair and mirror load
XMT tail vbpf vdda vdda sg13_hv_pmos w=96u l=2u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u $ 16 uA tail, 8 bias units
XM1 n1 s tail tail sg13_hv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ gm/ID about 18 for GBW at Cc and low noise
XM2 n2 vmid tail tail sg13_hv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ matched to M1
XM3 n1 n1 vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ long enough for flicker noise and matching
XM4 n2 n1 vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matched to M3

* output stage
XM6 vint n2 vss vss sg13_hv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ same current density as M3 for zero systematic offset
XM7 vint vbpf vdda vdda sg13_hv_pmos w=288u l=2u ng=24 as=58.32p ad=54.72p ps=321.7u pd=297.1u $ 48 uA, sources the Co step through Cint
XRz n2 nz vss rppd w=1u l=15u b=0 $ nulling resistor, puts the Miller zero in the left half plane
XCc nz vint cap_cmim w=32.6u l=32.6u

* integrating capacitor
XCint s vint cap_cmim w=109.5u l=109.5u $ 18 pF

* I_int sources, steered between s and a rail
XMIN xn vbnf vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit, 2 uA
XMNS s dir xn vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small switch for low injection
XMND vdda dirb xn vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP xp vbpf vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit, 2 uA
XMPS s dir xp vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD vss dirb xp vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP dirb dir vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDN dirb dir vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Co1 driver, current starved for a ramp of about 300 ns
XMA1P c1b co1 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA1N c1b co1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1P pc1 c1b vdda vdda sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ switch on the rail side, so no charge is shared with the plate
XMB1P bp1 vbp pc1 vdda sg13_hv_pmos w=288u l=2u ng=24 as=58.32p ad=54.72p ps=321.7u pd=297.1u $ 48 uA, 24 bias units, slews 3 pF
XMB1N bp1 vbn nc1 vss sg13_hv_nmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 40 uA, 20 bias units
XMS1N nc1 c1b vss vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCo1 s bp1 cap_cmim w=44.7u l=44.7u $ 3 pF

* Co2 driver, current starved for a ramp of about 300 ns
XMA2P c2b co2 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA2N c2b co2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2P pc2 c2b vdda vdda sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ switch on the rail side, so no charge is shared with the plate
XMB2P bp2 vbp pc2 vdda sg13_hv_pmos w=288u l=2u ng=24 as=58.32p ad=54.72p ps=321.7u pd=297.1u $ 48 uA, 24 bias units, slews 3 pF
XMB2N bp2 vbn nc2 vss sg13_hv_nmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 40 uA, 20 bias units
XMS2N nc2 c2b vss vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCo2 s bp2 cap_cmim w=44.7u l=44.7u $ 3 pF

* estimated wire loads
XWs s vss cparasitic c=500f
XWv vint vss cparasitic c=100f
.ends zt_ota
