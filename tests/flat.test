# Flat-derate baseline: its two coefficients, its factor and the files it reads

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set cases [file join $root tests cases liberty_write]
set scratch [makeDirectory flat_cases]
set facts [::actis::liberty_read::read [file join $cases header.lib] made_up__inv]

# A plan of the ci plan's corners for the made-up inverter
set corners {}
foreach {name role} {tt_n40C_1v80 training tt_025C_1v80 training tt_125C_1v80 training tt_025C_1v40 training
        tt_025C_1v10 training tt_100C_1v80 heldout tt_n40C_1v20 heldout} {
    lappend corners [dict merge [::actis::plan::parse_corner $name] [dict create role $role netlist extracted]]
}
set plan [dict create name sample file plans/sample.tcl process tt cells made_up__inv corners $corners model libs.tech/combined/sky130.lib.spice]

# Direct and validation files: the case's tables, scaled per corner
proc writeCorner {folder name scale} {
    set rows {}
    foreach row [::actis::tsv::read [file join $::cases tables.tsv] [::actis::liberty_write::table_columns]] {
        dict set row corner $name
        dict set row value [expr {[dict get $row value] * $scale}]
        lappend rows [dict values $row]
    }
    ::actis::tsv::write [file join $folder $name.tsv] [::actis::liberty_write::table_columns] $rows
    set pins {}
    foreach row [::actis::tsv::read [file join $::cases pins.tsv] [::actis::liberty_write::pin_columns]] {
        dict set row corner $name
        lappend pins [dict values $row]
    }
    ::actis::tsv::write [file join $folder $name.pins.tsv] [::actis::liberty_write::pin_columns] $pins
}
foreach {name scale} {tt_n40C_1v80 0.9 tt_025C_1v80 1.0 tt_125C_1v80 1.1 tt_025C_1v40 1.4 tt_025C_1v10 2.0} {
    writeCorner [file join $scratch direct] $name $scale
}
foreach name {tt_100C_1v80 tt_n40C_1v20} {
    writeCorner [file join $scratch validation] $name 1.5
}

test k-factor-hand {one coefficient by weighted least squares, against a hand calculation} -body {
    # weights 1/bound of the other value: 1/6 ps and 1/12.5 ps; numerator 27777.8 x 0.1 x 0.02 + 6400 x 0.2 x 0.05
    # = 119.556, denominator 27777.8 x 0.01 + 6400 x 0.04 = 533.778, so k = 119.556 / (533.778 x -0.4) = -0.55995
    format %.4f [::actis::flat::k_factor {a 0.1 b 0.2} {a 0.12 b 0.25} -0.4 test]
} -result -0.5600

test k-factor-missing {an entry missing from the other corner fails} -body {
    ::actis::flat::k_factor {a 0.1 b 0.2} {a 0.12} -0.4 tt_025C_1v40
} -returnCodes error -result {flat derate: tt_025C_1v40 has no value at b}

test k-factor-step {a step of zero fails, and a step of one is an ordinary step} -body {
    # the sums of k-factor-hand over a step of 1: 119.556 / 533.778 = 0.22398
    list [catch {::actis::flat::k_factor {a 0.1 b 0.2} {a 0.12 b 0.25} 0 tt_025C_1v80} message] $message \
        [format %.4f [::actis::flat::k_factor {a 0.1 b 0.2} {a 0.12 b 0.25} 1 tt_026C_1v80]]
} -result {1 {flat derate: tt_025C_1v80 has no step} 0.2240}

test factor-hand {the factor at tt_n40C_1v20 from k_volt -1.25 /V and k_temp -0.0002 /C is 1 + 0.75 + 0.013} -body {
    format %.4f [::actis::flat::factor -1.25 -0.0002 [::actis::plan::parse_corner tt_025C_1v80] [::actis::plan::parse_corner tt_n40C_1v20]]
} -result 1.7630

test base-corners {the base is tt_025C_1v80, with 1.40 V at 25 C and 125 C at 1.80 V beside it} -body {
    lmap corner [::actis::flat::base_corners $plan extracted] {dict get $corner name}
} -result {tt_025C_1v80 tt_025C_1v40 tt_125C_1v80}

test coefficients-exact {tables scaled by 1.4 at 1.40 V and 1.1 at 125 C give k_volt -1 /V and k_temp 0.001 /C} -body {
    set coefficients [::actis::flat::coefficients $plan extracted [file join $scratch direct]]
    list [format %.6f [dict get $coefficients k_volt]] [format %.6f [dict get $coefficients k_temp]]
} -result {-1.000000 0.001000}

test no-held-out-file {writing a flat library opens no file of the validation runs} -body {
    set opened {}
    rename ::open ::realOpen
    proc ::open {path args} {
        lappend ::opened [file normalize $path]
        ::realOpen $path {*}$args
    }
    try {
        set coefficients [::actis::flat::coefficients $plan extracted [file join $scratch direct]]
        ::actis::flat::write [dict create plan $plan netlist extracted corner [::actis::plan::parse_corner tt_n40C_1v20] \
            facts $facts areas {made_up__inv 1.25} direct_folder [file join $scratch direct] coefficients $coefficients \
            output [file join $scratch flat tt_n40C_1v20.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]
    } finally {
        rename ::open {}
        rename ::realOpen ::open
    }
    list [llength [lsearch -all $opened *validation*]] [expr {[llength [lsearch -all $opened *direct*]] > 0}]
} -result {0 1}

test flat-values {the flat library holds the base tables times the factor, 1 + 0.6 - 0.065 = 1.535 at tt_n40C_1v20} -body {
    set tables [dict get [::actis::liberty_read::own_tables [file join $scratch flat tt_n40C_1v20.lib]] tables]
    list [dict get [::actis::liberty_read::own_tables [file join $scratch flat tt_n40C_1v20.lib]] library] \
        [dict get $tables {made_up__inv Y A combinational negative_unate cell_rise} values]
} -result {actis_extracted_flat_tt_n40C_1v20 {{0.016885 0.032235} {0.047585 0.062935}}}

test library-rows {a written library read back as rows for judging, each entry with its slew, load and value} -body {
    set rows [::actis::validate::library_rows [file join $scratch flat tt_n40C_1v20.lib] tt_n40C_1v20]
    set row [lsearch -inline -glob [lmap row $rows {list [dict get $row table] [dict get $row index_1] [dict get $row index_2] \
        [dict get $row slew] [dict get $row load] [dict get $row value]}] {cell_rise 1 0 *}]
    list [llength $rows] $row
} -result {16 {cell_rise 1 0 1.0 0.001 0.047585}}

test flat-extrapolation {a corner outside 1.40 to 1.80 V or 25 to 125 C lies outside the flat factor's data, the edges do not} -body {
    set coefficients [::actis::flat::coefficients $plan extracted [file join $scratch direct]]
    lmap name {tt_025C_1v40 tt_125C_1v80 tt_100C_1v80 tt_n40C_1v20 tt_024C_1v80 tt_126C_1v39} {
        llength [::actis::flat::extrapolation $coefficients [::actis::plan::parse_corner $name]]
    }
} -result {0 0 0 2 1 2}

cleanupTests
