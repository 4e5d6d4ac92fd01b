# Output capacitance of three-state cells

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set cell case__ebufn
set offset 0.01
proc context {low capacitances} {
    global cell
    dict create units {load 1e-12} grids [dict create $cell {index_2 {0.0105 0.02 0.05}}] \
        zcap_low [dict create $cell [dict create tt_025C_1v80 [expr {$low * 1e-12}]]] \
        zcap [dict create $cell $capacitances]
}

test limit-kit {on the kit netlist 9.9% either side of the kit's offset passes and 10.1% stops the run} -body {
    set verdicts {}
    foreach factor {1.099 0.901 1.101 0.899} {
        lappend verdicts [catch {::actis::three_state::ZLoadIndex [context [expr {$factor * $offset}] {tt_025C_1v80 1e-14}] \
            $cell kit tt_025C_1v80 $offset}]
    }
    set verdicts
} -result {0 0 1 1}

test limit-message {the stop names the cell, the corner and both figures} -body {
    ::actis::three_state::ZLoadIndex [context 0.0115 {tt_025C_1v80 1e-14}] $cell kit tt_025C_1v80 $offset
} -returnCodes error -result {case__ebufn: output capacitance with the driver off and the other inputs low at tt_025C_1v80 is 0.0115, the kit's load index offset 0.01, more than 10% apart}

test limit-extracted {the extracted netlist is not held to the kit's offset} -body {
    ::actis::three_state::ZLoadIndex [context 0.0166 {tt_025C_1v80 1.66e-14}] $cell extracted tt_025C_1v80 $offset
} -result {0.0171 0.0266 0.0566}

test no-nominal {a netlist without the nominal corner fails instead of skipping the limit} -body {
    ::actis::three_state::ZLoadIndex [context 0.01 {tt_100C_1v80 1e-14}] $cell kit tt_100C_1v80 $offset
} -returnCodes error -match glob -result {case__ebufn: netlist kit has no corner tt_100C_1v80, where the output capacitance*}

test index-largest {the load index takes the largest capacitance over the corners, in either order} -body {
    list [::actis::three_state::ZLoadIndex [context 0.0101 {tt_025C_1v80 1.01e-14 tt_125C_1v80 1.09e-14}] $cell kit tt_025C_1v80 $offset] \
        [::actis::three_state::ZLoadIndex [context 0.0101 {tt_125C_1v80 1.09e-14 tt_025C_1v80 1.01e-14}] $cell kit tt_025C_1v80 $offset]
} -result {{0.0114 0.0209 0.0509} {0.0114 0.0209 0.0509}}

test index-held-out {a held-out corner's capacitance does not set the load index} -body {
    set held [context 0.0101 {tt_025C_1v80 1.01e-14 tt_100C_1v80 1.2e-14}]
    dict set held corner_facts {tt_025C_1v80 {role training} tt_100C_1v80 {role heldout}}
    ::actis::three_state::ZLoadIndex $held $cell kit tt_025C_1v80 $offset
} -result {0.0106 0.0201 0.0501}

test states-largest {the written capacitance is the largest state's mean, the edges their own largest, in either order} -body {
    set results {}
    foreach states {{{10e-15 11e-15 1} {12e-15 12.5e-15 0}} {{12e-15 12.5e-15 0} {10e-15 11e-15 1}}} {
        set updated [::actis::three_state::SetCapacitance {} $cell tt_025C_1v80 $states]
        lappend results [list [format %.4g [dict get $updated zcap $cell tt_025C_1v80]] \
            [lmap value [dict get $updated zcap_edges $cell tt_025C_1v80] {format %.4g $value}] \
            [format %.4g [dict get $updated zcap_low $cell tt_025C_1v80]]]
    }
    set results
} -result {{1.225e-14 {1.2e-14 1.25e-14} 1.05e-14} {1.225e-14 {1.2e-14 1.25e-14} 1.05e-14}}

test states-edges-apart {the largest rise and the largest fall may come from different states} -body {
    set updated [::actis::three_state::SetCapacitance {} $cell tt_025C_1v80 {{13e-15 10e-15 1} {11e-15 12e-15 0}}]
    list [lmap value [dict get $updated zcap_edges $cell tt_025C_1v80] {format %.3g $value}] [format %.4g [dict get $updated zcap $cell tt_025C_1v80]]
} -result {{1.3e-14 1.2e-14} 1.15e-14}

# Enable start level: within 2% of the supply of the other rail
proc enableJudge {start edge} {
    set point [dict create kind enable output_edge $edge vdd 1.8]
    set values [dict create temper 25 supply 1.8 delay 1e-10 transition 3e-11 level [expr {$edge eq "rise" ? 1.8 : 0}] charge 1e-15 start $start]
    lindex [::actis::points::Judge $point $values] 0
}

test enable-start-limit {Z 1.9% of the supply from the other rail passes and 2.1% fails, for both output edges} -body {
    list [enableJudge [expr {0.019 * 1.8}] rise] [enableJudge [expr {0.021 * 1.8}] rise] \
        [enableJudge [expr {1.8 - 0.019 * 1.8}] fall] [enableJudge [expr {1.8 - 0.021 * 1.8}] fall]
} -result {ok fail ok fail}

test enable-start-missing {an enable transient that printed no start level fails} -body {
    ::actis::points::Judge [dict create kind enable output_edge rise vdd 1.8] \
        [dict create temper 25 supply 1.8 delay 1e-10 transition 3e-11 level 1.8 charge 1e-15]
} -result {fail {start not printed}}

# Disable delay from the printed crossings
test disable-values {delay, fall time and remaining current from the printed crossings, with a negative delay kept} -body {
    set values [::actis::three_state::DisableValues [dict create current 4e-4 cross 1.5e-10 off 1.2e-10 ninety 0.8e-10 remaining 4e-8]]
    lmap key {delay transition level} {format %.4g [dict get $values $key]}
} -result {-3e-11 4e-11 0.0001}

test disable-no-crossing {a disable transient whose current never fell to a tenth is run again} -body {
    set raw [dict create temper 25 supply 1.8 current 4e-4 cross 1.2e-10 off "" ninety 0.8e-10 remaining 4e-8 charge 1e-15]
    lindex [::actis::points::Judge [dict create kind disable vdd 1.8] [::actis::three_state::DisableValues $raw]] 0
} -result retry

test disable-settle {a current left at 1.9% of its value at the end passes, at 2.1% the point is run again} -body {
    set verdicts {}
    foreach remaining {7.6e-6 8.4e-6} {
        set values [::actis::three_state::DisableValues [dict create current 4e-4 cross 1.2e-10 off 1.5e-10 ninety 0.8e-10 remaining $remaining]]
        lappend verdicts [expr {[::actis::points::Settled {} [dict create kind disable] $values] eq ""}]
    }
    set verdicts
} -result {1 0}

# Pin capacitance of a control pin from its enable falls and disable rises
proc pinContext {} {
    set arcs {}
    foreach {name edges} {TE_B.A-0.enable fall TE_B.A-1.enable fall TE_B.A-0.disable rise TE_B.A-1.disable rise} {
        dict set arcs case__ebufn.Z.$name [dict create cell case__ebufn pin TE_B output Z input_edges $edges]
    }
    dict create units {load 1e-12} arcs $arcs centre_i {case__ebufn 1} centre_j {case__ebufn 1}
}
proc pinResult {name edge charge} {
    list [list case__ebufn.Z.$name tt_025C_1v80 1 1 $edge] [dict create values [dict create charge $charge]]
}

test control-pin-largest {the control pin takes its fall from the enables and its rise from the disables, the largest state each, in either order} -body {
    set rows {}
    foreach order {{2e-15 3e-15 -4e-15 -5e-15} {3e-15 2e-15 -5e-15 -4e-15}} {
        lassign $order fallA fallB riseA riseB
        set results [dict create {*}[pinResult TE_B.A-0.enable fall $fallA] {*}[pinResult TE_B.A-1.enable fall $fallB] \
            {*}[pinResult TE_B.A-0.disable rise $riseA] {*}[pinResult TE_B.A-1.disable rise $riseB]]
        lappend rows [::actis::characterise::PinRows [pinContext] [dict keys [dict get [pinContext] arcs]] \
            [list [dict create name tt_025C_1v80 supply 1.0]] $results]
    }
    set rows
} -result {{{tt_025C_1v80 case__ebufn TE_B 0.005 0.003 0.004}} {{tt_025C_1v80 case__ebufn TE_B 0.005 0.003 0.004}}}

# The extracted netlist's output capacitance may exceed the kit netlist's, never fall below it

set floorScratch [makeDirectory zcap_floor]
proc floorSetup {kitValue extractedValue} {
    global cell floorScratch
    foreach {netlist value} [list kit $kitValue extracted $extractedValue] {
        set rows [list [list tt_025C_1v80 $cell A 0.004 0.004 0.004]]
        if {$value ne ""} {
            lappend rows [list tt_025C_1v80 $cell Z $value $value $value]
        }
        ::actis::tsv::write [file join $floorScratch $netlist direct tt_025C_1v80.pins.tsv] [::actis::liberty_write::pin_columns] $rows
    }
    set corners {}
    foreach netlist {kit extracted} {
        lappend corners [dict create name tt_025C_1v80 netlist $netlist role [expr {$netlist eq "kit" ? "direct" : "training"}]]
    }
    set plan [dict create file floor.tcl netlists [dict create kit [dict create cells $cell] extracted [dict create cells $cell]] corners $corners]
    set facts [dict create cells [dict create $cell [dict create pins {A {direction input} Z {direction output three_state TE_B}}]]]
    return [dict create plan $plan facts $facts build $floorScratch]
}

test floor-above {an extracted value above the kit's passes and both are given} -body {
    ::actis::three_state_floor [floorSetup 0.0105 0.0166]
} -result {{tt_025C_1v80 case__ebufn Z 0.0105 0.0166}}

test floor-equal {an extracted value equal to the kit's passes} -body {
    llength [::actis::three_state_floor [floorSetup 0.0105 0.0105]]
} -result 1

test floor-below {an extracted value just below the kit's stops the run, naming both} -body {
    ::actis::three_state_floor [floorSetup 0.0105 0.010499]
} -returnCodes error -result {three-state capacitance: case__ebufn/Z at tt_025C_1v80: extracted netlist 0.010499, below the kit netlist's 0.0105}

test floor-missing {an output missing from one pin file is an error} -body {
    ::actis::three_state_floor [floorSetup 0.0105 ""]
} -returnCodes error -result {three-state capacitance at tt_025C_1v80: case__ebufn/Z is missing from the pin file of the extracted netlist}

test floor-one-netlist {a plan with one netlist has nothing to compare} -body {
    set setup [floorSetup 0.0105 0.0166]
    dict unset setup plan netlists extracted
    ::actis::three_state_floor $setup
} -result {}

cleanupTests
