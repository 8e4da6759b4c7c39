# =============================================================================
# timing.tcl -- one corner of the routed controller, reports for run.py
# =============================================================================

set folder $::env(JM_REPORTS)
set corner $::env(JM_CORNER)

proc to_file {path script} {
    sta::redirect_file_begin $path
    set failed [catch {uplevel 1 $script} message]
    sta::redirect_file_end
    if {$failed} { error $message }
}

# -----------------------------------------------------------------------------
# Design, one Liberty, constraints and parasitics
# -----------------------------------------------------------------------------
# The SDC is read before the parasitics, so its loads are in place when the
# SPEF is annotated.
set ::clock_tree_built 1
read_liberty $::env(JM_LIBERTY)
read_db $::env(JM_ODB)
read_sdc $::env(JM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(JM_SPEF)

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
to_file $folder/${corner}_setup.rpt {
    report_checks -path_delay max -format full_clock_expanded -digits 4
    report_worst_slack -max -digits 4
}
to_file $folder/${corner}_hold.rpt {
    report_checks -path_delay min -format full_clock_expanded -digits 4
    report_worst_slack -min -digits 4
}
to_file $folder/${corner}_check.rpt {
    check_setup -verbose
}
write_sdc -no_timestamp $folder/${corner}_applied.sdc

# -----------------------------------------------------------------------------
# Antennas and size, once
# -----------------------------------------------------------------------------
if {$corner eq "slow"} {
    check_antennas -report_file $folder/antenna.rpt

    set cells 0
    set area 0.0
    foreach instance [[ord::get_db_block] getInsts] {
        set master [$instance getMaster]
        if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} continue
        incr cells
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
    set core [[ord::get_db_block] getCoreArea]
    set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
    set channel [open $folder/block.txt w]
    puts $channel [format "routed block: %d cells, %.0f um2 of cells in a core of %.0f um2" $cells $area $core_area]
    close $channel
}
