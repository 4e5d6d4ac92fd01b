# Corner plans and result files

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set plans [file join $root tests cases plans]
set tables [file join $root tests cases tsv]

# Plans

test plan-ci {the ci plan runs the kit netlist at two corners and the extracted one at sixteen} -body {
    set plan [::actis::plan::read [file join $root plans ci.tcl]]
    set roles {}
    foreach corner [dict get $plan corners] {
        dict incr roles "[dict get $corner netlist] [dict get $corner role]"
    }
    list [dict get $plan name] [llength [dict get $plan cells]] $roles [llength [dict get $plan mapping_base]]
} -result {ci 5 {{kit direct} 2 {extracted training} 12 {extracted heldout} 4} 3}

test plan-bad-base {a mapping base cell outside the plan's cells is refused} -body {
    ::actis::plan::read [file join $plans bad_base.tcl]
} -returnCodes error -match glob -result {*mapping base cell sky130_fd_sc_hd__buf_1 is not one of the cells}

test plan-netlist-cells {a netlist line can name its own cells; the others take the plan's} -body {
    set plan [::actis::plan::read [file join $plans netlist_cells.tcl]]
    list [::actis::plan::cells_of $plan kit] [::actis::plan::cells_of $plan extracted]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__ebufn_8} sky130_fd_sc_hd__inv_1}

test plan-netlist-unknown {the cells of a netlist the plan does not have fail} -body {
    ::actis::plan::cells_of [::actis::plan::read [file join $plans netlist_cells.tcl]] nokit
} -returnCodes error -match glob -result {*netlist_cells.tcl: no netlist 'nokit'}

test plan-netlist-foreign-cell {a netlist cell outside the plan's cells is refused} -body {
    ::actis::plan::read [file join $plans netlist_foreign_cell.tcl]
} -returnCodes error -match glob -result {*netlist kit cell sky130_fd_sc_hd__buf_1 is not one of the cells}

test plan-netlist-without-base {a netlist that leaves out a mapping base cell is refused} -body {
    ::actis::plan::read [file join $plans netlist_without_base.tcl]
} -returnCodes error -match glob -result {*netlist kit leaves out mapping base cell sky130_fd_sc_hd__inv_1}

test plan-safe {a plan cannot run a command outside the plan language} -body {
    ::actis::plan::read [file join $plans bad_command.tcl]
} -returnCodes error -match glob -result {plan *bad_command.tcl:5: invalid command name "exec"}

test plan-bad-corner {a corner off the plan's supplies is refused} -body {
    ::actis::plan::read [file join $plans bad_corner.tcl]
} -returnCodes error -match glob -result {*tt_025C_1v40 has a supply that is not in 'supplies'}

test plan-outside-models {a corner beyond -40 to 125 C needs the flag} -body {
    ::actis::plan::read [file join $plans outside_models.tcl]
} -returnCodes error -match glob -result {*tt_150C_1v80 lies outside -40 to 125 C*}

test plan-missing {a plan file that does not exist fails} -body {
    ::actis::plan::read [file join $plans nothing.tcl]
} -returnCodes error -match glob -result {plan *nothing.tcl: file not found}

test corner-names {corner names round-trip, below zero too} -body {
    set corner [::actis::plan::parse_corner tt_n40C_1v20]
    list [dict get $corner temperature] [dict get $corner supply] \
        [::actis::plan::corner_name tt -40 1.2] [::actis::plan::corner_name tt 125 1.1]
} -result {-40 1.2 tt_n40C_1v20 tt_125C_1v10}

test corner-garbled {a corner name not of the kit's form fails} -body {
    ::actis::plan::parse_corner tt_25C_1.8V
} -returnCodes error -match glob -result {corner 'tt_25C_1.8V' is not of the form*}

# Result files

test tsv-good {a well-formed file reads} -body {
    ::actis::tsv::read [file join $tables good.tsv] {corner cell value} value
} -result {{corner tt_025C_1v80 cell inv value 0.5}}

test tsv-unknown-column {an unknown column fails} -body {
    ::actis::tsv::read [file join $tables unknown_column.tsv] {corner cell value} value
} -returnCodes error -match glob -result {*unknown_column.tsv:1: unknown column 'comment'}

test tsv-missing-column {a missing column fails} -body {
    ::actis::tsv::read [file join $tables missing_column.tsv] {corner cell value} value
} -returnCodes error -match glob -result {*missing_column.tsv:1: column 'cell' is missing}

test tsv-garbled-value {a field that is not a number fails with its line} -body {
    ::actis::tsv::read [file join $tables garbled_value.tsv] {corner cell value} value
} -returnCodes error -match glob -result {*garbled_value.tsv:3: value 'fast' is not a number}

test tsv-nan {nan is not a number here} -body {
    list [::actis::tsv::is_number nan] [::actis::tsv::is_number -Inf] [::actis::tsv::is_number 1e-12]
} -result {0 0 1}

# Marker blocks written into a plan by the studies
proc blockFile {text} {
    set path [makeFile {} block_plan.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
proc fileText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test block-replace {the lines between the markers are replaced, markers kept} -body {
    set path [blockFile "cells a\n# begin\nold 1\nold 2\n# end\nsupplies 1.8\n"]
    ::actis::plan::write_block $path "# begin" "# end" {{new 1}}
    fileText $path
} -cleanup {
    removeFile block_plan.tcl
} -result "cells a\n# begin\nnew 1\n# end\nsupplies 1.8\n"

test block-append {a plan without markers gets the block at its end} -body {
    set path [blockFile "cells a\n"]
    ::actis::plan::write_block $path "# begin" "# end" {{new 1}}
    fileText $path
} -cleanup {
    removeFile block_plan.tcl
} -result "cells a\n\n# begin\nnew 1\n# end\n"

test block-unpaired {a begin marker without its end fails and leaves the plan as it was} -body {
    set path [blockFile "cells a\n# begin\nold 1\n"]
    list [catch {::actis::plan::write_block $path "# begin" "# end" {{new 1}}} message] \
        [string match {*are not a pair} $message] [fileText $path]
} -cleanup {
    removeFile block_plan.tcl
} -result [list 1 1 "cells a\n# begin\nold 1\n"]

test block-reversed {markers in the wrong order fail} -body {
    set path [blockFile "# end\nold 1\n# begin\n"]
    ::actis::plan::write_block $path "# begin" "# end" {{new 1}}
} -cleanup {
    removeFile block_plan.tcl
} -returnCodes error -match glob -result {*are not a pair}

test extrapolation-edges {temperatures just past -40 and 125 C and a supply just below the lowest training one are extrapolations, the edges are not} -body {
    set corners {}
    foreach name {tt_025C_1v10 tt_025C_1v80} {
        lappend corners [dict merge [::actis::plan::parse_corner $name] {role training netlist extracted}]
    }
    set plan [dict create corners $corners]
    set results {}
    foreach {temperature supply} {-41 1.8 -40 1.8 125 1.8 126 1.8 25 1.09 25 1.10} {
        set corner [::actis::plan::parse_corner [::actis::plan::corner_name tt $temperature $supply]]
        lappend results [llength [::actis::plan::extrapolation $plan extracted $corner]]
    }
    lappend results [::actis::plan::extrapolation $plan extracted [::actis::plan::parse_corner tt_126C_1v09]]
} -result {1 0 0 1 1 0 {{temperature 126 C lies outside -40 to 125 C, the range of the device models} {supply 1.09 V lies below the lowest training supply 1.10 V, so the fit extrapolates in supply}}}

test extrapolation-kit-netlist {a netlist without training corners extrapolates in temperature only} -body {
    set plan [dict create corners [list [dict merge [::actis::plan::parse_corner tt_025C_1v80] {role direct netlist kit}]]]
    ::actis::plan::extrapolation $plan kit [::actis::plan::parse_corner tt_n41C_1v00]
} -result {{temperature -41 C lies outside -40 to 125 C, the range of the device models}}

cleanupTests
