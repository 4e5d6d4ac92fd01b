#!/usr/bin/env tclsh
# Projected cost of the whole release from one cell's measured release run.
#
#   tclsh tools/release_projection.tcl PLAN CELL
#
# Reads build/PLAN/NETLIST/direct/progress*.tsv of the runs of CELL alone (make release
# CELLS=CELL), one file a run where a run was stopped and resumed, and prints, for each netlist, the transients and ngspice CPU time that every cell of the plan
# would take at the measured rates. Lattice, step, probe and Z capacitance runs scale with the
# cell's arc states, table points with states times grid entries, interval centres with states
# times grid intervals at the held-out corners. CPU time takes the measured cell's time a
# transient for every cell.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

if {$argc != 2} {
    puts stderr "usage: tclsh tools/release_projection.tcl PLAN CELL"
    exit 2
}
lassign $argv planFile measured
cd $root
set setup [::actis::setup $planFile]
set plan [dict get $setup plan]
set facts [dict get $setup facts]

# States, entries and intervals of a cell
proc shape {plan facts cell} {
    set cellFacts [dict get $facts cells $cell]
    set states [llength [::actis::characterise::arcs_of_cell $cellFacts $cell]]
    set grid [::actis::characterise::cell_grid $plan $cell $cellFacts]
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    return [list $states [expr {$rows * $columns}] [expr {($rows - 1) * ($columns - 1)}]]
}

# Transients and CPU of each stage, summed over the progress files of the netlist's runs (a run
# that was stopped and resumed leaves one file each); a stage counts up to its last line in a file
proc finished {paths} {
    if {[llength $paths] == 0} {
        error "projection: no progress file; run make release CELLS=... first"
    }
    set stages {}
    set total 0
    set totalCpu 0.0
    foreach path $paths {
        set transients 0
        set cpu 0.0
        set last {}
        foreach row [::actis::tsv::read $path {stage points_done points_total transients cpu_s failed final}] {
            dict set last [dict get $row stage] [list [dict get $row transients] [dict get $row cpu_s]]
        }
        dict for {stage pair} $last {
            lassign $pair stageTransients stageCpu
            lassign [expr {[dict exists $stages $stage] ? [dict get $stages $stage] : {0 0.0}}] count seconds
            dict set stages $stage [list [expr {$count + $stageTransients - $transients}] [expr {$seconds + $stageCpu - $cpu}]]
            set transients $stageTransients
            set cpu $stageCpu
        }
        incr total $transients
        set totalCpu [expr {$totalCpu + $cpu}]
    }
    if {$total == 0} {
        error "projection: [join $paths {, }] hold no transients"
    }
    return [list $stages $total $totalCpu]
}

set lines {}
set totalTransients 0
set totalCpu 0.0
foreach netlist [dict keys [dict get $plan netlists]] {
    set paths [lsort [glob -nocomplain [file join build [dict get $plan name] $netlist direct progress*.tsv]]]
    if {[llength $paths] == 0} {
        continue
    }
    set corners [llength [::actis::fit::corners_of $plan $netlist {training heldout direct}]]
    set heldout [llength [::actis::fit::corners_of $plan $netlist heldout]]
    lassign [finished $paths] stages transients cpu
    lassign [shape $plan $facts $measured] states entries intervals

    # Rates of the measured cell
    set perState 0
    set perEntry 0
    set perCentre 0
    dict for {stage pair} $stages {
        lassign $pair count seconds
        if {$stage eq "tables"} {
            set perEntry [expr {$perEntry + $count / double($states * $entries)}]
        } elseif {$stage eq "interval centres"} {
            set perCentre [expr {$perCentre + $count / double($states * $intervals)}]
        } else {
            set perState [expr {$perState + $count / double($states)}]
        }
    }
    set secondsEach [expr {$cpu / $transients}]
    lappend lines "" "$netlist netlist: $measured took $transients transients and [format %.0f $cpu] s of ngspice CPU at $corners corners\
        ([format %.3f $secondsEach] s a transient)." ""
    lappend lines "| Cell | Arc states | Grid entries | Transients | ngspice CPU (s) |" "|---|---|---|---|---|"
    set netlistTransients 0
    # A measured cell that the plan now leaves out of this netlist is shown apart
    if {$measured ni [::actis::plan::cells_of $plan $netlist]} {
        lappend lines "| [string map {sky130_fd_sc_hd__ {}} $measured] (measured, left out of this netlist) | $states | $entries | $transients | [format %.0f $cpu] |"
    }
    foreach cell [::actis::plan::cells_of $plan $netlist] {
        lassign [shape $plan $facts $cell] cellStates cellEntries cellIntervals
        set count [expr {round($cellStates * ($perState + $perEntry * $cellEntries + $perCentre * $cellIntervals))}]
        if {$cell eq $measured} {
            set count $transients
        }
        incr netlistTransients $count
        lappend lines "| [string map {sky130_fd_sc_hd__ {}} $cell] | $cellStates | $cellEntries | $count |\
            [format %.0f [expr {$count * $secondsEach}]] |"
    }
    set netlistCpu [expr {$netlistTransients * $secondsEach}]
    lappend lines "| all cells | | | $netlistTransients | [format %.0f $netlistCpu] |"
    incr totalTransients $netlistTransients
    set totalCpu [expr {$totalCpu + $netlistCpu}]
}
if {[llength $lines] == 0} {
    error "projection: $measured is in no netlist of $planFile"
}
lappend lines "" "Both netlists: $totalTransients transients and [format %.0f $totalCpu] s of ngspice CPU,\
    [format %.1f [expr {$totalCpu / 8.0 / 3600.0}]] hours on 8 cores at one run a core."
puts [join $lines \n]
