# Tests for lib/actis/arcs.tcl

package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require actis

# Helpers

proc pinsOf {states} {
    lmap state $states {dict get $state pin}
}

proc statesOf {states pin} {
    lmap state $states {
        if {[dict get $state pin] ne $pin} continue
        dict get $state state
    }
}

proc sensesOf {states pin} {
    lmap state $states {
        if {[dict get $state pin] ne $pin} continue
        dict get $state sense
    }
}

proc countOf {items value} {
    llength [lsearch -all -exact $items $value]
}

# Binary counting over every assignment of the pins, first pin most significant
proc assignments {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set assignment {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set assignment [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $assignment
    }
    return $result
}

proc truth {condition assignment} {
    dict with assignment {}
    expr $condition
}

# Side states by brute force from a Tcl expr, independent of the module
proc bruteStates {condition inputs} {
    set states {}
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach state [assignments $others] {
            set low [truth $condition [dict replace $state $pin 0]]
            set high [truth $condition [dict replace $state $pin 1]]
            if {$low != $high} {
                lappend states [list $pin $state [expr {$high ? "positive_unate" : "negative_unate"}]]
            }
        }
    }
    return $states
}

proc flatten {states} {
    lmap state $states {
        list [dict get $state pin] [dict get $state state] [dict get $state sense]
    }
}

# o2bb2ai

test arcs-o2bb2ai-1 {o2bb2ai has 3 side states on each of its 4 pins} -body {
    set states [::actis::arcs::side_states "(!B1&!B2) | (A1_N&A2_N)" {A1_N A2_N B1 B2}]
    list [llength $states] [lmap pin {A1_N A2_N B1 B2} {countOf [pinsOf $states] $pin}]
} -result {12 {3 3 3 3}}

test arcs-o2bb2ai-2 {o2bb2ai senses} -body {
    set states [::actis::arcs::side_states "(!B1&!B2) | (A1_N&A2_N)" {A1_N A2_N B1 B2}]
    lmap pin {A1_N A2_N B1 B2} {lsort -unique [sensesOf $states $pin]}
} -result {positive_unate positive_unate negative_unate negative_unate}

test arcs-o2bb2ai-3 {o2bb2ai A1_N states hold A2_N high and B1 B2 not both low} -body {
    set states [::actis::arcs::side_states "(!B1&!B2) | (A1_N&A2_N)" {A1_N A2_N B1 B2}]
    statesOf $states A1_N
} -result {{A2_N 1 B1 0 B2 1} {A2_N 1 B1 1 B2 0} {A2_N 1 B1 1 B2 1}}

# Single-stage cells

test arcs-nand2-1 {nand2 has one negative state per pin with the other input high} -body {
    ::actis::arcs::side_states "!(A&B)" {A B}
} -result [list \
    {pin A state {B 1} sense negative_unate output_at_low 1 output_at_high 0} \
    {pin B state {A 1} sense negative_unate output_at_low 1 output_at_high 0}]

test arcs-inv-1 {inv has one negative state} -body {
    set states [::actis::arcs::side_states "!A" {A}]
    list [llength $states] [sensesOf $states A]
} -result {1 negative_unate}

test arcs-buf-1 {buf has one positive state} -body {
    set states [::actis::arcs::side_states "A" {A}]
    list [llength $states] [sensesOf $states A]
} -result {1 positive_unate}

# xor3

test arcs-xor3-1 {xor3 has 2 positive and 2 negative states per pin} -body {
    set states [::actis::arcs::side_states "(A^B^C)" {A B C}]
    lmap pin {A B C} {
        set senses [sensesOf $states $pin]
        list [countOf $senses positive_unate] [countOf $senses negative_unate]
    }
} -result {{2 2} {2 2} {2 2}}

test arcs-xor3-2 {xor3 gives two groups per pin} -body {
    set groups [::actis::arcs::groups [::actis::arcs::side_states "(A^B^C)" {A B C}]]
    lmap group $groups {
        list [dict get $group pin] [dict get $group sense] [llength [dict get $group states]]
    }
} -result {{A positive_unate 2} {A negative_unate 2} {B positive_unate 2} {B negative_unate 2} {C positive_unate 2} {C negative_unate 2}}

# ebufn_8: data, enable and disable arcs from function (A) and three_state (TE_B)

test arcs-ebufn-1 {A to Z holds TE_B low; TE_B enables on its fall and disables on its rise, one state per level of A} -body {
    lmap state [::actis::three_state::states "(A)" "(TE_B)" {A TE_B}] {
        list [dict get $state pin] [dict get $state state] [dict get $state timing_type] [dict get $state sense] \
            [expr {[dict exists $state input_edges] ? [dict get $state input_edges] : "rise fall"}] \
            [expr {[dict exists $state output_edge] ? [dict get $state output_edge] : ""}]
    }
} -result {{A {TE_B 0} combinational positive_unate {rise fall} {}} {TE_B {A 0} three_state_enable negative_unate fall fall} {TE_B {A 0} three_state_disable positive_unate rise rise} {TE_B {A 1} three_state_enable negative_unate fall rise} {TE_B {A 1} three_state_disable positive_unate rise fall}}

test arcs-ebufn-2 {timing types from the three_state function, for an active-low and an active-high enable} -body {
    list [::actis::arcs::timing_type {three_state (TE_B)} TE_B negative_unate] \
        [::actis::arcs::timing_type {three_state (TE_B)} TE_B positive_unate] \
        [::actis::arcs::timing_type {three_state (TE_B)} A positive_unate] \
        [::actis::arcs::timing_type {three_state !TE} TE positive_unate] \
        [::actis::arcs::timing_type {three_state !TE} TE negative_unate] \
        [::actis::arcs::timing_type {function A} A positive_unate]
} -result {three_state_enable three_state_disable combinational three_state_enable three_state_disable combinational}

test arcs-ebufn-3 {an active-high enable (einvp) enables on the rise} -body {
    lmap state [::actis::three_state::states "(!A)" "(!TE)" {A TE}] {
        list [dict get $state timing_type] [dict get $state sense] \
            [expr {[dict exists $state input_edges] ? [dict get $state input_edges] : "rise fall"}]
    }
} -result {{combinational negative_unate {rise fall}} {three_state_enable positive_unate rise} {three_state_disable negative_unate fall} {three_state_enable positive_unate rise} {three_state_disable negative_unate fall}}

test arcs-ebufn-garbled {a garbled three_state fails} -body {
    ::actis::three_state::states "(A)" "(TE_B" {A TE_B}
} -returnCodes error -match glob -result {function '(TE_B': *}

test arcs-ebufn-unknown-pin {a three_state on a pin that is not an input fails, naming it} -body {
    ::actis::three_state::states "(A)" "(OE)" {A TE_B}
} -returnCodes error -result {three_state '(OE)': pin 'OE' is not in the input list {A TE_B}}

test arcs-ebufn-empty {an empty three_state fails} -body {
    ::actis::three_state::states "(A)" " " {A TE_B}
} -returnCodes error -result {three_state is empty}

test arcs-ebufn-cell {the arcs of a cell with a garbled three_state fail, naming the cell, the pin and the attribute} -body {
    ::actis::characterise::arcs_of_cell {pins {A {direction input} TE_B {direction input}
        Z {direction output function (A) three_state (TE_B}}} case__ebufn
} -returnCodes error -match glob -result {cell case__ebufn: output Z three_state '(TE_B': *}

test arcs-ebufn-names {enable and disable states of one level of A get names of their own} -body {
    lmap arc [::actis::characterise::arcs_of_cell {pins {A {direction input} TE_B {direction input}
        Z {direction output function (A) three_state (TE_B)}}} case__ebufn] {dict get $arc state_name}
} -result {A.TE_B-0 TE_B.A-0.enable TE_B.A-0.disable TE_B.A-1.enable TE_B.A-1.disable}

# Parser

test arcs-parse-1 {postfix NOT and juxtaposition follow the truth table} -body {
    set tree [::actis::arcs::parse "A' B + C"]
    set mismatches {}
    foreach assignment [assignments {A B C}] {
        if {[::actis::arcs::evaluate $tree $assignment] != [truth {(!$A && $B) || $C} $assignment]} {
            lappend mismatches $assignment
        }
    }
    list [::actis::arcs::variables $tree] $mismatches
} -result {{A B C} {}}

test arcs-parse-2 {unclosed parenthesis is refused} -body {
    ::actis::arcs::parse "(A&B"
} -returnCodes error -match glob -result {function '(A&B': *character 1*}

test arcs-parse-3 {dangling operator is refused} -body {
    ::actis::arcs::parse "A&"
} -returnCodes error -match glob -result {function 'A&': *character 2*}

test arcs-parse-4 {unknown character is refused} -body {
    ::actis::arcs::parse "A # B"
} -returnCodes error -match glob -result {function 'A # B': *'#'*character 3*}

test arcs-parse-5 {a bad pin name is placed at its first character} -body {
    ::actis::arcs::parse "A&1A"
} -returnCodes error -match glob -result {function 'A&1A': bad pin name '1A' at character 3}

test arcs-evaluate-1 {a pin without a value is named} -body {
    ::actis::arcs::evaluate [::actis::arcs::parse "A&B"] {A 1}
} -returnCodes error -match glob -result {*'B'*}

# Inputs

test arcs-inputs-1 {an input list missing a pin of the function is refused} -body {
    ::actis::arcs::side_states "A&B" {A}
} -returnCodes error -match glob -result {*'B'*}

test arcs-inputs-2 {inputs the output does not depend on} -body {
    list [::actis::arcs::unused_inputs "A&!A | B" {A B C}] \
        [lsort -unique [pinsOf [::actis::arcs::side_states "B" {A B C}]]]
} -result {{A C} B}

# mux2i cross-check

test arcs-mux2i-1 {mux2i side states match a brute-force truth table} -body {
    set inputs {A0 A1 S}
    set expected [bruteStates {(!$A0 && !$S) || (!$A1 && $S)} $inputs]
    set states [::actis::arcs::side_states "(!A0&!S) | (!A1&S)" $inputs]
    list [expr {[flatten $states] eq $expected}] \
        [lmap entry $expected {if {[lindex $entry 0] ne "S"} continue; lrange $entry 1 2}]
} -result {1 {{{A0 0 A1 1} negative_unate} {{A0 1 A1 0} positive_unate}}}

# Kit cells, read from the kit Liberty on first use so that a missing kit fails the test
proc kitCell {cell} {
    global kitCells
    if {![info exists kitCells]} {
        set path [::actis::liberty_read::kit_liberty sky130_fd_sc_hd tt_025C_1v80]
        set kitCells [dict get [::actis::liberty_read::read $path \
            {sky130_fd_sc_hd__a222oi_1 sky130_fd_sc_hd__mux2i_4 sky130_fd_sc_hd__fa_2}] cells]
    }
    dict get $kitCells $cell
}

proc kitFunction {cell pin} {
    dict get [kitCell $cell] pins $pin function
}

# Positive and negative states of each pin
proc senseCounts {states pins} {
    lmap pin $pins {
        set senses [sensesOf $states $pin]
        list [countOf $senses positive_unate] [countOf $senses negative_unate]
    }
}

proc groupSizes {states} {
    lmap group [::actis::arcs::groups $states] {
        list [dict get $group pin] [dict get $group sense] [llength [dict get $group states]]
    }
}

test arcs-kit-functions {the kit functions of a222oi_1, mux2i_4 and fa_2 are the ones counted below} -body {
    list [kitFunction sky130_fd_sc_hd__a222oi_1 Y] [kitFunction sky130_fd_sc_hd__mux2i_4 Y] \
        [kitFunction sky130_fd_sc_hd__fa_2 COUT] [kitFunction sky130_fd_sc_hd__fa_2 SUM]
} -result {{(!A1&!B1&!C1) | (!A1&!B1&!C2) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C2) | (!A2&!B1&!C2) | (!A2&!B2&!C1) | (!A2&!B2&!C2)} {(!A0&!S) | (!A1&S)} {(A&B) | (A&CIN) | (B&CIN)} {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}}

# a222oi_1

test arcs-a222oi-1 {a222oi_1 has 9 negative states on each of its 6 pins} -body {
    set inputs {A1 A2 B1 B2 C1 C2}
    set states [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__a222oi_1 Y] $inputs]
    list [llength $states] [senseCounts $states $inputs]
} -result {54 {{0 9} {0 9} {0 9} {0 9} {0 9} {0 9}}}

test arcs-a222oi-2 {a222oi_1 side states match a brute-force truth table of the AOI222} -body {
    set inputs {A1 A2 B1 B2 C1 C2}
    set expected [bruteStates {!(($A1 && $A2) || ($B1 && $B2) || ($C1 && $C2))} $inputs]
    set states [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__a222oi_1 Y] $inputs]
    list [expr {[flatten $states] eq $expected}] [llength $expected] [statesOf $states A1]
} -result {1 54 {{A2 1 B1 0 B2 0 C1 0 C2 0} {A2 1 B1 0 B2 0 C1 0 C2 1} {A2 1 B1 0 B2 0 C1 1 C2 0} {A2 1 B1 0 B2 1 C1 0 C2 0} {A2 1 B1 0 B2 1 C1 0 C2 1} {A2 1 B1 0 B2 1 C1 1 C2 0} {A2 1 B1 1 B2 0 C1 0 C2 0} {A2 1 B1 1 B2 0 C1 0 C2 1} {A2 1 B1 1 B2 0 C1 1 C2 0}}}

test arcs-a222oi-3 {a222oi_1 gives one negative group of 9 states per pin} -body {
    groupSizes [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__a222oi_1 Y] {A1 A2 B1 B2 C1 C2}]
} -result {{A1 negative_unate 9} {A2 negative_unate 9} {B1 negative_unate 9} {B2 negative_unate 9} {C1 negative_unate 9} {C2 negative_unate 9}}

# mux2i_4

test arcs-mux2i_4-1 {mux2i_4 data pins have 2 negative states, and S one of each sense} -body {
    set inputs {A0 A1 S}
    set states [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__mux2i_4 Y] $inputs]
    list [llength $states] [senseCounts $states $inputs]
} -result {6 {{0 2} {0 2} {1 1}}}

test arcs-mux2i_4-2 {mux2i_4 side states match a brute-force truth table} -body {
    set inputs {A0 A1 S}
    set expected [bruteStates {$S ? !$A1 : !$A0} $inputs]
    set states [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__mux2i_4 Y] $inputs]
    list [expr {[flatten $states] eq $expected}] \
        [lmap entry $expected {if {[lindex $entry 0] ne "S"} continue; lrange $entry 1 2}]
} -result {1 {{{A0 0 A1 1} negative_unate} {{A0 1 A1 0} positive_unate}}}

test arcs-mux2i_4-3 {mux2i_4 gives S a negative and a positive group of one state each} -body {
    groupSizes [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__mux2i_4 Y] {A0 A1 S}]
} -result {{A0 negative_unate 2} {A1 negative_unate 2} {S negative_unate 1} {S positive_unate 1}}

# fa_2, two outputs

test arcs-fa-1 {fa_2 SUM has 2 positive and 2 negative states per pin, COUT 2 positive} -body {
    set inputs {A B CIN}
    set sum [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__fa_2 SUM] $inputs]
    set carry [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__fa_2 COUT] $inputs]
    list [llength $sum] [senseCounts $sum $inputs] [llength $carry] [senseCounts $carry $inputs]
} -result {12 {{2 2} {2 2} {2 2}} 6 {{2 0} {2 0} {2 0}}}

test arcs-fa-2 {fa_2 side states match brute-force truth tables of the xor and the majority} -body {
    set inputs {A B CIN}
    set sum [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__fa_2 SUM] $inputs]
    set carry [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__fa_2 COUT] $inputs]
    list [expr {[flatten $sum] eq [bruteStates {$A ^ $B ^ $CIN} $inputs]}] \
        [expr {[flatten $carry] eq [bruteStates {$A + $B + $CIN >= 2} $inputs]}] \
        [statesOf $carry A]
} -result {1 1 {{B 0 CIN 1} {B 1 CIN 0}}}

test arcs-fa-3 {fa_2 gives SUM two groups per pin and COUT one} -body {
    set inputs {A B CIN}
    list [groupSizes [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__fa_2 SUM] $inputs]] \
        [groupSizes [::actis::arcs::side_states [kitFunction sky130_fd_sc_hd__fa_2 COUT] $inputs]]
} -result {{{A positive_unate 2} {A negative_unate 2} {B positive_unate 2} {B negative_unate 2} {CIN positive_unate 2} {CIN negative_unate 2}} {{A positive_unate 2} {B positive_unate 2} {CIN positive_unate 2}}}

test arcs-fa-cell {the arcs of fa_2 cover both outputs, and COUT shares its state names with SUM} -body {
    set arcs [::actis::characterise::arcs_of_cell [kitCell sky130_fd_sc_hd__fa_2] sky130_fd_sc_hd__fa_2]
    set sizes {}
    foreach arc $arcs {
        dict incr sizes [::actis::points::group_key $arc]
    }
    list [llength $arcs] [lsort -unique [lmap arc $arcs {dict get $arc timing_type}]] \
        [llength [lsort -unique [lmap arc $arcs {dict get $arc state_name}]]] \
        [lmap {key count} $sizes {lrange [list {*}$key $count] 1 end}]
} -result {18 combinational 12 {{COUT A positive_unate 2} {COUT B positive_unate 2} {COUT CIN positive_unate 2} {SUM A positive_unate 2} {SUM A negative_unate 2} {SUM B positive_unate 2} {SUM B negative_unate 2} {SUM CIN positive_unate 2} {SUM CIN negative_unate 2}}}

# Names

test arcs-name-1 {state names are safe in file names} -body {
    set states [::actis::arcs::side_states "(!B1&!B2) | (A1_N&A2_N)" {A1_N A2_N B1 B2}]
    ::actis::arcs::state_name [lindex $states 0]
} -result {A1_N.A2_N-1.B1-0.B2-1}

# States that share a table, which get conditional groups of their own

proc sharedOf {pins cell} {
    set context [dict create arcs {} arc_ids {}]
    set groups {}
    foreach arc [::actis::characterise::arcs_of_cell $pins $cell] {
        set arcId "$cell.[dict get $arc output].[dict get $arc state_name]"
        dict set context arcs $arcId $arc
        dict lappend context arc_ids $arcId
        dict lappend groups [::actis::points::group_key $arc] $arcId
    }
    set shared [::actis::characterise::shared_states $context $groups]
    set counts {}
    dict for {group byTable} $shared {
        dict for {table givers} $byTable {
            lappend counts "[lindex $group 2] $table [llength $givers]"
        }
    }
    return $counts
}

test arcs-shared-o2bb2ai {every table of each o2bb2ai pin is shared by its three states} -body {
    set counts [sharedOf {pins {A1_N {direction input} A2_N {direction input} B1 {direction input} B2 {direction input}
        Y {direction output function "(!B1&!B2) | (A1_N&A2_N)"}}} case__o2bb2ai]
    list [llength $counts] [lsort -unique [lmap count $counts {lindex $count end}]] [lindex $counts 0]
} -result {16 3 {A1_N cell_rise 3}}

test arcs-shared-single {an inverter and a three-state buffer share no table between states} -body {
    list [sharedOf {pins {A {direction input} Y {direction output function "!A"}}} case__inv] \
        [sharedOf {pins {A {direction input} TE_B {direction input} Z {direction output function (A) three_state (TE_B)}}} case__ebufn]
} -result {{} {}}

cleanupTests
