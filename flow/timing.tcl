# SETUP
foreach name {LM_CORNER_LIB LM_ROUTED_ODB LM_SDC LM_RCX_RULES LM_SPEF LM_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
read_liberty $::env(LM_CORNER_LIB)
read_db $::env(LM_ROUTED_ODB)

# HAND CELLS
if {[info exists ::env(LM_CELLS)]} {
  set listing [open $::env(LM_CELLS) w]
  foreach inst [[ord::get_db_block] getInsts] {
    puts $listing "[$inst getName] [[$inst getMaster] getName] [$inst isDoNotTouch]"
  }
  close $listing
}

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LM_RCX_RULES)
write_spef $::env(LM_SPEF)
read_spef $::env(LM_SPEF)

# CONSTRAINTS
read_sdc $::env(LM_SDC)
set_propagated_clock [all_clocks]
# The sign-off derate is set again here, so that no SDC can loosen it.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# REPORTS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
check_setup -loops -generated_clocks -multiple_clock -no_clock

if {[info exists ::env(LM_EDGES)]} {
  sta::redirect_file_begin $::env(LM_EDGES)
  report_disabled_edges
  sta::redirect_file_end
}

sta::redirect_file_begin $::env(LM_REPORT)
puts "corner [file rootname [file tail $::env(LM_CORNER_LIB)]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end
