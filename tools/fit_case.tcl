# Copies one table of the direct results, at the kit's own entries, into a test case folder
# usage: tclsh tools/fit_case.tcl PLAN NETLIST CELL PIN RELATED TABLE FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

lassign $argv planFile netlist cell pin related tableName folder
set setup [::actis::setup $planFile]
set training [::actis::fit::corners_of [dict get $setup plan] $netlist training]
set kit [::actis::fit::kit_index [dict get $setup facts] $cell]
set source [file join [dict get $setup build] $netlist direct]
set columns [::actis::liberty_write::table_columns]
file mkdir $folder
foreach corner $training {
    set name [dict get $corner name]
    set rows {}
    foreach row [::actis::tsv::read [file join $source $name.tsv] $columns] {
        if {[dict get $row cell] ne $cell || [dict get $row pin] ne $pin || [dict get $row related_pin] ne $related
                || [dict get $row table] ne $tableName} {
            continue
        }
        set i [lsearch -exact -real [dict get $kit index_1] [dict get $row slew]]
        set j [lsearch -exact -real [dict get $kit index_2] [dict get $row load]]
        if {$i < 0 || $j < 0} {
            continue
        }
        dict set row index_1 $i
        dict set row index_2 $j
        lappend rows [dict values $row]
    }
    ::actis::tsv::write [file join $folder $name.tsv] $columns $rows
}
puts "wrote [llength $training] corners of $cell $pin-$related $tableName to $folder"
