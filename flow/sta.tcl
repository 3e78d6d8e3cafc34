# ---------------------------------------------------------------------------
# sta.tcl    Routed sequencer timed at one corner
# ---------------------------------------------------------------------------
# Run by seqflow.sh in openroad, once per corner, with only that corner's
# Liberty loaded. Reads SEQFLOW_LIB, SEQFLOW_ODB, SEQFLOW_SPEF, SEQFLOW_SDC.

foreach var {SEQFLOW_LIB SEQFLOW_ODB SEQFLOW_SPEF SEQFLOW_SDC} {
  if {![info exists ::env($var)] || ![file readable $::env($var)]} {
    puts "seqflow_sta error: $var missing or unreadable"
    exit 1
  }
}

read_liberty $::env(SEQFLOW_LIB)
read_db $::env(SEQFLOW_ODB)
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQFLOW_SPEF)

# 5% derate, as the SDC sets it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every net annotated, every endpoint constrained
report_parasitic_annotation
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# no path at all reads as infinite slack: a failure, not a pass
foreach {name side} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} {
    puts "seqflow_sta error: no constrained $name path"
    exit 1
  }
  puts [format "seqflow_sta %s %.4f" $name $slack]
}
exit 0
