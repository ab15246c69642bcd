#==============================================================================
# slack.tcl  worst setup and hold slack of each corner
#==============================================================================

foreach name {RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(RESULTS_DIR)

#------------------------------------------------------------------------------
# Routed design
#------------------------------------------------------------------------------

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

#------------------------------------------------------------------------------
# Slack per corner
#------------------------------------------------------------------------------

# report_worst_slack -corner fails in this OpenSTA (STA-0562), so each
# corner is read through its scene
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        report_checks -scenes $corner -path_delay $side -format full_clock_expanded
        set slack [sta::worst_slack_scene $scene $side]
        puts [format "SLACK %s %s %.6f" $corner $check [expr {$slack * 1e9}]]
    }
}
