#!/usr/bin/env tclsh
# Tables within the bound at the held-out corners, by class and method, from validate/arcs.tsv
#
#   tclsh tools/heldout_summary.tcl ARCS_TSV LOWEST_TRAINING_SUPPLY
#
# Corners at or above the lowest training supply are counted apart from those below it, where
# the fit extrapolates. The worst figure leaves out tables that were not judged.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

if {$argc != 2} {
    puts stderr "usage: tclsh tools/heldout_summary.tcl ARCS_TSV LOWEST_TRAINING_SUPPLY"
    exit 2
}
lassign $argv path lowest
set rows [::actis::tsv::read $path $::actis::validate::arcColumns]
if {[llength $rows] == 0} {
    error "summary: $path holds no table"
}

set names {fitted "fitted (chosen variants)" alpha "alpha-power part" interpolation "model-free interpolation" flat "flat derate"}
set classes {cell_rise "rise delay" cell_fall "fall delay" rise_transition transition fall_transition transition}
puts "| Class | Method | Inside: tables within the bound | Inside: corners with every table in | Inside: worst | Below: tables within the bound | Below: worst |"
puts "|---|---|---|---|---|---|---|"
dict for {method label} $names {
    foreach class {"rise delay" "fall delay" transition} {
        set cells {}
        foreach region {inside below} {
            set count 0
            set passing 0
            set worst ""
            set corners {}
            foreach row $rows {
                set corner [::actis::plan::parse_corner [dict get $row corner]]
                set isBelow [expr {[dict get $corner supply] < $lowest - 1e-9}]
                if {[dict get $row method] ne $method || [dict get $classes [dict get $row table]] ne $class
                        || $isBelow != ($region eq "below")} {
                    continue
                }
                incr count
                dict set corners [dict get $row corner] [expr {[dict exists $corners [dict get $row corner]] ? [dict get $corners [dict get $row corner]] : 1}]
                if {[dict get $row verdict] eq "pass"} {
                    incr passing
                } else {
                    dict set corners [dict get $row corner] 0
                }
                if {[dict get $row worst] ne "-" && ($worst eq "" || [dict get $row worst] > $worst)} {
                    set worst [dict get $row worst]
                }
            }
            set allIn [llength [lsearch -all [dict values $corners] 1]]
            lappend cells "$passing of $count" "$allIn of [dict size $corners]" [expr {$worst eq "" ? "-" : [format %.2f $worst]}]
        }
        lassign $cells insideTables insideCorners insideWorst belowTables belowCorners belowWorst
        puts "| $class | $label | $insideTables | $insideCorners | $insideWorst | $belowTables | $belowWorst |"
    }
}
