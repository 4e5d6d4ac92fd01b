# Bilinear interpolation and the midpoint bound of the grid study

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

# f = 1 + 2x + 3y + 5xy on a 3 x 3 table, so every entry differs and bilinear is exact
set index1 {0.0 1.0 3.0}
set index2 {0.0 2.0 4.0}
set values {}
foreach x $index1 {
    set row {}
    foreach y $index2 {
        lappend row [expr {1 + 2 * $x + 3 * $y + 5 * $x * $y}]
    }
    lappend values $row
}
proc exact {x y} { expr {1 + 2 * $x + 3 * $y + 5 * $x * $y} }

test bilinear-first {off the grid in both axes, first interval} -body {
    expr {abs([::actis::grid::bilinear $index1 $index2 $values 0.25 0.5] - [exact 0.25 0.5]) < 1e-12}
} -result 1

test bilinear-last {off the grid in both axes, last interval} -body {
    expr {abs([::actis::grid::bilinear $index1 $index2 $values 2.5 3.5] - [exact 2.5 3.5]) < 1e-12}
} -result 1

test bilinear-axes {rows follow index_1: swapping the axes gives another value} -body {
    list [::actis::grid::bilinear $index1 $index2 $values 3.0 0.0] [::actis::grid::bilinear $index1 $index2 $values 0.0 3.0]
} -result {7.0 10.0}

test bilinear-grid-point {on a grid point the table value comes back} -body {
    ::actis::grid::bilinear $index1 $index2 $values 1.0 4.0
} -result 35.0

test bilinear-outside {a point beyond the index fails} -body {
    ::actis::grid::bilinear $index1 $index2 $values 3.5 1.0
} -returnCodes error -match glob -result {slew 3.5 lies outside the index*}

test midpoint-relative {2.49% passes and 2.51% misses at a 100 ps entry, in both senses} -body {
    list [::actis::grid::Misses 100e-12 102.49e-12] [::actis::grid::Misses 100e-12 102.51e-12] \
        [::actis::grid::Misses 100e-12 97.51e-12] [::actis::grid::Misses 100e-12 97.49e-12]
} -result {0 1 0 1}

test midpoint-absolute {0.99 ps passes and 1.01 ps misses at a 10 ps entry} -body {
    list [::actis::grid::Misses 10e-12 10.99e-12] [::actis::grid::Misses 10e-12 11.01e-12] \
        [::actis::grid::Misses -10e-12 -11.01e-12]
} -result {0 1 1}

test half-position {a half position is the midpoint of its interval} -body {
    list [::actis::points::index_value {0.01 0.03 0.07} 1.5] [::actis::points::index_value {0.01 0.03 0.07} 2]
} -result {0.05 0.07}

test half-position-outside {a half position past the last interval fails} -body {
    ::actis::points::index_value {0.01 0.03 0.07} 2.5
} -returnCodes error -match glob -result {*not the midpoint of an interval}

test cap-keeps-old {an axis over the limit keeps every old value and the new ones in the widest intervals} -body {
    list [::actis::grid::Cap {0.01 0.1 1.0} {0.01 0.03 0.05 0.1 0.5 1.0} 4] \
        [::actis::grid::Cap {0.01 0.1 1.0} {0.01 0.03 0.05 0.1 0.5 1.0} 5]
} -result {{0.01 0.1 0.5 1.0} {0.01 0.05 0.1 0.5 1.0}}

cleanupTests
