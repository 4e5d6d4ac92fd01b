# Held-out errors of every fit variant at the kit's own entries

namespace eval ::actis::variants {
    namespace export load table_rows summarise report run part judged_part

    # Child file columns
    variable columns {cell pin related_pin sense table base index_1 index_2 slew load corner direct alpha residual overdrive}
    variable numeric {index_1 index_2 slew load direct overdrive}
    variable judgedColumns {cell pin related_pin sense table variant corner verdict worst interval_i interval_j least_overdrive}
}

# Training and validation tables
proc ::actis::variants::load {folder trainingNames heldoutNames facts} {
    set directFolder [file join $folder direct]
    set validationFolder [file join $folder validation]
    set tables [::actis::fit::fitted_only [::actis::fit::load_tables $directFolder $trainingNames] $facts]
    set validation [::actis::fit::fitted_only [::actis::fit::load_tables $validationFolder $heldoutNames] $facts]

    # Every table in both, on the same index vectors, so that no arc goes unjudged
    dict for {key table} $tables {
        if {![dict exists $validation $key]} {
            error "fit variants: $validationFolder has no table [join $key /]"
        }
        foreach index {index_1 index_2} {
            if {[dict get $validation $key $index] ne [dict get $table $index]} {
                error "fit variants: [join $key /] has another $index in $validationFolder than in $directFolder"
            }
        }
    }
    dict for {key table} $validation {
        if {![dict exists $tables $key]} {
            error "fit variants: $directFolder has no table [join $key /] to fit"
        }
    }
    return [dict create tables $tables validation $validation]
}

# Values at the kit's entries
proc ::actis::variants::Reduce {table kitIndex1 kitIndex2} {
    set rowsAt [::actis::fit_study::positions [dict get $table index_1] $kitIndex1 slew]
    set columnsAt [::actis::fit_study::positions [dict get $table index_2] $kitIndex2 load]
    set reduced {}
    foreach values [dict get $table values] {
        lappend reduced [lmap i $rowsAt {lmap j $columnsAt {lindex $values $i $j}}]
    }
    return [dict create rows $rowsAt columns $columnsAt values $reduced]
}

# One base form at the held-out corners
proc ::actis::variants::table_rows {key base training table heldout validation kitIndex1 kitIndex2} {
    # One fit gives both the base variant (alpha) and its +residual variant
    set fitted [Reduce $table $kitIndex1 $kitIndex2]
    set judged [Reduce $validation $kitIndex1 $kitIndex2]
    set variant [expr {$base eq "plain" ? "plain" : "$base+residual"}]
    set fit [::actis::fit::table $training [dict get $fitted values] $variant]

    # Rows at each held-out corner
    set rows {}
    foreach corner $heldout values [dict get $judged values] {
        set supply [dict get $corner supply]
        set temperature [dict get $corner temperature]
        dict for {position item} [dict get $fit entries] {
            lassign $position i j
            set row [lindex [dict get $judged rows] $i]
            set column [lindex [dict get $judged columns] $j]
            lassign [::actis::fit::values_at $item $training $supply $temperature] overdrive alpha residual
            lappend rows [concat $key [list $base $row $column [lindex $kitIndex1 $i] [lindex $kitIndex2 $j] \
                [dict get $corner name] [lindex $values $i $j] $alpha $residual $overdrive]]
        }
    }
    return [dict create rows $rows evaluations [dict get $fit evaluations]]
}

# Child of one table and base form
proc ::actis::variants::part {input output} {
    variable columns
    lassign [::actis::fit::read_list $input] key base training table heldout validation kitIndex1 kitIndex2
    set result [table_rows $key $base $training $table $heldout $validation $kitIndex1 $kitIndex2]
    ::actis::tsv::write $output.tsv $columns [dict get $result rows]
    ::actis::fit::write_list $output.cpu [list [dict get $result evaluations] [::actis::fit::cpu_seconds]]
}

# Child judged by the interval rule
proc ::actis::variants::judged_part {input output} {
    lassign [::actis::fit::read_list $input] key base training table heldout validation centres
    set variant [expr {$base eq "plain" ? "plain" : "$base+residual"}]
    set fit [::actis::fit::table $training [dict get $table values] $variant]
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]
    set rows [llength $index1]
    set columns [llength $index2]

    # Model tables at each held-out corner
    set results {}
    foreach corner $heldout direct [dict get $validation values] {
        set supply [dict get $corner supply]
        set temperature [dict get $corner temperature]
        set alpha {}
        set residual {}
        set least ""
        for {set i 0} {$i < $rows} {incr i} {
            set alphaRow {}
            set residualRow {}
            for {set j 0} {$j < $columns} {incr j} {
                lassign [::actis::fit::values_at [dict get $fit entries [list $i $j]] $training $supply $temperature] \
                    overdrive alphaValue residualValue
                lappend alphaRow $alphaValue
                lappend residualRow $residualValue
                if {$least eq "" || $overdrive < $least} {
                    set least $overdrive
                }
            }
            lappend alpha $alphaRow
            lappend residual $residualRow
        }

        # Base variant and its +residual variant
        set centreMatrix [::actis::validate::matrix [dict get $centres [dict get $corner name]] [expr {$rows - 1}] [expr {$columns - 1}] \
            "direct centres of [join $key /] at [dict get $corner name]"]
        set judged [list $base $alpha]
        if {$base ne "plain"} {
            lappend judged $variant $residual
        }
        foreach {name model} $judged {
            set outside [expr {$least < $::actis::fit::minimumOverdrive}]
            if {"-" in [concat {*}$model]} {
                lappend results [concat $key [list $name [dict get $corner name] outside - - - [format %.4f $least]]]
                continue
            }
            set judgement [::actis::validate::judge_table $index1 $index2 $model $direct $centreMatrix]
            set verdict [expr {$outside ? "outside" : [dict get $judgement worst] <= 1.0 ? "pass" : "miss"}]
            lassign [dict get $judgement interval] i j
            lappend results [concat $key [list $name [dict get $corner name] $verdict \
                [format %.4f [dict get $judgement worst]] $i $j [format %.4f $least]]]
        }
    }

    # Output files
    variable judgedColumns
    ::actis::tsv::write $output.tsv $judgedColumns $results
    ::actis::fit::write_list $output.cpu [list [dict get $fit evaluations] [::actis::fit::cpu_seconds]]
}

# Interval verdicts per variant, class and corner
proc ::actis::variants::judged_summary {rows} {
    set points {}
    set summary {}
    foreach row $rows {
        set class [::actis::fit_study::class_of [dict get $row table]]
        set arc [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table]]
        set worst [dict get $row worst]
        set outside [expr {[dict get $row verdict] eq "outside"}]
        set point [list $arc [expr {$outside ? 0.0 : $worst}] $outside [list $worst $arc [dict get $row corner] [dict get $row interval_i] [dict get $row interval_j]]]
        foreach scope [list [dict get $row corner] all] {
            dict lappend points [list [dict get $row variant] $class $scope] $point
        }
    }

    # Tally of each scope
    dict for {key list} $points {
        dict set summary $key [::actis::fit_study::tally $list]
    }
    return $summary
}

# Rows of one child's file
proc ::actis::variants::read_rows {path} {
    variable columns
    variable numeric
    set rows [::actis::tsv::read $path $columns $numeric]

    # The fitted columns hold '-' where the model has no value
    set lineNumber 1
    foreach row $rows {
        incr lineNumber
        foreach column {alpha residual} {
            set value [dict get $row $column]
            if {$value ne "-" && ![::actis::tsv::is_number $value]} {
                error "$path:$lineNumber: $column '$value' is neither a number nor '-'"
            }
        }
    }
    return $rows
}

# Median, mean of the middle pair
proc ::actis::variants::Median {values} {
    set count [llength $values]
    if {$count == 0} {
        return ""
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Figures of each variant, class and corner
proc ::actis::variants::summarise {rows} {
    # Points of each corner and of scope all
    set points {}
    foreach row $rows {
        set class [::actis::fit_study::class_of [dict get $row table]]
        set arc [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table]]
        set corner [dict get $row corner]
        foreach variant $::actis::fit::variants {
            if {[::actis::fit::base $variant] ne [dict get $row base]} {
                continue
            }
            lassign [::actis::fit_study::point_error $row $variant] value outside error
            set point [list $arc $corner [dict get $row index_1] [dict get $row index_2] \
                [dict get $row slew] [dict get $row load] [dict get $row direct] $value $error $outside]
            dict lappend points [list $variant $class $corner] $point
            dict lappend points [list $variant $class all] $point
        }
    }

    # Figures of each scope
    set summary {}
    dict for {key list} $points {
        set figures [::actis::fit_study::tally [lmap point $list {
            lassign $point arc corner i j slew load direct value error outside
            list $arc $error $outside [list $error $arc $corner $i $j $slew $load $direct $value]
        }]]
        dict set summary $key [dict create points [dict get $figures points] outside [dict get $figures outside] \
            within [dict get $figures within] median [Median [dict get $figures errors]] worst [dict get $figures worst] \
            arcs [dict get $figures groups] arc_passes [dict get $figures passes]]
    }
    return $summary
}

# Worst error as text
proc ::actis::variants::Describe {worst} {
    if {$worst eq ""} {
        return "-"
    }
    lassign $worst error arc corner i j slew load direct value
    set cell [string map {sky130_fd_sc_hd__ ""} [lindex $arc 0]]
    set relative [expr {abs($direct) > 0 ? 100.0 * ($value - $direct) / abs($direct) : 0.0}]
    return [format "%.2f (%s %s-%s %s \[%d,%d\] at %g ns and %g fF, %s, %.1f ps against %.1f ps, %+.1f%%)" \
        $error $cell [lindex $arc 1] [lindex $arc 2] [lindex $arc 4] $i $j $slew [expr {$load * 1000}] \
        $corner [expr {$value * 1000}] [expr {$direct * 1000}] $relative]
}

# Two decimals or a dash
proc ::actis::variants::Fixed {value} {
    # A formatted number is not passed through expr's ?: here, because expr hands back its
    # numeric form and drops the trailing zeros.
    if {$value eq ""} {
        return -
    }
    return [format %.2f $value]
}

# Report of entry errors
proc ::actis::variants::report {summary choice heldout note planFile size evaluations cpu wall jobs} {
    # Method and bounds
    set lines {}
    lappend lines "# Held-out errors of the fit variants, extracted netlist" ""
    lappend lines "Generated by `$note` (lib/actis/variants.tcl) from plan $planFile. Every table of the CI sample was fitted\
        at the kit's own $size entries on every training corner, as in the fit study's fold \"all\", and the fitted values\
        were compared with the direct validation runs at the held-out corners\
        [join [lmap corner $heldout {dict get $corner name}] {, }]. Each base form was fitted once with its residual, so one fit\
        gives both the base variant (its alpha-power part) and the +residual variant. The plain form has no residual variant."
    lappend lines "" "The run took $evaluations objective evaluations and [format %.0f $cpu] s of CPU time in $jobs processes\
        ([format %.0f $wall] s wall)."
    lappend lines "" "The first tables give entry errors at the kit's $size entries only, with no interval rule. The last section\
        fits every variant at every entry of the refined grids and judges it by the interval rule of \`actis validate\`. The variant of each class\
        was chosen by the fit study (reports/fit_study_extracted.md) on the inner folds of the training corners alone. That rule\
        of inner folds was set after these held-out corners had been read in earlier runs. The chosen variant is marked below."
    lappend lines "" "An error is |fit - direct| over the arc bound max(5% of |direct|, 2 ps), so 1.00 is at the bound.\
        A point is outside the domain when V - V_T(T) of its fitted parameters is below 0.1 V at that corner. Such points\
        count neither as within the bound nor towards the median and worst error. An arc passes at a corner when every\
        one of its entries is inside the domain and within the bound there, and over all three corners when it passes\
        at each of them. An entry \[i,j\] is its position in the table's refined grid."

    # Table of each class and scope
    foreach class [dict keys $::actis::fit_study::classes] {
        lappend lines "" "## [string totitle $class] arcs ([join [dict get $::actis::fit_study::classes $class] {, }])"
        set scopes [lmap corner $heldout {dict get $corner name}]
        lappend scopes all
        foreach scope $scopes {
            if {$scope eq "all"} {
                lappend lines "" "### All three held-out corners" ""
            } else {
                lappend lines "" "### $scope" ""
            }
            lappend lines "| Variant | Passing arcs | Within bound | Outside domain | Median error | Worst error |"
            lappend lines "|---|---|---|---|---|---|"
            foreach variant $::actis::fit::variants {
                set key [list $variant $class $scope]
                if {![dict exists $summary $key]} {
                    error "fit variants: no held-out result for $variant on $class arcs at $scope"
                }
                set figures [dict get $summary $key]
                set name $variant
                if {[dict get $choice $class] eq $variant} {
                    set name "**$variant** (chosen)"
                }
                lappend lines "| $name | [dict get $figures arc_passes] of [dict get $figures arcs] |\
                    [dict get $figures within] of [dict get $figures points] | [dict get $figures outside] |\
                    [Fixed [dict get $figures median]] | [Describe [dict get $figures worst]] |"
            }
        }
    }
    return $lines
}

# Report of interval verdicts
proc ::actis::variants::judged_report {judged choice heldout} {
    set scopes [concat [lmap corner $heldout {dict get $corner name}] all]
    set lines {}
    lappend lines "" "## Every variant on the refined grids, by the interval rule" ""
    lappend lines "Each variant was also fitted at every entry of the refined grids and judged as \`actis validate\` judges the\
        chosen one: at every entry and interval centre, an interval passing when its largest entry error plus the direct table's\
        own interpolation error at its centre stays within the bound at its smallest direct value. A cell gives the tables\
        that pass at every interval, out of all, and the worst interval in bounds. \"All\" counts a table as passing when it\
        passes at all three corners."
    foreach class [dict keys $::actis::fit_study::classes] {
        lappend lines "" "### [string totitle $class] arcs" ""
        set header "| Variant |"
        set rule "|---|"
        foreach scope $scopes {
            append header " $scope |"
            append rule "---|"
        }
        lappend lines $header $rule
        foreach variant $::actis::fit::variants {
            set name $variant
            if {[dict get $choice $class] eq $variant} {
                set name "**$variant** (chosen)"
            }
            set line "| $name |"
            foreach scope $scopes {
                set key [list $variant $class $scope]
                if {![dict exists $judged $key]} {
                    error "fit variants: no judged result for $variant on $class arcs at $scope"
                }
                set figures [dict get $judged $key]
                set worst [dict get $figures worst]
                append line " [dict get $figures passes] of [dict get $figures groups], [Fixed [lindex $worst 0]]"
                if {[dict get $figures outside] > 0} {
                    append line " ([dict get $figures outside] outside)"
                }
                append line " |"
            }
            lappend lines $line
        }
    }
    return $lines
}

# Held-out errors of every variant
proc ::actis::variants::run {setup netlist jobs} {
    set plan [dict get $setup plan]
    set choice [dict get $plan fit]
    if {$choice eq ""} {
        error "plan [dict get $plan file]: no fit line; run actis fit-study first"
    }
    set training [::actis::fit::corners_of $plan $netlist training]
    set heldout [::actis::fit::corners_of $plan $netlist heldout]
    if {[llength $training] == 0 || [llength $heldout] == 0} {
        error "plan [dict get $plan file]: netlist $netlist needs training and held-out corners"
    }

    # Training and validation tables
    set folder [file join [dict get $setup build] $netlist]
    set loaded [load $folder [lmap corner $training {dict get $corner name}] [lmap corner $heldout {dict get $corner name}] \
        [dict get $setup facts]]

    # One task per table and base form
    set inputs {}
    set sizes {}
    dict for {key table} [dict get $loaded tables] {
        set kit [::actis::fit::kit_index [dict get $setup facts] [lindex $key 0]]
        set size "[llength [dict get $kit index_1]] x [llength [dict get $kit index_2]]"
        if {$size ni $sizes} {
            lappend sizes $size
        }
        foreach base $::actis::fit_study::bases {
            lappend inputs [list $key $base $training $table $heldout [dict get $loaded validation $key] \
                [dict get $kit index_1] [dict get $kit index_2]]
        }
    }

    # Entry errors in child processes
    set started [clock milliseconds]
    set dispatched [::actis::fit::dispatch [file join $folder fit_variants] variants $inputs $jobs]
    set rows {}
    foreach output [dict get $dispatched outputs] {
        lappend rows {*}[read_rows $output.tsv]
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    set summary [summarise $rows]
    set evaluations [dict get $dispatched evaluations]
    set cpu [dict get $dispatched cpu]

    # Every variant on the refined grids, judged as actis validate judges the chosen one
    set centres {}
    foreach corner $heldout {
        set name [dict get $corner name]
        dict for {key positions} [::actis::validate::read_direct [file join $folder validation $name.centres.tsv] $name 0.5] {
            dict set centres $key $name $positions
        }
    }

    # One judged task per table and base form
    set inputs {}
    dict for {key table} [dict get $loaded tables] {
        if {![dict exists $centres $key]} {
            error "fit variants: [file join $folder validation] has no interval centres of [join $key /]"
        }
        foreach base $::actis::fit_study::bases {
            lappend inputs [list $key $base $training $table $heldout [dict get $loaded validation $key] [dict get $centres $key]]
        }
    }

    # Judged runs in child processes
    set judgedDispatch [::actis::fit::dispatch [file join $folder fit_variants_judged] judged $inputs $jobs]
    variable judgedColumns
    set judgedRows {}
    foreach output [dict get $judgedDispatch outputs] {
        lappend judgedRows {*}[::actis::tsv::read $output.tsv $judgedColumns {least_overdrive}]
    }
    set judged [judged_summary $judgedRows]
    incr evaluations [dict get $judgedDispatch evaluations]
    set cpu [expr {$cpu + [dict get $judgedDispatch cpu]}]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # Report
    set note "actis fit-variants -plan [dict get $plan file] -netlist $netlist -jobs $jobs"
    set lines [report $summary $choice $heldout $note [dict get $plan file] [join $sizes " and "] \
        $evaluations $cpu $wall $jobs]
    lappend lines {*}[judged_report $judged $choice $heldout]
    file mkdir reports
    set path [file join reports fit_variants_heldout_$netlist.md]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "actis fit-variants: [dict size [dict get $loaded tables]] tables, $evaluations evaluations,\
        [format %.1f $cpu] s CPU time in $jobs processes ([format %.1f $wall] s wall); wrote $path"
    return [dict create summary $summary evaluations $evaluations cpu $cpu wall $wall]
}
