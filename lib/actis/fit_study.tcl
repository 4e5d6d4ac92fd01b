# Fit variants compared by leaving one training corner out at a time

namespace eval ::actis::fit_study {
    namespace export table_rows summarise choose report write_plan positions point_error better \
        class_of tally part run

    # Base forms and arc classes
    variable bases {plain shared entry smooth threshold}
    variable classes {rise {cell_rise} fall {cell_fall} transition {rise_transition fall_transition}}

    # Study columns and plan markers
    variable columns {cell pin related_pin sense table base fold index_1 index_2 corner direct alpha residual overdrive evaluations}
    variable beginMarker "# Fit variants, written by actis fit-study"
    variable endMarker "# End of fit variants"
}

# Arc class of a table
proc ::actis::fit_study::class_of {tableName} {
    variable classes
    dict for {class tables} $classes {
        if {$tableName in $tables} {
            return $class
        }
    }
    error "fit study: table '$tableName' belongs to no arc class"
}

# Positions of the kit's index values within a refined index
proc ::actis::fit_study::positions {index kitIndex what} {
    # Index values matched to a relative 1e-9
    set positions {}
    foreach value $kitIndex {
        set found -1
        set k 0
        foreach candidate $index {
            if {abs($candidate - $value) <= 1e-9 * abs($value)} {
                set found $k
                break
            }
            incr k
        }
        if {$found < 0} {
            error "fit study: the kit's $what value $value is not in the grid $index"
        }
        lappend positions $found
    }
    return $positions
}

# Every fold of one table at the kit's entries
proc ::actis::fit_study::table_rows {key table corners kitIndex1 kitIndex2 {bases ""}} {
    if {$bases eq ""} {
        set bases $::actis::fit_study::bases
    }

    # Kit entries of each corner
    set rowsAt [positions [dict get $table index_1] $kitIndex1 slew]
    set columnsAt [positions [dict get $table index_2] $kitIndex2 load]
    set reduced {}
    foreach values [dict get $table values] {
        set part {}
        foreach i $rowsAt {
            set line {}
            foreach j $columnsAt {
                lappend line [lindex $values $i $j]
            }
            lappend part $line
        }
        lappend reduced $part
    }

    # Fit every base form once with its residual, so that one row gives both the alpha-power
    # part and the variant with the residual.
    set output {}
    foreach base $bases {
        set variant [expr {$base eq "plain" ? "plain" : "$base+residual"}]
        foreach fold [concat all [lmap corner $corners {dict get $corner name}]] {
            # Fitted corners and judged corners
            set fitCorners {}
            set fitValues {}
            set judged {}
            foreach corner $corners values $reduced {
                if {[dict get $corner name] eq $fold} {
                    lappend judged [list $corner $values]
                } else {
                    lappend fitCorners $corner
                    lappend fitValues $values
                }
            }

            # The all fold judges every corner
            if {$fold eq "all"} {
                set judged [lmap corner $corners values $reduced {list $corner $values}]
            }

            # Fit, then judge
            set fit [::actis::fit::table $fitCorners $fitValues $variant]
            set evaluations [dict get $fit evaluations]
            foreach pair $judged {
                lassign $pair corner values
                set supply [dict get $corner supply]
                set temperature [dict get $corner temperature]
                dict for {position item} [dict get $fit entries] {
                    lassign $position i j
                    set direct [lindex $values $i $j]
                    lassign [::actis::fit::values_at $item $fitCorners $supply $temperature] overdrive alpha residual
                    lappend output [concat $key [list $base $fold [lindex $rowsAt $i] [lindex $columnsAt $j] \
                        [dict get $corner name] $direct $alpha $residual $overdrive $evaluations]]

                    # Count the fit's evaluations on its first row only
                    set evaluations 0
                }
            }
        }
    }
    return $output
}

# Study rows of one file
proc ::actis::fit_study::read_rows {path} {
    variable columns

    # Fitted columns may hold '-' where the model has no value
    return [::actis::tsv::read $path $columns {index_1 index_2 direct overdrive evaluations}]
}

# Value, domain and error of a row
proc ::actis::fit_study::point_error {row variant} {
    set value [dict get $row [expr {[::actis::fit::has_residual $variant] ? "residual" : "alpha"}]]
    if {$value eq "-"} {
        return [list $value 1 ""]
    }
    if {![::actis::tsv::is_number $value]} {
        error "fit study: '$value' is neither a number nor '-'"
    }
    set direct [dict get $row direct]
    set outside [expr {[dict get $row overdrive] < $::actis::fit::minimumOverdrive}]
    return [list $value $outside [expr {abs($value - $direct) / [::actis::fit::bound $direct]}]]
}

# Inner or edge fold
proc ::actis::fit_study::fold_kind {fold corners} {
    # Left-out corner and the others
    set left ""
    set others {}
    foreach corner $corners {
        if {[dict get $corner name] eq $fold} {
            set left $corner
        } else {
            lappend others $corner
        }
    }
    if {$left eq ""} {
        error "fit study: fold $fold is not a training corner"
    }

    # A fold is inner when the other corners bracket it in temperature along its supply, or in
    # supply along its temperature. The fit then interpolates there as it does at a held-out
    # corner, and it extrapolates at an edge fold.
    set supply [dict get $left supply]
    set temperature [dict get $left temperature]
    foreach {axis along value} [list temperature supply $temperature supply temperature $supply] {
        set below 0
        set above 0
        foreach corner $others {
            if {[dict get $corner $along] != [dict get $left $along]} {
                continue
            }
            set other [dict get $corner $axis]
            if {$other < $value} {
                set below 1
            } elseif {$other > $value} {
                set above 1
            }
        }
        if {$below && $above} {
            return inner
        }
    }
    return edge
}

# Leave-one-out figures of every variant
proc ::actis::fit_study::summarise {rows {folds ""}} {
    set variants $::actis::fit::variants
    set points {}
    set foldWorst {}
    set foldOutside {}
    set evaluations 0

    # Points of the chosen folds
    foreach row $rows {
        incr evaluations [dict get $row evaluations]
        if {[dict get $row fold] eq "all" || ($folds ne "" && [dict get $row fold] ni $folds)} {
            continue
        }
        set class [class_of [dict get $row table]]
        set arc [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table]]
        foreach variant $variants {
            if {[::actis::fit::base $variant] ne [dict get $row base]} {
                continue
            }
            lassign [point_error $row $variant] value outside error
            set foldKey [list $variant [dict get $row fold]]
            if {$outside} {
                dict set foldOutside $foldKey 1
            } elseif {![dict exists $foldWorst $foldKey] || $error > [dict get $foldWorst $foldKey]} {
                dict set foldWorst $foldKey $error
            }
            dict lappend points [list $variant $class] [list $arc [dict get $row fold] [dict get $row index_1] \
                [dict get $row index_2] [dict get $row direct] $value $error $outside]
        }
    }

    # Figures of each variant and class
    set summary {}
    dict for {variantClass list} $points {
        set figures [tally [lmap point $list {
            lassign $point arc fold i j direct value error outside
            list [list $arc $fold] $error $outside [list $error $arc $fold $i $j $direct $value]
        }]]
        set errors [lsort -real [dict get $figures errors]]
        set median [expr {[llength $errors] ? [lindex $errors [expr {[llength $errors] / 2}]] : ""}]
        dict set summary $variantClass [dict create points [dict get $figures points] outside [dict get $figures outside] \
            within [dict get $figures within] median $median worst [dict get $figures worst] \
            arc_folds [dict get $figures groups] arc_fold_passes [dict get $figures passes]]
    }
    return [dict create summary $summary evaluations $evaluations fold_worst $foldWorst fold_outside $foldOutside]
}

# Counts, worst record and passing groups
proc ::actis::fit_study::tally {points} {
    # Each point: group, error, outside flag, record
    set outside 0
    set within 0
    set errors {}
    set worst ""
    set largest ""
    set groups {}
    foreach point $points {
        lassign $point group error isOutside record
        if {![dict exists $groups $group]} {
            dict set groups $group 1
        }
        if {$isOutside} {
            incr outside
            dict set groups $group 0
            continue
        }
        lappend errors $error
        if {$error <= 1.0} {
            incr within
        } else {
            dict set groups $group 0
        }
        if {$largest eq "" || $error > $largest} {
            set largest $error
            set worst $record
        }
    }

    # Groups with every point inside and within
    set passes 0
    foreach value [dict values $groups] {
        incr passes $value
    }
    return [dict create points [llength $points] outside $outside within $within errors $errors worst $worst \
        groups [dict size $groups] passes $passes]
}

# Variant of each arc class
proc ::actis::fit_study::choose {summary} {
    variable classes
    set choice {}
    foreach class [dict keys $classes] {
        dict set choice $class [lindex [ranking $summary $class] 0]
    }
    return $choice
}

# Variants of a class, best first
proc ::actis::fit_study::ranking {summary class} {
    # Rank by passing pairs, points within the bound, then worst error. Ties go to the earlier
    # variant of the list.
    set ranked {}
    foreach variant $::actis::fit::variants {
        set key [list $variant $class]
        if {![dict exists $summary $key]} {
            error "fit study: no leave-one-out result for $variant on $class arcs"
        }
        set figures [dict get $summary $key]
        set worst [dict get $figures worst]
        set rank [list [dict get $figures arc_fold_passes] [dict get $figures within] \
            [expr {$worst eq "" ? -Inf : -[lindex $worst 0]}]]
        set position 0
        foreach item $ranked {
            if {[better $rank [lindex $item 1]]} {
                break
            }
            incr position
        }
        set ranked [linsert $ranked $position [list $variant $rank]]
    }
    return [lmap item $ranked {lindex $item 0}]
}

# Larger rank first
proc ::actis::fit_study::better {rank other} {
    foreach value $rank otherValue $other {
        if {$value > $otherValue} {
            return 1
        }
        if {$value < $otherValue} {
            return 0
        }
    }
    return 0
}

# Fit line of the plan
proc ::actis::fit_study::write_plan {planFile choice note} {
    variable beginMarker
    variable endMarker
    ::actis::plan::write_block $planFile $beginMarker $endMarker [list "# $note" \
        "fit -rise [dict get $choice rise] -fall [dict get $choice fall] -transition [dict get $choice transition]"]
}

# Child study of one table
proc ::actis::fit_study::part {input output} {
    variable columns
    lassign [::actis::fit::read_list $input] key table corners kitIndex1 kitIndex2
    set rows [table_rows $key $table $corners $kitIndex1 $kitIndex2]
    ::actis::tsv::write $output.tsv $columns $rows
    ::actis::fit::write_list $output.cpu [list 0 [::actis::fit::cpu_seconds]]
}

# Fit study of a netlist
proc ::actis::fit_study::run {setup netlist jobs planFile} {
    set plan [dict get $setup plan]
    set training [::actis::fit::corners_of $plan $netlist training]
    if {[llength $training] == 0} {
        error "plan [dict get $plan file]: netlist $netlist has no training corners to study"
    }

    # One input per table
    set folder [file join [dict get $setup build] $netlist]
    set tables [::actis::fit::fitted_only [::actis::fit::load_tables [file join $folder direct] [lmap corner $training {dict get $corner name}]] \
        [dict get $setup facts]]
    set inputs {}
    dict for {key table} $tables {
        set kit [::actis::fit::kit_index [dict get $setup facts] [lindex $key 0]]
        lappend inputs [list $key $table $training [dict get $kit index_1] [dict get $kit index_2]]
    }

    # Folds in child processes
    set started [clock milliseconds]
    set dispatched [::actis::fit::dispatch [file join $folder fit_study] study $inputs $jobs]
    set cpu [dict get $dispatched cpu]
    set rows {}
    foreach output [dict get $dispatched outputs] {
        lappend rows {*}[read_rows $output.tsv]
    }

    # Inner and edge folds
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set inner {}
    set edge {}
    foreach corner $training {
        lappend [fold_kind [dict get $corner name] $training] [dict get $corner name]
    }
    if {[llength $inner] == 0} {
        error "fit study: no training corner of [dict get $plan file] is bracketed by the others, so there is no inner fold to judge"
    }

    # Figures, chosen on the inner folds
    set result [summarise $rows $inner]
    set everyFold [summarise $rows]
    dict set result fold_worst [dict get $everyFold fold_worst]
    dict set result fold_outside [dict get $everyFold fold_outside]
    dict set result evaluations [dict get $everyFold evaluations]
    dict set result inner $inner
    dict set result edge $edge
    if {[llength $edge] > 0} {
        dict set result edge_summary [dict get [summarise $rows $edge] summary]
    }

    # Plan line and report
    set choice [choose [dict get $result summary]]
    set note "actis fit-study -plan $planFile -netlist $netlist"
    write_plan $planFile $choice $note
    file mkdir reports
    set path [file join reports fit_study_$netlist.md]
    set channel [open $path w]
    puts $channel [join [report $result $choice $training $note $cpu $wall $jobs] \n]
    close $channel
    puts "actis fit-study: [dict get $result evaluations] evaluations, [format %.0f $cpu] s CPU time;\
        chose rise [dict get $choice rise], fall [dict get $choice fall], transition [dict get $choice transition];\
        wrote $planFile and $path"
}

# Worst point as text
proc ::actis::fit_study::Describe {worst} {
    if {$worst eq ""} {
        return "-"
    }
    lassign $worst error arc fold i j direct value
    set cell [string map {sky130_fd_sc_hd__ ""} [lindex $arc 0]]
    set relative [expr {abs($direct) > 0 ? 100.0 * ($value - $direct) / abs($direct) : 0.0}]
    return [format "%.2f (%s %s-%s %s \[%d,%d\] at %s, %.1f ps against %.1f ps, %+.1f%%)" $error $cell \
        [lindex $arc 1] [lindex $arc 2] [lindex $arc 4] $i $j $fold [expr {$value * 1000}] [expr {$direct * 1000}] $relative]
}

# Study report
proc ::actis::fit_study::report {result choice training note cpu wall jobs} {
    variable classes
    set summary [dict get $result summary]
    set lines {}
    set count [llength $training]

    # Method and choice rule
    lappend lines "# Fit study, extracted netlist" ""
    lappend lines "Generated by `$note` (lib/actis/fit_study.tcl). Every table of the plan's netlist was fitted at the kit's own 7 x 7 entries\
        from the $count training corners, once on all $count and once with each corner left out. Each fit with a corner left\
        out was judged at that corner only. The study reads no held-out corner."
    lappend lines "" "The variants are chosen on the inner folds, [join [dict get $result inner] {, }]. The remaining corners bracket\
        each of them in temperature along its own supply or in supply along its own temperature, so the fit interpolates there,\
        as it does at every held-out corner of the ci plan. The edge folds,\
        [expr {[llength [dict get $result edge]] ? [join [dict get $result edge] {, }] : "none"}], measure an extrapolation,\
        and their figures follow apart from the choice. This rule was set after the held-out corners of the ci plan\
        (tt_100C_1v80, tt_n40C_1v20 and tt_125C_1v20) had been read in earlier runs, so those three corners do not judge it\
        as corners nobody had seen would."
    lappend lines "" "The run took [dict get $result evaluations] objective evaluations and [format %.0f $cpu] s of CPU time\
        in $jobs processes ([format %.0f $wall] s wall)."
    lappend lines "" "An error is |fit - direct| over the arc bound max(5% of |direct|, 2 ps), so 1.00 is at the bound.\
        A point is outside the domain when V - V_T(T) of its fitted parameters is below 0.1 V there.\
        An arc and fold pair passes when every entry of the arc is inside the domain and within the bound at the left-out corner."
    lappend lines "" "The variant of each class is the one with the most passing arc and fold pairs on the inner folds, then the most points\
        within the bound, then the smaller worst error. At an edge fold the residual is held at its nearest value."

    # Tables of each fold kind
    foreach {heading figuresOf} [list "inner folds, which choose" summary "edge folds, extrapolation figures" edge_summary] {
        if {![dict exists $result $figuresOf]} {
            continue
        }
        set table [dict get $result $figuresOf]
        foreach class [dict keys $classes] {
            lappend lines "" "## [string totitle $class] arcs ([join [dict get $classes $class] {, }]), $heading" ""
            lappend lines "| Variant | Points | Outside domain | Within bound | Passing arc and fold pairs | Median error | Worst error |"
            lappend lines "|---|---|---|---|---|---|---|"
            foreach variant $::actis::fit::variants {
                set figures [dict get $table [list $variant $class]]
                set name $variant
                if {[dict get $choice $class] eq $variant && $figuresOf eq "summary"} {
                    set name "**$variant** (chosen)"
                }
                set median [dict get $figures median]
                lappend lines "| $name | [dict get $figures points] | [dict get $figures outside] | [dict get $figures within] |\
                    [dict get $figures arc_fold_passes] of [dict get $figures arc_folds] |\
                    [if {$median eq ""} {string cat -} {format %.2f $median}] | [Describe [dict get $figures worst]] |"
            }
        }
    }

    # Margin of each choice
    lappend lines "" "## Margin of each choice" ""
    lappend lines "The winner and the runner-up of each class on the inner folds, by the rule above." ""
    lappend lines "| Class | Chosen | Passing pairs | Within bound | Runner-up | Passing pairs | Within bound |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach class [dict keys $classes] {
        lassign [ranking $summary $class] first second
        set line "| $class |"
        foreach variant [list $first $second] {
            set figures [dict get $summary [list $variant $class]]
            append line " $variant | [dict get $figures arc_fold_passes] of [dict get $figures arc_folds] |\
                [dict get $figures within] of [dict get $figures points] |"
        }
        lappend lines $line
    }

    # Worst error per left-out corner
    lappend lines "" "## Worst error per left-out corner" ""
    set header "| Variant |"
    set rule "|---|"
    foreach corner $training {
        append header " [dict get $corner name] ([fold_kind [dict get $corner name] $training]) |"
        append rule "---|"
    }
    lappend lines $header $rule
    set worst [dict get $result fold_worst]
    set outside [dict get $result fold_outside]
    foreach variant $::actis::fit::variants {
        set line "| $variant |"
        foreach corner $training {
            set key [list $variant [dict get $corner name]]
            set text [if {[dict exists $worst $key]} {format %.2f [dict get $worst $key]} {string cat -}]
            if {[dict exists $outside $key]} {
                append text " (some outside)"
            }
            append line " $text |"
        }
        lappend lines $line
    }
    return $lines
}
