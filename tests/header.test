# Header facts of the kit Liberty and cell areas of the kit LEF

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set cases [file join $root tests cases header]
set kitCells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__o2bb2ai_1 sky130_fd_sc_hd__ebufn_8}

# Kit Liberty

test kit-header {thresholds, derate and units of tt_025C_1v80} -body {
    set facts [::actis::liberty_read::read [::actis::liberty_read::kit_liberty sky130_fd_sc_hd tt_025C_1v80] $kitCells]
    set header [dict get $facts header]
    list [dict get $header input_threshold_pct_rise] [dict get $header slew_lower_threshold_pct_fall] \
        [dict get $header slew_upper_threshold_pct_rise] [dict get $header slew_derate_from_library] \
        [dict get $header time_unit] [dict get $header capacitive_load_unit] \
        [format %.9f [::actis::liberty_read::ramp_full_swing $header rise]]
} -result {50.0 20.0 80.0 1.0 1ns {1.0 pf} 1.666666667}

test kit-cell {o2bb2ai_1 pins, function and 7 x 7 index} -body {
    set pins [dict get $facts cells sky130_fd_sc_hd__o2bb2ai_1 pins]
    list [dict keys $pins] [dict get $pins A1_N direction] [dict get $pins Y function] \
        [llength [dict get $pins Y index_1]] [llength [dict get $pins Y index_2]]
} -result {{A1_N A2_N B1 B2 Y} input {(!B1&!B2) | (A1_N&A2_N)} 7 7}

test kit-three-state {ebufn_8 keeps its three_state string} -body {
    dict get $facts cells sky130_fd_sc_hd__ebufn_8 pins Z three_state
} -result {(TE_B)}

test kit-nokit {a kit that does not exist fails with its name} -body {
    ::actis::liberty_read::kit_liberty nokit tt_025C_1v80
} -returnCodes error -match glob -result {kit nokit: no Liberty*}

# Written cases

test case-good {a small library reads, with a 10 to 90% ramp} -body {
    set small [::actis::liberty_read::read [file join $cases good.lib] {made_up__inv made_up__ebuf}]
    list [dict get $small library] [dict get $small cells made_up__inv pins Y index_2] \
        [::actis::liberty_read::ramp_full_swing [dict get $small header] fall]
} -result {made_up {0.001 0.01} 1.25}

test case-garbled-number {a garbled threshold names the attribute, file and line} -body {
    ::actis::liberty_read::read [file join $cases garbled_number.lib] made_up__inv
} -returnCodes error -match glob -result {*garbled_number.lib:10: input_threshold_pct_rise '5O.0' is not a number}

test case-missing-threshold {a missing threshold is named} -body {
    ::actis::liberty_read::read [file join $cases missing_threshold.lib] made_up__inv
} -returnCodes error -match glob -result {*missing_threshold.lib: attribute output_threshold_pct_fall is missing*}

test case-missing-cell {a cell not in the library is named} -body {
    ::actis::liberty_read::read [file join $cases good.lib] made_up__nand
} -returnCodes error -match glob -result {*good.lib: cell made_up__nand not found}

test case-bent-waveform {a driver waveform that is not a straight ramp fails} -body {
    set bent [::actis::liberty_read::read [file join $cases bent_waveform.lib] made_up__inv]
    ::actis::liberty_read::ramp_full_swing [dict get $bent header] rise
} -returnCodes error -match glob -result {*not a straight ramp at row 2}

test case-index-disagree {tables of one pin with different index vectors fail} -body {
    ::actis::liberty_read::read [file join $cases index_disagree.lib] made_up__inv
} -returnCodes error -match glob -result {*index_disagree.lib:46: made_up__inv/Y cell_fall index_2 differs*}

test case-missing-file {a Liberty file that does not exist fails} -body {
    ::actis::liberty_read::read [file join $cases nothing.lib] made_up__inv
} -returnCodes error -match glob -result {*nothing.lib: file not found}

# Kit LEF

test lef-area {inv_1 area is the width times the height of its SIZE (1.38 x 2.72)} -body {
    set areas [::actis::lef_read::area [::actis::kit::lef_file sky130_fd_sc_hd] sky130_fd_sc_hd__inv_1]
    format %.4f [dict get $areas sky130_fd_sc_hd__inv_1]
} -result 3.7536

test lef-garbled {a garbled SIZE names file and line} -body {
    ::actis::lef_read::area [file join $cases garbled_size.lef] made_up__inv
} -returnCodes error -match glob -result {*garbled_size.lef:3: SIZE of made_up__inv*}

test lef-missing-macro {a macro that is not in the LEF fails} -body {
    ::actis::lef_read::area [file join $cases garbled_size.lef] made_up__nand
} -returnCodes error -match glob -result {*no SIZE for macro made_up__nand}

cleanupTests
