* zt_levelshift: level shifters between the 1.2 V sequencer and the 3.3 V analog top

* up-shifter, VDDD in to VDDA out, same polarity
.subckt zt_ls_up vddd vdda vss in out

* input inverter, thin oxide on VDDD, only drives the gate of XMN2
XMN0 in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP0 in_b in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-downs and latch
* The thick-oxide pull-downs get only VDDD on their gates, so they are wide and the latch PMOS
* long and narrow. With VDDD at 1.08 V, ss and -40 C a pull-down sinks 6 times the current of a
* fully-on latch PMOS (4 times at VDDA 3.6 V), and the latch still flips with VDDD at 0.9 V.
XMN1 x_b in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2 x in_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP1 x_b x vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 x x_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer, small first stage to keep the load on the weak latch node low
XMN3 y x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 y x vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage, edges under 1 ns into 300 fF at the slow corner
XMN4 out y vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP4 out y vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wire loads
Xw1 x vss cparasitic c=2f
Xw2 x_b vss cparasitic c=2f
Xw3 y vss cparasitic c=2f
.ends zt_ls_up

* down-shifter, VDDA in to VDDD out, same polarity
.subckt zt_ls_down vddd vdda vss in out

* input inverter on VDDA
* It switches near VDDA/2 and hands the second stage a sharp edge. A thick-oxide inverter on
* VDDD alone would switch near 0.6 V and skew the two CMP edges against each other by ns.
XMN1 in_b in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 in_b in vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverter on VDDD, PMOS three times the NMOS since it sees only VDDD on its gate
XMN2 out in_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 out in_b vddd vddd sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* wire load
Xw1 in_b vss cparasitic c=2f
.ends zt_ls_down

* bank
* DRV_UP, CO1, CO2, DIR, HOLD and RET use the same unit and must see similar loads, so that
* their edges reach the analog side together.
.subckt zt_levelshift vddd vdda vss sel_off sel_ref sel_x drv_up co1 co2 dir hold ret cmp_h sel_off_h
+ sel_ref_h sel_x_h drv_up_h co1_h co2_h dir_h hold_h ret_h cmp_d
Xsel_off vddd vdda vss sel_off sel_off_h zt_ls_up
Xsel_ref vddd vdda vss sel_ref sel_ref_h zt_ls_up
Xsel_x vddd vdda vss sel_x sel_x_h zt_ls_up
Xdrv_up vddd vdda vss drv_up drv_up_h zt_ls_up
Xco1 vddd vdda vss co1 co1_h zt_ls_up
Xco2 vddd vdda vss co2 co2_h zt_ls_up
Xdir vddd vdda vss dir dir_h zt_ls_up
Xhold vddd vdda vss hold hold_h zt_ls_up
Xret vddd vdda vss ret ret_h zt_ls_up
Xcmp vddd vdda vss cmp_h cmp_d zt_ls_down
.ends zt_levelshift
