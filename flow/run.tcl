package require json

set flow_dir [file dirname [file normalize [info script]]]
set flow_corners {slow fast}

# METRICS READING
proc read_metrics {path} {
  if {![file exists $path]} {
    error "missing metrics file $path"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle

  # json2dict alone skips junk after a value, so the text is validated first.
  if {![json::validate $text] || [catch {json::json2dict $text} metrics]} {
    error "unreadable metrics file $path"
  }
  return $metrics
}

proc metric_value {metrics name kind} {
  if {![dict exists $metrics $name]} {
    error "no metric $name"
  }
  set value [dict get $metrics $name]
  if {![string is $kind -strict $value] || ($kind eq "integer" && $value < 0)} {
    error "metric $name is not a valid $kind: $value"
  }
  return $value
}

# Routing and electrical violations, and the worst slacks in ns.
proc flow_figures {route_file final_file corners} {
  set route [read_metrics $route_file]
  set final [read_metrics $final_file]

  set violations 0
  foreach name {detailedroute__route__drc_errors detailedroute__antenna__violating__pins} {
    incr violations [metric_value $route $name integer]
  }
  foreach name {max_slew max_cap max_fanout} {
    incr violations [metric_value $final finish__timing__drv__$name integer]
  }
  set figures [dict create violations $violations]

  foreach check {setup hold} {
    set worst ""
    foreach corner $corners {
      set slack [metric_value $final finish__timing__${check}__ws__corner:$corner double]
      if {!($slack > -1e29 && $slack < 1e29)} {
        error "no $check path timed at corner $corner"
      }
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }

    # A corner left out of the list would show as a worse overall slack.
    set overall [metric_value $final finish__timing__${check}__ws double]
    if {abs($worst - $overall) > 1e-3} {
      error "worst $check slack over $corners is $worst ns, the flow's own is $overall ns"
    }
    dict set figures ${check}_slack_ns $worst
  }
  return $figures
}

proc figure_lines {figures} {
  return [join [list \
    "violations = [dict get $figures violations]" \
    [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]] \
    [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]] \n]
}

# FLOW RUN
proc run_flow {work} {
  global flow_dir flow_corners
  if {[string match [file normalize $::env(FLOW_HOME)]/* $work]} {
    error "work folder $work lies inside FLOW_HOME"
  }
  if {[info exists ::env(NUM_CORES)]} {
    set cores $::env(NUM_CORES)
  } else {
    set cores [exec nproc]
  }

  # Results of an earlier run are removed, so a failed run leaves no figures.
  foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder ihp-sg13g2 ortal_sequencer]
  }
  file mkdir $work
  cd $work
  set log [file join $work flow.log]
  if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow_dir/config.mk \
      NUM_CORES=$cores >& $log}]} {
    error "flow failed, see $log"
  }

  set logs [file join $work logs ihp-sg13g2 ortal_sequencer base]
  return [flow_figures [file join $logs 5_2_route.json] [file join $logs 6_report.json] $flow_corners]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {$argc > 0} {
    set work [file normalize [lindex $argv 0]]
  } elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
  } else {
    puts stderr "usage: tclsh flow/run.tcl WORK_FOLDER (or with SIGNOFF_DIR set)"
    exit 2
  }
  if {[catch {run_flow $work} figures]} {
    puts stderr $figures
    exit 1
  }
  puts [figure_lines $figures]
}
