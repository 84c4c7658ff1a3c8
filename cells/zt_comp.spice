* Hysteresis comparator with blanking, first stage on its own

.subckt zt_comp_pre vdda vss inp inn o1 vbn vbp hys

* input pair and mirror load
XMT tail vbp vdda vdda sg13_hv_pmos w=168u l=2u ng=14 as=34.8p ad=34.8p ps=204.9u pd=204.9u $ 28 uA, 14 bias units
* The reference (inn) sits on the diode side and the integrator output on the side that swings.
* The other way round, the swinging drain kicked some 60 fC into Vmid at every decision, and S,
* which follows Vmid, was still settling at the next one, so a half's length depended on the last.
XM1 d1 inn tail tail sg13_hv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ moderate inversion, so the hysteresis drifts little with temperature
XM2 o1 inp tail tail sg13_hv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XM3 d1 d1 vss vss sg13_hv_nmos w=8u l=1.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ low gm/ID for noise, longer would cost delay
XM4 o1 d1 vss vss sg13_hv_nmos w=8u l=1.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* hysteresis current, steered by the output
XMH1 hs vbn hm vss sg13_hv_nmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ with MH2 sets about 2 uA, scaled with the pair
XMH2 hm vbn vss vss sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMHA d1 hys hs vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHB o1 hysb hs vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHIP hysb hys vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHIN hysb hys vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wire loads, 3 fF a node
Xwl_d1 d1 vss cparasitic c=3f
Xwl_hm hm vss cparasitic c=3f
Xwl_hs hs vss cparasitic c=3f
Xwl_hysb hysb vss cparasitic c=3f
Xwl_tail tail vss cparasitic c=3f
Xwl_o1 o1 vss cparasitic c=3f
.ends zt_comp_pre

.subckt zt_comp vdda vss inp inn out vbn vbp

* bias filter, keeps the delay line and the output stage from kicking the first stage
XRfn vbn vbnf vss rhigh w=0.5u l=200u b=0
XMFN vss vbnf vss vss sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor, about 1 pF
XRfp vbp vbpf vss rhigh w=0.5u l=200u b=0
XMFP vdda vbpf vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate capacitor, about 1 pF

Xpre vdda vss inp inn o1 vbnf vbpf q zt_comp_pre

* second stage
XM5C o2 vdda o2c vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode removes the Miller load on o1
XM5 o2c o1 vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, so o1 sees little capacitance
XM6 o2 vbpf vdda vdda sg13_hv_pmos w=36u l=2u ng=3 as=8.16p ad=8.16p ps=49.36u pd=49.36u $ 6 uA, so o2 rises in time
XMI1P c o2 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI1N c o2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* blanking latch, transparent while q and its delayed copy agree
XMLPE qb enb lp vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLP lp c vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLN ln c vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLNE qb en ln vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKPE qb en kp vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak keeper
XMKP kp q vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKN kn q vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKNE qb enb kn vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2P q qb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2N q qb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer, from qb because the first stage's inputs are swapped
XMI3P ob qb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI3N ob qb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4P out ob vdda vdda sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ drives the level shifter
XMI4N out ob vss vss sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* blanking delay, 2 uA into the delay capacitor
XMDBP dp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one bias unit
XMDSP dl q dp vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDSN dl q dn vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDBN dn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one bias unit
XCd dl vss cap_cmim w=15.4u l=15.4u $ sets the blanking time with the 2 uA
XMI5P qd dl vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel limits the crowbar current on the slow ramp
XMI5N qd dl vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI6P qdb qd vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI6N qdb qd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable, en = q xnor qd
XMXP1 xp q vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXP2 xp qdb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXP3 en qb xp vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXP4 en qd xp vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXN1 en q xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXN2 xa qdb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXN3 en qb xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXN4 xb qd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI7P enb en vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI7N enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wire loads, 3 fF a node
Xwl_c c vss cparasitic c=3f
Xwl_dl dl vss cparasitic c=3f
Xwl_dn dn vss cparasitic c=3f
Xwl_dp dp vss cparasitic c=3f
Xwl_en en vss cparasitic c=3f
Xwl_enb enb vss cparasitic c=3f
Xwl_kn kn vss cparasitic c=3f
Xwl_kp kp vss cparasitic c=3f
Xwl_ln ln vss cparasitic c=3f
Xwl_lp lp vss cparasitic c=3f
Xwl_o1 o1 vss cparasitic c=3f
Xwl_o2 o2 vss cparasitic c=3f
Xwl_o2c o2c vss cparasitic c=3f
Xwl_ob ob vss cparasitic c=3f
Xwl_q q vss cparasitic c=3f
Xwl_qb qb vss cparasitic c=3f
Xwl_qd qd vss cparasitic c=3f
Xwl_qdb qdb vss cparasitic c=3f
Xwl_vbnf vbnf vss cparasitic c=3f
Xwl_vbpf vbpf vss cparasitic c=3f
Xwl_xa xa vss cparasitic c=3f
Xwl_xb xb vss cparasitic c=3f
Xwl_xp xp vss cparasitic c=3f
.ends zt_comp
