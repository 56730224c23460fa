# Worst slack of the routed trim_sar at one corner: FLOW_CORNER slow (setup) or fast (hold)

set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
set checks {slow {max setup_slack_ns} fast {min hold_slack_ns}}
set rc_scale {slow 1.1 fast 0.9}
lassign [dict get $checks $corner] path_delay figure

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $platform/lib/[dict get $libraries $corner]

# wiring from the routed layout, scaled to the corner's side of nominal RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set scale [dict get $rc_scale $corner]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale

# The SDC places the I/O budgets at the tree's mean arrival, so it is read after the wiring.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay $path_delay -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
report_tns
report_worst_slack -$path_delay
puts [format "%s = %.4f" $figure [sta::worst_slack -$path_delay]]
