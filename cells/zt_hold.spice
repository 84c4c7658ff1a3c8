* zt_hold: S switch, hold buffer and return source for the hidden returns
.subckt zt_hold vdda vss sn s drv hold ret vbn vbp

* bias filter
XRfn vbn vbnf vss rhigh w=0.5u l=200u b=0
XMFN vss vbnf vss vss sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor, about 1 pF
XRfp vbp vbpf vss rhigh w=0.5u l=200u b=0
XMFP vdda vbpf vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor, about 1 pF

* switch timing
* The S switch opens within a few ns of HOLD rising, before the Co ramp has moved S, so that
* the electrode's settling after the edge never reaches Cint. The buffer connects and the
* return starts from hd0, which follows HOLD through a starved stage. Everything closes within a
* few ns of HOLD falling.
XMH1P hab hold vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast pull-up, no delay at the fall
XMH1N hab hold hs vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH1S hs vbnf vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit, keeps the buffer well behind the switch
XMH2P hd0 hab vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channels limit the crowbar on the slow edge
XMH2N hd0 hab vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLD copy for the S switch
* With HOLD itself on the NOR gates the hold bench's operating point at tt ends with NaN node
* voltages. Which small edits converge there looks arbitrary, so rerun that bench after any change.
XMF1P hfb hold vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1N hfb hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF2P hf hfb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2N hf hfb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The S switch opens on hf and closes only when hf and hd are both low, and the buffer
* connects only when hd0 and hd are both high, so the two never conduct together.
XMD1P hd1 hd0 vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channels, about 5 ns over four stages
XMD1N hd1 hd0 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2P hd2 hd1 vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2N hd2 hd1 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3P hd3 hd2 vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3N hd3 hd2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4P hd hd3 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4N hd hd3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO1P so hf vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NOR: S switch on
XMO2P s_drive hd so vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO1N s_drive hf vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2N s_drive hd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO3P s_driveb s_drive vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO3N s_driveb s_drive vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA1P c_onb hd0 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND: buffer connected, active low
XMA2P c_onb hd vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA1N c_onb hd0 am vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA2N am hd vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA3P c_on c_onb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA3N c_on c_onb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slow gate edges
* Each gate follows its driver with about 5 ns, so both devices turn off together near mid-rail
* and their channel charges largely cancel. With plain inverter edges the NMOS turned off first
* and kicked Vint back across Vmid for a few ns.
XRgn s_drive s_on vss rhigh w=0.5u l=20u b=0 $ about 55 kOhm
XRgp s_driveb s_onb vss rhigh w=0.5u l=7u b=0 $ about 20 kOhm, a third for the PMOS gate

* S switch, under 100 Ohm at mid-rail, 3.0 V, -40 C
* The PMOS is three times the NMOS, so that their channel charges roughly cancel.
XMSN sn s_on s vss sg13_hv_nmos w=48u l=0.45u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMSP sn s_onb s vdda sg13_hv_pmos w=144u l=0.45u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u

* hold buffer, a class-AB follower from s to bo
* It runs all the time in its own loop on bo and reaches sn only through its output switch, so it
* is settled when HOLD rises. The switch's few hundred Ohm isolate bo from the sensor's
* capacitance and keep the loop stable from 0 to 420 pF on sn.
XMT tail vbpf vdda vdda sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ 8 uA tail, 4 bias units
XM1 f1 bo tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ wide for a low offset
XM2 f2 s tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMN1 f1 vbnf vss vss sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 6 uA: the pair's 4 uA and 2 uA for the cascode
XMN2 f2 vbnf vss vss sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMC1 a1 vcn f1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMC2 n2 vcn f2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP3 a1 a1 vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 2 uA mirror
XMP4 p2 a1 vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* class-AB control, the translinear loops as in the integrator OTA
XMABN p2 vabn n2 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMABP n2 vabp p2 vdda sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMBA1 vabn vbpf vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit
XMDN2 vabn vabn dn vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of MABN
XMDN1 dn dn vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ M6 is 4 of these
XMBA2 vabp vbnf vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit
XMDP2 vabp vabp dp vdda sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ replica of MABP
XMDP1 dp dp vdda vdda sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ M7 is 4 of these

* cascode bias
XMBC vcn vbpf vdda vdda sg13_hv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ half a bias unit
XMVC vcn vcn vss vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak diode, holds the fold nodes near 0.4 V

* output stage, about 13 uA idle, over 1 mA either way with the gates at a rail
XM6 bo n2 vss vss sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM7 bo p2 vdda vdda sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XRz1 n2 nz1 vss rppd w=0.5u l=110u b=0 $ about 57 kOhm, a zero near 3 MHz lifts the phase with 10 to 420 pF on sn
XCc1 nz1 bo cap_cmim w=26u l=26u $ 1 pF
XRz2 p2 nz2 vss rppd w=0.5u l=110u b=0
XCc2 nz2 bo cap_cmim w=26u l=26u

* output switch, bo to sn while HOLD is high
XMBN bo c_on sn vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ a few hundred Ohm, small for low injection
XMBP bo c_onb sn vdda sg13_hv_pmos w=24u l=0.45u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* return start, about 40 ns after the S switch opens
XRd hd0 hr vss rhigh w=0.5u l=80u b=0 $ about 220 kOhm
XCd hr vss cap_cmim w=14u l=14u $ 0.3 pF
XMR1P hrb hr vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channels limit the crowbar on the slow edge
XMR1N hrb hr vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2P hdl hrb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2N hdl hrb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* one-shot, about 4.3 us at 3.0 V
* One bias unit charges Ct to an inverter threshold near VDDA/2, so the on-time grows with VDDA
* as the charge to be returned does.
XMOS1 xo vbpf vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit, 2 uA
XMOS2 vt hrb xo vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOR vt hrb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds Ct empty while HOLD is low
XCt vt vss cap_cmim w=68u l=68u $ 6.9 pF
XMT1P tob vt vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1N tob vt vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT2P tmo tob vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2N tmo tob vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3P tok tmo vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3N tok tmo vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* return enable: hold, its delay and the one-shot
* hold itself is in the gate so that the source stops at once if HOLD falls early.
XME1P en_b hold vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND3
XME2P en_b hdl vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME3P en_b tok vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME1N en_b hold em1 vss sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XME2N em1 hdl em2 vss sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XME3N em2 tok vss vss sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XME4P en en_b vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME4N en en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1P eu_b en vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND: up, active low
XMU2P eu_b ret vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU1N eu_b en um vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU2N um ret vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW1P wm en_b vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NOR: down
XMW2P ed ret wm vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMW1N ed en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW2N ed ret vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* soft edges on the series switches
* The return current ramps over some 0.3 us, so the buffer's output gates can follow it.
XRsu eu_b gu vss rhigh w=0.5u l=110u b=0 $ about 300 kOhm
XCsu gu vss cap_cmim w=18u l=18u $ 0.5 pF
XRsd ed gd vss rhigh w=0.5u l=110u b=0
XCsd gd vss cap_cmim w=18u l=18u

* return source, about 300 uA, local diodes
XMRB1 dpr vbnf vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half a bias unit, about 1 uA
XMRD1 dpr dpr vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCrd1 dpr vdda cap_cmim w=26u l=26u $ 1 pF against the kick of the large source
XMRU xu dpr vdda vdda sg13_hv_pmos w=300u l=1u ng=20 as=61.5p ad=57p ps=338.2u pd=307.6u $ 300 diodes, 300 uA at ss, -40 C
XMSU drv gu xu vdda sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ series switch, small drop at 300 uA
XMRB2 dnr vbpf vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit
XMRD2 dnr dnr vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCrd2 dnr vss cap_cmim w=26u l=26u
XMRN xd dnr vss vss sg13_hv_nmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u $ 200 diodes, about 330 uA at ss, -40 C
XMSD drv gd xd vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* estimated wire loads
Xwl_bo bo vss cparasitic c=20f
Xwl_xu xu vss cparasitic c=20f
Xwl_xd xd vss cparasitic c=20f
Xwl_s_on s_on vss cparasitic c=10f
Xwl_s_onb s_onb vss cparasitic c=10f
Xwl_s_drive s_drive vss cparasitic c=3f
Xwl_s_driveb s_driveb vss cparasitic c=3f
Xwl_c_on c_on vss cparasitic c=5f
Xwl_c_onb c_onb vss cparasitic c=5f
Xwl_vt vt vss cparasitic c=5f
Xwl_gu gu vss cparasitic c=5f
Xwl_gd gd vss cparasitic c=5f
Xwl_a1 a1 vss cparasitic c=3f
Xwl_am am vss cparasitic c=3f
Xwl_dn dn vss cparasitic c=3f
Xwl_dnr dnr vss cparasitic c=3f
Xwl_dp dp vss cparasitic c=3f
Xwl_dpr dpr vss cparasitic c=3f
Xwl_ed ed vss cparasitic c=3f
Xwl_em1 em1 vss cparasitic c=3f
Xwl_em2 em2 vss cparasitic c=3f
Xwl_en en vss cparasitic c=3f
Xwl_en_b en_b vss cparasitic c=3f
Xwl_eu_b eu_b vss cparasitic c=3f
Xwl_f1 f1 vss cparasitic c=3f
Xwl_f2 f2 vss cparasitic c=3f
Xwl_hd hd vss cparasitic c=3f
Xwl_hs hs vss cparasitic c=3f
Xwl_hab hab vss cparasitic c=3f
Xwl_hd0 hd0 vss cparasitic c=3f
Xwl_hf hf vss cparasitic c=3f
Xwl_hfb hfb vss cparasitic c=3f
Xwl_hd1 hd1 vss cparasitic c=3f
Xwl_hd2 hd2 vss cparasitic c=3f
Xwl_hd3 hd3 vss cparasitic c=3f
Xwl_hdl hdl vss cparasitic c=3f
Xwl_hr hr vss cparasitic c=3f
Xwl_hrb hrb vss cparasitic c=3f
Xwl_n2 n2 vss cparasitic c=3f
Xwl_nz1 nz1 vss cparasitic c=3f
Xwl_nz2 nz2 vss cparasitic c=3f
Xwl_p2 p2 vss cparasitic c=3f
Xwl_so so vss cparasitic c=3f
Xwl_tail tail vss cparasitic c=3f
Xwl_tmo tmo vss cparasitic c=3f
Xwl_tob tob vss cparasitic c=3f
Xwl_tok tok vss cparasitic c=3f
Xwl_um um vss cparasitic c=3f
Xwl_vabn vabn vss cparasitic c=3f
Xwl_vabp vabp vss cparasitic c=3f
Xwl_vbnf vbnf vss cparasitic c=3f
Xwl_vbpf vbpf vss cparasitic c=3f
Xwl_vcn vcn vss cparasitic c=3f
Xwl_wm wm vss cparasitic c=3f
Xwl_xo xo vss cparasitic c=3f
.ends zt_hold
