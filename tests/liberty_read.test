# Liberty header facts and LEF areas

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib actis liberty_read.tcl]
source [file join $here .. lib actis lef_read.tcl]
set liberty [file join $here cases liberty]
set lef [file join $here cases lef]

# Line of the first line of a file that contains text
proc lineOf {path text} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines number [lsequence 1 [llength $lines]] {
        if {[string first $text $line] >= 0} {
            return $number
        }
    }
    error "$path: no line contains '$text'"
}

proc lsequence {from to} {
    set numbers {}
    for {set number $from} {$number <= $to} {incr number} {
        lappend numbers $number
    }
    return $numbers
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# Kit Liberty at the nominal corner

set kitCells {sky130_fd_sc_hd__o2bb2ai_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__xor3_1}

test kit-read {four cells of the 13 MB kit file read within 5 s} -body {
    set kitFile [::actis::liberty_read::kit_liberty sky130_fd_sc_hd tt_025C_1v80]
    set microseconds [lindex [time {set kit [::actis::liberty_read::read $kitFile $kitCells]}] 0]
    list [dict get $kit library] [lsort [dict keys [dict get $kit cells]]] [expr {$microseconds < 5e6}]
} -result {sky130_fd_sc_hd__tt_025C_1v80 {sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__o2bb2ai_1 sky130_fd_sc_hd__xor3_1} 1}

test kit-o2bb2ai {o2bb2ai_1 pins, function and a 7 x 7 grid} -body {
    set pins [dict get $kit cells sky130_fd_sc_hd__o2bb2ai_1 pins]
    set directions {}
    dict for {pin facts} $pins {
        lappend directions $pin [dict get $facts direction]
    }
    list $directions [dict get $pins Y function] \
        [llength [dict get $pins Y index_1]] [llength [dict get $pins Y index_2]]
} -result {{A1_N input A2_N input B1 input B2 input Y output} {(!B1&!B2) | (A1_N&A2_N)} 7 7}

test kit-inv {inv_1 is found with its function and no power pins} -body {
    set pins [dict get $kit cells sky130_fd_sc_hd__inv_1 pins]
    list [dict keys $pins] [dict get $pins Y function] [lindex [dict get $pins Y index_1] 0]
} -result {{A Y} (!A) 0.01}

test kit-ebufn {ebufn_8 keeps three_state and its grid, past the scalar disable tables} -body {
    set facts [dict get $kit cells sky130_fd_sc_hd__ebufn_8 pins Z]
    list [dict get $facts three_state] [dict get $facts function] [llength [dict get $facts index_2]]
} -result {(TE_B) (A) 7}

test kit-thresholds {delay thresholds 50/50, slew 20/80, derate 1} -body {
    set header [dict get $kit header]
    set values {}
    foreach edge {rise fall} {
        foreach name {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
            lappend values [dict get $header ${name}_$edge]
        }
    }
    lappend values [dict get $header slew_derate_from_library]
} -result {50.0 50.0 20.0 80.0 50.0 50.0 20.0 80.0 1.0}

test kit-units {units and nominal conditions} -body {
    set header [dict get $kit header]
    lassign [dict get $header capacitive_load_unit] scale unit
    list [dict get $header time_unit] [expr {$scale == 1.0}] $unit [dict get $header voltage_unit] \
        [dict get $header nom_voltage] [dict get $header nom_temperature] [dict get $header default_operating_conditions]
} -result {1ns 1 pf 1V 1.8 25.0 tt_025C_1v80}

test kit-ramp {the kit ramp takes 1/0.6 of the slew from 0 to 100%, both edges} -body {
    list [near [::actis::liberty_read::ramp_full_swing [dict get $kit header] rise] [expr {1 / 0.6}]] \
        [near [::actis::liberty_read::ramp_full_swing [dict get $kit header] fall] [expr {1 / 0.6}]]
} -result {1 1}

test kit-header-keys {the header holds exactly the facts we read} -body {
    lsort [dict keys [dict get $kit header]]
} -result [lsort {
    input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
    capacitive_load_unit nom_voltage nom_temperature nom_process default_operating_conditions driver_waveform defaults
}]

test kit-header-defaults {the kit's header has every default our libraries copy} -body {
    lsort [dict keys [::actis::liberty_read::library_defaults $kit]]
} -result {default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap default_leakage_power_density default_output_pin_cap}

test kit-nokit {a kit that is not installed fails with its name} -body {
    ::actis::liberty_read::kit_liberty nokit tt_025C_1v80
} -returnCodes error -match glob -result {kit nokit: no Liberty for corner tt_025C_1v80 at *nokit__tt_025C_1v80.lib}

test kit-no-root {without PDK_ROOT the kit Liberty is not found} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::actis::liberty_read::kit_liberty sky130_fd_sc_hd tt_025C_1v80
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

# Written Liberty cases

test case-good {two small cells with made-up values} -body {
    set good [::actis::liberty_read::read [file join $liberty good.lib] {case__nand2 case__ebufn}]
    set nand [dict get $good cells case__nand2 pins]
    set ebuf [dict get $good cells case__ebufn pins]
    list [dict get $good library] [dict keys $nand] [dict get $nand Y function] \
        [dict get $nand Y index_1] [dict get $nand Y index_2] \
        [dict get $ebuf Z three_state] [dict get $ebuf Z index_2] [dict exists $ebuf A index_1]
} -result {case_lib {A B Y} !(A&B) {0.02 0.1 0.5} {0.001 0.004} (TE_B) {0.006 0.009} 0}

test case-offset {a three-state pin's timing load index is its power index plus its own capacitance} -body {
    format %.6g [dict get $ebuf Z three_state_offset]
} -result 0.005

test case-no-three-state {a pin with three-state arcs and no three_state fails, naming the pin} -body {
    ::actis::liberty_read::read [file join $liberty no_three_state.lib] {case__ebufn}
} -returnCodes error -match glob -result {*no_three_state.lib:*: case__ebufn/Z has a three_state_enable arc and no three_state attribute}

test case-uneven-offset {timing and power load indices that differ by more than one offset fail} -body {
    ::actis::liberty_read::read [file join $liberty uneven_offset.lib] {case__ebufn}
} -returnCodes error -match glob -result {*uneven_offset.lib:*: case__ebufn/Z timing index_2 is not its power index_2 plus one offset*}

test case-good-ramp {10 to 90% slew thresholds give a full swing of 1.25 slews} -body {
    list [::actis::liberty_read::ramp_full_swing [dict get $good header] rise] \
        [::actis::liberty_read::ramp_full_swing [dict get $good header] fall] \
        [dict get $good header driver_waveform index_1]
} -result {1.25 1.25 {0.02 0.1 0.5}}

test case-garbled-number {a garbled threshold names file, line and attribute} -body {
    set path [file join $liberty garbled_number.lib]
    set line [lineOf $path 5O.0]
    list $line [catch {::actis::liberty_read::read $path case__nand2} message] \
        [string equal $message "$path:$line: input_threshold_pct_rise '5O.0' is not a number"]
} -result {43 1 1}

test case-missing-threshold {a missing threshold is named} -body {
    ::actis::liberty_read::read [file join $liberty missing_threshold.lib] case__nand2
} -returnCodes error -match glob -result {*missing_threshold.lib: attribute slew_lower_threshold_pct_fall is missing*}

test case-missing-cell {a cell not in the file is named} -body {
    ::actis::liberty_read::read [file join $liberty good.lib] {case__nand2 case__nor2}
} -returnCodes error -match glob -result {*good.lib: cell case__nor2 not found}

test case-bent-waveform {a driver waveform that bends is not taken for a ramp} -body {
    set bent [::actis::liberty_read::read [file join $liberty bent_waveform.lib] case__nand2]
    ::actis::liberty_read::ramp_full_swing [dict get $bent header] rise
} -returnCodes error -match glob -result {*bent_waveform.lib: normalized_driver_waveform is not a straight ramp at row 2}

test case-index-disagree {tables of one pin on different grids fail, naming file, line, cell and pin} -body {
    set path [file join $liberty index_disagree.lib]
    list [catch {::actis::liberty_read::read $path case__ebufn} message] \
        [string match "$path:[lineOf $path 0.0120000000]: case__ebufn/Z cell_fall index_2 differs *" $message]
} -result {1 1}

test case-garbled-index {a garbled index vector names file, line, cell and pin} -body {
    set path [file join $liberty garbled_index.lib]
    list [catch {::actis::liberty_read::read $path case__nand2} message] \
        [string equal $message "$path:[lineOf $path 0.00x4]: case__nand2/Y fall_transition index_2 '0.00x40000000' is not a number"]
} -result {1 1}

test case-missing-file {a Liberty file that is not there fails} -body {
    ::actis::liberty_read::read [file join $liberty nothing.lib] case__nand2
} -returnCodes error -match glob -result {*nothing.lib: file not found}

# Ramp check limits, on copies of the good header

proc scaledWaveform {factor} {
    global good
    set header [dict get $good header]
    set rows {}
    foreach row [dict get $header driver_waveform values] {
        set times {}
        foreach time $row {
            lappend times [expr {$time * $factor}]
        }
        lappend rows $times
    }
    dict set header driver_waveform values $rows
    return $header
}

test ramp-within {a full swing 0.05% long passes} -body {
    ::actis::liberty_read::ramp_full_swing [scaledWaveform 1.0005] rise
} -result 1.25

test ramp-past {a full swing 0.2% long fails} -body {
    ::actis::liberty_read::ramp_full_swing [scaledWaveform 1.002] rise
} -returnCodes error -match glob -result {*good.lib: normalized_driver_waveform is not a straight ramp at row 1}

test ramp-derate {a slew derate of 0.5 halves the full swing, so the kit waveform no longer fits} -body {
    set header [dict get $good header]
    dict set header slew_derate_from_library 0.5
    ::actis::liberty_read::ramp_full_swing $header fall
} -returnCodes error -match glob -result {*not a straight ramp at row 1}

test ramp-edge {each edge uses its own slew thresholds} -body {
    set header [scaledWaveform 2.0]
    dict set header slew_lower_threshold_pct_fall 30.0
    dict set header slew_upper_threshold_pct_fall 70.0
    list [::actis::liberty_read::ramp_full_swing $header fall] \
        [catch {::actis::liberty_read::ramp_full_swing $header rise}]
} -result {2.5 1}

# LEF areas

test lef-kit {inv_1 area is the width times the height of its SIZE (1.380 BY 2.720)} -body {
    set kitLef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set area [dict get [::actis::lef_read::area $kitLef sky130_fd_sc_hd__inv_1] sky130_fd_sc_hd__inv_1]
    list [near $area [expr {1.380 * 2.720}]] [format %.4f $area]
} -result {1 3.7536}

test lef-case {SIZE on one line with a comment, and over two lines} -body {
    set areas [::actis::lef_read::area [file join $lef cells.lef] {case__nand2 case__wide}]
    list [near [dict get $areas case__nand2] [expr {1.84 * 2.72}]] [near [dict get $areas case__wide] [expr {2.3 * 2.72}]]
} -result {1 1}

test lef-garbled {a garbled SIZE fails with file and line} -body {
    set path [file join $lef cells.lef]
    list [catch {::actis::lef_read::area $path case__garbled} message] \
        [string match "$path:[lineOf $path {BY 2.7.2}]: SIZE of case__garbled *" $message]
} -result {1 1}

test lef-no-size {a macro without SIZE fails at its MACRO line} -body {
    set path [file join $lef cells.lef]
    list [catch {::actis::lef_read::area $path case__nosize} message] \
        [string equal $message "$path:[lineOf $path {MACRO case__nosize}]: no SIZE for macro case__nosize"]
} -result {1 1}

test lef-missing-macro {a macro that is not in the LEF fails} -body {
    ::actis::lef_read::area [file join $lef cells.lef] case__nor2
} -returnCodes error -match glob -result {*cells.lef: no MACRO and so no SIZE for macro case__nor2}

test lef-missing-file {a LEF file that is not there fails, naming the cell} -body {
    ::actis::lef_read::area [file join $lef nothing.lef] case__nand2
} -returnCodes error -match glob -result {*nothing.lef: file not found, so no SIZE for macro case__nand2}

cleanupTests
