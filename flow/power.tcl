# Supply current of the routed trim_sar at the typical corner and the 10 MHz clock

set liberty $::env(FLOW_LIBERTY)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $liberty

# the supply that the Liberty was characterised at, to turn watts into amperes
set handle [open $liberty]
set text [read $handle]
close $handle
if {![regexp {nom_voltage\s*:\s*([0-9.]+)\s*;} $text -> supply]} {
    error "no nom_voltage in $liberty"
}

# wiring from the routed layout at nominal RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Activity, in transitions per clock cycle. OpenSTA gives the clock two with a duty of 0.5 from
# the SDC's 100 ns clock, and refuses an activity set on a clock port. Every other input gets
# 0.133, the two transitions of EXP and of RD in a 15-cycle frame of back-to-back reads, which
# RST_N, CAL and OVER stay below. OpenSTA carries these through the gates and registers.
set_power_activity -input -activity 0.133 -duty 0.5

puts "logic_supply_v = $supply"
report_power -digits 6
