# Decks of the point engine: how an arc's points are split into runs, and the order of runs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

test chunk-at-limit {2,000 points at a limit of 2,000 make one deck, 2,001 make two of 1,001 and 1,000} -body {
    list [::actis::points::chunk_sizes 2000 2000] [::actis::points::chunk_sizes 2001 2000]
} -result {2000 {1001 1000}}

test chunk-equal {6,240 points make four decks of 1,560 and 3,841 make two that differ by one} -body {
    list [::actis::points::chunk_sizes 6240 2000] [::actis::points::chunk_sizes 3841 2000]
} -result {{1560 1560 1560 1560} {1921 1920}}

test chunk-few {one point makes one deck and none makes none} -body {
    list [::actis::points::chunk_sizes 1 2000] [::actis::points::chunk_sizes 0 2000]
} -result {1 {}}

test chunk-sum {the sizes of 1 to 5,000 points add up to the count, none above the limit, none differing by more than one} -body {
    set bad {}
    for {set count 1} {$count <= 5000} {incr count 7} {
        set sizes [::actis::points::chunk_sizes $count 600]
        if {[tcl::mathop::+ {*}$sizes] != $count || [tcl::mathfunc::max {*}$sizes] > 600
                || [tcl::mathfunc::max {*}$sizes] - [tcl::mathfunc::min {*}$sizes] > 1} {
            lappend bad $count
        }
    }
    set bad
} -result {}

test longest-first-orders {most time steps run first, whichever order the jobs came in} -body {
    list [::actis::points::longest_first {{10.0 0} {30.0 1} {20.0 2}}] \
        [::actis::points::longest_first {{30.0 0} {10.0 1} {20.0 2}}]
} -result {{1 2 0} {0 2 1}}

test longest-first-ties {jobs of equal cost keep the order they were made in} -body {
    ::actis::points::longest_first {{5.0 0} {9.0 1} {5.0 2} {5.0 3}}
} -result {1 0 2 3}

test longest-first-garbled {a cost that is not a number is an error} -body {
    ::actis::points::longest_first {{5.0 0} {many 1}}
} -returnCodes error -match glob -result {*expected floating-point number*}

cleanupTests
