# The Z load convention in the kit-netlist library that make run has just built

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require actis

set scratch [file join [temporaryDirectory] actis-built-three-state-[pid]]
file mkdir $scratch
set path [file join $root build ci kit lib tt_025C_1v80.lib]
set setup [::actis::setup [file join $root plans ci.tcl]]
set cell sky130_fd_sc_hd__ebufn_8

# A copy of the library whose Z tables are indexed by the port load alone, as a library
# simulated at the index value itself would be: every index_2 of ebufn_8 less Z's capacitance
proc portLoadLibrary {path cz target} {
    global cell
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "cell ($cell)" $text]
    set end [string first "    cell (" $text [expr {$start + 1}]]
    if {$start < 0} {
        error "$path: no $cell"
    }
    if {$end < 0} {
        set end [string length $text]
    }
    set block [string range $text $start $end-1]
    set shifted ""
    set position 0
    foreach {whole values} [regexp -all -indices -inline {index_2 \("([^"]*)"\)} $block] {
        append shifted [string range $block $position [expr {[lindex $values 0] - 1}]]
        set numbers [lmap value [split [string range $block {*}$values] ,] {format %.7g [expr {[string trim $value] - $cz}]}]
        append shifted [join $numbers ", "]
        set position [expr {[lindex $values 1] + 1}]
    }
    append shifted [string range $block $position end]
    set channel [open $target w]
    puts -nonewline $channel "[string range $text 0 $start-1]$shifted[string range $text $end end]"
    close $channel
    return $target
}

test convention {OpenSTA's A to Z cell_rise at a port load agrees with a deck at that external load, and a library indexed by the port load alone misses} -body {
    set library [::actis::tristate_check::read_library $path]
    set key {A combinational}
    foreach point [::actis::tristate_check::centre_points $library] {
        if {[dict get $point group] eq $key && [dict get $point table] eq "cell_rise"} {
            break
        }
    }
    set slew [dict get $point slew]
    set load [dict get $point load]
    set cz [dict get $library cz]
    set shiftedPath [portLoadLibrary $path $cz [file join $scratch port_load.lib]]
    set shifted [::actis::tristate_check::read_library $shiftedPath]
    set query [list [list q1 A $slew $load]]
    set written [::actis::tristate_check::sta_value [::actis::tristate_check::opensta $path $library $query $scratch written] \
        q1 $library $key cell_rise $slew $load]
    set wrong [::actis::tristate_check::sta_value [::actis::tristate_check::opensta $shiftedPath $shifted $query $scratch shifted] \
        q1 $shifted $key cell_rise $slew $load]

    set netlists [::actis::netlists $setup kit]
    set context [dict create cell $cell netlist kit model [dict get $setup model] process tt \
        netlist_file [dict get $netlists $cell file] ports [dict get $netlists $cell ports] \
        header [dict get $setup facts header] wave_folder [file join $scratch waves]]
    set corner [::actis::plan::parse_corner tt_025C_1v80]
    set run [dict create id az corner $corner group $key edge rise slew $slew load $load tau [dict get $written value]]
    set deck [dict get [::actis::tristate_check::simulate $context [list $run] 1 [file join $scratch run]] results az delay]
    list [lindex [::actis::tristate_check::judge $deck [dict get $written value]] 2] \
        [lindex [::actis::tristate_check::judge $deck [dict get $wrong value]] 2]
} -result {pass miss}

file delete -force $scratch
cleanupTests
