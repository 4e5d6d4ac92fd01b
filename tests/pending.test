# The pending list and its accuracy rule

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools pending.tcl]
set cases [file join $root tests cases pending]

test waiver-kinds {accuracy gates are refused, left-out parts are allowed} -body {
    set verdicts {}
    foreach key {
        ci_kit:reference ci_kit:goals:kit_median_error_tt_025C_1v80_plain_pct
        ci_kit:arcs ci_kit:arcs:* ci_kit:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall
        ci_kit:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/slew/A-Y/rise/between actis:validate
        ci_kit:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/capacitance/A
        ci_kit:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present
        fit:sky130_fd_sc_hd__inv_1/Y-A/cell_rise/tt_n40C_1v20 actis:cell:sky130_fd_sc_hd__xor3_1
    } {
        lappend verdicts [::actis::pending::waives_accuracy $key]
    }
    set verdicts
} -result {1 1 1 1 1 1 1 0 0 0 0}

test file-allowed {a list of left-out parts passes} -body {
    ::actis::pending::main [file join $cases allowed]
} -output {*2 rows*} -match glob -result 0

test file-reference {a reference row fails} -body {
    ::actis::pending::main [file join $cases reference]
} -output {*ci_kit:reference waives an accuracy gate*} -match glob -result 1

test file-no-reason {a row without a reason fails} -body {
    ::actis::pending::rows [file join $cases no_reason]
} -returnCodes error -match glob -result {*no_reason:1: row * has no reason}

test file-missing {a missing list fails} -body {
    ::actis::pending::rows [file join $cases nothing]
} -returnCodes error -match glob -result {*file not found}

cleanupTests
