# Table interpolation and the midpoint study that refines index grids

namespace eval ::actis::grid {
    namespace export bilinear study write_plan report

    # Half the arc bound of 5% or 2 ps
    variable fraction 0.025
    variable floor 1e-12

    # Plan markers
    variable beginMarker "# Refined index grids, written by actis grid-study"
    variable endMarker "# End of refined index grids"
}

# Interval holding a value
proc ::actis::grid::Interval {index value what} {
    set count [llength $index]
    if {$count < 2} {
        error "$what index has fewer than two values"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$what $value lies outside the index [lindex $index 0] to [lindex $index end]"
    }

    # The last interval holds the upper end
    for {set position 0} {$position < $count - 2} {incr position} {
        if {$value <= [lindex $index $position+1]} {
            break
        }
    }
    return $position
}

# Bilinear interpolation in a table whose rows follow index_1 and columns index_2
proc ::actis::grid::bilinear {index1 index2 values x y} {
    set i [Interval $index1 $x "slew"]
    set j [Interval $index2 $y "load"]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 $i+1]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $values $i $j]
    set f01 [lindex $values $i $j+1]
    set f10 [lindex $values $i+1 $j]
    set f11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# Miss of half the bound
proc ::actis::grid::Misses {direct interpolated} {
    variable fraction
    variable floor
    return [expr {abs($interpolated - $direct) > max($fraction * abs($direct), $floor)}]
}

# Slowest value of a group
proc ::actis::grid::Slowest {context members kept cornerName i j results table} {
    set slowest [::actis::characterise::slowest $context $members $kept $cornerName $i $j $table $results]
    if {$slowest eq ""} {
        error "grid study: no result for [lindex $members 0] at $cornerName \[$i,$j\] ($table)"
    }
    return [lindex $slowest 0]
}

# Points that must all succeed
proc ::actis::grid::Run {context points what} {
    set run [::actis::points::run $context $points]
    set failures [dict get $run failures]
    if {[dict size $failures] > 0} {
        error "grid study: [dict size $failures] $what failed: [join [dict keys $failures] {, }]"
    }
    return [dict get $run results]
}

# Midpoint study of the grids
proc ::actis::grid::study {outcome {maxPoints 15}} {
    # Outcome of the characterisation
    set context [dict get $outcome context]
    set results [dict get $outcome results]
    set kept [dict get $outcome kept]
    set scales [dict get $outcome scales]
    set steps [dict get $outcome steps_chosen]
    set groups [dict get $outcome groups]
    set tables $::actis::characterise::tables

    # Centres of the intervals, for every kept state and edge
    set points [::actis::characterise::kept_points $context $kept $scales $steps 0.5]
    set results [dict merge $results [Run $context $points "interval centres"]]

    # Interpolation at every centre
    set misses {}
    set edgePoints {}
    dict for {groupKey members} $groups {
        set cell [lindex $groupKey 0]
        set grid [dict get $context grids $cell]
        foreach corner [dict get $context corners] {
            set cornerName [dict get $corner name]
            for {set i 0} {$i < [llength [dict get $grid index_1]] - 1} {incr i} {
                for {set j 0} {$j < [llength [dict get $grid index_2]] - 1} {incr j} {
                    foreach table $tables {
                        set direct [Slowest $context $members $kept $cornerName $i.5 $j.5 $results $table]
                        set around 0.0
                        foreach {ii jj} [list $i $j [expr {$i + 1}] $j $i [expr {$j + 1}] [expr {$i + 1}] [expr {$j + 1}]] {
                            set around [expr {$around + [Slowest $context $members $kept $cornerName $ii $jj $results $table]}]
                        }

                        # Misses at the centre
                        set interpolated [expr {$around / 4.0}]
                        if {![Misses $direct $interpolated]} {
                            continue
                        }
                        lappend misses [list $groupKey $cornerName $table $i $j $direct $interpolated]

                        # Edge midpoints of a miss
                        set edge [::actis::characterise::input_edge [dict get $context arcs [lindex $members 0]] $table]
                        foreach arcId $members {
                            if {[list $arcId $edge] ni [dict get $kept $cornerName]} {
                                continue
                            }
                            foreach {edgeI edgeJ} [list $i.5 $j $i.5 [expr {$j + 1}] $i $j.5 [expr {$i + 1}] $j.5] {
                                dict set edgePoints [list $arcId $cornerName $edgeI $edgeJ $edge] \
                                    [::actis::points::scaled_point $context $scales $arcId $corner $edgeI $edgeJ $edge \
                                        [dict get $steps $cell $cornerName]]
                            }
                        }
                    }
                }
            }
        }
    }

    # Edges of the intervals that missed
    set results [dict merge $results [Run $context [dict values $edgePoints] "edge midpoints"]]

    # Axis of each miss
    set added {}
    set rows {}
    foreach miss $misses {
        lassign $miss groupKey cornerName table i j direct interpolated
        set cell [lindex $groupKey 0]
        set members [dict get $groups $groupKey]
        set slewEdge 0
        foreach jj [list $j [expr {$j + 1}]] {
            set mid [Slowest $context $members $kept $cornerName $i.5 $jj $results $table]
            set ends [expr {([Slowest $context $members $kept $cornerName $i $jj $results $table] \
                + [Slowest $context $members $kept $cornerName [expr {$i + 1}] $jj $results $table]) / 2.0}]
            if {[Misses $mid $ends]} {
                set slewEdge 1
            }
        }
        set loadEdge 0
        foreach ii [list $i [expr {$i + 1}]] {
            set mid [Slowest $context $members $kept $cornerName $ii $j.5 $results $table]
            set ends [expr {([Slowest $context $members $kept $cornerName $ii $j $results $table] \
                + [Slowest $context $members $kept $cornerName $ii [expr {$j + 1}] $results $table]) / 2.0}]
            if {[Misses $mid $ends]} {
                set loadEdge 1
            }
        }

        # Both axes where neither edge misses
        if {!$slewEdge && !$loadEdge} {
            set slewEdge 1
            set loadEdge 1
        }

        # New index values
        set grid [dict get $context grids $cell]
        if {$slewEdge} {
            dict set added $cell slew [::actis::points::index_value [dict get $grid index_1] $i.5] 1
        }
        if {$loadEdge} {
            dict set added $cell load [::actis::points::index_value [dict get $grid index_2] $j.5] 1
        }

        # Row of the miss
        lappend rows [list $cornerName {*}$groupKey $table $i $j \
            [format %.4g [expr {$direct * 1e12}]] [format %.4g [expr {$interpolated * 1e12}]] \
            [expr {$slewEdge ? "slew" : ""}][expr {$slewEdge && $loadEdge ? "+" : ""}][expr {$loadEdge ? "load" : ""}]]
    }

    # Refined index of each cell, capped at maxPoints an axis
    set refined {}
    set capped {}
    dict for {cell grid} [dict get $context grids] {
        set axes {}
        foreach axis {slew load} index [list [dict get $grid index_1] [dict get $grid index_2]] {
            set values $index
            if {[dict exists $added $cell $axis]} {
                set values [lsort -real -unique [concat $values [dict keys [dict get $added $cell $axis]]]]
            }
            if {[llength $values] > $maxPoints} {
                lappend capped "$cell $axis"
                set values [Cap $index $values $maxPoints]
            }
            lappend axes $values
        }
        dict set refined $cell [dict create index_1 [lindex $axes 0] index_2 [lindex $axes 1]]
    }

    # Misses, grids and counts
    return [dict create misses $rows refined $refined capped $capped \
        centres [llength $points] edges [dict size $edgePoints]]
}

# Keep the old values and the new ones of the widest intervals
proc ::actis::grid::Cap {old values maxPoints} {
    set room [expr {$maxPoints - [llength $old]}]
    set new {}
    for {set position 0} {$position < [llength $values]} {incr position} {
        set value [lindex $values $position]
        if {[lsearch -exact -real $old $value] >= 0} {
            continue
        }

        # Width relative to the value
        set width [expr {[lindex $values $position+1] - [lindex $values $position-1]}]
        lappend new [list $value [expr {$width / abs($value)}]]
    }
    set chosen [lrange [lsort -real -decreasing -index 1 $new] 0 [expr {$room - 1}]]
    return [lsort -real [concat $old [lmap pair $chosen {lindex $pair 0}]]]
}

# Markdown report of a grid study
proc ::actis::grid::report {rounds planFile netlist} {
    set last [lindex $rounds end]
    set lines {}

    # Method
    lappend lines "# Grid study of the $netlist netlist" ""
    lappend lines "Generated by `actis grid-study -plan $planFile -netlist $netlist`, which also wrote the refined grids into the plan between its marker lines."
    lappend lines "Each round characterised the plan on its current grids, simulated the centre of every interval of every table for the side states and edges kept at each corner, and compared it with bilinear interpolation of the four entries around it."
    lappend lines "Where interpolation missed max(2.5%, 1 ps), half the arc bound, the four edge midpoints of that interval were simulated as well, and a point was added on the axis whose edge missed, or on both axes where neither edge did."
    lappend lines "A round whose grids gave no miss ends the study, which stops after three rounds at most. An axis holds 15 values at most."
    lappend lines "Transients found in the cache are not counted, so a round that reuses an earlier run counts fewer." ""

    # Rounds
    lappend lines "| Round | Transients simulated for the tables | Interval centres | Edge midpoints | Intervals that missed |" "|---|---|---|---|---|"
    set number 0
    foreach round $rounds {
        incr number
        set study [dict get $round study]
        lappend lines "| $number | [dict get $round transients] | [dict get $study centres] | [dict get $study edges] | [llength [dict get $study misses]] |"
    }

    # Last grids
    lappend lines "" "Grids studied in the last round:" ""
    lappend lines "| Cell | Slew index (ns) | Load index (pF) |" "|---|---|---|"
    dict for {cell grid} [dict get $last grids] {
        lappend lines "| $cell | [join [lmap value [dict get $grid index_1] {format %.5g $value}] {, }] | [join [lmap value [dict get $grid index_2] {format %.5g $value}] {, }] |"
    }

    # Intervals that still miss
    set misses [dict get $last study misses]
    if {[llength $misses] == 0} {
        lappend lines "" "No interval of the last round missed half the bound."
        return $lines
    }
    if {[llength [dict get $last study capped]] > 0} {
        lappend lines "" "Axes that reached 15 values: [join [dict get $last study capped] {, }]."
    }
    set worst [lsort -real -decreasing -index end [lmap row $misses {
        lassign $row corner cell output pin sense table i j direct interpolated axis
        list {*}$row [expr {abs($interpolated - $direct) / max(abs($direct), 1.0)}]
    }]]
    lappend lines "" "The last round still missed in [llength $misses] intervals. The twenty worst:" ""
    lappend lines "| Corner | Cell | Arc | Table | Interval | Direct (ps) | Interpolated (ps) | Axis |" "|---|---|---|---|---|---|---|---|"
    foreach row [lrange $worst 0 19] {
        lassign $row corner cell output pin sense table i j direct interpolated axis
        lappend lines "| $corner | $cell | $pin to $output ($sense) | $table | \[$i,$j\] | $direct | $interpolated | $axis |"
    }
    return $lines
}

# Plan block of refined grids
proc ::actis::grid::write_plan {path refined note} {
    variable beginMarker
    variable endMarker

    # One grid line per cell
    set body [list "# $note"]
    dict for {cell grid} $refined {
        set slews [lmap value [dict get $grid index_1] {format %.7g $value}]
        set loads [lmap value [dict get $grid index_2] {format %.7g $value}]
        lappend body "grid $cell -slew {$slews} \\" "    -load {$loads}"
    }
    ::actis::plan::write_block $path $beginMarker $endMarker $body
}
