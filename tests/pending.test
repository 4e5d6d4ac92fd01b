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

# A miss in a written library, and tool: rows on signoff's arcs items
set usage [file join $cases actis_usage]

test own-checks {the check commands and validate are read from the usage lines} -body {
    ::actis::pending::own_checks $usage
} -result {check-tristate validate}

test own-checks-project {bin/actis has its checks} -body {
    expr {"validate" in [::actis::pending::own_checks [file join $root bin actis]]}
} -result 1

test own-checks-none {usage lines without a check fail} -body {
    ::actis::pending::own_checks [file join $cases actis_no_checks]
} -returnCodes error -match glob -result {*actis_no_checks: no check command*}

test own-checks-missing {a missing bin/actis fails} -body {
    ::actis::pending::own_checks [file join $cases nothing]
} -returnCodes error -match glob -result {*nothing: file not found}

test file-miss {a row recording a miss fails} -body {
    ::actis::pending::main [file join $cases miss] $usage
} -output {*capacitance/A records a miss in a written library*} -match glob -result 1

test file-tool-named {a tool: row on arcs items naming the check that stands in passes} -body {
    ::actis::pending::main [file join $cases tool_named] $usage
} -output {*1 rows*} -match glob -result 0

test file-tool-unnamed {a tool: row on arcs items naming no check fails} -body {
    ::actis::pending::main [file join $cases tool_unnamed] $usage
} -output {*A-Z/\* is a tool: row on signoff's arcs items that names no own check*actis check-tristate, actis validate)*} -match glob -result 1

test file-tool-not-check {a tool: row naming a command that checks nothing fails} -body {
    ::actis::pending::main [file join $cases tool_not_check] $usage
} -output {*names no own check*} -match glob -result 1

test file-tool-every-item {a tool: row over every arcs item fails} -body {
    ::actis::pending::main [file join $cases tool_every_item] $usage
} -output {*ci_extracted:arcs:\* puts every arcs item under a tool: row*} -match glob -result 1

test row-tool-elsewhere {a tool: row on another check is judged as any other row} -body {
    list [::actis::pending::row_problem ci_kit:liberty:x/present "tool: seen" {validate}] \
        [::actis::pending::row_problem ci_kit:reference "tool: seen; actis validate" {validate}]
} -result {{} {waives an accuracy gate, which can never be pending}}

# Rows a run owns

test owns-cells-corners {a run owns the rows of its own cells and corners, and neither another cell's nor another corner's} -body {
    set pattern [::actis::pending::owns {fit alpha} extracted {sky130_fd_sc_hd__xor3_1} {tt_050C_1v20 tt_n40C_1v00}]
    lmap key {
        fit:extracted/sky130_fd_sc_hd__xor3_1/X-A/combinational/positive_unate/cell_rise/tt_050C_1v20
        alpha:extracted/sky130_fd_sc_hd__xor3_1/X-A/combinational/negative_unate/cell_fall/tt_n40C_1v00
        fit:extracted/sky130_fd_sc_hd__inv_1/Y-A/combinational/negative_unate/cell_rise/tt_050C_1v20
        fit:extracted/sky130_fd_sc_hd__xor3_1/X-A/combinational/positive_unate/cell_rise/tt_n40C_1v20
        fit:kit/sky130_fd_sc_hd__xor3_1/X-A/combinational/positive_unate/cell_rise/tt_050C_1v20
        trend:extracted/sky130_fd_sc_hd__xor3_1/X-A/combinational/positive_unate/cell_rise/tt_050C_1v20
    } {regexp $pattern $key}
} -result {1 1 0 0 0 0}

test owns-any-corner {without corners every row of the cells is owned, whatever its last part} -body {
    set pattern [::actis::pending::owns trend extracted {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1}]
    lmap key {
        trend:extracted/sky130_fd_sc_hd__buf_1/X-A/combinational/positive_unate/cell_rise/1v10
        trend:extracted/sky130_fd_sc_hd__inv_1/Y-A/combinational/negative_unate/rise_transition/1v80
        trend:extracted/sky130_fd_sc_hd__nand2_1/Y-A/combinational/negative_unate/cell_rise/1v10
    } {regexp $pattern $key}
} -result {1 1 0}

test owns-quoted {a dot in a name matches only a dot} -body {
    set pattern [::actis::pending::owns fit extracted {a.b} {tt_000C_1v20}]
    list [regexp $pattern fit:extracted/a.b/x/tt_000C_1v20] [regexp $pattern fit:extracted/aXb/x/tt_000C_1v20]
} -result {1 0}

cleanupTests
