# Routed sequencer slack at one corner

set results $::env(SLACK_RESULTS)

# Load the corner and the routed design
read_liberty $::env(SLACK_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)

# Derate cells and nets by 5 %, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Annotate the extracted parasitics last, so the loads above are timed with them
read_spef $results/6_final.spef

# Stop on a net without parasitics or an endpoint without a clock or a constraint
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
foreach kind {unannotated "partially unannotated"} {
  if {![regexp "Found (\\d+) $kind drivers" $annotation -> count] || $count != 0} {
    error "$kind drivers in the parasitics"
  }
}
if {![check_setup -verbose]} {
  error "the timing checks above found unclocked or unconstrained pins"
}

# Report the paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print the worst slacks in ns
foreach {check min_max} {setup max hold min} {
  set slack [sta::worst_slack_cmd $min_max]
  if {abs($slack) > 1e-3} {
    error "no constrained $check path"
  }
  puts [format "slack %s %.3f" $check [expr {$slack * 1e9}]]
}
