# ==============================================================================
#  figures.tcl    Slack and routing figures of the routed controller
# ==============================================================================

set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
#  Timing at the slow and fast corners
# ------------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [sta::worst_slack -corner $corner -max]
    lappend hold  [sta::worst_slack -corner $corner -min]
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}

# slack in the library unit, ns
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]

# ------------------------------------------------------------------------------
#  Routing
# ------------------------------------------------------------------------------

# The detailed router writes one entry a violation, and no file means that
# the route did not finish.
set report $::env(REPORTS)/5_route_drc.rpt
if {![file exists $report]} {
    error "no routing report $report"
}
set handle [open $report]
set violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
puts "violations = $violations"

puts "antenna_violations = [check_antennas]"
puts "cells = [llength [[ord::get_db_block] getInsts]]"
