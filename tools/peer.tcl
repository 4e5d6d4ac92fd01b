#!/usr/bin/env tclsh
# CharLib beside ACTIS on the kit netlist (make peer)
#
#   tclsh tools/peer.tcl run PLAN PYTHON     configurations and one CharLib run a cell and corner
#   tclsh tools/peer.tcl report PLAN         reports/peer_charlib.md from those runs

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis
cd $root

set folder [file join build peer charlib]
set wrapper [file join $root peer charlib_measures.py]
set reportFile [file join reports peer_charlib.md]

proc usage {} {
    puts stderr "usage: tclsh tools/peer.tcl run PLAN PYTHON"
    puts stderr "       tclsh tools/peer.tcl report PLAN"
    exit 2
}

proc direct_corners {plan} {
    if {![dict exists $plan netlists kit]} {
        error "plan [dict get $plan name] has no kit netlist"
    }
    set corners [lmap corner [dict get $plan corners] {
        if {[dict get $corner netlist] ne "kit" || [dict get $corner role] ne "direct"} {
            continue
        }
        dict get $corner name
    }]
    if {[llength $corners] == 0} {
        error "plan [dict get $plan name] has no direct corner on the kit netlist"
    }
    return $corners
}

lassign $argv command planFile python
switch -- $command {
    run {
        if {$argc != 3} {
            usage
        }
        if {[catch {
            set setup [::actis::setup $planFile]
            set failures {}
            foreach corner [direct_corners [dict get $setup plan]] {
                set folders [::actis::peer::configs $setup $corner $folder]
                lappend failures {*}[::actis::peer::run $python $wrapper $corner $folders]
            }
            if {[llength $failures] > 0} {
                set lines [lmap {corner cell message} $failures {string cat "$cell at $corner: " $message}]
                error "CharLib failed on [expr {[llength $failures] / 3}] runs:\n[join $lines \n]"
            }
        } message]} {
            puts stderr "actis peer: $message"
            exit 1
        }
    }
    report {
        if {$argc != 2} {
            usage
        }
        if {[catch {
            set setup [::actis::setup $planFile]
            set corners [direct_corners [dict get $setup plan]]
            set text [::actis::peer::report $setup $corners $folder "tclsh tools/peer.tcl report $planFile"]
            file mkdir [file dirname $reportFile]
            set channel [open $reportFile w]
            puts -nonewline $channel $text
            close $channel
            puts "actis peer: wrote $reportFile"
        } message]} {
            puts stderr "actis peer: $message"
            exit 1
        }
    }
    default usage
}
