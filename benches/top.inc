* analog top with every block, and the kit's models for a run by hand
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/zt_clamp.spice
.include ../cells/zt_selector.spice
.include ../cells/zt_xfer.spice
.include ../cells/zt_ota.spice
.include ../cells/zt_comp.spice
.include ../cells/zt_bias.spice
.include ../cells/zt_levelshift.spice
.include ../cells/zt_hold.spice
.include ../cells/zt_core.spice
.include ../cells/zaptrace_cap.spice
