# Model-free interpolation of the training corners

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

# Three supplies at three temperatures, every value different
set points {
    1.10 -40 0.90  1.10 25 0.60  1.10 125 0.50
    1.40 -40 0.40  1.40 25 0.35  1.40 125 0.38
    1.80 -40 0.20  1.80 25 0.22  1.80 125 0.27
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

test hand-last-intervals {1.60 V and 100 C, off the grid in both axes and in the last interval of each, against a hand calculation} -body {
    # Lagrange weights at 100 C through -40, 25 and 125 C
    set w0 [expr {(100.0 - 25) * (100 - 125) / ((-40.0 - 25) * (-40 - 125))}]
    set w1 [expr {(100.0 + 40) * (100 - 125) / ((25.0 + 40) * (25 - 125))}]
    set w2 [expr {(100.0 + 40) * (100 - 25) / ((125.0 + 40) * (125 - 25))}]
    set at140 [expr {0.40 * $w0 + 0.35 * $w1 + 0.38 * $w2}]
    set at180 [expr {0.20 * $w0 + 0.22 * $w1 + 0.27 * $w2}]

    # ln y linear in 1/V between 1.40 and 1.80 V
    set fraction [expr {(1 / 1.60 - 1 / 1.40) / (1 / 1.80 - 1 / 1.40)}]
    set expected [expr {exp(log($at140) + $fraction * (log($at180) - log($at140)))}]
    lassign [::actis::interpolate::value $points 1.60 100] value extrapolated
    list [near $value $expected] $extrapolated [format %.5f $expected]
} -result {1 0 0.29686}

test first-intervals {1.20 V and -10 C lie in the first interval of both axes} -body {
    set w0 [expr {(-10.0 - 25) * (-10 - 125) / ((-40.0 - 25) * (-40 - 125))}]
    set w1 [expr {(-10.0 + 40) * (-10 - 125) / ((25.0 + 40) * (25 - 125))}]
    set w2 [expr {(-10.0 + 40) * (-10 - 25) / ((125.0 + 40) * (125 - 25))}]
    set at110 [expr {0.90 * $w0 + 0.60 * $w1 + 0.50 * $w2}]
    set at140 [expr {0.40 * $w0 + 0.35 * $w1 + 0.38 * $w2}]
    set fraction [expr {(1 / 1.20 - 1 / 1.10) / (1 / 1.40 - 1 / 1.10)}]
    set expected [expr {exp(log($at110) + $fraction * (log($at140) - log($at110)))}]
    near [lindex [::actis::interpolate::value $points 1.20 -10] 0] $expected
} -result 1

test training-corner {a training corner gives its own value} -body {
    list [lindex [::actis::interpolate::value $points 1.40 25] 0] [lindex [::actis::interpolate::value $points 1.80 -40] 0]
} -result {0.35 0.2}

test order-free {the order of the points does not matter} -body {
    set triples {}
    foreach {supply temperature y} $points {
        lappend triples [list $supply $temperature $y]
    }
    set reversed [concat {*}[lreverse $triples]]
    expr {[::actis::interpolate::value $points 1.60 100] eq [::actis::interpolate::value $reversed 1.60 100]}
} -result 1

test not-positive {where a value is not positive, y itself is linear in 1/V} -body {
    set signed {1.40 -40 -0.02  1.40 25 -0.01  1.40 125 -0.03  1.80 -40 0.04  1.80 25 0.05  1.80 125 0.02}
    set fraction [expr {(1 / 1.60 - 1 / 1.40) / (1 / 1.80 - 1 / 1.40)}]
    set expected [expr {-0.01 + $fraction * (0.05 + 0.01)}]
    near [lindex [::actis::interpolate::value $signed 1.60 25] 0] $expected
} -result 1

test below-range {below the lowest training supply the two lowest are extended, and it says so} -body {
    set fraction [expr {(1 / 1.00 - 1 / 1.10) / (1 / 1.40 - 1 / 1.10)}]
    set expected [expr {exp(log(0.60) + $fraction * (log(0.35) - log(0.60)))}]
    lassign [::actis::interpolate::value $points 1.00 25] value extrapolated
    list [near $value $expected] $extrapolated [expr {$value > 0.60}]
} -result {1 1 1}

test above-range {above the highest training supply the two highest are extended} -body {
    lassign [::actis::interpolate::value $points 1.95 25] value extrapolated
    list $extrapolated [expr {$value < 0.22}]
} -result {1 1}

test one-supply {one training supply is not enough} -body {
    ::actis::interpolate::value {1.40 -40 0.40 1.40 25 0.35} 1.20 25
} -returnCodes error -result {interpolation: 1 training supplies, at least two are needed}

test one-temperature {one temperature at a supply is not enough} -body {
    ::actis::interpolate::value {1.40 25 0.35 1.80 -40 0.20 1.80 25 0.22} 1.60 25
} -returnCodes error -result {interpolation: 1 training temperature at 1.40 V, at least two are needed}

test garbled {a value that is not a number fails} -body {
    ::actis::interpolate::value {1.40 25 fast 1.80 25 0.22} 1.60 25
} -returnCodes error -result {interpolation: 'fast' is not a number}

test tables-at {every entry of a table in the fitted columns, with no model domain} -body {
    set corners [lmap name {tt_n40C_1v40 tt_025C_1v40 tt_125C_1v40 tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80} {::actis::plan::parse_corner $name}]
    set values {}
    foreach {supply temperature y} [lrange $points 9 end] {
        lappend values [list [list $y [expr {2 * $y}]] [list [expr {3 * $y}] [expr {4 * $y}]]]
    }
    set tables [dict create {cell Y A negative_unate cell_rise} [dict create index_1 {0.1 0.5} index_2 {0.001 0.01} values $values]]
    set rows [::actis::interpolate::tables_at $tables $corners [::actis::plan::parse_corner tt_100C_1v60]]
    set last [lindex $rows end]
    list [llength $rows] [dict get $last index_1] [dict get $last index_2] [dict get $last slew] [dict get $last load] \
        [near [dict get $last value] [expr {4 * [lindex [::actis::interpolate::value $points 1.60 100] 0]}]] [dict get $last overdrive]
} -result {4 1 1 0.5 0.01 1 Inf}

cleanupTests
