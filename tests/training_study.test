# Training supplies from the study, and the verdict's nested sets

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set plans [file join $root tests cases plans]

# Plan lines of the study

test plan-training-line {a training line gives every supply at every temperature, and fit_below its variants} -body {
    set plan [::actis::plan::read [file join $plans study_candidates.tcl]]
    list [llength [::actis::fit::corners_of $plan extracted training]] [dict get $plan netlists extracted candidates] \
        [dict get $plan fit_below extracted] [lsort [lmap corner [::actis::fit::corners_of $plan extracted training] {dict get $corner name}]]
} -result {9 1.25 {rise plain fall shared transition entry} {tt_025C_1v10 tt_025C_1v40 tt_025C_1v80 tt_125C_1v10 tt_125C_1v40 tt_125C_1v80 tt_n40C_1v10 tt_n40C_1v40 tt_n40C_1v80}}

test plan-candidate-heldout {a candidate that carries a held-out corner is refused} -body {
    ::actis::plan::read [file join $plans candidate_heldout.tcl]
} -returnCodes error -match glob -result {plan *candidate_heldout.tcl:12: netlist extracted candidate supply 1.20 carries the held-out corner tt_n40C_1v20}

test plan-candidate-training {a candidate that the study has made a training supply stays a candidate} -body {
    set plan [::actis::plan::read [file join $plans candidate_training.tcl]]
    list [dict get $plan netlists extracted candidates] [llength [::actis::fit::corners_of $plan extracted training]]
} -result {{1.25 1.40} 9}

test plan-candidate-not-supply {a candidate outside the supplies is refused} -body {
    ::actis::plan::read [file join $plans candidate_not_supply.tcl]
} -returnCodes error -match glob -result {plan *candidate_not_supply.tcl:12: netlist extracted candidate supply 1.30 is not in 'supplies'}

test ci-candidates {no candidate of the ci plan carries one of its held-out corners} -body {
    set plan [::actis::plan::read [file join $root plans ci.tcl]]
    set heldOut [lmap corner [::actis::fit::corners_of $plan extracted heldout] {dict get $corner supply}]
    lmap candidate [dict get $plan netlists extracted candidates] {expr {[lsearch -exact -real $heldOut $candidate] >= 0}}
} -result {0 0 0 0 0}

# Folds and the supply a missed fold asks for

test inner-supplies {the inner supplies are those with one below and one above} -body {
    list [::actis::training_study::inner_supplies {1.10 1.80 1.40}] [::actis::training_study::inner_supplies {1.80 1.10}] \
        [::actis::training_study::inner_supplies {1.10 1.25 1.40 1.80}]
} -result {1.40 {} {1.25 1.40}}

test split-larger-spread {the interval beside a missed supply whose values change more is split, in both orders} -body {
    set spread [dict create {1.1 1.4} 1.2 {1.4 1.8} 0.5]
    set other [dict create {1.1 1.4} 0.5 {1.4 1.8} 1.2]
    list [::actis::training_study::interval_to_split {1.1 1.4 1.8} 1.4 $spread] \
        [::actis::training_study::interval_to_split {1.8 1.4 1.1} 1.4 $other]
} -result {{1.1 1.4} {1.4 1.8}}

test split-not-inner {a supply that is not an inner training supply fails} -body {
    ::actis::training_study::interval_to_split {1.1 1.4 1.8} 1.8 {}
} -returnCodes error -result {training study: supply 1.8 is not an inner training supply of 1.1, 1.4, 1.8}

test split-no-spread {an interval without its spread fails} -body {
    ::actis::training_study::interval_to_split {1.1 1.4 1.8} 1.4 [dict create {1.1 1.4} 1.0]
} -returnCodes error -result {training study: no spread of the direct values between 1.4 and 1.8 V}

test candidate-nearest-middle {the candidate nearest the middle, inside the interval, in either order} -body {
    list [::actis::training_study::next_candidate {1.10 1.40} {1.60 1.30 1.15 1.25}] \
        [::actis::training_study::next_candidate {1.10 1.40} {1.25 1.15 1.30 1.60}] \
        [::actis::training_study::next_candidate {1.40 1.80} {1.30 1.25}] \
        [::actis::training_study::next_candidate {1.10 1.40} {1.20 1.30}]
} -result {1.25 1.25 {} 1.20}

test candidate-at-ends {a candidate at an end of the interval is not inside it} -body {
    ::actis::training_study::next_candidate {1.10 1.40} {1.10 1.40}
} -result {}

test spread-hand {the spread is the largest |ln y1 / y0| over centre entries and temperatures} -body {
    set corners [lmap name {tt_n40C_1v10 tt_025C_1v10 tt_n40C_1v40 tt_025C_1v40} {::actis::plan::parse_corner $name}]
    set tables [dict create key [dict create index_1 {0.1 0.2 0.3} index_2 {1 2 3} values [list \
        {{0 0 0} {0 3.0 0} {0 0 0}} {{0 0 0} {0 1.0 0} {0 0 0}} {{0 0 0} {0 1.0 0} {0 0 0}} {{0 0 0} {0 0.8 0} {0 0 0}}]]]
    set spread [::actis::training_study::spread $tables $corners {1.10 1.40}]
    format %.6f [dict get $spread {1.10 1.40}]
} -result [format %.6f [expr {log(3.0)}]]

test tally-counts {tables within the bound, entries and the worst interval per method and class} -body {
    set results [list \
        [dict create method fitted key {c Y A negative_unate cell_rise} verdict pass worst 0.8 entries 4 entries_within 4] \
        [dict create method fitted key {c Y B negative_unate cell_rise} verdict miss worst 1.6 entries 4 entries_within 2] \
        [dict create method fitted key {c Y A negative_unate rise_transition} verdict outside least_overdrive 0.05]]
    set figures [::actis::training_study::tally $results]
    list [dict get $figures {fitted rise}] [dict get $figures {fitted transition}]
} -result {{tables 2 passing 1 entries 8 within 6 worst 1.6} {tables 1 passing 0 entries 0 within 0 worst {}}}

# Corners below the lowest training supply take the variants of the edge fold

test below-choice {a held-out corner below the lowest training supply takes fit_below, the others the fit line} -body {
    set plan [::actis::plan::read [file join $plans study_below.tcl]]
    set low [::actis::plan::parse_corner tt_025C_1v00]
    set inside [::actis::plan::parse_corner tt_n40C_1v20]
    list [lmap corner [::actis::fit::below_corners $plan extracted] {dict get $corner name}] \
        [dict get [::actis::fit::choice_at $plan extracted $low] rise] [dict get [::actis::fit::choice_at $plan extracted $inside] rise] \
        [::actis::fit::folder_at $plan extracted $low build/x] [::actis::fit::folder_at $plan extracted $inside build/x]
} -result {tt_025C_1v00 plain entry build/x/fit/below build/x/fit}

test below-without-line {without a fit_below line every corner takes the fit line} -body {
    set plan [::actis::plan::read [file join $plans study_below.tcl]]
    dict unset plan fit_below
    dict get [::actis::fit::choice_at $plan extracted [::actis::plan::parse_corner tt_025C_1v00]] rise
} -result entry

# The study's main loop, with direct runs and fits stubbed: a fold passes once 1.25 V trains

set scratch [makeDirectory training_study_cases]

proc studyRun {candidates limit {runs 1}} {
    global plans scratch
    set planFile [file join $scratch plan_[llength $candidates]_$limit.tcl]
    set channel [open [file join $plans study_candidates.tcl] r]
    set text [string map [list "-candidates {1.25}" "-candidates {$candidates}" "supplies 1.80 1.40 1.25 1.20 1.10" "supplies 1.80 1.60 1.40 1.25 1.20 1.15 1.10"] [read $channel]]
    close $channel
    set channel [open $planFile w]
    puts -nonewline $channel $text
    close $channel
    set stubs {characterise tables fit_and_judge}
    foreach name $stubs {
        rename ::actis::training_study::$name ::actis::training_study::${name}_kept
    }
    proc ::actis::training_study::characterise {setup netlist supplies temperatures jobs} {
        set corners {}
        set rows {}
        foreach supply $supplies {
            foreach temperature $temperatures {
                set corner [::actis::plan::parse_corner [::actis::plan::corner_name tt $temperature $supply]]
                lappend corners $corner
                lappend rows [list [dict get $corner name] 100 50]
            }
        }
        ::actis::tsv::write [file join [dict get $setup build] $netlist study transients.tsv] {corner tables centres} $rows
        return [dict create corners $corners transients 0 cpu 0.0]
    }
    # Values that change most between 1.10 and 1.40 V, so that interval is split
    proc ::actis::training_study::tables {setup netlist corners} {
        set values [lmap corner $corners {
            set y [expr {0.1 / pow([dict get $corner supply] - 0.9, 2)}]
            list [list $y $y $y] [list $y $y $y] [list $y $y $y]
        }]
        return [dict create {cell Y A negative_unate cell_rise} [dict create index_1 {0.1 0.2 0.3} index_2 {1 2 3} \
            values $values names [lmap corner $corners {dict get $corner name}]]]
    }
    proc ::actis::training_study::fit_and_judge {tables training choice supplies judged folder directFolders jobs} {
        set trained [lmap corner $training {dict get $corner supply}]
        set pass [expr {[lsearch -real $trained 1.25] >= 0}]
        set results {}
        foreach corner $judged {
            dict set results [dict get $corner name] [list [dict create method fitted key {cell Y A negative_unate cell_rise} \
                verdict [expr {$pass ? "pass" : "miss"}] worst [expr {$pass ? 0.5 : 2.0}] entries 9 entries_within [expr {$pass ? 9 : 3}]]]
        }
        return [dict create results $results evaluations 10 cpu 0.1]
    }
    set cwd [pwd]
    cd $scratch
    try {
        for {set run 0} {$run < $runs} {incr run} {
            set setup [dict create plan [::actis::plan::read $planFile] facts {} build [file join $scratch build]]
            set chosen [::actis::training_study::run $setup extracted 1 $planFile $limit]
        }
    } finally {
        cd $cwd
        foreach name $stubs {
            rename ::actis::training_study::$name {}
            rename ::actis::training_study::${name}_kept ::actis::training_study::$name
        }
    }
    set written [dict get [::actis::plan::read $planFile] netlists extracted training]
    set channel [open [file join $scratch reports training_study_extracted.md] r]
    set report [read $channel]
    close $channel
    return [list $chosen [llength $written] [regexp {goes to the release plan only} $report] [regexp {fit_below extracted} [exec cat $planFile]]]
}

test study-adds-candidate {a missed fold adds the candidate nearest the middle of the interval that changes most, and then every fold passes} -body {
    studyRun {1.60 1.25} 1
} -output {*} -match glob -result {{1.1 1.25 1.4 1.8} 12 0 1}

test study-rerun {a second study on the plan the first one wrote starts again from the supplies that are not candidates, and chooses the same} -body {
    studyRun {1.60 1.25 1.15} 1 2
} -output {*} -match glob -result {{1.1 1.25 1.4 1.8} 12 1 1}

test study-limit {with no supply allowed the asked one goes to the release only and the set stays} -body {
    studyRun {1.60 1.25} 0
} -output {*} -match glob -result {{1.1 1.4 1.8} 9 1 1}

test study-no-candidate {a fold with no candidate in its interval stops the study with the set as it is} -body {
    studyRun {1.60} 1
} -output {*} -match glob -result {{1.1 1.4 1.8} 9 0 1}

test study-results-missing {a study corner that characterise gave no tables fails, naming it} -body {
    set folder [makeDirectory study_results]
    set row {tt_025C_1v10 made_up__inv Y A negative_unate cell_rise 0 0 0.01 0.0005 0.02 A=0}
    set pins {tt_025C_1v10 made_up__inv A 0.002 0.002 0.002}
    set corners [list [dict create name tt_025C_1v10] [dict create name tt_025C_1v80]]
    ::actis::training_study::write_results $folder $corners [dict create tables [list $row] centres [list $row] pins [list $pins]]
} -returnCodes error -result {training study: characterise gave no tables at tt_025C_1v80}

# Nested sets of the verdict

test verdict-order {extremes first, then the inner training supplies from the middle out, then the candidates} -body {
    ::actis::verdict::order {1.10 1.80 1.40 1.25} {1.60 1.25 1.50}
} -result {1.80 1.10 1.40 1.25 1.60 1.50}

test verdict-sets {each set contains the one before} -body {
    ::actis::verdict::sets {1.80 1.10 1.40 1.25}
} -result {{1.10 1.80} {1.10 1.40 1.80} {1.10 1.25 1.40 1.80}}

test verdict-study-corners {the verdict's study corners carry the role the fit writes into its overdrive figures} -body {
    set folder [makeDirectory verdict_study]
    foreach name {tt_n40C_1v10 tt_125C_1v10 tt_n40C_1v80 tt_125C_1v80} {
        makeFile {} $name.tsv $folder
    }
    set plan [::actis::plan::read [file join $plans study_candidates.tcl]]
    lmap corner [::actis::verdict::study_corners $plan $folder {1.80 1.10} {-40 125}] {list [dict get $corner name] [dict get $corner role]}
} -result {{tt_n40C_1v10 study} {tt_125C_1v10 study} {tt_n40C_1v80 study} {tt_125C_1v80 study}}

test verdict-study-corner-missing {a study corner without its direct run fails, naming the folder} -body {
    set folder [makeDirectory verdict_study_missing]
    makeFile {} tt_n40C_1v10.tsv $folder
    set plan [::actis::plan::read [file join $plans study_candidates.tcl]]
    ::actis::verdict::study_corners $plan $folder {1.10} {-40 125}
} -returnCodes error -match glob -result {verdict: no direct run of tt_125C_1v10 in *verdict_study_missing; add its supply*}

test verdict-one-supply {one supply is not a set to fit} -body {
    ::actis::verdict::sets {1.80}
} -returnCodes error -result {verdict: 1 supplies, at least two are needed for a fit}

cleanupTests
