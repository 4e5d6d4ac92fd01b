# Step from the halving test, and the time constant read off the probe lattice

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

# Halving test on one probe of one cell and corner

proc runs {coarseDelay fineDelay {transition 50e-12}} {
    set key {cell tt}
    set id {arc tt 0 0 rise}
    return [dict create \
        25 [dict create $key [dict create $id [dict create delay $coarseDelay transition $transition]]] \
        50 [dict create $key [dict create $id [dict create delay $fineDelay transition $transition]]]]
}

proc within {coarseDelay fineDelay} {
    lindex [::actis::characterise::HalvingChange [runs $coarseDelay $fineDelay] 25 50 {cell tt}] 1
}

test halving-relative {0.49% passes and 0.51% fails at a 100 ps delay, the coarse step slower or faster} -body {
    list [within 100.49e-12 100e-12] [within 100.51e-12 100e-12] [within 99.51e-12 100e-12] [within 99.49e-12 100e-12]
} -result {1 0 1 0}

test halving-absolute {0.19 ps passes and 0.21 ps fails at a 10 ps delay, in both senses} -body {
    list [within 10.19e-12 10e-12] [within 10.21e-12 10e-12] [within 9.81e-12 10e-12] [within 9.79e-12 10e-12]
} -result {1 0 1 0}

test halving-transition {a slew that moves past the bound fails although the delay holds} -body {
    set moved [dict create \
        25 [dict create {cell tt} [dict create {arc tt 0 0 rise} [dict create delay 100e-12 transition 101e-12]]] \
        50 [dict create {cell tt} [dict create {arc tt 0 0 rise} [dict create delay 100e-12 transition 100e-12]]]]
    lassign [::actis::characterise::HalvingChange $moved 25 50 {cell tt}] worst within
    list [format %.4f $worst] $within
} -result {0.0100 0}

test halving-worst {the worst of two probes is reported, whichever comes first} -body {
    set first [dict create {arc tt 0 0 rise} {delay 100.3e-12 transition 50e-12} {arc tt 6 6 rise} {delay 200.2e-12 transition 80e-12}]
    set second [dict create {arc tt 6 6 rise} {delay 200.2e-12 transition 80e-12} {arc tt 0 0 rise} {delay 100.3e-12 transition 50e-12}]
    set fine [dict create {arc tt 0 0 rise} {delay 100e-12 transition 50e-12} {arc tt 6 6 rise} {delay 200e-12 transition 80e-12}]
    list [format %.4f [lindex [::actis::characterise::HalvingChange [dict create 25 [dict create k $first] 50 [dict create k $fine]] 25 50 k] 0]] \
        [format %.4f [lindex [::actis::characterise::HalvingChange [dict create 25 [dict create k $second] 50 [dict create k $fine]] 25 50 k] 0]]
} -result {0.0030 0.0030}

test halving-missing {a probe missing at either step gives no answer} -body {
    set partial [runs 100e-12 100e-12]
    dict set partial 50 {cell tt} {}
    list [::actis::characterise::HalvingChange $partial 25 50 {cell tt}] \
        [::actis::characterise::HalvingChange [runs 100e-12 100e-12] 25 100 {cell tt}]
} -result {{} {}}

# Halving test of inv_1 at two corners, with the runs stubbed. Delays and slews move by 2 ps from
# one divisor to the next up to 400, far past a tenth of the bound (0.5 ps at 100 ps), and by the
# given last move from 400 to 800.

set scratch [makeDirectory step_cases]
set ::actis::cache::root [file join $scratch cache]
set setup [::actis::setup [file join $root tests cases plans inv_two_temperatures.tcl]]
set cell sky130_fd_sc_hd__inv_1
set context [::actis::characterise::context [dict get $setup plan] kit [dict create \
    facts [dict get $setup facts] model [dict get $setup model] version ngspice-45 jobs 1 run_folder [file join $scratch run] \
    netlists [dict create $cell [::actis::characterise::kit_netlist [::actis::kit::spice_file sky130_fd_sc_hd] $cell [file join $scratch netlist]]]]]
set groups {}
foreach arcId [dict get $context arc_ids] {
    dict lappend groups [::actis::points::group_key [dict get $context arcs $arcId]] $arcId
}
set scales {}
dict for {groupKey members} $groups {
    set grid [dict get $context grids $cell]
    set lattice {}
    foreach {i j} [::actis::characterise::StepProbes $context $cell] {
        lappend lattice [lindex [dict get $grid index_1] $i] [lindex [dict get $grid index_2] $j] 100e-12
    }
    foreach corner {tt_025C_1v80 tt_100C_1v80} {
        dict set scales $groupKey $corner [dict create rise $lattice fall $lattice]
    }
}

proc stepStudy {lastMove} {
    global context groups scales
    set ::lastMove $lastMove
    rename ::actis::points::run ::actis::points::run_kept
    proc ::actis::points::run {context points {stage ""}} {
        set offsets [dict create 25 10e-12 50 8e-12 100 6e-12 200 4e-12 400 2e-12 800 [expr {2e-12 - $::lastMove}]]
        set results {}
        foreach point $points {
            set offset [dict get $offsets [dict get $point divisor]]
            dict set results [::actis::points::id $point] \
                [dict create point $point values [dict create delay [expr {100e-12 + $offset}] transition [expr {60e-12 + $offset}]]]
        }
        return [dict create results $results failures {}]
    }
    try {
        set study [::actis::characterise::StepStudy $context $groups $scales]
    } finally {
        rename ::actis::points::run {}
        rename ::actis::points::run_kept ::actis::points::run
    }
    return [list [dict get $study divisors] [dict keys [dict get $study failures]] [lsort -unique [lmap row [dict get $study rows] {lrange $row 2 end}]]]
}

test halving-last-pair {a cell and corner that pass only between 400 and 800 take 800, and one that passes nowhere fails} -body {
    list [stepStudy 0.1e-12] [stepStudy 1e-12]
} -result [list [list [list $cell {tt_025C_1v80 800 tt_100C_1v80 800}] {} {{800 0.001616 ok}}] \
    [list {} [list $cell@tt_025C_1v80\ step $cell@tt_100C_1v80\ step] {{800 {} {not converged}}}]]

# Divisors from the plan's step study, checked by halving at the centre with the same stubbed runs

proc stepCheck {planSteps lastMove} {
    global context groups scales
    set ::lastMove $lastMove
    rename ::actis::points::run ::actis::points::run_kept
    proc ::actis::points::run {context points {stage ""}} {
        set offsets [dict create 25 10e-12 50 8e-12 100 6e-12 200 4e-12 400 2e-12 800 [expr {2e-12 - $::lastMove}] 1600 [expr {2e-12 - $::lastMove}]]
        set results {}
        foreach point $points {
            lappend ::checkedPositions [list [dict get $point i] [dict get $point j] [dict get $point divisor]]
            set offset [dict get $offsets [dict get $point divisor]]
            dict set results [::actis::points::id $point] \
                [dict create point $point values [dict create delay [expr {100e-12 + $offset}] transition [expr {60e-12 + $offset}]]]
        }
        return [dict create results $results failures {}]
    }
    set ::checkedPositions {}
    try {
        set check [::actis::characterise::StepCheck $context $groups $scales $planSteps]
        set ::checkPositions $::checkedPositions
        set study [::actis::characterise::StepStudy $context $groups $scales $planSteps]
    } finally {
        rename ::actis::points::run {}
        rename ::actis::points::run_kept ::actis::points::run
    }
    return [list [dict get $check divisors] [dict keys [dict get $check failures]] [dict get $study divisors]]
}

test step-check-holds {a plan divisor whose halving moves less than a tenth of the bound at the centre is taken} -body {
    stepCheck [dict create $cell {tt_025C_1v80 400 tt_100C_1v80 400}] 0.1e-12
} -result [list [list $cell {tt_025C_1v80 400 tt_100C_1v80 400}] {} {}]

test step-check-fails {a plan divisor whose halving moves more fails its cell and corner} -body {
    lrange [stepCheck [dict create $cell {tt_025C_1v80 400}] 1e-12] 0 1
} -result [list {} [list "$cell@tt_025C_1v80 step"]]

test step-check-centre {the check runs at the centre of the grid only, at the divisor and twice it} -body {
    stepCheck [dict create $cell {tt_025C_1v80 200}] 0.1e-12
    lsort -unique $::checkPositions
} -result {{3 3 200} {3 3 400}}

test step-check-partial {a corner without a plan divisor takes the halving test, and the other is not studied again} -body {
    set outcome [stepCheck [dict create $cell {tt_025C_1v80 400}] 0.1e-12]
    list [lindex $outcome 0] [lindex $outcome 2]
} -result [list [list $cell {tt_025C_1v80 400}] [list $cell {tt_100C_1v80 800}]]

test step-merge {a cell's planned and studied corners are both kept, in either order of the corners} -body {
    list [::actis::characterise::merge_steps {inv {tt_025C_1v80 400}} {inv {tt_100C_1v80 800} buf {tt_025C_1v80 200}}] \
        [::actis::characterise::merge_steps {inv {tt_100C_1v80 800}} {inv {tt_025C_1v80 400}}]
} -result {{inv {tt_025C_1v80 400 tt_100C_1v80 800} buf {tt_025C_1v80 200}} {inv {tt_100C_1v80 800 tt_025C_1v80 400}}}

# Time constant between lattice points: log T = 1 + 0.3 ln s + 0.5 ln c + 0.1 ln s ln c is
# bilinear in the logarithms, so the interpolation is exact and every lattice value differs

proc exactScale {slew load} {
    expr {1e-10 * exp(1 + 0.3 * log($slew) + 0.5 * log($load) + 0.1 * log($slew) * log($load))}
}
set lattice {}
foreach slew {0.01 0.1 1.5} {
    foreach load {0.0005 0.005 0.08} {
        lappend lattice $slew $load [exactScale $slew $load]
    }
}
proc scaleError {slew load} {
    global lattice
    expr {abs([::actis::points::TimeScale $lattice $slew $load] / [exactScale $slew $load] - 1)}
}

test timescale-first {off the lattice in both axes, first interval} -body {
    expr {[scaleError 0.03 0.001] < 1e-12}
} -result 1

test timescale-last {off the lattice in both axes, last interval} -body {
    expr {[scaleError 0.9 0.05] < 1e-12}
} -result 1

test timescale-order {the lattice may come in any order} -body {
    set reversed [concat {*}[lreverse [lmap {x y value} $lattice {list $x $y $value}]]]
    expr {abs([::actis::points::TimeScale $reversed 0.9 0.05] / [exactScale 0.9 0.05] - 1) < 1e-12}
} -result 1

test timescale-clamped {a point past the lattice takes the value at its edge} -body {
    expr {abs([::actis::points::TimeScale $lattice 2.0 0.08] / [exactScale 1.5 0.08] - 1) < 1e-12}
} -result 1

test timescale-garbled {a lattice with a value that is not positive fails} -body {
    ::actis::points::TimeScale [lreplace $lattice 2 2 0.0] 0.03 0.001
} -returnCodes error -match glob -result {*is not a positive number}

test timescale-incomplete {a lattice with a point missing fails} -body {
    ::actis::points::TimeScale [lrange $lattice 3 end] 0.03 0.001
} -returnCodes error -match glob -result {*not complete*}

cleanupTests
