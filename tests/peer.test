# CharLib's configuration and the peer comparison, without CharLib

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis
set cases [file join $root tests cases peer]

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# Header facts with thresholds, derate and a straight ramp of our choosing
proc header {lower upper derate} {
    set factor [expr {$derate / (($upper - $lower) / 100.0)}]
    set header [dict create time_unit 1ns capacitive_load_unit {1.0 pf} slew_derate_from_library $derate \
        driver_waveform [dict create index_1 {0.1 0.5} index_2 {0 1} \
            values [list [list 0 [expr {0.1 * $factor}]] [list 0 [expr {0.5 * $factor}]]]]]
    foreach edge {rise fall} {
        dict set header input_threshold_pct_$edge 50
        dict set header output_threshold_pct_$edge 50
        dict set header slew_lower_threshold_pct_$edge $lower
        dict set header slew_upper_threshold_pct_$edge $upper
    }
    return $header
}

# Values of one key of a written configuration, as a list
proc yamlValues {text key} {
    if {![regexp -line "^\\s*$key: \\\[(.*)\\\]\$" $text -> inside]} {
        error "no list $key"
    }
    return [lmap value [split $inside ,] {string trim $value { "}}]
}

# Settings

test settings-ramp {a Liberty slew of 20 to 80% at derate 1 is 1/0.6 of CharLib's full-swing ramp} -body {
    set settings [::actis::peer::settings [header 20 80 1.0]]
    list [near [dict get $settings ramp] [expr {1 / 0.6}]] [dict get $settings low] [dict get $settings high] \
        [dict get $settings low_to_high] [dict get $settings time] [dict get $settings capacitance]
} -result {1 0.2 0.8 0.5 ns pF}

test settings-derate {a derate of 0.6 over 20 to 80% makes the ramp the Liberty slew itself} -body {
    near [dict get [::actis::peer::settings [header 20 80 0.6]] ramp] 1.0
} -result 1

test settings-missing {a missing header fact fails with its name} -body {
    ::actis::peer::settings [dict remove [header 20 80 1.0] slew_derate_from_library]
} -returnCodes error -result {header fact slew_derate_from_library is missing}

test settings-missing-threshold {a missing delay threshold fails with its name} -body {
    ::actis::peer::settings [dict remove [header 20 80 1.0] output_threshold_pct_fall]
} -returnCodes error -result {header fact output_threshold_pct_fall is missing}

test settings-split-thresholds {CharLib has one delay threshold an edge, for input and output} -body {
    ::actis::peer::settings [dict replace [header 20 80 1.0] output_threshold_pct_rise 40]
} -returnCodes error -match glob -result {header: input_threshold_pct_rise 50 differs from output_threshold_pct_rise 40*}

# Functions and the grid subset

test function-syntax {negated pins go in parentheses, so that CharLib's Python reading holds} -body {
    lmap text {(!A) {(!A) | (!B)} {(!B1&!B2) | (A1_N&A2_N)} {A+B*C}} {::actis::peer::function $text}
} -result {(~A) (~A)|(~B) ((~B1)&(~B2))|(A1_N&A2_N) A|B&C}

test function-space {a function that joins terms by a space is refused} -body {
    ::actis::peer::function {A B}
} -returnCodes error -match glob -result {*joins terms by a space*}

test subset-axes {first, middle and last of an axis} -body {
    list [::actis::peer::subset {1 2 3 4 5 6 7}] [::actis::peer::subset {1 2 3 4 5 6 7 8 9 10}] [::actis::peer::subset {1 2}]
} -result {{1 4 7} {1 5 10} {1 2}}

# Configurations of the peer plan

test configs-cells {one configuration a cell of the plan, each with its own cell and a 3 x 3 grid in ramp time} -setup {
    set folder [makeDirectory peer_configs]
    set here [pwd]
    cd $root
} -body {
    set setup [::actis::setup plans/peer.tcl]
    set plan [dict get $setup plan]
    set folders [::actis::peer::configs $setup tt_n40C_1v20 $folder]
    set ramp [dict get [::actis::peer::settings [dict get $setup facts header]] ramp]
    set problems {}
    foreach {cell cellFolder} $folders {
        set channel [open [file join $cellFolder config.yml] r]
        set text [read $channel]
        close $channel
        if {![regexp {\ncells:\n  (\S+):\n} $text -> named] || $named ne $cell} {
            lappend problems "$cell: names another cell or none"
        }
        set grid [::actis::peer::grid $plan $cell [dict get $setup facts cells $cell]]
        foreach slew [yamlValues $text slews] expected [dict get $grid index_1] {
            if {abs($slew - $expected * $ramp) > 1e-8 * $slew} {
                lappend problems "$cell: slew $slew for [expr {$expected * $ramp}]"
            }
        }
        if {[yamlValues $text loads] != [dict get $grid index_2] || [llength [yamlValues $text slews]] != 3} {
            lappend problems "$cell: loads [yamlValues $text loads]"
        }
        if {![regexp -line {^\s+temperature: -40$} $text] || ![regexp {vdd: \{name: VPWR, voltage: 1.2\}} $text]} {
            lappend problems "$cell: corner not written"
        }
    }
    list [expr {[dict keys $folders] eq [::actis::plan::cells_of $plan kit]}] $problems
} -cleanup {
    cd $here
    removeDirectory peer_configs
} -result {1 {}}

test configs-middle {the middle of nand2_1's twelve slews is the sixth} -body {
    set plan [::actis::plan::read [file join $root plans peer.tcl]]
    dict get [::actis::peer::grid $plan sky130_fd_sc_hd__nand2_1 {pins {}}] index_1
} -result {0.01 0.2023925 1.5}

test wrapped-netlist {the wrapper comes first and ties VNB and VPB to the supplies} -setup {
    set folder [makeDirectory peer_netlist]
    set kit [makeFile "* case\n.subckt case__inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends\n" case_inv.spice $folder]
} -body {
    set path [::actis::peer::wrapped_netlist [dict create file $kit ports {A VGND VNB VPB VPWR Y}] \
        case__inv A Y [file join $folder wrapped.spice]]
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 1 3]
    close $channel
    set lines
} -cleanup {
    removeDirectory peer_netlist
} -result {{.subckt case__inv_tied A VGND VPWR Y} {Xcell A VGND VGND VPWR VPWR Y case__inv} .ends}

# Comparison

test compare-fixture {every entry of the CharLib case differs from ACTIS's, by the signed percent} -body {
    set settings [::actis::peer::settings [dict get [::actis::liberty_read::read [file join $root tests cases liberty good.lib] {}] header]]
    set actis [::actis::liberty_read::cell_tables [file join $cases actis.lib] case__inv]
    set charlib [::actis::peer::charlib_view [::actis::liberty_read::cell_tables [file join $cases charlib.lib] case__inv] $settings]
    set key {case__inv Y A cell_rise}
    set entries [::actis::peer::compare [dict get $actis $key] [dict get $charlib $key]]
    lassign [::actis::peer::summary $entries] count median worst worstEntry

    # By hand: at 1.5 ns and 0.01 pF CharLib gives 0.2576 ns against ACTIS's 0.230 ns, and
    # (0.2576 - 0.230) / 0.230 = +12.0%, the largest of the nine
    list $count [format %.2f $median] [format %.2f $worst] [lrange $worstEntry 0 1] \
        [lsort -real [lmap entry $entries {format %.2f [lindex $entry 4]}]]
} -result {9 5.00 12.00 {1.5 0.01} {-5.00 -2.00 -1.96 -1.03 5.00 5.00 5.00 10.00 12.00}}

test compare-subset {entries whose index the reference lacks are passed over} -body {
    set reference [dict create index_1 {0.01 1.5} index_2 {0.001 0.1} values {{1 2} {3 4}}]
    set peer [dict create index_1 {0.01 0.5 1.5} index_2 {0.001 0.01 0.1} values {{1.1 9 2.2} {9 9 9} {3.3 9 4.4}}]
    lmap entry [::actis::peer::compare $reference $peer] {format %.1f [lindex $entry 4]}
} -result {10.0 10.0 10.0 10.0}

test charlib-view {CharLib's slews go back by the ramp and its transitions by the derate} -body {
    set tables [dict create {c Y A fall_transition} [dict create index_1 {0.125 1.25} index_2 {0.001} values {{0.1} {0.3}}]]
    dict get [::actis::peer::charlib_view $tables {ramp 1.25 derate 0.5}] {c Y A fall_transition}
} -result {index_1 {0.1 1.0} index_2 0.001 values {0.2 0.6}}

test compare-garbled-file {a CharLib table with a short row fails with its file and line} -body {
    ::actis::liberty_read::cell_tables [file join $cases garbled.lib] case__inv
} -returnCodes error -match glob -result {*garbled.lib:1*: case__inv/Y/A/cell_rise has a row of 2 values for 3 loads}

test compare-garbled-value {a value that is not a number fails} -body {
    set reference [dict create index_1 {0.01} index_2 {0.001} values {{1}}]
    ::actis::peer::compare $reference [dict create index_1 {0.01} index_2 {0.001} values {{nan}}]
} -returnCodes error -result {peer table value 'nan' is not a number}

cleanupTests
