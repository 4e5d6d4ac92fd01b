# Training supplies from inner supply folds

namespace eval ::actis::training_study {
    namespace export inner_supplies interval_to_split next_candidate fit_and_judge tally run \
        tables temperatures supplies corners_at write_results

    # Plan markers and arc classes
    variable beginMarker "# Training corners, written by actis training-study"
    variable endMarker "# End of training corners"
    variable classes {rise fall transition}
}

# Supplies a fold can interpolate
proc ::actis::training_study::inner_supplies {supplies} {
    set sorted [lsort -real -unique $supplies]
    return [lrange $sorted 1 end-1]
}

# Interval beside a missed supply
proc ::actis::training_study::interval_to_split {supplies missed spread} {
    # Take the neighbouring interval across which the direct values change most. Spread holds the
    # largest |ln y1 / y0| of each pair of supplies, and a tie goes to the lower interval.
    set sorted [lsort -real -unique $supplies]
    set k [lsearch -exact -real $sorted $missed]
    if {$k <= 0 || $k >= [llength $sorted] - 1} {
        error "training study: supply $missed is not an inner training supply of [join $sorted {, }]"
    }

    # Both neighbours
    set below [list [lindex $sorted $k-1] $missed]
    set above [list $missed [lindex $sorted $k+1]]
    foreach interval [list $below $above] {
        if {![dict exists $spread $interval]} {
            error "training study: no spread of the direct values between [join $interval { and }] V"
        }
    }
    return [expr {[dict get $spread $below] >= [dict get $spread $above] ? $below : $above}]
}

# Candidate nearest the middle
proc ::actis::training_study::next_candidate {interval candidates} {
    lassign $interval low high
    set middle [expr {($low + $high) / 2.0}]

    # Inside the interval, the lower of two equally near
    set best ""
    foreach candidate [lsort -real $candidates] {
        if {$candidate <= $low || $candidate >= $high} {
            continue
        }
        if {$best eq "" || abs($candidate - $middle) < abs($best - $middle) - 1e-9} {
            set best $candidate
        }
    }
    return $best
}

# Largest log ratio of neighbouring supplies
proc ::actis::training_study::spread {tables corners supplies} {
    # Corners at each supply, in the order of the tables' values
    set bySupply {}
    foreach corner $corners {
        foreach supply $supplies {
            if {abs([dict get $corner supply] - $supply) < 1e-9} {
                dict lappend bySupply $supply $corner
            }
        }
    }

    # Centre entry of every table at each temperature
    set supplies [lsort -real [dict keys $bySupply]]
    set result {}
    foreach low [lrange $supplies 0 end-1] high [lrange $supplies 1 end] {
        set largest 0.0
        dict for {key table} $tables {
            set i [expr {[llength [dict get $table index_1]] / 2}]
            set j [expr {[llength [dict get $table index_2]] / 2}]
            foreach lowCorner [dict get $bySupply $low] {
                foreach highCorner [dict get $bySupply $high] {
                    if {[dict get $lowCorner temperature] != [dict get $highCorner temperature]} {
                        continue
                    }
                    set y0 [lindex [dict get $table values] [lsearch -exact $corners $lowCorner] $i $j]
                    set y1 [lindex [dict get $table values] [lsearch -exact $corners $highCorner] $i $j]
                    if {$y0 > 0 && $y1 > 0} {
                        set largest [expr {max($largest, abs(log($y1 / $y0)))}]
                    }
                }
            }
        }
        dict set result [list $low $high] $largest
    }
    return $result
}

# Rows in the fitted columns
proc ::actis::training_study::Rows {rows} {
    return [lmap row $rows {
        set record {}
        foreach column $::actis::validate::fittedColumns value $row {
            dict set record $column $value
        }
        set record
    }]
}

# Fit on the training corners, judged elsewhere
proc ::actis::training_study::fit_and_judge {tables training choice supplies judged folder directFolders jobs} {
    # Training values of each table
    set names [lmap corner $training {dict get $corner name}]
    set part {}
    dict for {key table} $tables {
        set values {}
        foreach name $names {
            set k [lsearch -exact [dict get $table names] $name]
            if {$k < 0} {
                error "training study: [join $key /] has no direct table at $name"
            }
            lappend values [lindex [dict get $table values] $k]
        }
        dict set part $key [dict create index_1 [dict get $table index_1] index_2 [dict get $table index_2] values $values]
    }

    # Fit in child processes
    set outcome [::actis::fit::fit_tables $part $training $choice $supplies [concat $training $judged] $folder $jobs]
    set fits [::actis::fit::load_fit $folder [lsort -unique [lmap key [dict keys $part] {lindex $key 0}]] $training]

    # Fit and alpha-power part at each judged corner
    set results {}
    foreach corner $judged {
        set name [dict get $corner name]
        set directFolder [dict get $directFolders $name]
        set direct [::actis::validate::read_direct [file join $directFolder $name.tsv] $name 0]
        set centres [::actis::validate::read_direct [file join $directFolder $name.centres.tsv] $name 0.5]
        dict set results $name [::actis::validate::judge_corner $name [Rows [::actis::fit::tables_at $fits $training $corner]] \
            $direct $centres]
    }
    return [dict create results $results evaluations [dict get $outcome evaluations] cpu [dict get $outcome cpu]]
}

# Figures per method and arc class
proc ::actis::training_study::tally {results} {
    set figures {}
    foreach result $results {
        set key [list [dict get $result method] [::actis::fit_study::class_of [lindex [dict get $result key] 4]]]
        if {![dict exists $figures $key]} {
            dict set figures $key [dict create tables 0 passing 0 entries 0 within 0 worst ""]
        }
        dict with figures $key {
            incr tables
            if {[dict get $result verdict] eq "pass"} {
                incr passing
            }
            if {[dict exists $result worst]} {
                incr entries [dict get $result entries]
                incr within [dict get $result entries_within]
                if {$worst eq "" || [dict get $result worst] > $worst} {
                    set worst [dict get $result worst]
                }
            }
        }
    }
    return $figures
}

# Every fitted table passes
proc ::actis::training_study::Passes {results} {
    foreach result $results {
        if {[dict get $result method] eq "fitted" && [dict get $result verdict] ne "pass"} {
            return 0
        }
    }
    return 1
}

# Worst fitted interval
proc ::actis::training_study::Worst {results} {
    set worst 0.0
    foreach result $results {
        if {[dict get $result method] eq "fitted" && [dict exists $result worst]} {
            set worst [expr {max($worst, [dict get $result worst])}]
        } elseif {[dict get $result method] eq "fitted"} {
            set worst Inf
        }
    }
    return $worst
}

# Tables, centres and pins of each study corner
# A corner without rows fails, so that a fold is never fitted on an empty table.
proc ::actis::training_study::write_results {folder corners outcome} {
    foreach {kind suffix} {tables .tsv centres .centres.tsv pins .pins.tsv} {
        set byCorner {}
        foreach row [dict get $outcome $kind] {
            dict lappend byCorner [lindex $row 0] $row
        }
        set columns [expr {$kind eq "pins" ? [::actis::liberty_write::pin_columns] : [::actis::liberty_write::table_columns]}]
        foreach corner $corners {
            set name [dict get $corner name]
            if {![dict exists $byCorner $name]} {
                error "training study: characterise gave no $kind at $name"
            }
            ::actis::tsv::write [file join $folder $name$suffix] $columns [dict get $byCorner $name]
        }
    }
}

# Direct runs of the study corners
proc ::actis::training_study::characterise {setup netlist supplies temperatures jobs} {
    set plan [dict get $setup plan]

    # Each training and candidate supply at the training temperatures
    set corners {}
    foreach supply $supplies {
        foreach temperature $temperatures {
            set corner [::actis::plan::parse_corner [::actis::plan::corner_name [dict get $plan process] $temperature $supply]]
            dict set corner role study
            dict set corner netlist $netlist
            lappend corners $corner
        }
    }

    # Characterisation into the study folder
    set derived $plan
    dict set derived corners $corners
    set folder [file join [dict get $setup build] $netlist study]
    file mkdir $folder
    set outcome [::actis::characterise::run $derived $netlist [dict create \
        facts [dict get $setup facts] model [dict get $setup model] netlists [::actis::netlists $setup $netlist] \
        version [::actis::pool::ngspice_version] jobs $jobs run_folder [file join build run] \
        progress_file [file join $folder progress.tsv]]]

    # Failed points
    if {[dict size [dict get $outcome failures]] > 0} {
        set lines {}
        dict for {point reason} [dict get $outcome failures] {
            lappend lines "$point: $reason"
        }
        error "training study: [dict size [dict get $outcome failures]] points failed\n[join $lines \n]"
    }

    # Tables, centres and pins of each corner
    write_results $folder $corners $outcome

    # Cost of each corner on an empty cache, from the transients every point took when it ran
    set costRows {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {[dict exists $outcome corner_cost [list $name unknown]]} {
            error "training study: [dict get $outcome corner_cost [list $name unknown]] cache entries of $name hold no transient count; empty build/cache and run the study again"
        }
        set row [list $name]
        foreach kind {tables centres} {
            set key [list $name $kind]
            lappend row [expr {[dict exists $outcome corner_cost $key] ? [dict get $outcome corner_cost $key] : 0}]
        }
        lappend costRows $row
    }
    ::actis::tsv::write [file join $folder transients.tsv] {corner tables centres} $costRows
    return [dict create corners $corners transients [dict get $outcome transients] cpu [dict get $outcome cpu]]
}

# Study tables, values by corner name
proc ::actis::training_study::tables {setup netlist corners} {
    set names [lmap corner $corners {dict get $corner name}]
    set tables [::actis::fit::fitted_only [::actis::fit::load_tables [file join [dict get $setup build] $netlist study] $names] \
        [dict get $setup facts]]
    dict for {key table} $tables {
        dict set tables $key names $names
    }
    return $tables
}

# Temperatures and supplies of corners
proc ::actis::training_study::temperatures {corners} {
    return [lsort -real -unique [lmap corner $corners {dict get $corner temperature}]]
}

proc ::actis::training_study::supplies {corners} {
    return [lsort -real -unique [lmap corner $corners {dict get $corner supply}]]
}

# Corners at the given supplies
proc ::actis::training_study::corners_at {all supplies} {
    return [lmap corner $all {
        expr {[lsearch -exact -real $supplies [dict get $corner supply]] >= 0 ? $corner : [continue]}
    }]
}

# Training study of a netlist
proc ::actis::training_study::run {setup netlist jobs planFile limit} {
    variable beginMarker
    variable endMarker
    variable classes

    # The limit is the number of supplies the study may add for this plan. A further supply that
    # a fold asks for is named in the report for the release only.
    set plan [dict get $setup plan]
    set training [::actis::fit::corners_of $plan $netlist training]
    if {[llength $training] == 0} {
        error "plan [dict get $plan file]: netlist $netlist has no training corners to start the study from"
    }

    # Training corners, candidates and limit
    set temperatures [temperatures $training]
    set supplies [supplies $training]
    foreach supply $supplies {
        if {[llength [corners_at $training [list $supply]]] != [llength $temperatures]} {
            error "plan [dict get $plan file]: the training corners of netlist $netlist are not every supply at every training temperature"
        }
    }
    set candidates [dict get $plan netlists $netlist candidates]
    if {[llength $candidates] == 0} {
        error "plan [dict get $plan file]: netlist $netlist names no -candidates for the training study"
    }
    if {![string is integer -strict $limit] || $limit < 0} {
        error "training study: the limit '$limit' is not a whole number of supplies"
    }
    set choice [dict get $plan fit]
    set started [clock milliseconds]

    # A rerun starts again from the supplies that are not candidates, so that a candidate which an
    # earlier study wrote into the training line is chosen again or not on the same evidence.
    set start [lmap supply $supplies {expr {[lsearch -exact -real $candidates $supply] >= 0 ? [continue] : $supply}}]
    if {[llength $start] < 2} {
        error "plan [dict get $plan file]: netlist $netlist keeps fewer than two training supplies that are not candidates"
    }

    # Direct runs of every training and candidate supply, with interval centres
    set studied [characterise $setup $netlist [lsort -real -unique [concat $start $candidates]] $temperatures $jobs]
    set all [dict get $studied corners]
    set tables [tables $setup $netlist $all]
    set folder [file join [dict get $setup build] $netlist study]
    set directFolders {}
    foreach corner $all {
        dict set directFolders [dict get $corner name] $folder
    }

    # Rounds of inner supply folds
    set rounds {}
    set fitCpu 0.0
    set fitEvaluations 0
    set added {}
    set releaseOnly {}
    set current $start
    set round 0
    while 1 {
        incr round
        set folds {}

            # Fold of each inner supply
        foreach left [inner_supplies $current] {
            set kept [lmap supply $current {expr {abs($supply - $left) < 1e-9 ? [continue] : $supply}}]
            set judged [corners_at $all [list $left]]
            set outcome [fit_and_judge $tables [corners_at $all $kept] $choice [dict get $plan supplies] $judged \
                [file join $folder fold-r$round-[format %.2f $left]] $directFolders $jobs]
            set fitCpu [expr {$fitCpu + [dict get $outcome cpu]}]
            incr fitEvaluations [dict get $outcome evaluations]
            set judgedResults [concat {*}[dict values [dict get $outcome results]]]
            lappend folds [dict create supply $left passes [Passes $judgedResults] worst [Worst $judgedResults] \
                figures [tally $judgedResults]]
            puts "actis training-study round $round: supplies [join $current { }], fold at $left V:\
                [expr {[Passes $judgedResults] ? "passes" : "misses"}], worst interval [format %.2f [Worst $judgedResults]] bounds"
        }

        # Every inner fold passes
        set missed [lmap fold $folds {expr {[dict get $fold passes] ? [continue] : $fold}}]
        set record [dict create round $round supplies $current folds $folds]
        if {[llength $missed] == 0} {
            dict set record outcome "every inner fold passes"
            lappend rounds $record
            break
        }

        # The worst missed fold asks for a supply in the interval beside it that changes most
        set worstFold [lindex $missed 0]
        foreach fold $missed {
            if {[dict get $fold worst] > [dict get $worstFold worst]} {
                set worstFold $fold
            }
        }
        set interval [interval_to_split $current [dict get $worstFold supply] [spread $tables $all $current]]
        set remaining [lmap candidate $candidates {expr {[lsearch -exact -real $current $candidate] >= 0 ? [continue] : $candidate}}]
        set next [next_candidate $interval $remaining]

        # No candidate, or past the limit
        if {$next eq ""} {
            dict set record outcome "the fold at [dict get $worstFold supply] V misses and no candidate lies between [join $interval { and }] V"
            lappend rounds $record
            break
        }
        if {[llength $added] >= $limit} {
            set releaseOnly [list $next [dict get $worstFold supply] $interval]
            dict set record outcome "the fold at [dict get $worstFold supply] V misses and asks for $next V, beyond the limit of $limit added [expr {$limit == 1 ? "supply" : "supplies"}]"
            lappend rounds $record
            break
        }

        # Candidate added
        dict set record outcome "the fold at [dict get $worstFold supply] V misses the most, so $next V is added between [join $interval { and }] V"
        lappend rounds $record
        lappend added $next
        set current [lsort -real [concat $current $next]]
    }

    # Variant below the lowest training supply, chosen on the edge fold that leaves it out
    set lowest [lindex $current 0]
    set kept [lrange $current 1 end]
    set below {}
    set belowRanks {}
    if {[llength $kept] >= 2} {
        # Every variant on the edge fold
        foreach variant $::actis::fit::variants {
            set variantChoice [dict create rise $variant fall $variant transition $variant]
            set outcome [fit_and_judge $tables [corners_at $all $kept] $variantChoice [dict get $plan supplies] [corners_at $all [list $lowest]] \
                [file join $folder edge-[format %.2f $lowest]-$variant] $directFolders $jobs]
            set fitCpu [expr {$fitCpu + [dict get $outcome cpu]}]
            incr fitEvaluations [dict get $outcome evaluations]
            dict set belowRanks $variant [tally [concat {*}[dict values [dict get $outcome results]]]]
        }
        foreach class $classes {
            # A class with no table keeps the variant of the fit line
            set best ""
            if {![dict exists $belowRanks [lindex $::actis::fit::variants 0] [list fitted $class]]} {
                dict set below $class [dict get $choice $class]
                continue
            }

            # Rank by passing tables, entries within, then worst interval
            foreach variant $::actis::fit::variants {
                set figures [dict get $belowRanks $variant [list fitted $class]]
                set rank [list [dict get $figures passing] [dict get $figures within] [expr {[dict get $figures worst] eq "" ? -Inf : -[dict get $figures worst]}]]
                if {$best eq "" || [::actis::fit_study::better $rank $bestRank]} {
                    set best $variant
                    set bestRank $rank
                }
            }
            dict set below $class $best
        }
    }

    # Plan block and report
    set note "actis training-study -plan $planFile -netlist $netlist -limit $limit"
    set body [list "# $note" "training $netlist -supplies {[join [lmap supply $current {format %.2f $supply}] { }]} -temperatures {[join $temperatures { }]}"]
    if {[dict size $below] > 0} {
        lappend body "fit_below $netlist -rise [dict get $below rise] -fall [dict get $below fall] -transition [dict get $below transition]"
    }
    ::actis::plan::write_block $planFile $beginMarker $endMarker $body
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set path [file join reports training_study_$netlist.md]
    file mkdir reports
    set channel [open $path w]
    puts $channel [join [report $note $plan $netlist $start $candidates $temperatures $limit $rounds $current $releaseOnly \
        $lowest $below $belowRanks $studied $fitEvaluations $fitCpu $wall $jobs [file join $folder transients.tsv]] \n]
    close $channel
    puts "actis training-study: training supplies [join $current { }]; wrote $planFile and $path"
    return $current
}

# Figure of one cell of the report
proc ::actis::training_study::Figure {figures key} {
    if {![dict exists $figures $key]} {
        return "-"
    }
    set worst [dict get $figures $key worst]
    return "[dict get $figures $key passing] of [dict get $figures $key tables], [if {$worst eq ""} {string cat -} {format %.2f $worst}]"
}

# Study report
proc ::actis::training_study::report {note plan netlist supplies candidates temperatures limit rounds current releaseOnly
        lowest below belowRanks studied fitEvaluations fitCpu wall jobs costFile} {
    variable classes
    set lines {}

    # Method
    lappend lines "# Training study, $netlist netlist" ""
    lappend lines "Generated by `$note` (lib/actis/training_study.tcl). The study starts from the plan's training supplies that are not candidates\
        ([join [lmap supply $supplies {format %.2f $supply}] {, }] V at [join $temperatures {, }] C) and may add the candidates\
        [join $candidates {, }] V, at most $limit [expr {$limit == 1 ? "supply" : "supplies"}] for this plan. Each candidate and training supply was characterised directly at the training temperatures, with the\
        centres of every interval. No held-out corner was read, and no candidate carries one."
    lappend lines "" "Each round leaves out every inner training supply in turn, with all its temperatures, fits the chosen variants\
        (rise [dict get $plan fit rise], fall [dict get $plan fit fall], transition [dict get $plan fit transition]) on the\
        rest at every entry and judges the supply left out by the interval rule of \`actis validate\`. A fold passes when every\
        fitted table passes at each of its corners. Where folds miss, the worst one asks for a supply in the neighbouring interval\
        across which the direct values change most (the largest |ln y1 / y0| at the centre entry of every table), and the\
        candidate nearest that interval's middle is added. A cell gives the fitted tables within the bound, out of all, and the\
        worst interval in bounds."

    # Rounds
    foreach record $rounds {
        lappend lines "" "## Round [dict get $record round]: [join [lmap supply [dict get $record supplies] {format %.2f $supply}] {, }] V" ""
        lappend lines "| Fold | Verdict | Rise | Fall | Transition | Alpha-power part, transition |" "|---|---|---|---|---|---|"
        foreach fold [dict get $record folds] {
            set figures [dict get $fold figures]
            lappend lines "| [format %.2f [dict get $fold supply]] V | [expr {[dict get $fold passes] ? "passes" : "misses"}] |\
                [Figure $figures {fitted rise}] | [Figure $figures {fitted fall}] | [Figure $figures {fitted transition}] |\
                [Figure $figures {alpha transition}] |"
        }
        lappend lines "" "Outcome: [dict get $record outcome]."
    }

    # Choice and release supply
    lappend lines "" "## Choice" ""
    lappend lines "The training supplies are [join [lmap supply $current {format %.2f $supply}] {, }] V at [join $temperatures {, }] C\
        ([expr {[llength $current] * [llength $temperatures]}] corners), written into [dict get $plan file] between marker lines."
    if {[llength $releaseOnly] > 0} {
        lassign $releaseOnly next fold interval
        lappend lines "" "The fold at [format %.2f $fold] V still misses and asks for [format %.2f $next] V between [join $interval { and }] V.\
            This plan may add no more than $limit [expr {$limit == 1 ? "supply" : "supplies"}], so that supply goes to the release plan only."
    }

    # Corners below training
    if {[dict size $below] > 0} {
        lappend lines "" "## Corners below the lowest training supply" ""
        lappend lines "Below [format %.2f $lowest] V the fit extrapolates in supply. The edge fold that leaves out [format %.2f $lowest] V\
            was fitted with every variant on the other training supplies and judged there, and the variant of each class\
            with the most passing tables, then the most entries within the bound, then the smaller worst interval is taken for\
            such corners (rise [dict get $below rise], fall [dict get $below fall], transition [dict get $below transition])."
        lappend lines "" "| Variant | Rise | Fall | Transition |" "|---|---|---|---|"
        foreach variant $::actis::fit::variants {
            set figures [dict get $belowRanks $variant]
            lappend lines "| $variant | [Figure $figures {fitted rise}] | [Figure $figures {fitted fall}] | [Figure $figures {fitted transition}] |"
        }
    }

    # Cost
    lappend lines "" "## Cost" ""
    lappend lines "The direct runs took [dict get $studied transients] transients and [format %.0f [dict get $studied cpu]] s of ngspice CPU\
        time (points already in the cache cost none). The fits took $fitEvaluations evaluations and [format %.0f $fitCpu] s of CPU time.\
        The study took [format %.0f $wall] s wall on $jobs processes. Transients by corner on an empty cache, the table points\
        and the runs before them apart from the interval centres:"
    lappend lines "" "| Corner | Tables | Interval centres |" "|---|---|---|"
    set tablesTotal 0
    set centresTotal 0
    foreach row [::actis::tsv::read $costFile {corner tables centres} {tables centres}] {
        lappend lines "| [dict get $row corner] | [dict get $row tables] | [dict get $row centres] |"
        incr tablesTotal [dict get $row tables]
        incr centresTotal [dict get $row centres]
    }
    lappend lines "| all | $tablesTotal | $centresTotal |"
    return $lines
}
