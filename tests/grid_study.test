# Main loop of the grid study on a fixture in place of ngspice

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

# inv_1 on a 3 x 3 grid at two corners
set cell sky130_fd_sc_hd__inv_1
set arcId $cell.Y.A
set groupKey [list $cell Y A negative_unate]
set cornerNames {tt_025C_1v80 tt_100C_1v80}
set context [dict create units {time 1e-9 load 1e-12} derate 1.0 full_swing {rise 1.0 fall 1.0} \
    grids [dict create $cell {index_1 {0.1 0.3 0.7} index_2 {0.005 0.02 0.05}}] \
    arcs [dict create $arcId [dict create cell $cell output Y pin A sense negative_unate state_name A output_first fall]] \
    arc_ids [list $arcId] corners {} corner_facts {}]
foreach name $cornerNames {
    set corner [dict merge [::actis::plan::parse_corner $name] {role direct netlist kit}]
    dict lappend context corners $corner
    dict set context corner_facts $name $corner
}

# Fixture tables
# The base is bilinear in slew (ns) and load (pF), so every interval centre is met
# exactly and every entry differs. A bend scales the value at one slew and load.
proc base {slew load} {
    expr {(20 + 300 * $slew + 4000 * $load + 6000 * $slew * $load) * 1e-12}
}
set tableFactors {cell_rise 1.2 cell_fall 1.0 rise_transition 1.5 fall_transition 0.8}
set cornerFactors {tt_025C_1v80 1.0 tt_100C_1v80 1.25}
set bends {}

proc fixture {cornerName table slew load} {
    global tableFactors cornerFactors bends
    set value [expr {[base $slew $load] * [dict get $tableFactors $table] * [dict get $cornerFactors $cornerName]}]
    set key [list $cornerName $table [format %.6g $slew] [format %.6g $load]]
    if {[dict exists $bends $key]} {
        set value [expr {$value * [dict get $bends $key]}]
    }
    return $value
}

# Stand-in for the simulator
# Each point reads its slew and load back from its ramp and load, as a deck would.
# A point named in leftOut gets neither a result nor a failure.
set leftOut {}
rename ::actis::points::run ::actis::points::RunKept
proc ::actis::points::run {context points {stage ""}} {
    global leftOut
    set units [dict get $context units]
    set results {}
    foreach point $points {
        set id [id $point]
        if {$id in $leftOut} {
            continue
        }
        set edge [dict get $point edge]
        set cornerName [dict get $point corner]
        set slew [expr {[dict get $point tfull] / [dict get $context full_swing $edge] / [dict get $units time]}]
        set load [expr {[dict get $point load_f] / [dict get $units load]}]
        set arc [dict get $context arcs [dict get $point arc]]
        set outputEdge [::actis::deck::output_edge $arc $edge]
        lassign [EdgeTables $arc $outputEdge] delayTable transitionTable
        set vdd [dict get $point vdd]
        set values [dict create \
            delay [::fixture $cornerName $delayTable $slew $load] \
            transition [expr {[::fixture $cornerName $transitionTable $slew $load] * [dict get $context derate]}] \
            level [expr {$outputEdge eq "rise" ? $vdd : 0.0}] charge [expr {($edge eq "rise" ? -2e-15 : 2e-15) * $vdd}] \
            temper [dict get $point temperature] supply $vdd]
        dict set results $id [dict create point $point values $values]
    }
    return [dict create results $results failures {}]
}

# Outcome of a direct run
# Both edges are kept at both corners, and the time constants are flat.
proc outcome {} {
    global context cell arcId groupKey cornerNames
    set lattice {}
    foreach slew [dict get $context grids $cell index_1] {
        foreach load [dict get $context grids $cell index_2] {
            lappend lattice $slew $load 200e-12
        }
    }
    set kept {}
    set scales {}
    set steps {}
    foreach name $cornerNames {
        dict set kept $name [list [list $arcId rise] [list $arcId fall]]
        dict set scales $groupKey $name [dict create rise $lattice fall $lattice]
        dict set steps $cell $name 100
    }
    set points [::actis::characterise::kept_points $context $kept $scales $steps 0]
    set results [dict get [::actis::points::run $context $points] results]
    return [dict create context $context results $results kept $kept scales $scales \
        steps_chosen $steps groups [dict create $groupKey [list $arcId]]]
}

proc study {bendSet {missing {}} {maxPoints 15}} {
    global bends leftOut
    set bends $bendSet
    set leftOut $missing
    ::actis::grid::study [outcome] $maxPoints
}

# Miss row without its ps figures
proc missShape {result} {
    lmap row [dict get $result misses] {list {*}[lrange $row 0 7] [lindex $row end]}
}

proc missFigures {result} {
    lmap row [dict get $result misses] {lrange $row 8 9}
}

# Bent tables
# Slew case: at 100 C, cell_fall interval [1,0] misses by 2.55% of its centre and
# the centre of its slew edge at 0.005 pF is 10% high. Interval [0,1] stays 2.45% under.
set slewBend [dict create \
    {tt_100C_1v80 cell_fall 0.5 0.0125} [expr {1 / (1 - 0.0255)}] \
    {tt_100C_1v80 cell_fall 0.5 0.005} 1.1 \
    {tt_100C_1v80 cell_fall 0.2 0.035} [expr {1 / (1 + 0.0245)}]]

# Load case: at 25 C, cell_rise interval [0,1] misses by 2.55% of its centre and
# the centre of its load edge at 0.3 ns is 10% high. Interval [1,0] stays 2.45% under.
set loadBend [dict create \
    {tt_025C_1v80 cell_rise 0.2 0.035} [expr {1 / (1 - 0.0255)}] \
    {tt_025C_1v80 cell_rise 0.3 0.035} 1.1 \
    {tt_025C_1v80 cell_rise 0.5 0.0125} [expr {1 / (1 + 0.0245)}]]

test study-bilinear {a bilinear fixture misses nowhere and leaves the grid as it was} -body {
    set result [study {}]
    list [dict get $result misses] [dict get $result refined] [dict get $result centres] [dict get $result edges]
} -result [list {} [dict get $context grids] 16 0]

test study-slew-edge {only the 2.55% interval misses, and the slew index gains its midpoint} -body {
    set result [study $slewBend]
    list [missShape $result] [dict get $result refined] [dict get $result centres] [dict get $result edges]
} -result [list {{tt_100C_1v80 sky130_fd_sc_hd__inv_1 Y A negative_unate cell_fall 1 0 slew}} \
    {sky130_fd_sc_hd__inv_1 {index_1 {0.1 0.3 0.5 0.7} index_2 {0.005 0.02 0.05}}} 16 4]

test study-load-edge {only the 2.55% interval misses, and the load index gains its midpoint} -body {
    set result [study $loadBend]
    list [missShape $result] [dict get $result refined] [dict get $result centres] [dict get $result edges]
} -result [list {{tt_025C_1v80 sky130_fd_sc_hd__inv_1 Y A negative_unate cell_rise 0 1 load}} \
    {sky130_fd_sc_hd__inv_1 {index_1 {0.1 0.3 0.7} index_2 {0.005 0.02 0.035 0.05}}} 16 4]

test study-both-axes {a bent centre on straight edges adds a midpoint on both axes} -body {
    set result [study [dict remove $slewBend {tt_100C_1v80 cell_fall 0.5 0.005}]]
    list [missShape $result] [dict get $result refined]
} -result [list {{tt_100C_1v80 sky130_fd_sc_hd__inv_1 Y A negative_unate cell_fall 1 0 slew+load}} \
    {sky130_fd_sc_hd__inv_1 {index_1 {0.1 0.3 0.5 0.7} index_2 {0.005 0.0125 0.02 0.05}}}]

test study-cap-limit {a slew axis that reaches four values with a limit of four is kept whole, with a limit of three it is capped} -body {
    set four [study $slewBend {} 4]
    set three [study $slewBend {} 3]
    list [dict get $four capped] [dict get $four refined] [dict get $three capped] [dict get $three refined]
} -result [list {} {sky130_fd_sc_hd__inv_1 {index_1 {0.1 0.3 0.5 0.7} index_2 {0.005 0.02 0.05}}} \
    {{sky130_fd_sc_hd__inv_1 slew}} [dict get $context grids]]

# Hand figures in ps
# Slew case: base(0.5, 0.0125) 257.5 x 1.25 at 100 C = 321.875 interpolated, / 0.9745 = 330.30 direct
# Load case: base(0.2, 0.035) 262 x 1.2 for cell_rise = 314.4 interpolated, / 0.9745 = 322.63 direct
test study-figures {direct and interpolated ps of each miss row match the hand figures} -body {
    list [missFigures [study $slewBend]] [missFigures [study $loadBend]]
} -result {{{330.3 321.9}} {{322.6 314.4}}}

test report-row {the report prints the miss row with the hand figures} -body {
    set result [study $slewBend]
    set rounds [list [dict create grids [dict get $context grids] study $result transients 0]]
    lsearch -all -inline -glob [::actis::grid::report $rounds tests/cases/plans/inv_two_temperatures.tcl kit] "| tt_*"
} -result {{| tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | A to Y (negative_unate) | cell_fall | [1,0] | 330.3 | 321.9 | slew |}}

test study-missing-centre {an interval centre with no result stops the study, naming it} -body {
    study {} [list [list $arcId tt_025C_1v80 1.5 0.5 fall]]
} -returnCodes error -result {grid study: no result for sky130_fd_sc_hd__inv_1.Y.A at tt_025C_1v80 [1.5,0.5] (cell_rise)}

test study-missing-edge {an edge midpoint with no result stops the study, naming it} -body {
    study $slewBend [list [list $arcId tt_100C_1v80 1.5 0 rise]]
} -returnCodes error -result {grid study: no result for sky130_fd_sc_hd__inv_1.Y.A at tt_100C_1v80 [1.5,0] (cell_fall)}

rename ::actis::points::run {}
rename ::actis::points::RunKept ::actis::points::run

cleanupTests
