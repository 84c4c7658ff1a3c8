# Sequencer constraints, times in ns, capacitances in pF
current_design zt_sequencer

# CMP, from the comparator through a down level shifter
# Both edges clock the state, so the shortest half is what counts. The shortest half of the
# converter is a Co-only half, VDDA Co/I_int = 4.5 us at 3.0 V. We time with 4 us halves.
set cmp_period 8000
create_clock -name cmp -period $cmp_period -waveform [list 0 [expr {$cmp_period / 2}]] [get_ports CMP]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The down level shifter's output stage is a 6 um high-voltage PMOS on VDDD.
set_input_transition 0.5 [get_ports {CMP RST_N}]

# outputs
# Nine outputs go to the up level shifters of the analog top (a low-voltage inverter and a
# 4 um high-voltage gate each, plus the wire). OUT leaves the IP.
set to_shifters [get_ports {SEL_OFF SEL_REF SEL_X DRV_UP CO1 CO2 DIR HOLD RET}]
set_load 0.03 $to_shifters
set_load 0.1 [get_ports OUT]

# Every output must settle within 5 ns of the CMP edge at the pin that moves it, a tenth of the
# comparator's own delay budget, and must not move before that edge. The drives are
# combinational in CMP, so the limit is a path delay from the clock, not an output delay.
set_output_delay 0 -clock cmp [all_outputs]
set_max_delay 5 -from [get_clocks cmp] -to [all_outputs]
set_min_delay 0 -from [get_clocks cmp] -to [all_outputs]

# reset
# RST_N is asynchronous to CMP. The bound keeps the reset tree short, and there is no hold check
# because the release has no defined relation to a CMP edge.
set_input_delay 0 -clock cmp [get_ports RST_N]
set_max_delay 20 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
