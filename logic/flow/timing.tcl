# ------------------------------------------------------------------------------
# timing.tcl    Routed design timed at one Liberty corner
# ------------------------------------------------------------------------------

foreach name {TIMING_CORNER TIMING_LIBERTY FINAL_ODB FINAL_SPEF VERNIER_SDC TIMING_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing.tcl: $name is not set"
    }
}
set corner $::env(TIMING_CORNER)
set folder $::env(TIMING_DIR)

# ==============================================================================
# Design and constraints
# ==============================================================================
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(FINAL_ODB)

set ::clock_tree_built 1
read_sdc $::env(VERNIER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# The constraints as applied, which hold the derates that are reported.
write_sdc $folder/$corner.sdc

# ==============================================================================
# Reports
# ==============================================================================
set report $folder/$corner.rpt
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> $report

set setup [worst_slack -max]
set hold  [worst_slack -min]

set figures [open $folder/$corner.txt w]
puts $figures [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts $figures [format "hold_slack_%s_ns = %.4f" $corner $hold]
close $figures
