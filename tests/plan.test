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

test plan-release {the release plan holds 15 training and 37 held-out corners on each netlist, and nine cells} -body {
    set plan [::actis::plan::read [file join $root plans release.tcl]]
    set roles {}
    foreach corner [dict get $plan corners] {
        dict incr roles "[dict get $corner netlist] [dict get $corner role]"
    }
    list [dict get $plan name] [llength [dict get $plan cells]] $roles [dict get $plan mapping_base]
} -result {release 9 {{kit training} 15 {kit heldout} 37 {extracted training} 15 {extracted heldout} 37} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1}}

test plan-release-corners {the release's training corners are five supplies at -40, 25 and 125 C, and every other corner of the grid is held out} -body {
    set plan [::actis::plan::read [file join $root plans release.tcl]]
    set byRole {}
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] eq "extracted"} {
            dict lappend byRole [dict get $corner role] [dict get $corner name]
        }
    }
    set training [lsort [dict get $byRole training]]
    set heldout [dict get $byRole heldout]
    set grid {}
    foreach supply {1v80 1v60 1v40 1v25 1v20 1v10 1v00} {
        foreach temperature {n40 000 025 050 075 100 125} {
            lappend grid tt_${temperature}C_$supply
        }
    }
    set covered [lsort [concat $heldout [lmap name $training {expr {[string match *1v15 $name] ? [continue] : $name}}]]]
    list $training [llength $heldout] [expr {$covered eq [lsort $grid]}] \
        [expr {"tt_100C_1v80" in $heldout}] [expr {"tt_025C_1v80" in $training}] [expr {"tt_000C_1v15" in $heldout}]
} -result {{tt_025C_1v10 tt_025C_1v15 tt_025C_1v25 tt_025C_1v40 tt_025C_1v80 tt_125C_1v10 tt_125C_1v15 tt_125C_1v25 tt_125C_1v40 tt_125C_1v80 tt_n40C_1v10 tt_n40C_1v15 tt_n40C_1v25 tt_n40C_1v40 tt_n40C_1v80} 37 1 1 1 0}

test plan-release-extrapolation {the release's 1.00 V corners are a supply extrapolation of the fit and 1.10 V is not} -body {
    set plan [::actis::plan::read [file join $root plans release.tcl]]
    set flags {}
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] eq "extracted" && [dict get $corner temperature] == 50} {
            lappend flags [dict get $corner name] [llength [::actis::plan::extrapolation $plan extracted $corner]]
        }
    }
    set flags
} -result {tt_050C_1v80 0 tt_050C_1v60 0 tt_050C_1v40 0 tt_050C_1v25 0 tt_050C_1v20 0 tt_050C_1v10 0 tt_050C_1v00 1}

test plan-subset {a subset keeps its own cells, the part of the mapping base it holds, and every corner of a netlist that still has a cell} -body {
    set plan [::actis::plan::subset [::actis::plan::read [file join $root plans release.tcl]] {sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__inv_1}]
    list [dict get $plan cells] [dict get $plan mapping_base] [::actis::plan::cells_of $plan extracted] [llength [dict get $plan corners]]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor3_1} sky130_fd_sc_hd__inv_1 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor3_1} 104}

test plan-subset-netlist-gone {a netlist that holds no cell of the subset goes with its corners} -body {
    set plan [::actis::plan::subset [::actis::plan::read [file join $root plans ci.tcl]] sky130_fd_sc_hd__ebufn_8]
    list [dict keys [dict get $plan netlists]] [lsort -unique [lmap corner [dict get $plan corners] {dict get $corner netlist}]] [dict get $plan mapping_base]
} -result {kit kit {}}

test plan-subset-unknown {a subset cell that the plan lacks is an error naming it and the plan} -body {
    ::actis::plan::subset [::actis::plan::read [file join $root plans ci.tcl]] {sky130_fd_sc_hd__inv_1 nokit_cell}
} -returnCodes error -match glob -result {plan */plans/ci.tcl: cell nokit_cell of the subset is not one of the plan's cells}

test plan-subset-empty {an empty subset is an error} -body {
    ::actis::plan::subset [::actis::plan::read [file join $root plans ci.tcl]] {}
} -returnCodes error -match glob -result {plan */plans/ci.tcl: the cell subset is empty}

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

test plan-outside-models {a corner beyond -40 to 125 C needs the flag} -body {
    ::actis::plan::read [file join $plans outside_models.tcl]
} -returnCodes error -match glob -result {*tt_150C_1v80 lies outside -40 to 125 C*}

# Bad plans: the error code and the message, with the plan file and the line of its command
proc planError {name} {
    global plans
    if {![catch {::actis::plan::read [file join $plans $name]} message options]} {
        return "$name read without an error"
    }
    return [list [dict get $options -errorcode] [string map [list $plans/ {}] $message]]
}

test plan-missing {a plan file that does not exist fails} -body {
    planError nothing.tcl
} -result {{ACTIS PLAN FILE} {plan nothing.tcl: file not found}}

test plan-garbled {a command that is never closed fails at its first line} -body {
    planError garbled.tcl
} -result {{ACTIS PLAN INCOMPLETE} {plan garbled.tcl:9: command is not complete}}

test plan-safe {a plan cannot run a command outside the plan language, and the error names its line} -body {
    planError bad_command.tcl
} -result {{ACTIS PLAN COMMAND TCL LOOKUP COMMAND exec} {plan bad_command.tcl:5: invalid command name "exec"}}

test plan-process {a process that is not a section of the models fails} -body {
    planError unknown_process.tcl
} -result {{ACTIS PLAN PROCESS ll} {plan unknown_process.tcl:3: process 'll' is not one of tt ss ff sf fs}}

test plan-process-header {a process without a nominal kit header fails when the plan is read} -body {
    planError process_no_header.tcl
} -result {{ACTIS PLAN PROCESS ss} {plan process_no_header.tcl:3: process ss has no nominal corner yet}}

test plan-kit {a kit that ACTIS does not know fails} -body {
    planError unknown_kit.tcl
} -result {{ACTIS PLAN KIT nokit} {plan unknown_kit.tcl:4: kit 'nokit' is not one of sky130_fd_sc_hd}}

test plan-model {a model file missing from the kit fails} -body {
    planError unknown_model.tcl
} -match glob -result {{ACTIS PLAN MODEL libs.tech/combined/nomodel.lib.spice} {plan unknown_model.tcl:5: device models: no file at */libs.tech/combined/nomodel.lib.spice}}

test plan-supply-zero {a supply of 0 V fails at its line} -body {
    planError supply_zero.tcl
} -result {{ACTIS PLAN SUPPLY NOT_POSITIVE 0} {plan supply_zero.tcl:6: supply 0 V is not positive}}

test plan-supply-negative {a negative supply fails at its line} -body {
    planError supply_negative.tcl
} -result {{ACTIS PLAN SUPPLY NOT_POSITIVE -1.80} {plan supply_negative.tcl:6: supply -1.80 V is not positive}}

test plan-supply-text {a supply that is not a number fails} -body {
    planError supply_text.tcl
} -result {{ACTIS PLAN NUMBER supplies 1v20} {plan supply_text.tcl:6: supplies: '1v20' is not a number}}

test plan-supply-below-floor {a supply 10 mV below the kit's floor fails with the floor's reason} -body {
    planError supply_below_floor.tcl
} -result {{ACTIS PLAN SUPPLY FLOOR 0.95 0.96} {plan supply_below_floor.tcl:6: supply 0.95 V lies below 0.96 V, the floor of sky130_fd_sc_hd, which is the threshold of its pfet_01v8_hvt pull-ups at -40 C}}

test plan-supply-at-floor {a supply at the kit's floor is taken} -body {
    set plan [::actis::plan::read [file join $plans supply_at_floor.tcl]]
    lmap corner [dict get $plan corners] {dict get $corner supply}
} -result {1.8 0.96}

test plan-cell {a cell that the kit does not have fails at its cells line} -body {
    planError unknown_cell.tcl
} -result {{ACTIS PLAN CELL sky130_fd_sc_hd__nocell_1} {plan unknown_cell.tcl:8: cell sky130_fd_sc_hd__nocell_1 is not in the kit sky130_fd_sc_hd}}

test plan-cells-missing {a plan without a cells line fails at its last line} -body {
    planError missing_cells.tcl
} -result {{ACTIS PLAN MISSING cells} {plan missing_cells.tcl:8: no 'cells' line}}

test plan-netlist {a netlist other than kit or extracted fails} -body {
    planError unknown_netlist.tcl
} -result {{ACTIS PLAN NETLIST layout} {plan unknown_netlist.tcl:9: netlist 'layout' is not kit or extracted}}

test plan-corner-name {a corner name not of the kit's form fails at its netlist line} -body {
    planError corner_garbled.tcl
} -result {{ACTIS PLAN CORNER FORM tt_25C_1v80} {plan corner_garbled.tcl:9: corner 'tt_25C_1v80' is not of the form tt_025C_1v80}}

test plan-corner-supply {a corner off the plan's supplies fails at its netlist line} -body {
    planError bad_corner.tcl
} -result {{ACTIS PLAN CORNER SUPPLY tt_025C_1v40} {plan bad_corner.tcl:9: corner tt_025C_1v40 has a supply that is not in 'supplies'}}

test plan-corner-temperature {a corner off the plan's temperatures fails at its netlist line} -body {
    planError corner_temperature.tcl
} -result {{ACTIS PLAN CORNER TEMPERATURE tt_100C_1v80} {plan corner_temperature.tcl:9: corner tt_100C_1v80 has a temperature that is not in 'temperatures'}}

test plan-training-supply {a training supply off the plan's supplies fails at the training line} -body {
    planError training_supply.tcl
} -result {{ACTIS PLAN CORNER SUPPLY tt_n40C_1v10} {plan training_supply.tcl:11: corner tt_n40C_1v10 has a supply that is not in 'supplies'}}

test plan-supply-fine {a supply 5 mV off the hundredths that corner names hold fails} -body {
    planError supply_fine.tcl
} -result {{ACTIS PLAN NUMBER supplies 1.255} {plan supply_fine.tcl:6: supplies: 1.255 is not a hundredth of a volt, which a corner name needs}}

test plan-training-temperature-fine {a training temperature 0.4 C off a whole degree fails} -body {
    planError training_temperature_fine.tcl
} -result {{ACTIS PLAN NUMBER {training extracted -temperatures} 25.4} {plan training_temperature_fine.tcl:11: training extracted -temperatures: 25.4 is not a whole degree, which a corner name needs}}

test plan-temperature-past {a corner 1 C colder than the device models needs the flag} -body {
    planError temperature_past.tcl
} -result {{ACTIS PLAN CORNER MODELS tt_n41C_1v80} {plan temperature_past.tcl:9: corner tt_n41C_1v80 lies outside -40 to 125 C, the range of the device models; use allow_extrapolation}}

test plan-temperature-edges {corners at -40 C and 125 C are taken without the flag} -body {
    set plan [::actis::plan::read [file join $plans temperature_edges.tcl]]
    lmap corner [dict get $plan corners] {dict get $corner temperature}
} -result {-40 125}

test plans-read {every plan of the project reads} -body {
    lmap path [lsort [glob -directory [file join $root plans] *.tcl]] {
        dict get [::actis::plan::read $path] name
    }
} -result {ci ebufn_extracted peer release release_grid}

# README examples
proc readmeText {} {
    global root
    set channel [open [file join $root README.md] r]
    set text [read $channel]
    close $channel
    return $text
}

test readme-plan {the example plan of the README's quick start reads, with its two corners} -setup {
    set lines [split [readmeText] \n]
    set start [lsearch -exact $lines "## Quick start"]
    set example {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "    *" $line] || ($line eq "" && [llength $example] > 0)} {
            lappend example [string range $line 4 end]
        } elseif {[llength $example] > 0} {
            break
        }
    }
    set path [makeFile [join $example \n] quick.tcl]
} -body {
    set plan [::actis::plan::read $path]
    list [dict get $plan name] [lmap corner [dict get $plan corners] {dict get $corner name}]
} -cleanup {
    removeFile quick.tcl
} -result {quick {tt_025C_1v80 tt_n40C_1v20}}

test readme-plan-error {the README's example plan error is the one the reader gives} -setup {
    set kept [pwd]
    cd $root
} -body {
    regexp -line {^    (actis: plan (tests/cases/plans/[a-z_]+\.tcl):.*)$} [readmeText] -> printed path
    catch {::actis::plan::read $path} message
    expr {"actis: $message" eq $printed}
} -cleanup {
    cd $kept
} -result 1

test corner-names {corner names round-trip, below zero too} -body {
    set corner [::actis::plan::parse_corner tt_n40C_1v20]
    list [dict get $corner temperature] [dict get $corner supply] \
        [::actis::plan::corner_name tt -40 1.2] [::actis::plan::corner_name tt 125 1.1]
} -result {-40 1.2 tt_n40C_1v20 tt_125C_1v10}

test corner-garbled {a corner name not of the kit's form fails} -body {
    ::actis::plan::parse_corner tt_25C_1.8V
} -returnCodes error -match glob -result {corner 'tt_25C_1.8V' is not of the form*}

test corner-one-spelling {a corner spelt another way than the kit's fails} -body {
    lmap name {tt_n040C_1v20 tt_025C_1v80} {
        catch {::actis::plan::parse_corner $name}
    }
} -result {1 0}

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
