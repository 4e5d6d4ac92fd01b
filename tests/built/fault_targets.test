# The tables the table-swap fault targets, in the libraries that make run has just built

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require actis

set folder [file join $root build ci extracted lib]
set cold [file join $folder tt_n40C_1v10.lib]
set hot [file join $folder tt_125C_1v10.lib]

test targets-present {every timing group of the ci sample is in the direct tt_n40C_1v10 library, as in tt_125C_1v10} -body {
    set coldTables [dict keys [dict get [::actis::liberty_read::own_tables $cold] tables]]
    set hotTables [dict keys [dict get [::actis::liberty_read::own_tables $hot] tables]]
    list [llength $coldTables] [expr {[lsort $coldTables] eq [lsort $hotTables]}]
} -result {32 1}

test targets-differ {inv_1 cell_rise at the centre entry (0.282 ns, 6.5 fF) differs between -40 C and 125 C at 1.10 V beyond the bound} -body {
    set key {sky130_fd_sc_hd__inv_1 Y A combinational negative_unate cell_rise}
    set coldTable [dict get [::actis::liberty_read::own_tables $cold] tables $key]
    set hotTable [dict get [::actis::liberty_read::own_tables $hot] tables $key]
    set i [lsearch -exact -real [dict get $coldTable index_1] 0.282311]
    set j [lsearch -exact -real [dict get $coldTable index_2] 0.006542975]
    set coldValue [lindex [dict get $coldTable values] $i $j]
    set hotValue [lindex [dict get $hotTable values] $i $j]
    list $i $j [expr {abs($coldValue - $hotValue) > [::actis::fit::bound $coldValue]}] [expr {$coldValue > 2 * $hotValue}]
} -result {6 7 1 1}

cleanupTests
