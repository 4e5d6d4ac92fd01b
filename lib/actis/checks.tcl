# Checks of the fit against direct runs

namespace eval ::actis::checks {
    namespace export trend_verdict trend crossover

    # Trend file columns
    variable trendColumns {cell pin related_pin sense table supply entries checked mismatches worst_entry direct_difference fitted_difference}
}

# Trend verdict of one entry
proc ::actis::checks::trend_verdict {directHot directCold fittedHot fittedCold} {
    foreach value [list $directHot $directCold $fittedHot $fittedCold] {
        if {![::actis::tsv::is_number $value]} {
            error "check-trend: '$value' is not a number"
        }
    }

    # An entry is dead when the direct difference y(hot) - y(cold) lies within the arc bound of
    # the larger of the two. Otherwise the sign of the fitted difference decides.
    set direct [expr {$directHot - $directCold}]
    set band [::actis::fit::bound [expr {max(abs($directHot), abs($directCold))}]]
    if {abs($direct) <= $band} {
        return dead
    }
    set fitted [expr {$fittedHot - $fittedCold}]
    return [expr {$fitted * $direct > 0 ? "match" : "mismatch"}]
}

# Pending key of a trend row
proc ::actis::checks::trend_key {netlist cell pin relatedPin sense table supply} {
    return "trend:$netlist/$cell/$pin-$relatedPin/[::actis::validate::timing_type $cell $pin $relatedPin $sense]/$sense/$table/[string map {. v} [format %.2f $supply]]"
}

# Trend check of a netlist
proc ::actis::checks::trend {setup netlist pendingPath} {
    variable trendColumns
    set ::actis::validate::facts [dict get $setup facts]

    # Coldest and hottest training temperature
    set plan [dict get $setup plan]
    set training [::actis::fit::corners_of $plan $netlist training]
    if {[llength $training] == 0} {
        error "check-trend: netlist $netlist has no training corners"
    }
    set folder [file join [dict get $setup build] $netlist]
    set temperatures [lsort -real -unique [lmap corner $training {dict get $corner temperature}]]
    set cold [lindex $temperatures 0]
    set hot [lindex $temperatures end]
    set pairs {}
    foreach corner $training {
        dict set pairs [dict get $corner supply] [dict get $corner temperature] $corner
    }

    # Direct tables and fits
    set names [lmap corner $training {dict get $corner name}]
    set tables [::actis::fit::fitted_only [::actis::fit::load_tables [file join $folder direct] $names] [dict get $setup facts]]
    set fits [::actis::fit::load_fit [file join $folder fit] [::actis::plan::cells_of $plan $netlist] $training]

    # Signs at each supply with both temperatures
    set rows {}
    set mismatches 0
    set checked 0
    dict for {supply byTemperature} $pairs {
        if {![dict exists $byTemperature $cold] || ![dict exists $byTemperature $hot]} {
            continue
        }
        set coldIndex [lsearch -exact $names [dict get $byTemperature $cold name]]
        set hotIndex [lsearch -exact $names [dict get $byTemperature $hot name]]
        dict for {key table} $tables {
            if {![dict exists $fits $key]} {
                error "check-trend: [join $key /] has no fit"
            }

            # Entries of one table
            set count 0
            set tableChecked 0
            set tableMismatches 0
            set worst {- - -}
            set largest -1.0
            set coldValues [lindex [dict get $table values] $coldIndex]
            set hotValues [lindex [dict get $table values] $hotIndex]
            dict for {position item} [dict get $fits $key entries] {
                lassign $position i j
                set directHot [lindex $hotValues $i $j]
                set directCold [lindex $coldValues $i $j]
                set fittedHot [::actis::fit::alpha_part $item $supply $hot]
                set fittedCold [::actis::fit::alpha_part $item $supply $cold]
                incr count
                set verdict [trend_verdict $directHot $directCold $fittedHot $fittedCold]
                if {$verdict eq "dead"} {
                    continue
                }
                incr tableChecked
                if {$verdict eq "mismatch"} {
                    incr tableMismatches
                    set size [expr {abs($directHot - $directCold)}]
                    if {$size > $largest} {
                        set largest $size
                        set worst [list "\[$i,$j\]" [format %.4g [expr {$directHot - $directCold}]] [format %.4g [expr {$fittedHot - $fittedCold}]]]
                    }
                }
            }
            incr checked $tableChecked
            incr mismatches $tableMismatches
            lappend rows [concat $key [list $supply $count $tableChecked $tableMismatches] $worst]
        }
    }

    # Trend file and summary
    ::actis::tsv::write [file join $folder fit trend.tsv] $trendColumns $rows
    puts "actis check-trend [dict get $plan name]/$netlist: $checked entries at [dict size $pairs] training supplies\
        differ beyond the bound between $cold C and $hot C; $mismatches of them have the other sign in the alpha-power part"

    # A table with a mismatch stands on the pending list with its count, which must not grow.
    set expected {}
    foreach row $rows {
        lassign $row cell pin relatedPin sense table supply count tableChecked tableMismatches where directDifference fittedDifference
        if {$tableMismatches == 0} {
            continue
        }
        set key [trend_key $netlist $cell $pin $relatedPin $sense $table $supply]
        dict set expected $key [list $tableMismatches [format "%d entries of %d beyond the bound have the other sign in the alpha-power part between %s C and %s C, the largest at %s (direct %+.1f ps, fit %+.1f ps)" \
            $tableMismatches $tableChecked $cold $hot $where [expr {$directDifference * 1000}] [expr {$fittedDifference * 1000}]]]
    }
    ::actis::pending::write_rows [file join $folder fit trend_rows.txt] $expected
    set problems [::actis::pending::reconcile $expected [::actis::pending::owns trend $netlist [::actis::plan::cells_of $plan $netlist]] entries \
        [::actis::pending::rows $pendingPath] $pendingPath]
    if {[llength $problems] > 0} {
        error "check-trend: [llength $problems] problems\n[join $problems \n]"
    }
    return $expected
}

# Crossover check settings
namespace eval ::actis::checks {
    # Crossover file columns
    variable crossoverColumns {cell pin related_pin sense table slew load fitted direct difference verdict transients}

    # Scan half-width and step (V), then bisection steps and tolerance (V)
    variable scanHalf 0.4
    variable scanStep 0.025
    variable bisections 3
    variable crossoverTolerance 0.05

    # Supply range of the check (V)
    variable lowestSupply 0.6
    variable highestSupply 1.95
}

# Scan around a guess
proc ::actis::checks::scan_supplies {guess} {
    variable scanHalf
    variable scanStep
    variable lowestSupply
    variable highestSupply
    set supplies {}
    set count [expr {int(round(2 * $scanHalf / $scanStep))}]
    for {set k 0} {$k <= $count} {incr k} {
        set supply [expr {$guess - $scanHalf + $k * $scanStep}]
        if {$supply >= $lowestSupply - 1e-9 && $supply <= $highestSupply + 1e-9} {
            lappend supplies [format %.4f $supply]
        }
    }
    return $supplies
}

# Scan from low to high
proc ::actis::checks::scan_range {low high} {
    variable scanStep
    set supplies {}
    set count [expr {int(floor(($high - $low) / $scanStep + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend supplies [format %.4f [expr {$low + $k * $scanStep}]]
    }
    return $supplies
}

# Supplies of a scan where the model has a value at both temperatures. The plain overdrive has
# none at or below threshold, so the scan starts where the fitted crossover was searched from,
# 0.1 V above the higher of the two thresholds.
proc ::actis::checks::in_domain {item supplies cold hot} {
    if {[dict get $item smooth]} {
        return $supplies
    }
    set parameters [dict get $item parameters]
    set edge [expr {max([::actis::alpha::threshold $parameters $cold], [::actis::alpha::threshold $parameters $hot]) \
        + $::actis::alpha::minimumOverdrive}]
    return [lmap supply $supplies {expr {$supply >= $edge - 1e-9 ? $supply : [continue]}}]
}

# Count in words
proc ::actis::checks::Times {count} {
    switch -- $count {
        0 { return "not at all" }
        1 { return once }
        2 { return twice }
        default { return "$count times" }
    }
}

# Sign changes of a list
proc ::actis::checks::sign_changes {values} {
    set changes 0

    # A zero takes the sign before it
    set previous ""
    foreach value $values {
        set sign [expr {$value > 0 ? 1 : $value < 0 ? -1 : 0}]
        if {$sign == 0} {
            continue
        }
        if {$previous ne "" && $sign != $previous} {
            incr changes
        }
        set previous $sign
    }
    return $changes
}

# Sign change nearest the guess
proc ::actis::checks::bracket {supplies differences guess} {
    # Bracket of low, high, fLow and fHigh, or nothing without a sign change
    set best ""
    for {set k 1} {$k < [llength $supplies]} {incr k} {
        set fLow [lindex $differences $k-1]
        set fHigh [lindex $differences $k]
        if {$fLow * $fHigh > 0} {
            continue
        }
        set low [lindex $supplies $k-1]
        set high [lindex $supplies $k]
        set distance [expr {abs(($low + $high) / 2.0 - $guess)}]
        if {$best eq "" || $distance < $bestDistance} {
            set best [list $low $high $fLow $fHigh]
            set bestDistance $distance
        }
    }
    return $best
}

# Bisection, then the linear root
proc ::actis::checks::bisect {f low high fLow fHigh steps} {
    # f is a command prefix called with a supply
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set fMiddle [{*}$f $middle]
        if {$fLow * $fMiddle <= 0} {
            set high $middle
            set fHigh $fMiddle
        } else {
            set low $middle
            set fLow $fMiddle
        }
    }

    # Linear root of the last bracket
    if {$fHigh == $fLow} {
        return [expr {($low + $high) / 2.0}]
    }
    return [expr {$low - $fLow * ($high - $low) / ($fHigh - $fLow)}]
}

# Slowest value over side states
proc ::actis::checks::DirectValues {contextName members table i j conditions} {
    upvar #0 $contextName context
    variable Transients
    set edge [::actis::characterise::input_edge [dict get $context arcs [lindex $members 0]] $table]

    # Corners of the conditions
    set corners {}
    foreach {supply temperature} $conditions {
        set corner [dict create name [format "tt_%sC_%.4fV" $temperature $supply] supply $supply temperature $temperature]
        dict set context corner_facts [dict get $corner name] $corner
        lappend corners $corner
    }

    # Three-state loads at these corners
    set context [dict get [::actis::three_state::measure $context $corners] context]

    # First batch at a generous window
    set first {}
    foreach corner $corners {
        foreach arcId $members {
            lappend first [::actis::points::point $context $arcId $corner $i $j $edge {} 1 0]
        }
    }
    set outcome [::actis::points::run $context $first]

    # Second batch at a step of a 400th of each point's time constant
    set second {}
    foreach point $first {
        set id [::actis::points::id $point]
        if {![dict exists $outcome results $id]} {
            error "check-crossover: [::actis::points::name $context $point] failed: [dict get $outcome failures [::actis::points::name $context $point]]"
        }
        set tau [::actis::characterise::tau [dict get $outcome results $id values]]
        lappend second [::actis::points::point $context [dict get $point arc] [dict get $context corner_facts [dict get $point corner]] \
            $i $j $edge $tau 400 0]
    }
    set outcome [::actis::points::run $context $second]
    incr Transients [expr {[llength $first] + [llength $second]}]

    # Slowest side state at each supply and temperature
    set values {}
    foreach point $second {
        set id [::actis::points::id $point]
        if {![dict exists $outcome results $id]} {
            error "check-crossover: [::actis::points::name $context $point] failed: [dict get $outcome failures [::actis::points::name $context $point]]"
        }
        set arc [dict get $context arcs [dict get $point arc]]
        set value [dict get [::actis::points::table_values $context $arc $edge [dict get $outcome results $id values]] $table]
        set key [list [dict get $point vdd] [dict get $point temperature]]
        if {![dict exists $values $key] || $value > [dict get $values $key]} {
            dict set values $key $value
        }
    }
    return $values
}

# Hot minus cold at one supply
proc ::actis::checks::Difference {contextName members table i j cold hot supply} {
    set values [DirectValues $contextName $members $table $i $j [list $supply $cold $supply $hot]]
    expr {[dict get $values [list $supply $hot]] - [dict get $values [list $supply $cold]]}
}

# Pending key of a crossover row
proc ::actis::checks::crossover_key {netlist cell pin relatedPin sense table} {
    return "crossover:$netlist/$cell/$pin-$relatedPin/[::actis::validate::timing_type $cell $pin $relatedPin $sense]/$sense/$table"
}

# Crossover check of a netlist
proc ::actis::checks::crossover {setup netlist jobs pendingPath} {
    variable crossoverColumns
    variable crossoverTolerance
    variable scanHalf
    variable bisections
    variable Transients 0
    variable Context

    # Context of the check
    set ::actis::validate::facts [dict get $setup facts]
    set plan [dict get $setup plan]
    set folder [file join [dict get $setup build] $netlist]
    set training [::actis::fit::corners_of $plan $netlist training]
    if {[llength $training] == 0} {
        error "check-crossover: netlist $netlist has no training corners"
    }
    set temperatures [lsort -real -unique [lmap corner $training {dict get $corner temperature}]]
    set cold [lindex $temperatures 0]
    set hot [lindex $temperatures end]
    set Context [::actis::characterise::context $plan $netlist [dict create \
        facts [dict get $setup facts] model [dict get $setup model] netlists [::actis::netlists $setup $netlist] \
        version [::actis::pool::ngspice_version] jobs $jobs run_folder [file join build run]]]

    # Three-state cells load their outputs as the run did, from their capacitance at each corner
    set Context [dict get [::actis::three_state::capacitances $Context $netlist] context]

    # Groups of side states
    set groups {}
    foreach arcId [dict get $Context arc_ids] {
        dict lappend groups [::actis::points::group_key [dict get $Context arcs $arcId]] $arcId
    }

    # First cell_fall and cell_rise tables of each cell, whether or not their fits cross
    set chosen {}
    foreach row [::actis::tsv::read [file join $folder fit figures_named.tsv] [concat entry $::actis::fit::figureColumns] {index_1 index_2 slew load}] {
        set pair [list [dict get $row cell] [dict get $row table]]
        if {[dict get $row entry] ne "centre" || [dict get $row table] ni {cell_fall cell_rise} || [dict exists $chosen $pair]} {
            continue
        }

        # A data arc of a three-state cell, not its enable
        if {[::actis::validate::timing_type [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense]] ne "combinational"} {
            continue
        }
        dict set chosen $pair $row
    }

    # Fits and lowest training supply
    set fits [::actis::fit::load_fit [file join $folder fit] [::actis::plan::cells_of $plan $netlist] $training]
    set lowestTraining [lindex [lsort -real [lmap corner $training {dict get $corner supply}]] 0]

    # Each cell's pair of tables
    set rows {}
    set expected {}
    foreach pair [concat {*}[lmap cell [::actis::plan::cells_of $plan $netlist] {list [list $cell cell_fall] [list $cell cell_rise]}]] {
        if {![dict exists $chosen $pair]} {
            error "check-crossover: [lindex $pair 0] has no [lindex $pair 1] table in [file join $folder fit figures_named.tsv]"
        }
        lassign $pair cell table
        set row [dict get $chosen $pair]
        set key [list $cell [dict get $row pin] [dict get $row related_pin] [dict get $row sense] $table]
        set members [dict get $groups [lrange $key 0 3]]
        set i [dict get $row index_1]
        set j [dict get $row index_2]
        set item [dict get $fits $key entries [list $i $j]]
        set fitted [dict get $row crossover]
        set before $Transients

        # Scan, the fit's differences beside the direct ones
        if {$fitted eq "none"} {
            set supplies [scan_range $lowestTraining $::actis::checks::highestSupply]
        } else {
            set supplies [scan_supplies $fitted]
        }
        set supplies [in_domain $item $supplies $cold $hot]
        set conditions {}
        foreach supply $supplies {
            lappend conditions $supply $cold $supply $hot
        }
        set values [DirectValues ::actis::checks::Context $members $table $i $j $conditions]
        set direct [lmap supply $supplies {expr {[dict get $values [list $supply $hot]] - [dict get $values [list $supply $cold]]}}]
        set model [lmap supply $supplies {expr {[::actis::fit::alpha_part $item $supply $hot] - [::actis::fit::alpha_part $item $supply $cold]}}]
        set directChanges [sign_changes $direct]
        set modelChanges [sign_changes $model]
        set span [format "%.2f to %.2f V" [lindex $supplies 0] [lindex $supplies end]]

        # Verdict
        set root ""
        set difference -
        if {$directChanges != $modelChanges} {
            set verdict miss
            set text "the fit changes sign [Times $modelChanges] and the direct runs [Times $directChanges] from $span, between $cold C and $hot C"
        } elseif {$directChanges == 0} {
            set verdict pass
            set text "neither the fit nor the direct runs change sign from $span"
        } else {
            # A fit whose named crossover lies outside the scan is taken at its first sign change in it
            if {$fitted eq "none"} {
                set fitted [expr {([lindex [bracket $supplies $model [lindex $supplies 0]] 0] + [lindex [bracket $supplies $model [lindex $supplies 0]] 1]) / 2.0}]
            }

            # Bisect the nearest direct sign change, which must lie within 50 mV of the fitted one
            set found [bracket $supplies $direct $fitted]
            set root [bisect [list ::actis::checks::Difference ::actis::checks::Context $members $table $i $j $cold $hot] {*}$found $bisections]
            set difference [format %.4f [expr {$fitted - $root}]]
            set verdict [expr {abs($fitted - $root) <= $crossoverTolerance ? "pass" : "miss"}]
            set text [format "fitted crossover %.3f V, direct %.3f V, %.0f mV apart" $fitted $root [expr {abs($difference) * 1000}]]
        }

        # Row and pending entry
        lappend rows [list $cell [dict get $row pin] [dict get $row related_pin] [dict get $row sense] $table \
            [dict get $row slew] [dict get $row load] $fitted [if {$root eq ""} {string cat -} {format %.4f $root}] $difference $verdict \
            [expr {$Transients - $before}]]
        puts "actis check-crossover: $cell [dict get $row pin]-[dict get $row related_pin] $table at [dict get $row slew] ns and [dict get $row load] pF: $text ($verdict)"
        if {$verdict eq "miss"} {
            set figure ""
            if {$difference ne "-"} {
                set figure [expr {round(abs($difference) * 1000)}]
            }
            dict set expected [crossover_key $netlist {*}$key] [list $figure $text]
        }
    }

    # Files, summary and pending list
    ::actis::tsv::write [file join $folder fit crossover.tsv] $crossoverColumns $rows
    ::actis::pending::write_rows [file join $folder fit crossover_rows.txt] $expected
    puts "actis check-crossover [dict get $plan name]/$netlist: [llength $rows] tables, $Transients transients simulated or read from the cache"
    set problems [::actis::pending::reconcile $expected [::actis::pending::owns crossover $netlist [::actis::plan::cells_of $plan $netlist]] "mV apart" \
        [::actis::pending::rows $pendingPath] $pendingPath]
    if {[llength $problems] > 0} {
        error "check-crossover: [llength $problems] problems\n[join $problems \n]"
    }
    return $rows
}
