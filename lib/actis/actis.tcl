# ACTIS package loader

namespace eval ::actis {
    variable libraryDir [file dirname [file normalize [info script]]]
}

foreach part {kit plan tsv pending liberty_read lef_read arcs deck cache pool extract points three_state characterise grid liberty_write alpha fit fit_study variants interpolate validate flat checks tristate_check paths report training_study verdict peer} {
    source [file join $::actis::libraryDir $part.tcl]
}
unset part
source [file join $::actis::libraryDir stages.tcl]

# Liberty timing_type of a timing group, from the kit's function and three_state of its pin
proc ::actis::timing_type {facts cell pin relatedPin sense} {
    if {![dict exists $facts cells $cell pins $pin]} {
        error "cell $cell has no pin $pin in the kit header"
    }
    return [::actis::arcs::timing_type [dict get $facts cells $cell pins $pin] $relatedPin $sense]
}

# Plan, kit header facts and paths shared by every stage
proc ::actis::setup {planFile} {
    set plan [::actis::plan::read $planFile]
    if {[info exists ::env(ACTIS_CELLS)] && [string trim $::env(ACTIS_CELLS)] ne ""} {
        set plan [::actis::plan::subset $plan $::env(ACTIS_CELLS)]
    }
    set kit [dict get $plan kit]
    set nominal [::actis::kit::nominal_corner [dict get $plan process]]
    set libertyFile [::actis::liberty_read::kit_liberty $kit $nominal]
    set facts [::actis::liberty_read::read $libertyFile [dict get $plan cells]]
    set areas [::actis::lef_read::area [::actis::kit::lef_file $kit] [dict get $plan cells]]
    set model [::actis::kit::model_file [dict get $plan model]]
    return [dict create plan $plan facts $facts areas $areas model $model \
        build [file join build [dict get $plan name]]]
}

# Netlist file and port order of every cell of the plan
proc ::actis::netlists {setup netlist} {
    set plan [dict get $setup plan]
    set netlists {}
    foreach cell [::actis::plan::cells_of $plan $netlist] {
        switch -- $netlist {
            kit {
                dict set netlists $cell [::actis::characterise::kit_netlist \
                    [::actis::kit::spice_file [dict get $plan kit]] $cell [file join build netlist kit]]
            }
            extracted {
                set file [file join build netlist extracted $cell.spice]
                if {![file readable $file]} {
                    error "netlist extracted: no $file; run actis extract first"
                }
                set ports [::actis::extract::kit_subckt [::actis::kit::spice_file [dict get $plan kit]] $cell]
                dict set netlists $cell [dict create file [file normalize $file] ports [dict get $ports ports]]
            }
            default {
                error "netlist $netlist: unknown"
            }
        }
    }
    return $netlists
}

# Extracted netlists of the plan's cells, with device and capacitance counts beside the kit's
proc ::actis::extract_report {setup jobs} {
    set plan [dict get $setup plan]
    set folder [file join build netlist extracted]
    set rows {}
    foreach cell [::actis::plan::cells_of $plan extracted] {
        set extracted [::actis::extract::cell $cell [dict get $plan kit] $folder]
        set kit [::actis::extract::kit_subckt [::actis::kit::spice_file [dict get $plan kit]] $cell]
        set kitCapacitance 0.0
        foreach line [split [dict get $kit text] \n] {
            if {[regexp -nocase {^\s*c\S*\s+\S+\s+\S+\s+(\S+)} $line -> value]} {
                set kitCapacitance [expr {$kitCapacitance + [::actis::extract::number $value]}]
            }
        }
        lappend rows [list $cell [dict get $extracted kit_devices] [dict get $extracted devices] \
            [format %.3f [expr {$kitCapacitance * 1e15}]] [format %.3f [expr {[dict get $extracted capacitance_f] * 1e15}]]]
    }
    set columns {cell kit_devices extracted_devices kit_capacitance_ff extracted_capacitance_ff}
    set report [file join [dict get $setup build] report extraction.tsv]
    ::actis::tsv::write $report $columns $rows
    puts "actis extract: [llength $rows] cells, written to $folder"
    puts [format "%-28s %12s %18s %19s %25s" {*}$columns]
    foreach row $rows {
        puts [format "%-28s %12s %18s %19s %25s" {*}$row]
    }
    return $rows
}

# Held-out corners keep their direct runs apart, as validation runs of the fit
proc ::actis::results_folder {corner} {
    if {[dict get $corner role] eq "heldout"} {
        return validation
    }
    return direct
}

# Three-state output capacitance of the extracted netlist beside the kit netlist's, at every
# corner where both have direct pin files. Magic adds junction and wiring capacitance, so the
# extracted value may be larger but never smaller. Returns rows {corner cell pin kit extracted}
# and fails on an extracted value below the kit's.
proc ::actis::three_state_floor {setup} {
    set plan [dict get $setup plan]
    set netlists [dict get $plan netlists]
    if {![dict exists $netlists kit] || ![dict exists $netlists extracted]} {
        return {}
    }
    set outputs {}
    foreach cell [::actis::plan::cells_of $plan kit] {
        if {$cell ni [::actis::plan::cells_of $plan extracted]} {
            continue
        }
        dict for {pin facts} [dict get $setup facts cells $cell pins] {
            if {[dict exists $facts three_state]} {
                lappend outputs [list $cell $pin]
            }
        }
    }
    set rows {}
    set problems {}
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] ne "kit"} {
            continue
        }
        set name [dict get $corner name]
        set values {}
        foreach other [dict get $plan corners] {
            if {[dict get $other name] ne $name} {
                continue
            }
            set netlist [dict get $other netlist]
            set file [file join [dict get $setup build] $netlist [::actis::results_folder $other] $name.pins.tsv]
            if {![file exists $file]} {
                continue
            }
            foreach row [::actis::tsv::read $file [::actis::liberty_write::pin_columns] $::actis::liberty_write::pinNumeric] {
                dict set values $netlist [list [dict get $row cell] [dict get $row pin]] [dict get $row capacitance]
            }
        }
        if {[dict size $values] < 2} {
            continue
        }
        foreach output $outputs {
            if {![dict exists $values kit $output] || ![dict exists $values extracted $output]} {
                error "three-state capacitance at $name: [join $output /] is missing from the pin file of the [expr {[dict exists $values kit $output] ? "extracted" : "kit"}] netlist"
            }
            set kit [dict get $values kit $output]
            set extracted [dict get $values extracted $output]
            lappend rows [list $name {*}$output $kit $extracted]
            if {$extracted < $kit} {
                lappend problems "[join $output /] at $name: extracted netlist [format %.5g $extracted], below the kit netlist's [format %.5g $kit]"
            }
        }
    }
    if {[llength $problems] > 0} {
        error "three-state capacitance: [join $problems {; }]"
    }
    return $rows
}

package provide actis 0.1
