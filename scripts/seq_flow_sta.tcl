# LOAD
read_db $::env(SEQ_FLOW_DB)
read_liberty $::env(SEQ_FLOW_LIB)
read_sdc $::env(SEQ_FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_FLOW_SPEF)

# PARASITICS
# Only the unused flip-flop outputs, whose nets have a single pin, may lack parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "partly annotated nets in $::env(SEQ_FLOW_SPEF):\n$annotation"
}
foreach line [split $annotation "\n"] {
  if {[regexp {^ (\S+)$} $line -> name]} {
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ne "" && [llength [get_pins -of_objects $net]] > 1} {
      error "driver $name has no parasitics in $::env(SEQ_FLOW_SPEF)"
    }
  }
}

# CONSTRAINTS
sta::redirect_string_begin
check_setup -verbose
set unconstrained [sta::redirect_string_end]
if {[string trim $unconstrained] ne ""} {
  error "check_setup:\n$unconstrained"
}

# SLACK
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]

# ENABLE SKEW
# Clock arrival at each flip-flop that drives an enable, through its output buffer alone.
set arrivals {}
foreach port $::env(SEQ_FLOW_ENABLES) {
  set sources [get_fanin -to [get_ports $port] -startpoints_only -only_cells -flat]
  if {[llength $sources] != 1} {
    error "$port is driven from [llength $sources] start points, not one flip-flop"
  }
  set clock_pins {}
  foreach pin [get_pins -of_objects $sources] {
    if {[get_property $pin is_register_clock]} {
      lappend clock_pins $pin
    }
  }
  if {[llength $clock_pins] != 1} {
    error "no single clock pin on [get_full_name $sources], which drives $port"
  }
  lappend arrivals [get_property [lindex $clock_pins 0] arrival_max_rise]
}
set skew [expr {[tcl::mathfunc::max {*}$arrivals] - [tcl::mathfunc::min {*}$arrivals]}]
puts [format "enable_skew_ps = %.2f" [expr {$skew * 1000.0}]]

# SIZE
# Fill cells are left out of the count and the area.
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "cell_count = $cells"
puts [format "cell_area_um2 = %.1f" $area]
