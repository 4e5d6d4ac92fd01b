# ACTIS package loader

namespace eval ::actis {
    variable libraryDir [file dirname [file normalize [info script]]]
}

foreach part {kit plan tsv liberty_read lef_read arcs deck cache pool characterise liberty_write} {
    source [file join $::actis::libraryDir $part.tcl]
}
unset part

# Plan, kit header facts and paths shared by every stage
proc ::actis::setup {planFile} {
    set plan [::actis::plan::read $planFile]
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
    foreach cell [dict get $plan cells] {
        switch -- $netlist {
            kit {
                dict set netlists $cell [::actis::characterise::kit_netlist \
                    [::actis::kit::spice_file [dict get $plan kit]] $cell [file join build netlist kit]]
            }
            default {
                error "netlist $netlist: not built yet"
            }
        }
    }
    return $netlists
}

package provide actis 0.1
