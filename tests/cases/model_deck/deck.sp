* model deck test: kit models and listed cells dropped, levels above inlined
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../../../cells/zt_bias.spice
.include ../../../cells/zaptrace_cap.spice
.param vdd=3.0
.model seq d_cosim simulation="$ROOT/build/cosim/zt_sequencer.so"
xbias vdda 0 ibias vbp vb1 vmid vb2 zt_bias
.control
run
.endc
.end
