# Corner plans and result files

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set plans [file join $root tests cases plans]
set tables [file join $root tests cases tsv]

# Plans

test plan-ci {the ci plan runs the kit netlist at two corners and the extracted one at twelve} -body {
    set plan [::actis::plan::read [file join $root plans ci.tcl]]
    set roles {}
    foreach corner [dict get $plan corners] {
        dict incr roles "[dict get $corner netlist] [dict get $corner role]"
    }
    list [dict get $plan name] [llength [dict get $plan cells]] $roles
} -result {ci 4 {{kit direct} 2 {extracted training} 9 {extracted heldout} 3}}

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

cleanupTests
