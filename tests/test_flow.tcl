# FLOW METRICS READING
source [file join $root flow run.tcl]
set flow_cases [file join $root tests cases]

proc flow_case {report {corners {slow fast}} {route flow_route.json}} {
  global flow_cases
  set status [catch {
    flow_figures [file join $flow_cases $route] [file join $flow_cases $report] $corners
  } result]
  list $status $result
}

# known answer: each violation count has its own bit, so a dropped or
# doubled term shows in the sum
lassign [flow_case flow_report.json] status figures
check flow_known [expr {$status == 0 && [dict get $figures violations] == 31}] \
  "violations=[expr {$status ? $figures : [dict get $figures violations]}], expected 31"

# worst corner in both orders, and a negative slack keeps its sign
if {$status == 0} {
  set value [dict get $figures setup_slack_ns]
  check flow_setup_slow_worst [near $value 3.25 1e-6] "setup_slack_ns=$value, expected 3.25 (slow)"
  set value [dict get $figures hold_slack_ns]
  check flow_hold_fast_worst [near $value 0.123 1e-6] "hold_slack_ns=$value, expected 0.123 (fast)"
}

lassign [flow_case flow_report_swapped.json] status figures
check flow_swapped_reads [expr {$status == 0}] "[expr {$status ? $figures : {read}}]"
if {$status == 0} {
  set value [dict get $figures setup_slack_ns]
  check flow_setup_fast_negative [near $value -1.47 1e-6] "setup_slack_ns=$value, expected -1.47 (fast)"
  set value [dict get $figures hold_slack_ns]
  check flow_hold_slow_negative [near $value -0.051 1e-6] "hold_slack_ns=$value, expected -0.051 (slow)"

  # printed figures
  set output [figure_lines $figures]
  set value [figure $output setup_slack_ns]
  check flow_printed_setup [near $value -1.47 1e-4] "printed setup_slack_ns=$value, expected -1.47"
  set value [figure $output hold_slack_ns]
  check flow_printed_hold [near $value -0.051 1e-4] "printed hold_slack_ns=$value, expected -0.051"
  set value [figure $output violations]
  check flow_printed_violations [expr {$value eq "31"}] "printed violations=$value, expected 31"
}

# inputs that must fail
lassign [flow_case flow_report_garbled.json] status result
check flow_garbled_value_fails [expr {$status == 1}] $result

lassign [flow_case flow_report.json {slow fast} flow_route_garbled.json] status result
check flow_garbled_key_fails [expr {$status == 1}] $result

lassign [flow_case flow_report_absent.json] status result
check flow_missing_fails [expr {$status == 1}] $result

lassign [flow_case flow_report.json {slow fast typical}] status result
check flow_missing_corner_fails [expr {$status == 1}] $result

lassign [flow_case flow_report.json {fast}] status result
check flow_corner_left_out_fails [expr {$status == 1}] $result
