# Side-state selection at the probes and the slowest state per entry

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

# Two side states of one arc, on a 1 x 1 grid at one corner
set context [dict create derate 1.0 units {time 1e-9 load 1e-12} \
    grids {cell {index_1 0.1 index_2 0.01}} \
    arcs [dict create \
        slow {cell cell output Y pin A sense negative_unate state_name A.B-0 output_first fall} \
        fast {cell cell output Y pin A sense negative_unate state_name A.B-1 output_first fall}]]

proc probe {delay} {
    return [dict create values [dict create delay $delay transition $delay]]
}

# Input rising gives the falling output of these negative states
proc results {slowDelay fastDelay {edge rise}} {
    return [dict create [list slow tt 0 0 $edge] [probe $slowDelay] [list fast tt 0 0 $edge] [probe $fastDelay]]
}

proc select {members slowDelay fastDelay} {
    global context
    set chosen [::actis::characterise::SelectStates $context $members tt {0 0} rise [results $slowDelay $fastDelay]]
    return [list [lsort [dict get $chosen kept]] [format %.4f [dict get $chosen margins fast]]]
}

test keep-just-inside {a state 0.99% short of the slowest is kept, in both orders} -body {
    list [select {slow fast} 100e-12 99.01e-12] [select {fast slow} 100e-12 99.01e-12]
} -result {{{fast slow} 0.0099} {{fast slow} 0.0099}}

test drop-just-outside {a state 1.01% short of the slowest is dropped with its margin, in both orders} -body {
    list [select {slow fast} 100e-12 98.99e-12] [select {fast slow} 100e-12 98.99e-12]
} -result {{slow 0.0101} {slow 0.0101}}

test drop-other-way {the other state is dropped when it is the faster one} -body {
    set chosen [::actis::characterise::SelectStates $context {slow fast} tt {0 0} rise [results 98.99e-12 100e-12]]
    lsort [dict get $chosen kept]
} -result fast

test select-per-edge {each input edge keeps its own states: slow leads on one edge, fast on the other} -body {
    set both [dict merge [results 100e-12 90e-12 rise] [results 90e-12 100e-12 fall]]
    list [dict get [::actis::characterise::SelectStates $context {slow fast} tt {0 0} rise $both] kept] \
        [dict get [::actis::characterise::SelectStates $context {slow fast} tt {0 0} fall $both] kept]
} -result {slow fast}

test missing-probe {a missing probe keeps every state} -body {
    set partial [dict create {slow tt 0 0 rise} [probe 100e-12]]
    lsort [dict get [::actis::characterise::SelectStates $context {slow fast} tt {0 0} rise $partial] kept]
} -result {fast slow}

proc slowestRow {members slowDelay fastDelay} {
    global context
    set groups [dict create {cell Y A negative_unate} $members]
    set kept [dict create tt [lmap member $members {list $member rise}]]
    set rows [::actis::characterise::TableRows $context $groups $kept [list {name tt}] [results $slowDelay $fastDelay]]
    set row [lsearch -inline -index 5 $rows cell_fall]
    return [list [lindex $row 5] [lindex $row 10] [lindex $row 11]]
}

test entry-slowest {each entry takes the slowest kept state, in both orders} -body {
    list [slowestRow {slow fast} 120e-12 100e-12] [slowestRow {fast slow} 120e-12 100e-12] \
        [slowestRow {slow fast} 100e-12 120e-12]
} -result {{cell_fall 0.12 A.B-0} {cell_fall 0.12 A.B-0} {cell_fall 0.12 A.B-1}}

test entry-edge-not-kept {a table whose edge kept no state has no entry} -body {
    global context
    set groups [dict create {cell Y A negative_unate} {slow fast}]
    set rows [::actis::characterise::TableRows $context $groups [dict create tt {{slow rise}}] [list {name tt}] [results 100e-12 90e-12]]
    lsort -unique [lmap row $rows {lindex $row 5}]
} -result {cell_fall fall_transition}

test entry-negative {a negative delay stays negative, and the larger of two negatives is taken} -body {
    slowestRow {slow fast} -57e-12 -60e-12
} -result {cell_fall -0.057 A.B-0}

test centre-rows {interval centres take the slowest kept state at positions i.5 and j.5, at the midpoints of the index} -body {
    set wide [dict replace $context grids {cell {index_1 {0.1 0.3} index_2 {0.01 0.05}}}]
    set groups [dict create {cell Y A negative_unate} {slow fast}]
    set results [dict create {slow tt 0.5 0.5 rise} [probe 110e-12] {fast tt 0.5 0.5 rise} [probe 130e-12]]
    set rows [::actis::characterise::TableRows $wide $groups [dict create tt {{slow rise} {fast rise}}] [list {name tt}] $results 0.5]
    lmap row $rows {lrange $row 5 end}
} -result {{cell_fall 0.5 0.5 0.2 0.03 0.13 A.B-1} {fall_transition 0.5 0.5 0.2 0.03 0.13 A.B-1}}

cleanupTests
