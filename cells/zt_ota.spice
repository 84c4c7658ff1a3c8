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
XM3 n1 n1 vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low gm/ID, so the load adds little noise
XM4 n2 n1 vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to M3

* output stage
XM6 vint n2 vss vss sg13_hv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ short for the output pole, offset from the longer M3 is 0.5 mV
XM7 vint vbpf vdda vdda sg13_hv_pmos w=288u l=2u ng=24 as=58.32p ad=54.72p ps=321.7u pd=297.1u $ 48 uA, sources the Co step through Cint
XRz n2 nz vss rppd w=1u l=15u b=0 $ nulling resistor, puts the Miller zero in the left half plane
XCc nz vint cap_cmim w=32.6u l=32.6u

* integrating capacitor
XCint s vint cap_cmim w=109.5u l=109.5u $ 18 pF

* I_int bias
* The I_int gates come from degenerated replicas through a filter of about 2 kHz, below the
* chopper-cycle rate. Without it the bias chain's noise, integrated on Cint, dominated the jitter.
XMRP rn vbpf vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit into the N replica
XMRN rn rn rsn vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of MIN
XRRN rsn vss vss rppd w=0.5u l=800u b=0 $ replica of RSN
XRGN rn gn vss rhigh w=0.5u l=4000u b=0 $ about 11 MOhm
XCGN vss gn vss vss sg13_hv_nmos w=42u l=42u ng=1 as=14.28p ad=14.28p ps=84.68u pd=84.68u $ gate capacitor, about 7.5 pF
XMRN2 rp vbnf vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit out of the P replica
XMRPD rp rp rsp vdda sg13_hv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ replica of MIP
XRRP vdda rsp vss rppd w=0.5u l=800u b=0 $ replica of RSP
XRGP rp gp vss rhigh w=0.5u l=4000u b=0 $ about 11 MOhm
XCGP vdda gp vdda vdda sg13_hv_pmos w=42u l=42u ng=1 as=14.28p ad=14.28p ps=84.68u pd=84.68u $ gate capacitor, about 7.5 pF

* start-up bypass of the gate filters
* The filters alone would settle in some 500 us. A supply ramp couples pu high through XCPU, and
* the transmission gates short both filter resistors until the weak sink has pulled pu low, some
* 30 us later. The gates are off after that and add no noise.
XCPU vdda pu cap_cmim w=25.7u l=25.7u $ 1 pF
XMPU pu vbnf vss vss sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 50 nA
XMUP pub pu vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUN pub pu vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN rn pu gn vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBNP rn pub gn vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP rp pu gp vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBPP rp pub gp vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* I_int sources, steered between s and a rail
XMIN xn gn sn vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, long for flicker noise
XRSN sn vss vss rppd w=0.5u l=800u b=0 $ about 420 kOhm, divides the gate noise by about 8
XMNS s dir xn vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small switch for low injection
XMND vdda dirb xn vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP xp gp spp vdda sg13_hv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 2 uA, long for flicker noise
XRSP vdda spp vss rppd w=0.5u l=800u b=0 $ about 420 kOhm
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

* estimated wire loads, 3 fF on each inner node
XWs s vss cparasitic c=500f
XWv vint vss cparasitic c=100f
Xwl_bp1 bp1 vss cparasitic c=3f
Xwl_bp2 bp2 vss cparasitic c=3f
Xwl_c1b c1b vss cparasitic c=3f
Xwl_c2b c2b vss cparasitic c=3f
Xwl_dirb dirb vss cparasitic c=3f
Xwl_gn gn vss cparasitic c=3f
Xwl_gp gp vss cparasitic c=3f
Xwl_n1 n1 vss cparasitic c=3f
Xwl_n2 n2 vss cparasitic c=3f
Xwl_nc1 nc1 vss cparasitic c=3f
Xwl_nc2 nc2 vss cparasitic c=3f
Xwl_nz nz vss cparasitic c=3f
Xwl_pc1 pc1 vss cparasitic c=3f
Xwl_pc2 pc2 vss cparasitic c=3f
Xwl_pu pu vss cparasitic c=3f
Xwl_pub pub vss cparasitic c=3f
Xwl_rn rn vss cparasitic c=3f
Xwl_rp rp vss cparasitic c=3f
Xwl_rsn rsn vss cparasitic c=3f
Xwl_rsp rsp vss cparasitic c=3f
Xwl_sn sn vss cparasitic c=3f
Xwl_spp spp vss cparasitic c=3f
Xwl_tail tail vss cparasitic c=3f
Xwl_vbnf vbnf vss cparasitic c=3f
Xwl_vbpf vbpf vss cparasitic c=3f
Xwl_xn xn vss cparasitic c=3f
Xwl_xp xp vss cparasitic c=3f
.ends zt_ota
