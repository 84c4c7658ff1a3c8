* Integrator OTA with Cint, the Co drivers and the I_int sources

.subckt zt_ota vdda vss vmid s vint co1 co2 dir hold vbn vbp

* bias decoupling
* The Co drivers take their bias from local diodes, so vbn and vbp stay quiet and feed the
* amplifier and the I_int replicas directly. A filter resistor here was the largest noise source.
XMFN vss vbn vss vss sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor, about 1 pF
XMFP vdda vbp vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor, about 1 pF

* input pair, folded into NMOS cascodes
XMT tail vbp vdda vdda sg13_hv_pmos w=96u l=2u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u $ 16 uA tail, 8 bias units
XM1 f1 s tail tail sg13_hv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ gm/ID about 18 for GBW and low noise
XM2 f2 vmid tail tail sg13_hv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XMN1 f1 vbn vss vss sg13_hv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ 12 uA: the pair's 8 uA and 4 uA for the cascode
XMN2 f2 vbn vss vss sg13_hv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMC1 a1 vcn f1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMC2 n2 vcn f2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP3 a1 a1 vdda vdda sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ 4 uA mirror
XMP4 p2 a1 vdda vdda sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* class-AB control between the output gates
* The translinear loops M6-MABN-MDN2-MDN1 and M7-MABP-MDP2-MDP1 set the idle current of the
* output pair from the bias current alone, so it does not move with VDDA.
XMABN p2 vabn n2 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMABP n2 vabp p2 vdda sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMBA1 vabn vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit
XMDN2 vabn vabn dn vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of MABN
XMDN1 dn dn vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ M6 is 16 of these
XMBA2 vabp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit
XMDP2 vabp vabp dp vdda sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ replica of MABP
XMDP1 dp dp vdda vdda sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ M7 is 16 of these

* cascode bias
XMBC vcn vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit
XMVC vcn vcn vss vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak diode, holds the fold nodes near 0.4 V

* output stage, about 32 uA idle
XM6 vint n2 vss vss sg13_hv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XM7 vint p2 vdda vdda sg13_hv_pmos w=96u l=1u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
XRz1 n2 nz1 vss rppd w=1u l=8u b=0 $ nulling resistors, Miller zeros in the left half plane
XCc1 nz1 vint cap_cmim w=26u l=26u
XRz2 p2 nz2 vss rppd w=1u l=8u b=0
XCc2 nz2 vint cap_cmim w=26u l=26u

* integrating capacitor
XCint s vint cap_cmim w=109.5u l=109.5u $ 18 pF

* I_int bias
* The I_int gates come from degenerated replicas through a filter of about 10 kHz. Without it
* the bias chain's noise, integrated on Cint, dominated the jitter. A slower filter cut the noise
* a little more but took several frames to settle after power-up.
XMRP rn vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit into the N replica
XMRN rn rn rsn vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of MIN
XRRN rsn vss vss rppd w=0.5u l=800u b=0 $ replica of RSN
XRGN rn gn vss rhigh w=0.5u l=4000u b=0 $ about 11 MOhm
XCGN vss gn vss vss sg13_hv_nmos w=19u l=19u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u $ gate capacitor, about 1.5 pF
XMRN2 rp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit out of the P replica
XMRPD rp rp rsp vdda sg13_hv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ replica of MIP
XRRP vdda rsp vss rppd w=0.5u l=800u b=0 $ replica of RSP
XRGP rp gp vss rhigh w=0.5u l=4000u b=0 $ about 11 MOhm
XCGP vdda gp vdda vdda sg13_hv_pmos w=19u l=19u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u $ gate capacitor, about 1.5 pF

* I_int cascode gates, a replica resistor plus a weak diode
XMCB1 vcin vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit
XMCD1 vcin vcin rcn vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRCN rcn vss vss rppd w=0.5u l=800u b=0
XMCB2 vcip vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit
XMCD2 vcip vcip rcp vdda sg13_hv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRCP vdda rcp vss rppd w=0.5u l=800u b=0

* start-up bypass of the gate filters
* A supply ramp couples pu high through XCPU, and the transmission gates short both filter
* resistors until the weak sink has pulled pu low, some 30 us later. The gates are off after
* that and add no noise, and the filters settle the rest long before the first frame.
XCPU vdda pu cap_cmim w=25.7u l=25.7u $ 1 pF
XMPU pu vbn vss vss sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 50 nA
XMUP pub pu vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUN pub pu vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN rn pu gn vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBNP rn pub gn vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP rp pu gp vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBPP rp pub gp vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* I_int sources, cascoded and steered between s and a rail
* The cascodes keep the steered drains off the filtered gates. Without them every DIR edge
* coupled into gn and gp, and the filters averaged a channel-dependent share of it into I_int.
* Each source feeds two equal cascodes. While HOLD is high the second one goes to the rail, so
* a hidden half runs at I_int/2 and the source's own operating point does not move.
XMIN xcn gn sn vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, long for flicker noise
XRSN sn vss vss rppd w=0.5u l=800u b=0 $ about 420 kOhm, divides the gate noise by about 8
XMCNA xna vcin xcn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCNB xnb vcin xcn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNSA s dir xna vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small switches for low injection
XMNDA vdda dirb xna vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSB s dirf xnb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDB vdda dirfb xnb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP xcp gp spp vdda sg13_hv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 2 uA, long for flicker noise
XRSP vdda spp vss rppd w=0.5u l=800u b=0 $ about 420 kOhm
XMCPA xpa vcip xcp vdda sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCPB xpb vcip xcp vdda sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPSA s dir xpa vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPDA vss dirb xpa vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSB s dirp xpb vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPDB vss dirpb xpb vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering logic
* dirf (N half b to s) = DIR and not HOLD; dirp (P half b to s, active low) = DIR or HOLD
XMDP dirb dir vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDN dirb dir vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHP holdb hold vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHN holdb hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF1P dirfb dir vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND of DIR and not HOLD
XMF2P dirfb holdb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1N dirfb dir fm vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2N fm holdb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3P dirf dirfb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3N dirf dirfb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG1P gm dir vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NOR of DIR and HOLD
XMG2P dirpb hold gm vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG1N dirpb dir vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2N dirpb hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3P dirp dirpb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG3N dirp dirpb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Co driver bias, local diodes
* The drivers' large current sources kick their gates at every edge, so they get diodes of their
* own instead of sharing vbn and vbp with the precision sources.
XMKP1 kn vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit
XMKN1 kn kn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN2 kp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit
XMKP2 kp kp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCKN kn vss cap_cmim w=26u l=26u $ 1 pF each, so a driver edge moves its bias little
XCKP kp vdda cap_cmim w=26u l=26u

* Co1 driver, current starved for a ramp of about 300 ns
XMA1P c1b co1 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA1N c1b co1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1P pc1 c1b vdda vdda sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ switch on the rail side, so no charge is shared with the plate
XMB1P bp1 kp pc1 vdda sg13_hv_pmos w=288u l=2u ng=24 as=58.32p ad=54.72p ps=321.7u pd=297.1u $ 48 uA, 24 bias units, slews 3 pF
XMB1N bp1 kn nc1 vss sg13_hv_nmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 40 uA, 20 bias units
XMS1N nc1 c1b vss vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCo1 s bp1 cap_cmim w=44.7u l=44.7u $ 3 pF

* Co2 driver, current starved for a ramp of about 300 ns
XMA2P c2b co2 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA2N c2b co2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2P pc2 c2b vdda vdda sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ switch on the rail side, so no charge is shared with the plate
XMB2P bp2 kp pc2 vdda sg13_hv_pmos w=288u l=2u ng=24 as=58.32p ad=54.72p ps=321.7u pd=297.1u $ 48 uA, 24 bias units, slews 3 pF
XMB2N bp2 kn nc2 vss sg13_hv_nmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 40 uA, 20 bias units
XMS2N nc2 c2b vss vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCo2 s bp2 cap_cmim w=44.7u l=44.7u $ 3 pF

* estimated wire loads
XWs s vss cparasitic c=500f
XWv vint vss cparasitic c=100f
Xwl_a1 a1 vss cparasitic c=3f
Xwl_bp1 bp1 vss cparasitic c=3f
Xwl_bp2 bp2 vss cparasitic c=3f
Xwl_c1b c1b vss cparasitic c=3f
Xwl_c2b c2b vss cparasitic c=3f
Xwl_dirb dirb vss cparasitic c=3f
Xwl_dn dn vss cparasitic c=3f
Xwl_dp dp vss cparasitic c=3f
Xwl_f1 f1 vss cparasitic c=3f
Xwl_f2 f2 vss cparasitic c=3f
Xwl_gn gn vss cparasitic c=3f
Xwl_gp gp vss cparasitic c=3f
Xwl_kn kn vss cparasitic c=3f
Xwl_kp kp vss cparasitic c=3f
Xwl_n2 n2 vss cparasitic c=3f
Xwl_nc1 nc1 vss cparasitic c=3f
Xwl_nc2 nc2 vss cparasitic c=3f
Xwl_nz1 nz1 vss cparasitic c=3f
Xwl_nz2 nz2 vss cparasitic c=3f
Xwl_p2 p2 vss cparasitic c=3f
Xwl_pc1 pc1 vss cparasitic c=3f
Xwl_pc2 pc2 vss cparasitic c=3f
Xwl_pu pu vss cparasitic c=3f
Xwl_pub pub vss cparasitic c=3f
Xwl_rcn rcn vss cparasitic c=3f
Xwl_rcp rcp vss cparasitic c=3f
Xwl_rn rn vss cparasitic c=3f
Xwl_rp rp vss cparasitic c=3f
Xwl_rsn rsn vss cparasitic c=3f
Xwl_rsp rsp vss cparasitic c=3f
Xwl_sn sn vss cparasitic c=3f
Xwl_spp spp vss cparasitic c=3f
Xwl_tail tail vss cparasitic c=3f
Xwl_vabn vabn vss cparasitic c=3f
Xwl_vabp vabp vss cparasitic c=3f
Xwl_vcin vcin vss cparasitic c=3f
Xwl_vcip vcip vss cparasitic c=3f
Xwl_vcn vcn vss cparasitic c=3f
Xwl_xcn xcn vss cparasitic c=3f
Xwl_xcp xcp vss cparasitic c=3f
Xwl_xna xna vss cparasitic c=3f
Xwl_xnb xnb vss cparasitic c=3f
Xwl_xpa xpa vss cparasitic c=3f
Xwl_xpb xpb vss cparasitic c=3f
Xwl_holdb holdb vss cparasitic c=3f
Xwl_dirf dirf vss cparasitic c=3f
Xwl_dirfb dirfb vss cparasitic c=3f
Xwl_dirp dirp vss cparasitic c=3f
Xwl_dirpb dirpb vss cparasitic c=3f
Xwl_fm fm vss cparasitic c=3f
Xwl_gm gm vss cparasitic c=3f
.ends zt_ota
