proc corner_section { file title } {
  set handle [open $file a]
  puts $handle "\n=========================================================================="
  puts $handle $title
  puts $handle "--------------------------------------------------------------------------"
  close $handle
}

set corner_report $::env(REPORTS_DIR)/6_corner_timing.rpt
close [open $corner_report w]

# CLEAR ARCS
corner_section $corner_report "preset and clear arcs"
set handle [open $corner_report a]
puts $handle "enabled [sta::preset_clr_arcs_enabled]"
close $handle

# Synthesis names the catch registers after caught_even and caught_odd.
set catch_cells [get_cells *caught_*]
set clear_pins [get_pins -of_objects $catch_cells -filter "name == RESET_B"]
set catch_outputs [get_pins -of_objects $catch_cells -filter "name == Q"]
if { [llength $clear_pins] != 2 || [llength $catch_outputs] != 2 } {
  error "expected two catch flip-flops with RESET_B and Q"
}

# PARAMETER
# The product's K = 8 strobes a decision need four-bit trial and hit counters.
if { [llength [get_cells -quiet trials*]] != 4 || [llength [get_cells -quiet fired*]] != 4 } {
  error "the netlist is not built with K = 8"
}

# SLACK BY CORNER
# The flow's own metrics merge both corners, so each is reported here on its own.
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    corner_section $corner_report "$corner report_checks -path_delay $delay -format slack_only"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }

  corner_section $corner_report "$corner hold through the catch clear arcs"
  report_checks -path_delay min -through $clear_pins -through $catch_outputs -path_group strobe \
    -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
  corner_section $corner_report "$corner removal at the catch flip-flops"
  report_checks -path_delay min -to $clear_pins -scenes $corner \
    -format full_clock_expanded -digits 4 >> $corner_report
}

# CONSTRAINTS AS APPLIED
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final_constraints.sdc
