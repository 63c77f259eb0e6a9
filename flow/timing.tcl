set sta_recovery_removal_checks_enabled 1

# One corner's Liberty alone, so clock latencies of two corners never mix
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns [sta::worst_slack -max]"
puts "hold_slack_ns [sta::worst_slack -min]"

# PHASE CAPTURE SKEW
# Phase 0 reaches its capture register through the ring clock tree, the others through
# input buffers. Its falling edge is launched half a ring period late.
foreach ring {p n} {
  set half [expr {[get_property [get_clocks ring_$ring] period] / 2.0}]
  set early 1e9
  set late -1e9
  foreach cell [get_cells *] {
    if {![regexp "^ring_${ring}\\.phase_capture\\\[(\\d+)\\\]" [get_full_name $cell] -> bit]} {
      continue
    }
    set pin [get_pins -of_objects $cell -filter "direction == input && name == D"]
    foreach edge {rise fall} {
      set shift [expr {$bit == 0 && $edge == "fall" ? $half : 0.0}]
      set early [expr {min($early, [get_property $pin arrival_min_$edge] - $shift)}]
      set late [expr {max($late, [get_property $pin arrival_max_$edge] - $shift)}]
    }
  }
  puts "capture_skew_${ring}_ns [expr {$late - $early}]"
}
