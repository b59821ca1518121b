# ============================================================================
# corner_timing.tcl    Worst slacks of the routed controller, one corner
# ============================================================================
# Run by controller_flow.sh as openroad -exit with CORNER, LIBERTY,
# RESULTS and SDC set. Only this corner's Liberty is loaded.

read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(RESULTS)/6_final.spef

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The core port's own slacks show the late-request and hold budgets apart
# from the rest of the block.

set corner $::env(CORNER)
set core_port [get_ports {c_ren c_wen c_addr[*] c_din[*] c_dly[*]}]
set core_setup [get_property [lindex [find_timing_paths -to $core_port -path_delay max -sort_by_slack] 0] slack]
set core_hold  [get_property [lindex [find_timing_paths -to $core_port -path_delay min -sort_by_slack] 0] slack]

puts [format "setup_slack_%s_ns = %.4f"      $corner [worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f"       $corner [worst_slack -min]]
puts [format "core_setup_slack_%s_ns = %.4f" $corner $core_setup]
puts [format "core_hold_slack_%s_ns = %.4f"  $corner $core_hold]
