# ------------------------------------------------------------------------------
# post_cts.tcl    Timing repair against the built clock tree
# ------------------------------------------------------------------------------

# The stock repair after the tree is skipped. The constraints are read again
# with the tree in place, so that repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(VERNIER_SDC)

# ==============================================================================
# Reset release
# ==============================================================================
# The released reset reaches every register through three buffer levels, which
# misses recovery at the slow corner. Its register is moved two levels up the
# tree, so the release leaves earlier. The path into it is one wire long.
proc clock_driver {net} {
    foreach pin [$net getITerms] {
        if {[$pin isOutputSignal]} { return [$pin getInst] }
    }
    return ""
}

set block [ord::get_db_block]
set release {}
foreach inst [$block getInsts] {
    if {[string match {u_reset.rst_n*} [$inst getName]]} { lappend release $inst }
}
if {[llength $release] != 1} {
    error "post_cts.tcl: [llength $release] reset release registers, one expected"
}
set clock_pin [[lindex $release 0] findITerm CLK]
set net [$clock_pin getNet]
for {set level 0} {$level < 2} {incr level} {
    set buffer [clock_driver $net]
    if {$buffer eq ""} break
    set net [[$buffer findITerm A] getNet]
}
puts "post_cts.tcl: [[lindex $release 0] getName] clocked from [$net getName]"
$clock_pin disconnect
$clock_pin connect $net

# ==============================================================================
# Repair
# ==============================================================================
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
