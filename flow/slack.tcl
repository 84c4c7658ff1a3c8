# Worst setup and hold slack of the final database at one corner, with a 5 % derate
# openroad takes no script arguments, so they come in the environment.

set results $::env(SEQ_RESULTS)
set liberty $::env(SEQ_LIBERTY)
set figure $::env(SEQ_FIGURE)

read_db $results/6_final.odb
read_liberty $liberty
read_spef $results/6_final.spef

set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An unconstrained endpoint or a missing clock would leave slack out of the figure.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts stderr $problems
  error "check_setup is not clean"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e-3} {
    error "no constrained path: worst slack $slack s"
  }
}
puts "setup_[string map {slack_ {}} $figure] = [format %.4f [expr {$setup * 1e9}]]"
puts "hold_[string map {slack_ {}} $figure] = [format %.4f [expr {$hold * 1e9}]]"
puts "$figure = [format %.4f [expr {min($setup, $hold) * 1e9}]]"
