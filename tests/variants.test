# Held-out errors of the fit variants: summary, file checks and one tiny fit

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set trainingNames {tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_n40C_1v40 tt_025C_1v40 tt_125C_1v40 tt_n40C_1v10 tt_025C_1v10 tt_125C_1v10}
set heldoutNames {tt_100C_1v80 tt_n40C_1v20 tt_125C_1v20}
set training [lmap name $trainingNames {::actis::plan::parse_corner $name}]
set heldout [lmap name $heldoutNames {::actis::plan::parse_corner $name}]

proc variantRow {base corner pin table i direct alpha residual overdrive} {
    dict create cell sky130_fd_sc_hd__inv_1 pin $pin related_pin A sense negative_unate table $table base $base \
        index_1 $i index_2 0 slew 0.01 load 0.0005 corner $corner direct $direct alpha $alpha residual $residual overdrive $overdrive
}

proc figures {summary key} {
    set figures [dict get $summary $key]
    set median [dict get $figures median]
    if {$median ne ""} {
        set median [format %.4f $median]
    }
    set worst [dict get $figures worst]
    if {$worst ne ""} {
        set worst [list [format %.4f [lindex $worst 0]] [lindex $worst 1 1] [lindex $worst 2] [lindex $worst 3]]
    }
    list [dict get $figures points] [dict get $figures outside] [dict get $figures within] $median $worst \
        "[dict get $figures arc_passes] of [dict get $figures arcs]"
}

# Hand calculation, bound 5 ps at 100 ps, 2 ps at 10 ps and 10 ps at 200 ps:
#   entry          at tt_100C_1v80: errors 0.4 1.6 0.75 3.0 on pin A, 0 on pin B
#   entry+residual at tt_100C_1v80: errors 0 0.8 1.25 0.5 on pin A, 0 on pin B
#   at tt_n40C_1v20 pin A is outside the domain, and pin B is exact (entry) or 2.0 (entry+residual)
proc handRows {} {
    list [variantRow entry tt_100C_1v80 A cell_rise 0 0.1 0.102 0.1 0.5] \
        [variantRow entry tt_100C_1v80 A cell_rise 1 0.1 0.108 0.104 0.5] \
        [variantRow entry tt_100C_1v80 A cell_rise 2 0.01 0.0115 0.0125 0.5] \
        [variantRow entry tt_100C_1v80 A cell_rise 3 0.2 0.23 0.205 0.5] \
        [variantRow entry tt_100C_1v80 B cell_rise 0 0.1 0.1 0.1 0.5] \
        [variantRow entry tt_n40C_1v20 A cell_rise 0 0.1 0.1 0.1 0.05] \
        [variantRow entry tt_n40C_1v20 B cell_rise 0 0.1 0.1 0.11 0.5]
}

test summary-corner {counts, median, worst and passing arcs at one corner} -body {
    set summary [::actis::variants::summarise [handRows]]
    list [figures $summary {entry rise tt_100C_1v80}] [figures $summary {entry+residual rise tt_100C_1v80}]
} -result {{5 0 3 0.7500 {3.0000 A tt_100C_1v80 3} {1 of 2}} {5 0 4 0.5000 {1.2500 A tt_100C_1v80 2} {1 of 2}}}

test summary-outside {a point outside the domain counts apart and fails its arc} -body {
    set summary [::actis::variants::summarise [handRows]]
    list [figures $summary {entry rise tt_n40C_1v20}] [figures $summary {entry+residual rise tt_n40C_1v20}]
} -result {{2 1 1 0.0000 {0.0000 B tt_n40C_1v20 0} {1 of 2}} {2 1 0 2.0000 {2.0000 B tt_n40C_1v20 0} {0 of 2}}}

test summary-all-corners {over all corners an arc passes only when it passes at each corner; even count takes the mean median} -body {
    set summary [::actis::variants::summarise [handRows]]
    list [figures $summary {entry rise all}] [figures $summary {entry+residual rise all}]
} -result {{7 1 4 0.5750 {3.0000 A tt_100C_1v80 3} {1 of 2}} {7 1 4 0.6500 {2.0000 B tt_n40C_1v20 0} {0 of 2}}}

test summary-base-only {a row gives only the variants of its own base form} -body {
    set summary [::actis::variants::summarise [handRows]]
    lsort [dict keys $summary]
} -result {{entry rise all} {entry rise tt_100C_1v80} {entry rise tt_n40C_1v20} {entry+residual rise all} {entry+residual rise tt_100C_1v80} {entry+residual rise tt_n40C_1v20}}

test worst-either-order {the larger of two unequal errors is the worst, in either order} -body {
    set small [variantRow shared tt_125C_1v20 A cell_fall 0 0.1 0.11 0.1 0.5]
    set large [variantRow shared tt_125C_1v20 A cell_fall 1 0.1 0.115 0.1 0.5]
    lmap rows [list [list $small $large] [list $large $small]] {
        lindex [figures [::actis::variants::summarise $rows] {shared fall tt_125C_1v20}] 4
    }
} -result {{3.0000 A tt_125C_1v20 1} {3.0000 A tt_125C_1v20 1}}

test bound-edge {an error of 0.9999 is within the bound and 1.0001 is not} -body {
    set inside [variantRow plain tt_100C_1v80 A rise_transition 0 0.1 0.1049995 - 0.5]
    set outside [variantRow plain tt_100C_1v80 A rise_transition 1 0.1 0.1050005 - 0.5]
    list [figures [::actis::variants::summarise [list $inside]] {plain transition tt_100C_1v80}] \
        [figures [::actis::variants::summarise [list $inside $outside]] {plain transition tt_100C_1v80}]
} -result {{1 0 1 0.9999 {0.9999 A tt_100C_1v80 0} {1 of 1}} {2 0 1 1.0000 {1.0001 A tt_100C_1v80 1} {0 of 1}}}

test domain-edge {an overdrive just below 0.1 V is outside the domain, 0.1 V is inside, and no value is outside} -body {
    set rows [list [variantRow plain tt_100C_1v80 A cell_fall 0 0.1 0.1 - 0.0999] \
        [variantRow plain tt_100C_1v80 B cell_fall 0 0.1 0.1 - 0.1] \
        [variantRow plain tt_100C_1v80 Y cell_fall 0 0.1 - - -0.2]]
    figures [::actis::variants::summarise $rows] {plain fall tt_100C_1v80}
} -result {3 2 1 0.0000 {0.0000 B tt_100C_1v80 0} {1 of 3}}

test describe-worst {the worst error names the arc, entry, corner and signed difference} -body {
    ::actis::variants::Describe {3.0 {sky130_fd_sc_hd__inv_1 Y A negative_unate cell_rise} tt_125C_1v20 12 0 1.5 0.0005 0.2 0.23}
} -result {3.00 (inv_1 Y-A cell_rise [12,0] at 1.5 ns and 0.5 fF, tt_125C_1v20, 230.0 ps against 200.0 ps, +15.0%)}

test report-chosen {the chosen variant of each class is marked, and a missing variant fails} -body {
    set rows {}
    foreach base $::actis::fit_study::bases {
        foreach table {cell_rise cell_fall rise_transition} {
            lappend rows [variantRow $base tt_100C_1v80 A $table 0 0.1 0.102 0.101 0.5]
        }
    }
    set summary [::actis::variants::summarise $rows]
    set choice {rise entry fall entry transition smooth+residual}
    set lines [::actis::variants::report $summary $choice [lrange $::heldout 0 0] note plans/ci.tcl {7 x 7} 10 1.0 1.0 1]
    set chosen [lsearch -all -inline -glob $lines {| \*\**}]
    set failed [catch {::actis::variants::report [dict remove $summary {plain rise all}] $choice [lrange $::heldout 0 0] \
        note plans/ci.tcl {7 x 7} 10 1.0 1.0 1} message]
    list [llength $chosen] [string match {| \*\*entry\*\* (chosen) | 1 of 1 | 1 of 1 | 0 | 0.40 | 0.40 (*} [lindex $chosen 0]] \
        [string match {| \*\*smooth+residual\*\* (chosen) |*0.20 | 0.20 (*} [lindex $chosen end]] $failed $message
} -result {6 1 1 1 {fit variants: no held-out result for plain on rise arcs at all}}

# Training and validation folders
proc writeCase {folder corner rows} {
    file mkdir $folder
    ::actis::tsv::write [file join $folder $corner.tsv] [::actis::liberty_write::table_columns] $rows
}
proc caseRow {corner pin i j value} {
    list $corner sky130_fd_sc_hd__inv_1 Y $pin negative_unate cell_rise $i $j [expr {0.01 * ($i + 1)}] [expr {0.001 * ($j + 1)}] $value A
}
set inverterFacts {cells {sky130_fd_sc_hd__inv_1 {pins {A {direction input} Y {direction output function !A}}}}}
proc writeFolders {folder {heldoutValue 0.1}} {
    writeCase [file join $folder direct] tt_025C_1v80 [list [caseRow tt_025C_1v80 A 0 0 0.1] [caseRow tt_025C_1v80 A 0 1 0.2]]
    writeCase [file join $folder validation] tt_100C_1v80 [list [caseRow tt_100C_1v80 A 0 0 0.1] [caseRow tt_100C_1v80 A 0 1 $heldoutValue]]
}

test load-both {training and validation tables of the same arcs} -setup {
    set folder [makeDirectory variants_load]
    writeFolders $folder
} -body {
    set loaded [::actis::variants::load $folder tt_025C_1v80 tt_100C_1v80 $inverterFacts]
    set key {sky130_fd_sc_hd__inv_1 Y A negative_unate cell_rise}
    list [dict get $loaded tables $key values] [dict get $loaded validation $key values]
} -cleanup {
    removeDirectory variants_load
} -result {{{{0.1 0.2}}} {{{0.1 0.1}}}}

test load-missing-validation {a missing validation file fails with its path} -setup {
    set folder [makeDirectory variants_missing]
    writeFolders $folder
} -body {
    ::actis::variants::load $folder tt_025C_1v80 {tt_100C_1v80 tt_125C_1v20} $inverterFacts
} -cleanup {
    removeDirectory variants_missing
} -returnCodes error -match glob -result {*variants_missing/validation/tt_125C_1v20.tsv: file not found}

test load-garbled-validation {text where a validation value belongs fails with the file and line} -setup {
    set folder [makeDirectory variants_garbled]
    writeFolders $folder fast
} -body {
    ::actis::variants::load $folder tt_025C_1v80 tt_100C_1v80 $inverterFacts
} -cleanup {
    removeDirectory variants_garbled
} -returnCodes error -match glob -result {*variants_garbled/validation/tt_100C_1v80.tsv:3: value 'fast' is not a number}

test load-unjudged {a training table without its validation table fails} -setup {
    set folder [makeDirectory variants_unjudged]
    writeFolders $folder
    writeCase [file join $folder direct] tt_025C_1v80 [list [caseRow tt_025C_1v80 A 0 0 0.1] [caseRow tt_025C_1v80 A 0 1 0.2] \
        [caseRow tt_025C_1v80 B 0 0 0.1]]
} -body {
    ::actis::variants::load $folder tt_025C_1v80 tt_100C_1v80 $inverterFacts
} -cleanup {
    removeDirectory variants_unjudged
} -returnCodes error -match glob -result {fit variants: */validation has no table sky130_fd_sc_hd__inv_1/Y/B/negative_unate/cell_rise}

test rows-garbled {a child's row with text for a fitted value fails with the file and line} -setup {
    set path [makeFile "[join $::actis::variants::columns \t]\n[join {c Y A negative_unate cell_rise entry 0 0 0.01 0.0005 tt_100C_1v80 0.1 fast - 0.5} \t]\n" variant_rows.tsv]
} -body {
    ::actis::variants::read_rows $path
} -cleanup {
    removeFile variant_rows.tsv
} -returnCodes error -match glob -result {*variant_rows.tsv:2: alpha 'fast' is neither a number nor '-'}

# One entry made from known parameters, inside a 2 x 2 grid of which the kit holds one entry
proc syntheticTable {corners} {
    set values {}
    foreach corner $corners {
        set value [::actis::alpha::value {1.4 0.45 -0.0012 1.2} 0.3 0.05 [dict get $corner supply] [dict get $corner temperature] 0]
        lappend values [list {0.0 0.0} [list $value 0.0]]
    }
    dict create index_1 {0.01 0.02} index_2 {0.001 0.002} values $values
}

test table-rows-synthetic {a fit judged at each held-out corner, at the kit's entry of the refined grid} -body {
    set key {sky130_fd_sc_hd__inv_1 Y A negative_unate cell_rise}
    set result [::actis::variants::table_rows $key entry $::training [syntheticTable $::training] $::heldout \
        [syntheticTable $::heldout] {0.02} {0.001}]
    set rows [dict get $result rows]
    set within 1
    foreach row $rows {
        lassign [lrange $row 11 13] direct alpha residual
        foreach value [list $alpha $residual] {
            if {abs($value - $direct) > 0.1 * [::actis::fit::bound $direct]} {
                set within 0
            }
        }
    }
    list [llength $rows] [lmap row $rows {lrange $row 5 10}] $within [expr {[dict get $result evaluations] > 0}]
} -result {3 {{entry 1 0 0.02 0.001 tt_100C_1v80} {entry 1 0 0.02 0.001 tt_n40C_1v20} {entry 1 0 0.02 0.001 tt_125C_1v20}} 1 1}

test part-child {a child process writes its rows and its evaluation count} -setup {
    set work [makeDirectory variants_dispatch]
} -body {
    set key {sky130_fd_sc_hd__inv_1 Y A negative_unate cell_rise}
    set input [list $key plain $training [syntheticTable $training] $heldout [syntheticTable $heldout] {0.02} {0.001}]
    set result [::actis::fit::dispatch $work variants [list $input] 1]
    set rows [::actis::variants::read_rows [lindex [dict get $result outputs] 0].tsv]
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row residual}]] [expr {[dict get $result evaluations] > 0}]
} -cleanup {
    removeDirectory variants_dispatch
} -result {3 - 1}

# Judged rows of the refined grids: pin A passes at one corner and misses at the other, pin B
# misses harder in the other order, and one table is outside the domain
proc judgedRow {pin corner verdict worst} {
    dict create cell sky130_fd_sc_hd__inv_1 pin $pin related_pin A sense negative_unate table cell_rise \
        variant entry corner $corner verdict $verdict worst $worst interval_i 0 interval_j 0 least_overdrive 0.3
}

test judged-summary {tables passing by the interval rule per corner and over all, the worst in both orders, and one outside} -body {
    set rows [list [judgedRow A tt_100C_1v80 pass 0.9] [judgedRow A tt_n40C_1v20 miss 2.5] \
        [judgedRow B tt_100C_1v80 miss 1.5] [judgedRow B tt_n40C_1v20 outside -]]
    set results {}
    foreach order [list $rows [lreverse $rows]] {
        set summary [::actis::variants::judged_summary $order]
        foreach scope {tt_100C_1v80 tt_n40C_1v20 all} {
            set figures [dict get $summary [list entry rise $scope]]
            lappend results [list [dict get $figures passes] [dict get $figures groups] [dict get $figures outside] \
                [lrange [dict get $figures worst] 0 0] [lindex [dict get $figures worst] 1 1]]
        }
    }
    set results
} -result {{1 2 0 1.5 B} {0 2 1 2.5 A} {0 2 1 2.5 A} {1 2 0 1.5 B} {0 2 1 2.5 A} {0 2 1 2.5 A}}

# Four entries of one alpha-power arc with their own slope weights and load scales, and the
# direct centre at the mean of the four, so that a good fit passes every interval
proc judgedTable {corners} {
    set values {}
    foreach corner $corners {
        set rows {}
        foreach slope {0.2 0.3} {
            set row {}
            foreach scale {0.04 0.06} {
                lappend row [::actis::alpha::value {1.4 0.45 -0.0012 1.2} $slope $scale [dict get $corner supply] [dict get $corner temperature] 0]
            }
            lappend rows $row
        }
        lappend values $rows
    }
    dict create index_1 {0.01 0.02} index_2 {0.001 0.002} values $values
}

test judged-part-child {a child judges the base and its residual variant on the whole grid at each held-out corner} -setup {
    set work [makeDirectory variants_judged]
} -body {
    set key {sky130_fd_sc_hd__inv_1 Y A negative_unate cell_rise}
    set validation [judgedTable $heldout]
    set centres {}
    foreach corner $heldout values [dict get $validation values] {
        dict set centres [dict get $corner name] {0 0} [expr {([lindex $values 0 0] + [lindex $values 0 1] + [lindex $values 1 0] + [lindex $values 1 1]) / 4.0}]
    }
    set input [list $key entry $training [judgedTable $training] $heldout $validation $centres]
    set result [::actis::fit::dispatch $work judged [list $input] 1]
    set rows [::actis::tsv::read [lindex [dict get $result outputs] 0].tsv $::actis::variants::judgedColumns]
    lmap row $rows {list [dict get $row variant] [dict get $row corner] [dict get $row verdict] [expr {[dict get $row worst] < 0.1}]}
} -cleanup {
    removeDirectory variants_judged
} -result {{entry tt_100C_1v80 pass 1} {entry+residual tt_100C_1v80 pass 1} {entry tt_n40C_1v20 pass 1} {entry+residual tt_n40C_1v20 pass 1} {entry tt_125C_1v20 pass 1} {entry+residual tt_125C_1v20 pass 1}}

cleanupTests
