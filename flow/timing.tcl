# Routed timing and power of mahtix_ctrl

# Read the corners
define_corners slow fast typical
foreach lib $::env(WC_NLDM_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(BC_NLDM_LIB_FILES) { read_liberty -corner fast $lib }
foreach lib $::env(TC_NLDM_LIB_FILES) { read_liberty -corner typical $lib }

# Load the routed design
read_db $::env(RESULTS_DIR)/6_final.odb
foreach corner {slow fast typical} {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
read_sdc [file join [file dirname [info script]] constraint.sdc]
set_propagated_clock [all_clocks]
report_parasitic_annotation

# Report in ns from here on
set_cmd_units -time ns
report_units

# Report the worst slack by group
foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "== hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# Keep the worst paths for the reader
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -group_path_count 3 -fields {slew cap fanout} -digits 4 \
        > $::env(REPORTS_DIR)/routed_setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -group_path_count 3 -fields {slew cap fanout} -digits 4 \
        > $::env(REPORTS_DIR)/routed_hold_$corner.rpt
}

# Report vectorless power at typical
puts "== power typical"
report_power -scene typical -digits 4
puts "== end"
