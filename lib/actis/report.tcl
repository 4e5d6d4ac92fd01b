# The report: error histograms of both methods, the kit comparison and the inversion tables

namespace eval ::actis::report {
    namespace export histogram median percentile summary run
    # Bins of the held-out errors, in bounds, and of the kit comparison, in percent; each has an
    # overflow bin past its last edge
    variable boundEdges {0 0.25 0.5 0.75 1 1.5 2 3 4}
    variable percentEdges {0 2.5 5 7.5 10 15 20 25}
}

# Counts of values in [edge_k, edge_k+1), the last bin holding everything from the last edge up
proc ::actis::report::histogram {values edges} {
    if {[llength $edges] < 2} {
        error "report: a histogram needs at least two edges"
    }
    set counts [lrepeat [llength $edges] 0]
    foreach value $values {
        if {![::actis::tsv::is_number $value]} {
            error "report: '$value' is not a number"
        }
        if {$value < [lindex $edges 0]} {
            error "report: $value lies below the first bin, [lindex $edges 0]"
        }
        set bin [expr {[llength $edges] - 1}]
        for {set k 1} {$k < [llength $edges]} {incr k} {
            if {$value < [lindex $edges $k]} {
                set bin [expr {$k - 1}]
                break
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# Median, the mean of the middle two for an even count
proc ::actis::report::median {values} {
    if {[llength $values] == 0} {
        error "report: the median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Nearest-rank percentile: the smallest value with at least p percent of the values at or below it
proc ::actis::report::percentile {values p} {
    if {[llength $values] == 0} {
        error "report: the percentile of no values"
    }
    set sorted [lsort -real $values]
    set rank [expr {max(1, int(ceil($p / 100.0 * [llength $sorted])))}]
    return [lindex $sorted $rank-1]
}

# Count, median, 95th percentile, worst and share within a limit
proc ::actis::report::summary {values limit} {
    set within 0
    foreach value $values {
        if {$value <= $limit} {
            incr within
        }
    }
    return [dict create count [llength $values] median [median $values] p95 [percentile $values 95] \
        worst [lindex [lsort -real $values] end] within $within]
}

# Held-out corners whose every table validate left out unjudged, because the direct run failed
proc ::actis::report::unjudged_corners {path} {
    set verdicts {}
    foreach row [::actis::tsv::read $path $::actis::validate::arcColumns] {
        dict lappend verdicts [dict get $row corner] [dict get $row verdict]
    }
    set corners {}
    dict for {corner list} $verdicts {
        if {[lsort -unique $list] eq "unjudged"} {
            lappend corners $corner
        }
    }
    return $corners
}

# Errors in bounds of one method at one held-out corner, entries and interval centres together
proc ::actis::report::heldout_errors {points method corner} {
    set errors {}
    foreach row $points {
        if {[dict get $row method] eq $method && [dict get $row corner] eq $corner} {
            lappend errors [dict get $row error]
        }
    }
    if {[llength $errors] == 0} {
        error "report: validate/points.tsv has no point of $method at $corner"
    }
    return $errors
}

# Relative errors of the direct tables against the kit's, in percent, from signoff's reference file
proc ::actis::report::kit_errors {path} {
    if {![file readable $path]} {
        error "$path: file not found; run signoff first"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "cell,arc,timing_type,table,index,own_ps,kit_ps"} {
        error "$path:1: header '[lindex $lines 0]' is not signoff's reference header"
    }
    set errors {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            error "$path:$lineNumber: [llength $fields] fields, not 7"
        }
        lassign [lrange $fields 5 6] own kit
        if {![::actis::tsv::is_number $own] || ![::actis::tsv::is_number $kit] || $kit == 0} {
            error "$path:$lineNumber: own '$own' and kit '$kit' are not two numbers with a nonzero kit value"
        }
        lappend errors [expr {100.0 * abs($own - $kit) / abs($kit)}]
    }
    return $errors
}

# The median read from signoff's reference file must be the one signoff reports, to the hundredth
proc ::actis::report::same_median {path figure median} {
    package require json
    if {![file readable $path]} {
        error "$path: file not found; run signoff first"
    }
    set channel [open $path r]
    set report [::json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report figures $figure]} {
        error "$path: no figure $figure"
    }
    set reported [dict get $report figures $figure]
    if {abs($reported - $median) > 0.005} {
        error "report: the kit median [format %.3f $median]% from the reference file differs from signoff's $figure [format %.3f $reported]%"
    }
}

# Bin labels of a histogram
proc ::actis::report::Labels {edges} {
    set labels {}
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        lappend labels "[lindex $edges $k]-[lindex $edges $k+1]"
    }
    lappend labels ">[lindex $edges end]"
    return $labels
}

# A gnuplot bar chart of one or more histograms over the same bins
proc ::actis::report::plot {path title xlabel edges series} {
    if {[auto_execok gnuplot] eq ""} {
        error "report: gnuplot is not on PATH"
    }
    set data $path.dat
    set channel [open $data w]
    foreach label [Labels $edges] k [lsearch -all [Labels $edges] *] {
        set line [list \"$label\"]
        foreach {name counts} $series {
            lappend line [lindex $counts $k]
        }
        puts $channel [join $line \t]
    }
    close $channel
    set script [list "set terminal png size 760,420" "set output '$path'" "set title \"[string map {\n \\n} $title]\" noenhanced" \
        "set style data histograms" "set style histogram clustered gap 1" "set style fill solid 0.8 border -1" \
        "set boxwidth 0.9" "set xlabel '$xlabel'" "set ylabel 'points'" "set xtics rotate by -30" "set key top center" "set grid ytics"]
    set plots {}
    set column 2
    foreach {name counts} $series {
        lappend plots "'$data' using $column:xtic(1) title '$name'"
        incr column
    }
    lappend script "plot [join $plots {, }]"
    set status [catch {exec gnuplot << [join $script \n] 2>@1} output]
    file delete $data
    if {$status || ![file exists $path]} {
        error "report: gnuplot failed for $path: $output"
    }
    return $path
}

# The run that made the figures: plan, netlist, date, commit and ngspice version
proc ::actis::report::run_name {plan netlist} {
    set commit "not a git checkout"
    if {![catch {exec git rev-parse --short HEAD 2>/dev/null} head]} {
        set commit $head
        if {![catch {exec git status --porcelain --untracked-files=no 2>/dev/null} changes] && $changes ne ""} {
            append commit " with changes"
        }
    }
    return "plan [dict get $plan name] ([dict get $plan file]), netlist $netlist, [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1],\
        commit $commit, [::actis::pool::ngspice_version]"
}

proc ::actis::report::Fixed {value} {
    return [format %.2f $value]
}

# Writes the report of every netlist of the plan into build/PLAN/report and returns its path
proc ::actis::report::run {setup} {
    variable boundEdges
    variable percentEdges
    set plan [dict get $setup plan]
    set folder [file join [dict get $setup build] report]
    file mkdir $folder
    set lines {}
    lappend lines "# ACTIS report, plan [dict get $plan name]" ""
    lappend lines "Generated by \`actis report -plan [dict get $plan file]\` (lib/actis/report.tcl), which \`make report\` runs and copies\
        to reports/, from the results of \`make run\` and of the last \`signoff run\`. Errors against direct runs are in bounds, |model - direct| / max(5% of |direct|, 2 ps), at every entry\
        and interval centre of every table, so 1.00 is at the bound. The kit comparison gives |direct - kit| / |kit| in percent at every\
        entry of signoff's reference file."

    dict for {netlist settings} [dict get $plan netlists] {
        set name [run_name $plan $netlist]
        set build [file join [dict get $setup build] $netlist]
        set heldOut [::actis::fit::corners_of $plan $netlist heldout]

        # Fitted and flat errors at each held-out corner
        if {[llength $heldOut] > 0} {
            set points [::actis::tsv::read [file join $build validate points.tsv] $::actis::validate::pointColumns {error}]
            set unjudged [unjudged_corners [file join $build validate arcs.tsv]]
            lappend lines "" "## $netlist netlist, held-out corners" "" "Run: $name." ""
            lappend lines "| Corner | Method | Points | Median | 95th percentile | Worst | Within the bound |" "|---|---|---|---|---|---|---|"
            set histogramLines {}
            foreach corner $heldOut {
                set cornerName [dict get $corner name]
                if {$cornerName in $unjudged} {
                    lappend lines "| $cornerName | every method | 0 | - | - | - | 0 (the direct run failed, so every table is left out unjudged) |"
                    continue
                }
                set series {}
                foreach {method label} {fitted "fitted (chosen variants)" alpha "alpha-power part"
                        interpolation "model-free interpolation" flat "flat derate"} {
                    set errors [heldout_errors $points $method $cornerName]
                    set figures [summary $errors 1.0]
                    lappend lines "| $cornerName | $label | [dict get $figures count] | [Fixed [dict get $figures median]] |\
                        [Fixed [dict get $figures p95]] | [Fixed [dict get $figures worst]] | [dict get $figures within] |"
                    set counts [histogram $errors $boundEdges]
                    lappend series $label $counts
                    lappend histogramLines "| $cornerName | $label | [join $counts { | }] |"
                }
                set picture [plot [file join $folder heldout_${netlist}_$cornerName.png] \
                    "$cornerName, $netlist netlist: error against direct runs\n$name" "error in bounds (1.00 = 5% or 2 ps)" $boundEdges $series]
                lappend pictures [file tail $picture]
            }
            lappend lines "" "Points of each method by error in bounds, entries and interval centres together:" ""
            lappend lines "| Corner | Method | [join [Labels $boundEdges] { | }] |" "|---|---|[string repeat ---| [llength $boundEdges]]"
            lappend lines {*}$histogramLines
            lappend lines "" "Pictures: [join [lmap picture $pictures {string cat "`" $picture "`"}] {, }]."
            set pictures {}
        }

        # Direct tables against the kit at each shipped corner that signoff compared
        set config [file join build signoff [dict get $plan name]_$netlist models]
        set kitLines {}
        foreach corner [dict get $plan corners] {
            set cornerName [dict get $corner name]
            if {[dict get $corner netlist] ne $netlist || ![::actis::liberty_read::kit_ships [dict get $plan kit] $cornerName]} {
                continue
            }
            set errors [kit_errors [file join $config reference.$cornerName.csv]]
            set figures [summary $errors 10.0]
            same_median [file join build signoff [dict get $plan name]_$netlist report.json] \
                "kit_median_error_${cornerName}_[expr {$netlist eq "kit" ? "plain" : $netlist}]_pct" [dict get $figures median]
            lappend kitLines "| $cornerName | [dict get $figures count] | [Fixed [dict get $figures median]] | [Fixed [dict get $figures p95]] |\
                [Fixed [dict get $figures worst]] | [dict get $figures within] |"
            set picture [plot [file join $folder kit_${netlist}_$cornerName.png] "$cornerName, $netlist netlist: direct tables against the kit\n$name" \
                "|direct - kit| / |kit| in percent" $percentEdges [list "direct against kit" [histogram $errors $percentEdges]]]
            lappend kitPictures [file tail $picture]
        }
        if {[llength $kitLines] > 0} {
            lappend lines "" "## $netlist netlist, direct tables against the kit" "" "Run: $name. Read from [file join $config reference.CORNER.csv]." ""
            lappend lines "| Corner | Points | Median % | 95th percentile % | Worst % | Within 10% |" "|---|---|---|---|---|---|" {*}$kitLines
            lappend lines "" "Pictures: [join [lmap picture $kitPictures {string cat "`" $picture "`"}] {, }]."
            set kitPictures {}
        }

        # Inversion tables from the fit, at each table's named entries
        if {[llength [::actis::fit::corners_of $plan $netlist training]] > 0} {
            lappend lines {*}[inversion_lines $plan $netlist $build $name]
        }

        # Cost of the direct runs
        lappend lines {*}[cost_lines [file join $build direct progress.tsv] $netlist $name]
    }
    # Timed paths
    lappend lines {*}[path_lines [file join [dict get $setup build] paths paths.tsv] $folder \
        [run_name $plan [join [dict keys [dict get $plan netlists]] " and "]]]

    set path [file join $folder report.md]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Transients and ngspice CPU time of each stage of the direct runs, from the last line of each
# stage in progress.tsv
proc ::actis::report::cost_lines {path netlist name} {
    set rows [::actis::tsv::read $path {stage points_done points_total transients cpu_s failed final}]
    set lines [list "" "## $netlist netlist, cost of the direct runs" "" "Run: $name. Read from $path; transients and CPU time add up from the first stage." ""]
    lappend lines "| Stage | Points | Transients | ngspice CPU (s) |" "|---|---|---|---|"
    set transients 0
    set cpu 0.0
    set any 0
    foreach row $rows {
        if {[dict get $row final] != 1} {
            continue
        }
        set any 1
        lappend lines "| [dict get $row stage] | [dict get $row points_done] | [expr {[dict get $row transients] - $transients}] |\
            [format %.1f [expr {[dict get $row cpu_s] - $cpu}]] |"
        set transients [dict get $row transients]
        set cpu [dict get $row cpu_s]
    }
    if {!$any} {
        error "report: $path holds no finished stage"
    }
    lappend lines "| all stages | | $transients | [format %.1f $cpu] |"
    return $lines
}

# Parameters, crossover and extreme temperatures at the named entries of every fitted delay table.
# A star marks an extreme between -40 C and 125 C, where the curve is not monotonic, "x" a supply
# below the lowest training supply, and a crossover that check-crossover did not confirm is named.
proc ::actis::report::inversion_lines {plan netlist build name} {
    set training [::actis::fit::corners_of $plan $netlist training]
    set lowest [lindex [lsort -real [lmap corner $training {dict get $corner supply}]] 0]
    set fits [::actis::fit::load_fit [file join $build fit] [::actis::plan::cells_of $plan $netlist] $training]
    set checked {}
    set crossoverFile [file join $build fit crossover.tsv]
    foreach row [::actis::tsv::read $crossoverFile $::actis::checks::crossoverColumns] {
        dict set checked [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row table] \
            [expr {double([dict get $row slew])}] [expr {double([dict get $row load])}]] [dict get $row verdict]
    }
    set byTable {}
    foreach row [::actis::tsv::read [file join $build fit figures_named.tsv] [concat entry $::actis::fit::figureColumns]] {
        if {[dict get $row table] ni {cell_rise cell_fall}} {
            continue
        }
        dict lappend byTable [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table] [dict get $row entry]] $row
    }
    set supplies [lsort -real -decreasing [dict get $plan supplies]]
    set lines {}
    lappend lines "" "## $netlist netlist, temperature inversion at the named entries" "" "Run: $name."
    lappend lines "" "Each delay table's alpha-power part at the centre of its grid and at its four corners (lowest or highest slew\
        and load): the fitted parameters, the crossover supply where\
        -40 C and 125 C give equal delay, and at each supply the temperatures of least and greatest delay over -40 to 125 C.\
        A star marks an extreme between the ends, where the curve is not monotonic, and an x a supply below the lowest\
        training supply, where the fit extrapolates. These figures come from the fit alone. check-crossover compares a crossover\
        with direct runs at the centre entry of the first cell_fall and cell_rise table of each cell." ""
    set header "| Arc | Table | Entry | alpha | V_T0 (V) | k_T (mV/C) | m | Crossover |"
    set rule "|---|---|---|---|---|---|---|---|"
    foreach supply $supplies {
        append header " [format %.2f $supply] V least, greatest |"
        append rule "---|"
    }
    lappend lines $header $rule
    dict for {key rows} $byTable {
        lassign $key cell pin relatedPin sense table entry
        set first [lindex $rows 0]
        set item [dict get $fits [lrange $key 0 4] entries [list [dict get $first index_1] [dict get $first index_2]]]
        lassign [dict get $item parameters] alpha vt0 kt m
        set crossover [dict get $first crossover]
        set crossoverText [expr {$crossover eq "none" ? "none ([string map {_ { }} [dict get $first trend]])" : [format "%.3f V" $crossover]}]
        set check [list $cell $pin $relatedPin $table [expr {double([dict get $first slew])}] [expr {double([dict get $first load])}]]
        if {[dict exists $checked $check]} {
            append crossoverText [expr {[dict get $checked $check] eq "pass" ? ", confirmed" : ", not confirmed by direct runs"}]
        }
        set line "| [string map {sky130_fd_sc_hd__ {}} $cell] $pin-$relatedPin $sense | $table | [string map {_ { }} $entry] | [format %.3f $alpha] | [format %.3f $vt0] |\
            [format %.2f [expr {$kt * 1000}]] | [format %.2f $m] | $crossoverText |"
        foreach supply $supplies {
            set found ""
            foreach row $rows {
                if {[dict get $row supply] == $supply} {
                    set found $row
                }
            }
            if {$found eq ""} {
                error "report: [join $key /] has no figures at [format %.2f $supply] V"
            }
            if {[dict get $found min_temperature] eq "-"} {
                append line " below threshold |"
                continue
            }
            set least "[format %g [dict get $found min_temperature]][expr {[dict get $found min_interior] ? "*" : ""}]"
            set greatest "[format %g [dict get $found max_temperature]][expr {[dict get $found max_interior] ? "*" : ""}]"
            append line " $least, $greatest[expr {$supply < $lowest ? " x" : ""}] |"
        }
        lappend lines $line
    }
    return $lines
}

# Path errors of actis check-paths by library, and a picture of OpenSTA against ngspice
proc ::actis::report::path_lines {path folder name} {
    set lines [list "" "## Timed paths" ""]
    if {![file exists $path]} {
        return [concat $lines [list "No timed paths were run for this plan (no $path)."]]
    }
    set rows [::actis::tsv::read $path $::actis::paths::resultColumns]
    lappend lines "Run: $name. Read from $path. The error is (OpenSTA - ngspice) / ngspice of the delay from the input's\
        50% to the output's 50%, over the paths of synth/adder_mux_paths.tsv, and the bound is 10%." ""
    lappend lines "| Netlist | Library | Corner | Paths | Failed | Median % | Worst % | Worst path |" "|---|---|---|---|---|---|---|---|"
    set byLibrary {}
    foreach row $rows {
        dict lappend byLibrary [list [dict get $row netlist] [dict get $row role] [dict get $row corner]] $row
    }
    set data {}
    dict for {key libraryRows} $byLibrary {
        lassign $key netlist role corner
        set judged [lmap row $libraryRows {expr {[dict get $row verdict] in {pass miss} ? $row : [continue]}}]
        set failed [expr {[llength $libraryRows] - [llength $judged]}]
        set errors [lmap row $judged {dict get $row error_pct}]
        set worst [::actis::paths::worst [lmap row $judged {dict create name [dict get $row path] error_pct [dict get $row error_pct]}]]
        set median -
        set worstText "- | -"
        if {[llength $errors]} {
            set median [format %+.2f [median $errors]]
            set worstText "[format %+.2f [dict get $worst error_pct]] | [dict get $worst name]"
        }
        lappend lines "| $netlist | $role | $corner | [llength $libraryRows] | $failed | $median | $worstText |"
        foreach row $judged {
            dict lappend data "$netlist $role $corner" [list [dict get $row spice_ns] [dict get $row sta_ns]]
        }
    }
    if {[dict size $data] > 0} {
        set picture [plot_paths [file join $folder paths.png] "Timed paths: OpenSTA against ngspice\n$name" $data]
        lappend lines "" "Picture: `[file tail $picture]`."
    }
    return $lines
}

# Scatter of OpenSTA's path delay against ngspice's, one series a library, with the 10% bounds
proc ::actis::report::plot_paths {path title data} {
    if {[auto_execok gnuplot] eq ""} {
        error "report: gnuplot is not on PATH"
    }
    set files {}
    set plots {}
    set largest 0.0
    set least Inf
    set index 0
    dict for {name points} $data {
        set file $path.[incr index].dat
        set channel [open $file w]
        foreach point $points {
            puts $channel [join $point \t]
            set largest [expr {max($largest, [lindex $point 0], [lindex $point 1])}]
            set least [expr {min($least, [lindex $point 0], [lindex $point 1])}]
        }
        close $channel
        lappend files $file
        lappend plots "'$file' using 1:2 with points pointtype 7 pointsize 0.8 title '$name' noenhanced"
    }
    # Both axes are logarithmic, because the paths span from tens of ps to ns
    set top [expr {1.25 * $largest}]
    set bottom [expr {0.8 * $least}]
    lappend plots "x with lines dashtype 1 linecolor 'black' title 'equal'" \
        "1.1 * x with lines dashtype 2 linecolor 'gray' title '10%'" "0.9 * x with lines dashtype 2 linecolor 'gray' notitle"
    set script [list "set terminal png size 760,560" "set output '$path'" "set title \"[string map {\n \\n} $title]\" noenhanced" \
        "set xlabel 'ngspice path delay (ns)'" "set ylabel 'OpenSTA path delay (ns)'" "set logscale xy" "set xrange \[$bottom:$top\]" "set yrange \[$bottom:$top\]" \
        "set key top left" "set grid" "plot [join $plots {, }]"]
    set status [catch {exec gnuplot << [join $script \n] 2>@1} output]
    foreach file $files {
        file delete $file
    }
    if {$status || ![file exists $path]} {
        error "report: gnuplot failed for $path: $output"
    }
    return $path
}
