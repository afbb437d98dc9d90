proc fail {message} {
  puts stderr "sta: $message"
  exit 1
}

foreach name {FLOW_CORNER FLOW_LIB FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_RESULT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}

set sta_recovery_removal_checks_enabled 1

read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design lw_seq
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FLOW_SPEF)

# annotation
# the tree builder's dummy loads drive no pin, so their nets carry no parasitics
proc has_load {pin} {
  set loaded 0
  set pins [$pin connected_pin_iterator]
  while {[$pins has_next]} {
    set other [$pins next]
    if {$other ne $pin && [$other is_load]} {
      set loaded 1
    }
  }
  $pins finish
  return $loaded
}

with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set missing {}
set section ""
foreach line [split $annotation "\n"] {
  if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers} $line -> count kind]} {
    set section $kind
    continue
  }
  set pin_name [string trim $line]
  if {$pin_name eq "" || $section eq ""} continue
  set pin [sta::find_pin $pin_name]
  if {$pin eq "NULL"} {
    fail "unreadable line in the annotation report: $line"
  }
  if {$section eq "partially unannotated" || [has_load $pin]} {
    lappend missing $pin_name
  }
}
if {$section eq ""} {
  fail "the annotation report has no summary"
}
if {[llength $missing] > 0} {
  fail "loaded nets without parasitics: [join $missing { }]"
}

# constraints
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
  fail "check_setup: [string trim $problems]"
}

# worst slack of each check, every endpoint
set result [open $::env(FLOW_RESULT) w]
puts $result "corner $::env(FLOW_CORNER)"
foreach delay {max min} {
  set worst [dict create]
  set count [dict create]
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {
    set role [$path_end check_role]
    if {[$path_end is_path_delay]} {
      set role "max_delay"
    }
    set role [string map {" " _} $role]
    set slack [expr {[$path_end slack] * 1e9}]
    dict incr count $role
    if {![dict exists $worst $role] || $slack < [dict get $worst $role]} {
      dict set worst $role $slack
    }
  }
  dict for {role slack} $worst {
    puts $result [format "%s %s %d %.4f" $delay $role [dict get $count $role] $slack]
  }
}

# electrical limits of the Liberty and the SDC
# sta::max_fanout_violation_count crashes this build, so fanout violators are counted from the report
with_output_to_variable fanout_report { report_check_types -max_fanout -violators }
set fanout_count [regexp -all {\(VIOLATED\)} $fanout_report]
set fanout_slack [sta::max_fanout_check_slack]
if {$fanout_slack < 0 && $fanout_count == 0} {
  fail "fanout slack $fanout_slack but no violator in the report"
}
puts $result [format "limit max_slew %d %.4f" [sta::max_slew_violation_count] [sta::max_slew_check_slack]]
puts $result [format "limit max_capacitance %d %.4f" [sta::max_capacitance_violation_count] [sta::max_capacitance_check_slack]]
puts $result [format "limit max_fanout %d %.4f" $fanout_count $fanout_slack]
puts $result "end"
close $result
