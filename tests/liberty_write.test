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

proc writeStates {states} {
    global plan corner facts cases scratch
    ::actis::liberty_write::direct [dict create plan $plan netlist kit corner $corner facts $facts \
        areas {made_up__inv 1.25} tables_file [file join $cases tables.tsv] pins_file [file join $cases pins.tsv] \
        states_file [file join $cases $states] output [file join $scratch states.lib] ngspice ngspice-45 \
        model libs.tech/combined/sky130.lib.spice]
}

test write-states {each side state gets a conditional group with when and sdf_cond, beside the group without when} -body {
    set read [::actis::liberty_read::own_tables [writeStates states.tsv]]
    list [dict get $read tables {made_up__inv Y A combinational negative_unate cell_rise} values] \
        [lsort [dict keys [dict get $read conditional]]] \
        [dict get $read conditional {made_up__inv Y A combinational negative_unate B&C cell_rise} values]
} -result [list {{0.011 0.021} {0.031 0.041}} \
    [lsort [concat [lmap table {cell_rise cell_fall rise_transition fall_transition} {list made_up__inv Y A combinational negative_unate {B&!C} $table}] \
        [lmap table {cell_rise cell_fall rise_transition fall_transition} {list made_up__inv Y A combinational negative_unate {B&C} $table}]]] \
    {{0.0077 0.0147} {0.0217 0.0287}}]

test write-states-sdf {the sdf_cond of a state names every side input's level} -body {
    set channel [open [writeStates states.tsv] r]
    set text [read $channel]
    close $channel
    list [regexp {when : "B&!C";\s+sdf_cond : "B == 1'b1 && C == 1'b0";} $text] [regexp -all {when :} $text]
} -result {1 2}

test write-states-twice {a state entry given twice fails with its line} -body {
    catch {writeStates states_twice.tsv} message
    string map [list $cases CASES] $message
} -result {CASES/states_twice.tsv:34: state A.B-1.C-0 of made_up__inv Y A negative_unate cell_rise [0,0] is given twice}

test write-states-partial {a conditional group that lacks a table fails, because OpenSTA would lose the arc under its when} -body {
    writeStates states_partial.tsv
} -returnCodes error -result {made_up__inv/Y from A (negative_unate, when B&C): cell_fall [0,0] has no value}

test condition-garbled {a state name whose side level is not 0 or 1 fails} -body {
    ::actis::liberty_write::condition A.B-2
} -returnCodes error -result {state 'A.B-2': 'B-2' is not PIN-0 or PIN-1}

test condition-no-side {a state name without side inputs fails} -body {
    ::actis::liberty_write::condition A
} -returnCodes error -result {state 'A' names no side input}

test write-table-order {rows follow index_1 and columns index_2} -body {
    regexp {cell_rise \(delay_template_2x2\) \{\s+index_1 \("0.1, 1"\);\s+index_2 \("0.001, 0.01"\);\s+values \("0.011, 0.021", \\\s+"0.031, 0.041"\);} $text
} -result 1

test write-missing-entry {a table with an entry missing is not written} -body {
    write tables_missing.tsv
} -returnCodes error -match glob -result {*fall_transition \[1,1\] has no value}

test write-defaults {the kit header's default facts are copied, and the slew limits come from the index grid} -body {
    set read [::actis::liberty_read::own_tables [write tables.tsv]]
    set header [dict get $read header]
    list [lmap name {default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap
            default_output_pin_cap default_leakage_power_density default_max_transition} {dict get $header $name}] \
        [dict get $read pins made_up__inv A max_transition] [dict get $read pins made_up__inv Y max_transition] \
        [dict get $read pins made_up__inv Y max_capacitance]
} -result {{0.5 2 0.003 0.004 0.005 0.25 1} 1 1 0.01}

# The case's tables copied to each group given as {cell pin related_pin sense largest_slew}, with
# the slew of their second row set to the largest slew
proc writeSlews {groups {skip {}}} {
    global corner cases scratch
    set cells {}
    set rows {}
    set pins {}
    foreach group $groups {
        lassign $group cell pin relatedPin sense slew
        if {$cell ni $cells} {
            lappend cells $cell
        }
        foreach row [::actis::tsv::read [file join $cases tables.tsv] [::actis::liberty_write::table_columns]] {
            set row [dict merge $row [dict create cell $cell pin $pin related_pin $relatedPin sense $sense]]
            if {[dict get $row index_1] == 1} {
                dict set row slew $slew
            }
            lappend rows [dict values $row]
        }
        lappend pins [list tt_025C_1v80 $cell $relatedPin 0.0021 0.0019 0.002]
    }
    set tablesFile [file join $scratch slews.tsv]
    ::actis::tsv::write $tablesFile [::actis::liberty_write::table_columns] $rows
    set pinsFile [file join $scratch slews.pins.tsv]
    ::actis::tsv::write $pinsFile [::actis::liberty_write::pin_columns] $pins
    set path [::actis::liberty_write::direct [dict create plan [dict create name sample file plans/sample.tcl process tt cells $cells] \
        netlist kit corner $corner facts [::actis::liberty_read::read [file join $cases header.lib] $cells] \
        areas [concat {*}[lmap cell $cells {list $cell 1.5}]] tables_file $tablesFile pins_file $pinsFile skip_cells $skip \
        output [file join $scratch slews.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]]
    set read [::actis::liberty_read::own_tables $path]
    set limits {}
    dict for {cell pins} [dict get $read pins] {
        dict for {pin attributes} $pins {
            lappend limits $cell/$pin [dict get $attributes max_transition]
        }
    }
    return [list $limits [dict get $read header default_max_transition]]
}

test write-slew-limits-groups {every pin of a cell has the largest slew over its groups, in either order} -body {
    list [writeSlews {{made_up__and2 X A positive_unate 1.5} {made_up__and2 X B positive_unate 1.2}}] \
        [writeSlews {{made_up__and2 X A positive_unate 1.2} {made_up__and2 X B positive_unate 1.5}}]
} -result {{{made_up__and2/A 1.5 made_up__and2/B 1.5 made_up__and2/X 1.5} 1.5} {{made_up__and2/A 1.5 made_up__and2/B 1.5 made_up__and2/X 1.5} 1.5}}

test write-slew-limits-cells {each cell keeps its own limit, and the default is the least of them, in either order} -body {
    list [writeSlews {{made_up__inv Y A negative_unate 1.0} {made_up__buf X A positive_unate 1.5}}] \
        [writeSlews {{made_up__inv Y A negative_unate 1.5} {made_up__buf X A positive_unate 1.0}}]
} -result {{{made_up__inv/A 1 made_up__inv/Y 1 made_up__buf/A 1.5 made_up__buf/X 1.5} 1} {{made_up__inv/A 1.5 made_up__inv/Y 1.5 made_up__buf/A 1 made_up__buf/X 1} 1}}

test write-slew-limits-skipped {a cell left out of the library does not set the default} -body {
    writeSlews {{made_up__inv Y A negative_unate 1.0} {made_up__buf X A positive_unate 1.5}} made_up__inv
} -result {{made_up__buf/A 1.5 made_up__buf/X 1.5} 1.5}

test write-slew-limits-no-group {a cell of the plan without a timing group fails naming the tables file} -body {
    global corner cases scratch
    ::actis::liberty_write::direct [dict create plan [dict create name sample file plans/sample.tcl process tt \
            cells {made_up__inv made_up__buf}] netlist kit corner $corner \
        facts [::actis::liberty_read::read [file join $cases header.lib] {made_up__inv made_up__buf}] \
        areas {made_up__inv 1.25 made_up__buf 1.5} tables_file [file join $cases tables.tsv] pins_file [file join $cases pins.tsv] \
        output [file join $scratch no_group.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]
} -returnCodes error -match glob -result {*tables.tsv: made_up__buf has no timing group at tt_025C_1v80}

# Yosys's messages on reading a library, empty when it reads it without a warning
proc yosysRead {path} {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set status [catch {exec yosys -q -p "read_liberty -lib [list $path]" 2>@1} output]
    set problems [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    if {$status && [llength $problems] == 0} {
        set problems [list "yosys exited with an error: $output"]
    }
    return $problems
}

test write-yosys-read {Yosys reads a library with its limits and defaults cleanly, and not one cut short} -body {
    writeSlews {{made_up__inv Y A negative_unate 1.0} {made_up__and2 X A positive_unate 1.5} {made_up__and2 X B positive_unate 1.2}}
    set path [file join $scratch slews.lib]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cut [file join $scratch cut.lib]
    set channel [open $cut w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    list [yosysRead $path] [expr {[llength [yosysRead $cut]] > 0}]
} -result {{} 1}

# The case's header with one line changed
proc headerVariant {from to} {
    global cases scratch
    set channel [open [file join $cases header.lib] r]
    set text [read $channel]
    close $channel
    set path [file join $scratch variant.lib]
    file mkdir $scratch
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}
proc writeWith {header} {
    global plan corner cases scratch
    ::actis::liberty_write::direct [dict create plan $plan netlist kit corner $corner \
        facts [::actis::liberty_read::read $header made_up__inv] areas {made_up__inv 1.25} \
        tables_file [file join $cases tables.tsv] pins_file [file join $cases pins.tsv] \
        output [file join $scratch variant_out.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]
}

test write-default-missing {a header without one of the default facts fails} -body {
    writeWith [headerVariant "    default_fanout_load : 2.0;\n" ""]
} -returnCodes error -match glob -result {*variant.lib: attribute default_fanout_load is missing from the library header}

test write-default-garbled {a default fact that is not a number fails with its line} -body {
    writeWith [headerVariant "default_input_pin_cap : 0.004;" "default_input_pin_cap : small;"]
} -returnCodes error -match glob -result {*variant.lib:12: default_input_pin_cap 'small' is not a number}

# Fitted libraries, from a fitted table file made of the direct case
set heldOut [::actis::plan::parse_corner tt_n40C_1v20]
file mkdir $scratch
# A second group of the other sense on the same pins, 1 ps slower, so that one can be left out alone
proc fittedFile {{blank ""}} {
    global cases scratch
    set path [file join $scratch fitted.tsv]
    set rows {}
    foreach row [::actis::tsv::read [file join $cases tables.tsv] [::actis::liberty_write::table_columns]] {
        set value [dict get $row value]
        if {$blank ne "" && [dict get $row table] eq $blank} {
            set value -
        }
        lappend rows [list tt_n40C_1v20 {*}[lrange [dict values $row] 1 9] $value $value 0.4]
        dict set row sense positive_unate
        set slower [expr {$value eq "-" ? "-" : $value + 0.001}]
        lappend rows [list tt_n40C_1v20 {*}[lrange [dict values $row] 1 9] $slower $slower 0.4]
    }
    ::actis::tsv::write $path $::actis::validate::fittedColumns $rows
    return $path
}
proc writeFitted {kept leftOut {blank ""}} {
    global plan heldOut facts scratch
    set directFile [file join $scratch direct.tsv]
    ::actis::tsv::write $directFile [::actis::liberty_write::table_columns] {}
    ::actis::liberty_write::fitted [dict create plan $plan netlist extracted corner $heldOut facts $facts direct_file $directFile \
        areas {made_up__inv 1.25} fitted_file [fittedFile $blank] kept_cells $kept left_out $leftOut \
        choice {rise entry fall entry transition smooth+residual} fit_run 0123456789abcdef0123 \
        pins [list [dict create corner tt_n40C_1v20 cell made_up__inv pin A rise_capacitance 0.0021 fall_capacitance 0.0019 capacitance 0.002]] \
        output [file join $scratch fitted.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]
}

test fitted-header {a fitted library names the fit, its variants and the run, and holds the fitted values} -body {
    set path [writeFitted made_up__inv {}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set read [::actis::liberty_read::own_tables $path]
    list [dict get $read library] [regexp {variant entry for cell_rise, entry for cell_fall and smooth\+residual for the transitions} $text] \
        [regexp {Fit run 0123456789abcdef} $text] [regexp {held-out corner tt_n40C_1v20 \(1.20 V, -40 C\)} $text] \
        [dict get $read tables {made_up__inv Y A combinational negative_unate cell_rise} values]
} -result {actis_extracted_fitted_tt_n40C_1v20 1 1 1 {{0.011 0.021} {0.031 0.041}}}

test fitted-kept-cell {a kept cell is written with both its groups, and the header names the groups left out with their cells} -body {
    set path [writeFitted made_up__inv {{made_up__nand Y B negative_unate}}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [llength [dict keys [dict get [::actis::liberty_read::own_tables $path] tables]]] [regexp {made_up__nand Y from B \(negative_unate\)} $text]
} -result {8 1}

test fitted-left-out {with no cell kept no library is written, and an old one is removed} -body {
    set path [writeFitted made_up__inv {}]
    set before [file exists $path]
    list $before [writeFitted {} {{made_up__inv Y A positive_unate}}] [file exists $path]
} -result {1 {} 0}

test fitted-no-value {a table without values in a kept cell fails} -body {
    writeFitted made_up__inv {} cell_fall
} -returnCodes error -match glob -result {*fitted.tsv: made_up__inv/Y cell_fall \[0,0\] has no value, and its cell is kept}

test own-tables-garbled {a library value that is not a number fails with its line} -body {
    set path [writeFitted made_up__inv {}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"0.031, 0.041" "0.031, x41"} $text]
    close $channel
    ::actis::liberty_read::own_tables $path
} -returnCodes error -match glob -result {*fitted.lib:*values 'x41' is not a number*}

test interpolated-pins {pin capacitance between training corners, off the grid in both axes and in the last interval} -body {
    # c = 2 + 0.5 V + 0.01 T + 0.003 V T (fF) is exact under interpolation along each axis in turn
    set training {}
    foreach supply {1.10 1.40 1.80} {
        foreach temperature {-40 25 125} {
            set name [::actis::plan::corner_name tt $temperature $supply]
            lappend training [::actis::plan::parse_corner $name]
            set c [expr {(2 + 0.5 * $supply + 0.01 * $temperature + 0.003 * $supply * $temperature) * 1e-3}]
            ::actis::tsv::write [file join $scratch pins $name.pins.tsv] [::actis::liberty_write::pin_columns] \
                [list [list $name made_up__inv A $c [expr {$c * 1.1}] $c]]
        }
    }
    set results {}
    foreach {supply temperature} {1.20 100 1.60 0} {
        set corner [::actis::plan::parse_corner [::actis::plan::corner_name tt $temperature $supply]]
        set row [lindex [::actis::liberty_write::interpolated_pins [file join $scratch pins] $training $corner] 0]
        lappend results [format %.6f [dict get $row capacitance]] \
            [format %.6f [expr {(2 + 0.5 * $supply + 0.01 * $temperature + 0.003 * $supply * $temperature) * 1e-3}]]
    }
    set results
} -result {0.003960 0.003960 0.002800 0.002800}

test interpolated-pins-missing {a training corner without its pin file fails} -body {
    ::actis::liberty_write::interpolated_pins [file join $scratch nowhere] [list [::actis::plan::parse_corner tt_025C_1v80]] $heldOut
} -returnCodes error -match glob -result {*tt_025C_1v80.pins.tsv: file not found}

test header-extrapolation {an extrapolated corner says so in the library's header comment} -body {
    set texts {}
    foreach extrapolation {{{temperature 126 C lies outside -40 to 125 C, the range of the device models}} {}} {
        set path [::actis::liberty_write::direct [dict create plan $plan netlist kit corner [::actis::plan::parse_corner tt_025C_1v80] \
            facts $facts areas {made_up__inv 1.25} tables_file [file join $cases tables.tsv] pins_file [file join $cases pins.tsv] \
            output [file join $scratch extrapolated.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice \
            extrapolation $extrapolation]]
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    list [regexp {Extrapolation: temperature 126 C lies outside -40 to 125 C, the range of the device models\.} [lindex $texts 0]] \
        [regexp {Extrapolation} [lindex $texts 1]]
} -result {1 0}

# Libraries of some corners, from direct results at two corners
proc cornerPlan {} {
    set corners [lmap name {tt_025C_1v80 tt_100C_1v80} {
        dict merge [::actis::plan::parse_corner $name] {netlist kit role direct}
    }]
    return [dict create name sample file plans/sample.tcl process tt kit sky130_fd_sc_hd \
        model libs.tech/combined/sky130.lib.spice cells made_up__inv mapping_base {} \
        netlists {kit {cells made_up__inv}} corners $corners]
}
proc writeCorners {build only} {
    global facts cases
    set plan [cornerPlan]
    foreach corner [dict get $plan corners] {
        set name [dict get $corner name]
        foreach {file suffix columns} [list tables.tsv "" [::actis::liberty_write::table_columns] \
                pins.tsv .pins [::actis::liberty_write::pin_columns] states.tsv .states [::actis::liberty_write::table_columns]] {
            set rows [lmap row [::actis::tsv::read [file join $cases $file] $columns] {dict values [dict replace $row corner $name]}]
            ::actis::tsv::write [file join $build kit direct $name$suffix.tsv] $columns $rows
        }
    }
    ::actis::stages::liberty [dict create plan $plan facts $facts areas {made_up__inv 1.25} build $build] kit $only
}

test liberty-some-corners {with corners named only their libraries are written, and the others stay as they were} -body {
    set build [file join $scratch build]
    writeCorners $build {}
    set libraries [lmap name {tt_025C_1v80 tt_100C_1v80} {file join $build kit lib $name.lib}]
    foreach path $libraries {
        file mtime $path 1000000000
    }
    writeCorners $build tt_100C_1v80
    lmap path $libraries {file mtime $path}
} -match glob -result {1000000000 1[1-9]*}

test liberty-unknown-corner {a corner that no netlist of the run has fails naming it} -body {
    catch {::actis::stages::named_corners [cornerPlan] kit {tt_100C_1v80 tt_000C_1v20}} message options
    list [dict get $options -errorcode] $message
} -result {{ACTIS CORNER tt_000C_1v20} {plan plans/sample.tcl: tt_000C_1v20 is not a corner of netlist kit}}

file delete -force $scratch
cleanupTests
