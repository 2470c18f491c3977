read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# worst slack of every path group
report_checks -path_delay max -format end -group_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 1 -digits 4

# derate read back
# The worst setup path from a register is timed from the register's output to
# its end, late and early, once as constrained and once with the derate
# removed. The ratios are the derates that the slacks above carry.
proc register_path { min_max pins } {
  set ends [find_timing_paths -path_delay $min_max {*}$pins \
              -from [all_registers -clock_pins] -group_path_count 1 -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no register path for $min_max"
  }
  return [[lindex $ends 0] path]
}

proc span_ns { path } {
  expr { ([$path arrival] - [[$path start_path] arrival]) * 1e9 }
}

# the path's pins run from its end back through the clock tree
proc data_pins { path } {
  set start [get_full_name [[$path start_path] pin]]
  set pins [$path pins]
  set through {}
  foreach pin [lrange $pins 1 end] {
    set through [linsert $through 0 -through $pin]
    if { [get_full_name $pin] eq $start } {
      break
    }
  }
  return [concat $through [list -to [lindex $pins 0]]]
}

set pins [data_pins [register_path max {}]]
set derated {}
foreach min_max {max min} {
  dict set derated $min_max [span_ns [register_path $min_max $pins]]
}

unset_timing_derate

foreach min_max {max min} {
  set plain [span_ns [register_path $min_max $pins]]
  puts [format "derate %s %.6f %.6f" $min_max [dict get $derated $min_max] $plain]
}

check_antennas
