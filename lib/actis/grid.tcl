# Table interpolation and the midpoint study that refines index grids

namespace eval ::actis::grid {
    namespace export bilinear study write_plan
    # Half the arc bound of 5% or 2 ps
    variable fraction 0.025
    variable floor 1e-12
    variable beginMarker "# Refined index grids, written by actis grid-study"
    variable endMarker "# End of refined index grids"
}

proc ::actis::grid::Interval {index value what} {
    set count [llength $index]
    if {$count < 2} {
        error "$what index has fewer than two values"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$what $value lies outside the index [lindex $index 0] to [lindex $index end]"
    }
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

proc ::actis::grid::Misses {direct interpolated} {
    variable fraction
    variable floor
    return [expr {abs($interpolated - $direct) > max($fraction * abs($direct), $floor)}]
}

# Slowest kept state's table value at a grid position, in seconds
proc ::actis::grid::Slowest {context states cornerName i j results table} {
    set slowest ""
    foreach arcId $states {
        set id [list $arcId $cornerName $i $j]
        if {![dict exists $results $id]} {
            error "grid study: no result for $arcId at $cornerName \[$i,$j\]"
        }
        set value [dict get [::actis::characterise::TableValues $context [dict get $context arcs $arcId] [dict get $results $id values]] $table]
        if {$slowest eq "" || $value > $slowest} {
            set slowest $value
        }
    }
    return $slowest
}

# Simulates the centre of every grid interval and, where interpolation misses half the bound there,
# the midpoints of its edges to find the axis that needs a point
proc ::actis::grid::study {outcome} {
    set context [dict get $outcome context]
    set results [dict get $outcome results]
    set kept [dict get $outcome kept]
    set taus [dict get $outcome taus]
    set tables $::actis::characterise::tables

    # Centres of the intervals
    set points {}
    set jobs {}
    set stateSets {}
    dict for {groupKey members} [dict get $outcome groups] {
        set cell [lindex $groupKey 0]
        set grid [dict get $context grids $cell]
        set rows [llength [dict get $grid index_1]]
        set columns [llength [dict get $grid index_2]]
        foreach corner [dict get $context corners] {
            set cornerName [dict get $corner name]
            set states {}
            foreach arcId $members {
                if {[dict exists $kept $cornerName] && $arcId in [dict get $kept $cornerName]} {
                    lappend states $arcId
                }
            }
            lappend jobs [list $groupKey $cornerName $states]
            dict set stateSets [list $groupKey $cornerName] $states
            foreach arcId $states {
                for {set i 0} {$i < $rows - 1} {incr i} {
                    for {set j 0} {$j < $columns - 1} {incr j} {
                        lappend points [::actis::characterise::Point $context $arcId $corner $i.5 $j.5 [dict get $taus $arcId $cornerName] 0]
                    }
                }
            }
        }
    }
    set run [::actis::characterise::RunPoints $context $points]
    if {[dict size [dict get $run failures]] > 0} {
        error "grid study: [dict size [dict get $run failures]] points failed: [dict keys [dict get $run failures]]"
    }
    set results [dict merge $results [dict get $run results]]

    set misses {}
    set edgePoints {}
    foreach job $jobs {
        lassign $job groupKey cornerName states
        set cell [lindex $groupKey 0]
        set grid [dict get $context grids $cell]
        for {set i 0} {$i < [llength [dict get $grid index_1]] - 1} {incr i} {
            for {set j 0} {$j < [llength [dict get $grid index_2]] - 1} {incr j} {
                foreach table $tables {
                    set direct [Slowest $context $states $cornerName $i.5 $j.5 $results $table]
                    set corners [expr {([Slowest $context $states $cornerName $i $j $results $table] \
                        + [Slowest $context $states $cornerName [expr {$i + 1}] $j $results $table] \
                        + [Slowest $context $states $cornerName $i [expr {$j + 1}] $results $table] \
                        + [Slowest $context $states $cornerName [expr {$i + 1}] [expr {$j + 1}] $results $table]) / 4.0}]
                    if {[Misses $direct $corners]} {
                        lappend misses [list $groupKey $cornerName $table $i $j $direct $corners]
                        foreach arcId $states {
                            set corner [dict get $context corner_facts $cornerName]
                            set tau [dict get $taus $arcId $cornerName]
                            foreach {edgeI edgeJ} [list $i.5 $j $i.5 [expr {$j + 1}] $i $j.5 [expr {$i + 1}] $j.5] {
                                dict set edgePoints [list $arcId $cornerName $edgeI $edgeJ] \
                                    [::actis::characterise::Point $context $arcId $corner $edgeI $edgeJ $tau 0]
                            }
                        }
                    }
                }
            }
        }
    }

    # Edges of the intervals that missed
    set run [::actis::characterise::RunPoints $context [dict values $edgePoints]]
    if {[dict size [dict get $run failures]] > 0} {
        error "grid study: [dict size [dict get $run failures]] edge points failed: [dict keys [dict get $run failures]]"
    }
    set results [dict merge $results [dict get $run results]]

    set added {}
    set rows {}
    foreach miss $misses {
        lassign $miss groupKey cornerName table i j direct interpolated
        set cell [lindex $groupKey 0]
        set states [dict get $stateSets [list $groupKey $cornerName]]
        set slewEdge 0
        foreach jj [list $j [expr {$j + 1}]] {
            set mid [Slowest $context $states $cornerName $i.5 $jj $results $table]
            set ends [expr {([Slowest $context $states $cornerName $i $jj $results $table] + [Slowest $context $states $cornerName [expr {$i + 1}] $jj $results $table]) / 2.0}]
            if {[Misses $mid $ends]} {
                set slewEdge 1
            }
        }
        set loadEdge 0
        foreach ii [list $i [expr {$i + 1}]] {
            set mid [Slowest $context $states $cornerName $ii $j.5 $results $table]
            set ends [expr {([Slowest $context $states $cornerName $ii $j $results $table] + [Slowest $context $states $cornerName $ii [expr {$j + 1}] $results $table]) / 2.0}]
            if {[Misses $mid $ends]} {
                set loadEdge 1
            }
        }
        if {!$slewEdge && !$loadEdge} {
            set slewEdge 1
            set loadEdge 1
        }
        set grid [dict get $context grids $cell]
        if {$slewEdge} {
            dict set added $cell slew [::actis::characterise::IndexValue [dict get $grid index_1] $i.5] 1
        }
        if {$loadEdge} {
            dict set added $cell load [::actis::characterise::IndexValue [dict get $grid index_2] $j.5] 1
        }
        lappend rows [list $cornerName {*}$groupKey $table $i $j \
            [format %.4g [expr {$direct * 1e12}]] [format %.4g [expr {$interpolated * 1e12}]] \
            [expr {$slewEdge ? "slew" : ""}][expr {$slewEdge && $loadEdge ? "+" : ""}][expr {$loadEdge ? "load" : ""}]]
    }

    # Refined index of each cell
    set refined {}
    dict for {cell grid} [dict get $context grids] {
        set slews [dict get $grid index_1]
        set loads [dict get $grid index_2]
        if {[dict exists $added $cell slew]} {
            set slews [lsort -real -unique [concat $slews [dict keys [dict get $added $cell slew]]]]
        }
        if {[dict exists $added $cell load]} {
            set loads [lsort -real -unique [concat $loads [dict keys [dict get $added $cell load]]]]
        }
        dict set refined $cell [dict create index_1 $slews index_2 $loads]
    }
    return [dict create misses $rows refined $refined centres [llength $points] edges [dict size $edgePoints]]
}

# Replaces the plan's block of refined grids, keeping every other line
proc ::actis::grid::write_plan {path refined note} {
    variable beginMarker
    variable endMarker
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set begin [lsearch -exact $lines $beginMarker]
    set end [lsearch -exact $lines $endMarker]
    if {($begin < 0) != ($end < 0) || $end < $begin} {
        error "$path: the block of refined grids is not closed"
    }
    set block [list $beginMarker "# $note"]
    dict for {cell grid} $refined {
        set slews [lmap value [dict get $grid index_1] {format %.7g $value}]
        set loads [lmap value [dict get $grid index_2] {format %.7g $value}]
        lappend block "grid $cell -slew {$slews} \\" "    -load {$loads}"
    }
    lappend block $endMarker
    if {$begin < 0} {
        set lines [concat $lines [list ""] $block]
    } else {
        set lines [lreplace $lines $begin $end {*}$block]
    }
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}
