# Direct libraries from result files

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set cases [file join $root tests cases liberty_write]
set scratch [file join [temporaryDirectory] actis-liberty-[pid]]
set facts [::actis::liberty_read::read [file join $root tests cases liberty_write header.lib] made_up__inv]
set plan [dict create name sample file plans/sample.tcl process tt cells made_up__inv]
set corner [::actis::plan::parse_corner tt_025C_1v80]

proc write {tables} {
    global plan corner facts cases scratch
    ::actis::liberty_write::direct [dict create plan $plan netlist kit corner $corner facts $facts \
        areas {made_up__inv 1.25} tables_file [file join $cases $tables] pins_file [file join $cases pins.tsv] \
        output [file join $scratch out.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]
}

test write-library {name, conditions and voltage map follow the corner} -body {
    set channel [open [write tables.tsv] r]
    set text [read $channel]
    close $channel
    list [regexp {library \(actis_kit_tt_025C_1v80\)} $text] \
        [regexp {operating_conditions \(tt_025C_1v80\) \{\s+process : 1;\s+voltage : 1.8;\s+temperature : 25;} $text] \
        [regexp {voltage_map \(VPWR, 1.8\);} $text] [regexp {nom_temperature : 25;} $text] \
        [regexp {default_operating_conditions : tt_025C_1v80;} $text]
} -result {1 1 1 1 1}

test write-table-order {rows follow index_1 and columns index_2} -body {
    regexp {cell_rise \(delay_template_2x2\) \{\s+index_1 \("0.1, 1"\);\s+index_2 \("0.001, 0.01"\);\s+values \("0.011, 0.021", \\\s+"0.031, 0.041"\);} $text
} -result 1

test write-missing-entry {a table with an entry missing is not written} -body {
    write tables_missing.tsv
} -returnCodes error -match glob -result {*fall_transition \[1,1\] has no value}

file delete -force $scratch
cleanupTests
