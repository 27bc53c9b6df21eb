# Final timing of doubler_ctrl

read_db $::env(FLOW_RESULTS)/6_final.odb

# Corners
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)

# Constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Parasitics
# OpenRCX extracts one corner, so both corners read the same SPEF.
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef

# Report each check at each corner
foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "== hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "== constraints"
check_setup -verbose
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end"
