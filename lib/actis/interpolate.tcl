# Model-free interpolation of the training corners, the second baseline beside the flat derate

namespace eval ::actis::interpolate {
    namespace export value tables_at
}

# Value at one supply and temperature from training points {supply temperature value ...}:
# quadratic in temperature through three training temperatures at each training supply, then
# ln y linear in 1/V between the two training supplies that bracket the corner. Where either of
# those two values is not positive, y itself is linear in 1/V. Below or above the training
# supplies the two nearest supplies are extended, and the result says so. Returns the value and
# whether the supply was extrapolated.
proc ::actis::interpolate::value {points supply temperature} {
    set bySupply {}
    foreach {pointSupply pointTemperature y} $points {
        foreach number [list $pointSupply $pointTemperature $y] {
            if {![::actis::tsv::is_number $number]} {
                error "interpolation: '$number' is not a number"
            }
        }
        dict lappend bySupply [expr {double($pointSupply)}] [list $pointTemperature $y]
    }
    set supplies [lsort -real [dict keys $bySupply]]
    if {[llength $supplies] < 2} {
        error "interpolation: [llength $supplies] training supplies, at least two are needed"
    }

    # Along temperature at each training supply
    set values {}
    foreach trainingSupply $supplies {
        lappend values [Temperature [dict get $bySupply $trainingSupply] $temperature $trainingSupply]
    }

    # Across supply
    set extrapolated 0
    set upper [lsearch -real -bisect $supplies $supply]
    foreach trainingSupply $supplies trainingValue $values {
        if {abs($trainingSupply - $supply) <= 1e-9} {
            return [list $trainingValue 0]
        }
    }
    if {$upper < 0} {
        set lower 0
        set extrapolated 1
    } elseif {$upper >= [llength $supplies] - 1} {
        set lower [expr {[llength $supplies] - 2}]
        set extrapolated 1
    } else {
        set lower $upper
    }
    set v0 [lindex $supplies $lower]
    set v1 [lindex $supplies $lower+1]
    set y0 [lindex $values $lower]
    set y1 [lindex $values $lower+1]
    set fraction [expr {(1.0 / $supply - 1.0 / $v0) / (1.0 / $v1 - 1.0 / $v0)}]
    if {$y0 > 0 && $y1 > 0} {
        set result [expr {exp(log($y0) + $fraction * (log($y1) - log($y0)))}]
    } else {
        set result [expr {$y0 + $fraction * ($y1 - $y0)}]
    }
    return [list $result $extrapolated]
}

# Quadratic through the three training temperatures nearest the target at one supply, linear
# through two where the supply has only two
proc ::actis::interpolate::Temperature {pairs temperature supply} {
    set pairs [lsort -real -index 0 $pairs]
    set temperatures [lmap pair $pairs {lindex $pair 0}]
    if {[llength [lsort -real -unique $temperatures]] != [llength $temperatures]} {
        error "interpolation: two values at one temperature at [format %.2f $supply] V"
    }
    if {[llength $pairs] < 2} {
        error "interpolation: [llength $pairs] training temperature at [format %.2f $supply] V, at least two are needed"
    }
    if {[llength $pairs] > 3} {
        set nearest [lsort -real -index 0 [lmap pair $pairs {list [expr {abs([lindex $pair 0] - $temperature)}] $pair}]]
        set pairs [lsort -real -index 0 [lmap item [lrange $nearest 0 2] {lindex $item 1}]]
    }
    set result 0.0
    foreach pair $pairs {
        lassign $pair t y
        set weight 1.0
        foreach other $pairs {
            set u [lindex $other 0]
            if {$u != $t} {
                set weight [expr {$weight * ($temperature - $u) / double($t - $u)}]
            }
        }
        set result [expr {$result + $weight * $y}]
    }
    return $result
}

# Interpolated tables at one corner in the fitted columns, from load_tables at the training
# corners. The interpolation has no model domain, so its overdrive is infinite.
proc ::actis::interpolate::tables_at {tables training corner} {
    set rows {}
    set name [dict get $corner name]
    dict for {key table} $tables {
        lassign $key cell pin relatedPin sense tableName
        set index1 [dict get $table index_1]
        set index2 [dict get $table index_2]
        for {set i 0} {$i < [llength $index1]} {incr i} {
            for {set j 0} {$j < [llength $index2]} {incr j} {
                set points {}
                foreach trainingCorner $training values [dict get $table values] {
                    lappend points [dict get $trainingCorner supply] [dict get $trainingCorner temperature] [lindex $values $i $j]
                }
                lassign [value $points [dict get $corner supply] [dict get $corner temperature]] result
                lappend rows [dict create corner $name cell $cell pin $pin related_pin $relatedPin sense $sense table $tableName \
                    index_1 $i index_2 $j slew [lindex $index1 $i] load [lindex $index2 $j] value $result alpha $result overdrive Inf]
            }
        }
    }
    return $rows
}
