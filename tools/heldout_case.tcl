# Copies one entry of a table at every training and held-out corner into a test case folder
# usage: tclsh tools/heldout_case.tcl PLAN NETLIST CELL PIN RELATED TABLE SLEW LOAD FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

lassign $argv planFile netlist cell pin related tableName slew load folder
set setup [::actis::setup $planFile]
set build [file join [dict get $setup build] $netlist]
set columns [::actis::liberty_write::table_columns]
file mkdir $folder
set count 0
foreach corner [::actis::fit::corners_of [dict get $setup plan] $netlist {training heldout}] {
    set name [dict get $corner name]
    set rows {}
    foreach row [::actis::tsv::read [file join $build [::actis::results_folder $corner] $name.tsv] $columns] {
        if {[dict get $row cell] eq $cell && [dict get $row pin] eq $pin && [dict get $row related_pin] eq $related
                && [dict get $row table] eq $tableName && [dict get $row slew] == $slew && [dict get $row load] == $load} {
            lappend rows [dict values $row]
        }
    }
    if {[llength $rows] != 1} {
        error "$name: [llength $rows] rows of $cell $pin-$related $tableName at $slew ns and $load pF, not one"
    }
    ::actis::tsv::write [file join $folder $name.tsv] $columns $rows
    incr count
}
puts "wrote $count corners of $cell $pin-$related $tableName at $slew ns and $load pF to $folder"
