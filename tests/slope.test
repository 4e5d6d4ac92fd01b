# Switching-threshold slope form of the fit

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

# The twelve training corners of the ci plan
set trainingNames {}
foreach supply {1v10 1v25 1v40 1v80} {
    foreach temperature {n40C 025C 125C} {
        lappend trainingNames tt_${temperature}_$supply
    }
}
set training [lmap name $trainingNames {::actis::plan::parse_corner $name}]
set known {1.4 0.45 -0.0012 1.2}

# Values of one entry at the given corners
proc values {parameters slope scale corners} {
    lmap corner $corners {
        ::actis::alpha::value $parameters $slope $scale [dict get $corner supply] [dict get $corner temperature]
    }
}

# Largest relative difference of a fitted item from given values
proc largestRelative {item corners ys} {
    set largest 0.0
    foreach corner $corners y $ys {
        set value [::actis::fit::alpha_part $item [dict get $corner supply] [dict get $corner temperature]]
        set largest [expr {max($largest, abs($value - $y) / abs($y))}]
    }
    return $largest
}

test ramp-hand {the switching-threshold slope part against a hand calculation} -body {
    # S = 0.6 ns, V_S(T) = 0.85 V - 0.8 mV/C (T - 25) at 100 C and 1.25 V: V_S = 0.79 V, so
    # 0.6 x (0.79 / 1.25 - 0.5) = 0.0792 ns
    format %.6f [::actis::alpha::ramp $known {0.6 0.51 -0.00048} 0.3 1.25 100]
} -result 0.079200

test ramp-old-form {a slope of one number is S sigma} -body {
    format %.6f [::actis::alpha::ramp $known 0.6 0.3 1.25 100]
} -result 0.180000

test toy-recovered {an entry built from known parameters with the switching-threshold form is recovered within 1% at every corner} -body {
    set slope {0.6 0.51 -0.00048}
    set ys [values $known $slope 0.02 $training]
    set fit [::actis::fit::entry $training [list $ys] threshold]
    set item [dict create parameters [dict get $fit parameters] coefficients [lindex [dict get $fit coefficients] 0] smooth 0]

    # Training corners and two corners between them
    set between [lmap name {tt_n40C_1v20 tt_000C_1v20 tt_100C_1v60} {::actis::plan::parse_corner $name}]
    list [expr {[largestRelative $item $training $ys] < 0.01}] \
        [expr {[largestRelative $item $between [values $known $slope 0.02 $between]] < 0.01}]
} -result {1 1}

test toy-old-form {a table whose slope part is exactly S sigma is fitted by threshold no worse than by entry} -body {
    # Two entries of one table, made by the present form
    set values {}
    foreach corner $training {
        set row {}
        foreach slope {0.3 0.9} scale {0.02 0.005} {
            lappend row [::actis::alpha::value $known $slope $scale [dict get $corner supply] [dict get $corner temperature]]
        }
        lappend values [list $row]
    }
    set worst {}
    foreach variant {entry threshold} {
        set fit [::actis::fit::table $training $values $variant]
        lappend worst [::tcl::mathfunc::max {*}[lmap {position item} [dict get $fit entries] {dict get $item worst}]]
    }
    lassign $worst entryWorst thresholdWorst
    list [expr {$thresholdWorst <= $entryWorst + 1e-6}] [expr {$thresholdWorst < 0.01}]
} -result {1 1}

# A nearly collinear entry: with alpha 1, V_T 0.1 V, k_T 0 and m 0, g = V / (V - 0.1) lies close
# to 1 + 0.1 / V, inside the span of the ramp columns. The values bend where no term does.
set collinearParameters {1.0 0.1 0.0 0.0}
set collinearValues {0.2938 0.1978 0.2062 0.2166 0.2373 0.2489 0.2380 0.2614 0.2924 0.2011 0.2232 0.2500}

proc termRatio {solution} {
    lassign $solution slope offset drift scale
    set largest [::tcl::mathfunc::max {*}$::collinearValues]
    set ratio 0.0
    foreach corner $::training {
        set supply [dict get $corner supply]
        set temperature [dict get $corner temperature]
        lassign [::actis::alpha::terms $::collinearParameters $supply $temperature] sigma load
        foreach term [list [expr {0.5 * $slope}] [expr {$offset / $supply}] [expr {$drift * ($temperature - 25.0) / $supply}] \
                [expr {$scale * $load}]] {
            set ratio [expr {max($ratio, abs($term) / $largest)}]
        }
    }
    return $ratio
}

proc collinearSolve {limit} {
    set saved $::actis::fit::termLimit
    set ::actis::fit::termLimit $limit
    ::actis::fit::Load $::training [list $::collinearValues] threshold
    lassign [::actis::fit::Terms {*}$::collinearParameters] sigmas loads
    set solution [::actis::fit::SolveThreshold [lindex $::actis::fit::P(fixed) 0] $loads $::collinearValues \
        [lindex $::actis::fit::P(weights) 0] [lindex $::actis::fit::P(largest) 0] [lindex [::actis::fit::Largest $loads] 0]]
    set ::actis::fit::termLimit $saved
    return $solution
}

proc between {solution} {
    lassign $solution slope offset drift scale
    set item [dict create parameters $::collinearParameters coefficients [list [list $slope $offset $drift] $scale] smooth 0]
    lmap {supply temperature} {1.20 -40 1.20 0 1.60 100} {::actis::fit::alpha_part $item $supply $temperature}
}

test collinear-free {without the limit the nearly collinear entry takes huge terms that cancel} -body {
    expr {[termRatio [collinearSolve 1e12]] > 100}
} -result 1

test collinear-limited {with the limit every term stays within ten times the largest value and the entry stays within its training range between corners} -body {
    set solution [collinearSolve $::actis::fit::termLimit]
    set least [::tcl::mathfunc::min {*}$collinearValues]
    set greatest [::tcl::mathfunc::max {*}$collinearValues]
    list [expr {[termRatio $solution] <= $::actis::fit::termLimit * (1 + 1e-9)}] \
        {*}[lmap value [between $solution] {expr {$value >= $least && $value <= $greatest}}]
} -result {1 1 1 1}

test box-kkt {the bounded solve of a convex problem returns the optimum on the box} -body {
    # Minimum of (x - 3)^2 + (y + 1)^2 + (x - y)^2 with |x|, |y| <= 1 lies at x = 1, y = 0
    set matrix {{2.0 -1.0} {-1.0 2.0}}
    set vector {3.0 -1.0}
    lmap value [::actis::fit::BoxSolve $matrix $vector {1.0 1.0}] {format %.6f $value}
} -result {1.000000 0.000000}

test box-collinear {a singular system has no solution} -body {
    ::actis::fit::BoxSolve {{1.0 2.0} {2.0 4.0}} {1.0 2.0} {1.0 1.0}
} -result {}

# Fit file of the switching-threshold form
set fitFolder [makeDirectory slope_fit]
set fitTraining [list [::actis::plan::parse_corner tt_025C_1v10] [::actis::plan::parse_corner tt_025C_1v80]]
proc writeFit {variant slope offset drift {columns ""}} {
    global fitFolder
    if {$columns eq ""} {
        set columns $::actis::fit::entryColumns
    }
    set row [list made_up__inv Y A negative_unate cell_fall $variant 0 0 0.5 0.001 1.4 0.45 -0.0012 1.2 $slope $offset $drift 0.02 0.5 100]
    set kept {}
    foreach column $::actis::fit::entryColumns value $row {
        if {$column in $columns} {
            lappend kept $value
        }
    }
    ::actis::tsv::write [file join $fitFolder made_up__inv.tsv] $columns [list $kept]
    ::actis::tsv::write [file join $fitFolder residuals.tsv] $::actis::fit::residualColumns {}
}

test file-read-back {a switching-threshold entry read back gives its value} -body {
    # 0.6 x (0.85 / 1.25 - 0.5) = 0.108 ns, plus 0.02 g
    writeFit threshold 0.6 0.51 0.0
    set fits [::actis::fit::load_fit $fitFolder made_up__inv $fitTraining]
    set item [dict get $fits {made_up__inv Y A negative_unate cell_fall} entries {0 0}]
    lassign [::actis::alpha::terms $known 1.25 25] sigma load
    format %.6f [expr {[::actis::fit::alpha_part $item 1.25 25] - 0.02 * $load}]
} -result 0.108000

test file-garbled {a slope parameter that is not a number fails, naming it} -body {
    writeFit threshold 0.6 0.51x 0.0
    ::actis::fit::load_fit $fitFolder made_up__inv $fitTraining
} -returnCodes error -match glob -result {*made_up__inv.tsv:2: slope_offset '0.51x' is not a number}

test file-missing {a fit file without a slope parameter fails, naming it} -body {
    writeFit threshold 0.6 0.51 0.0 [lsearch -all -inline -not -exact $::actis::fit::entryColumns slope_drift]
    ::actis::fit::load_fit $fitFolder made_up__inv $fitTraining
} -returnCodes error -match glob -result {*made_up__inv.tsv:1: column 'slope_drift' is missing}

test file-shift-elsewhere {a threshold shift on a variant without one fails, naming the entry} -body {
    writeFit entry 0.6 0.51 0.0
    ::actis::fit::load_fit $fitFolder made_up__inv $fitTraining
} -returnCodes error -match glob -result {*slope_offset of made_up__inv Y-A cell_fall \[0,0\] is 0.51, but variant entry has no threshold shift}

test plan-threshold {the plan reader takes the switching-threshold variants} -setup {
    set path [makeFile "process tt\nkit sky130_fd_sc_hd\nmodel libs.tech/combined/sky130.lib.spice\nsupplies 1.8\ntemperatures 25\ncells sky130_fd_sc_hd__inv_1\nnetlist kit -direct tt_025C_1v80\nfit -rise threshold -fall threshold+residual -transition entry\n" slope_plan.tcl]
} -body {
    dict get [::actis::plan::read $path] fit
} -cleanup {
    removeFile slope_plan.tcl
} -result {rise threshold fall threshold+residual transition entry}

cleanupTests
