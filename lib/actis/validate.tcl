# Fitted tables against the direct validation runs at held-out corners

namespace eval ::actis::validate {
    namespace export judge_table judge_corner key run matrix read_direct left_out_groups kept_cells arc_row \
        timing_type

    # Output columns
    variable fittedColumns {corner cell pin related_pin sense table index_1 index_2 slew load value alpha overdrive}
    variable fittedNumeric {index_1 index_2 slew load overdrive}
    variable arcColumns {method corner cell pin related_pin timing_type sense table verdict worst interval_i interval_j
        entry_i entry_j model direct entries entries_within centres centres_within intervals intervals_within least_overdrive extrapolation}
    variable pointColumns {method corner cell pin related_pin sense table kind index_1 index_2 slew load model direct error}

    # Kit header facts of the run
    variable facts {}

    # Expected pending rows, key to figure and reason
    variable expectedRows {}
}

# Timing type of a group
proc ::actis::validate::timing_type {cell pin relatedPin sense} {
    variable facts

    # A caller without facts (a unit test of combinational tables) gets combinational
    if {$facts eq ""} {
        return combinational
    }
    return [::actis::timing_type $facts $cell $pin $relatedPin $sense]
}

# One table against the direct run
proc ::actis::validate::judge_table {index1 index2 model direct centres} {
    # Shapes and numbers
    set rows [llength $index1]
    set columns [llength $index2]
    if {$rows < 2 || $columns < 2} {
        error "validate: a table of $rows x $columns entries has no interval"
    }
    foreach {what matrix count_i count_j} [list model $model $rows $columns direct $direct $rows $columns \
            centres $centres [expr {$rows - 1}] [expr {$columns - 1}]] {
        if {[llength $matrix] != $count_i} {
            error "validate: $what has [llength $matrix] rows, not $count_i"
        }
        foreach line $matrix {
            if {[llength $line] != $count_j} {
                error "validate: $what has a row of [llength $line] values, not $count_j"
            }
            foreach value $line {
                if {![::actis::tsv::is_number $value]} {
                    error "validate: $what value '$value' is not a number"
                }
            }
        }
    }

    # Entry errors in bounds
    set points {}
    set worst ""
    set entryWorst ""
    set entriesWithin 0
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set value [lindex $model $i $j]
            set reference [lindex $direct $i $j]
            set error [expr {abs($value - $reference) / [::actis::fit::bound $reference]}]
            lappend points [list entry $i $j [lindex $index1 $i] [lindex $index2 $j] $value $reference $error]
            if {$error <= 1.0} {
                incr entriesWithin
            }
            if {$entryWorst eq "" || $error > [lindex $entryWorst 0]} {
                set entryWorst [list $error $i $j $value $reference]
            }
        }
    }

    # Centre errors in bounds
    set centresWithin 0
    set intervalsWithin 0
    set intervalWorst ""
    for {set i 0} {$i < $rows - 1} {incr i} {
        for {set j 0} {$j < $columns - 1} {incr j} {
            set slew [expr {([lindex $index1 $i] + [lindex $index1 $i+1]) / 2.0}]
            set load [expr {([lindex $index2 $j] + [lindex $index2 $j+1]) / 2.0}]
            set reference [lindex $centres $i $j]
            set value [::actis::grid::bilinear $index1 $index2 $model $slew $load]
            set error [expr {abs($value - $reference) / [::actis::fit::bound $reference]}]
            lappend points [list centre $i.5 $j.5 $slew $load $value $reference $error]
            if {$error <= 1.0} {
                incr centresWithin
            }

            # An interval passes when its largest entry error plus the direct table's own
            # interpolation error at its centre stays within the bound at its smallest direct
            # value, because that bounds every point inside a smoothly curved table. Take the
            # smallest as zero where the direct values change sign, so that the 2 ps floor holds.
            set largest 0.0
            set smallest [expr {abs($reference)}]
            set signs [expr {$reference < 0 ? "-" : "+"}]
            foreach {ii jj} [list $i $j $i [expr {$j + 1}] [expr {$i + 1}] $j [expr {$i + 1}] [expr {$j + 1}]] {
                set largest [expr {max($largest, abs([lindex $model $ii $jj] - [lindex $direct $ii $jj]))}]
                set smallest [expr {min($smallest, abs([lindex $direct $ii $jj]))}]
                lappend signs [expr {[lindex $direct $ii $jj] < 0 ? "-" : "+"}]
            }
            if {[llength [lsort -unique $signs]] > 1} {
                set smallest 0.0
            }
            set interpolation [expr {abs([::actis::grid::bilinear $index1 $index2 $direct $slew $load] - $reference)}]
            set ratio [expr {($largest + $interpolation) / [::actis::fit::bound $smallest]}]
            if {$ratio <= 1.0} {
                incr intervalsWithin
            }
            if {$intervalWorst eq "" || $ratio > [lindex $intervalWorst 0]} {
                set intervalWorst [list $ratio $i $j]
            }
        }
    }

    # Worst interval, counts and points
    return [dict create worst [lindex $intervalWorst 0] interval [lrange $intervalWorst 1 2] \
        entry $entryWorst entries [expr {$rows * $columns}] entries_within $entriesWithin \
        centres [expr {($rows - 1) * ($columns - 1)}] centres_within $centresWithin \
        intervals [expr {($rows - 1) * ($columns - 1)}] intervals_within $intervalsWithin points $points]
}

# Interpolated against measured pin capacitances
proc ::actis::validate::pin_differences {interpolated direct what} {
    set measured {}
    foreach row $direct {
        dict set measured [list [dict get $row cell] [dict get $row pin]] [dict get $row capacitance]
    }

    # Every pin on both sides
    set rows {}
    foreach row $interpolated {
        set key [list [dict get $row cell] [dict get $row pin]]
        if {![dict exists $measured $key]} {
            error "$what: no measured capacitance of [join $key /]"
        }
        set reference [dict get $measured $key]
        lappend rows [list {*}$key [dict get $row capacitance] $reference \
            [format %.2f [expr {100.0 * ([dict get $row capacitance] - $reference) / $reference}]]]
        dict unset measured $key
    }
    if {[dict size $measured] > 0} {
        error "$what: [join [lmap key [dict keys $measured] {join $key /}] {, }] measured but not interpolated"
    }
    return $rows
}

# Pending key of a table
proc ::actis::validate::key {prefix netlist cell pin relatedPin timingType sense table corner} {
    return "$prefix:$netlist/$cell/$pin-$relatedPin/$timingType/$sense/$table/$corner"
}

# Tables of a validation file
proc ::actis::validate::read_direct {path corner offset} {
    set rows [::actis::tsv::read $path [::actis::liberty_write::table_columns] {index_1 index_2 slew load value}]
    set tables {}
    foreach row $rows {
        if {[dict get $row corner] ne $corner} {
            error "$path: a row of corner [dict get $row corner], not $corner"
        }
        set key [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table]]

        # Offset 0 reads the entries, 0.5 the interval centres
        set i [expr {[dict get $row index_1] - $offset}]
        set j [expr {[dict get $row index_2] - $offset}]
        if {$i != int($i) || $j != int($j) || $i < 0 || $j < 0} {
            error "$path: [join $key /] at \[[dict get $row index_1],[dict get $row index_2]\] is not [expr {$offset ? "an interval centre" : "an entry"}]"
        }
        set position [list [expr {int($i)}] [expr {int($j)}]]
        if {[dict exists $tables $key $position]} {
            error "$path: two rows for [join $key /] \[[dict get $row index_1],[dict get $row index_2]\]"
        }
        dict set tables $key $position [dict get $row value]
    }
    return $tables
}

# Table rows as a matrix
proc ::actis::validate::matrix {entries rows columns what} {
    set matrix {}
    for {set i 0} {$i < $rows} {incr i} {
        set line {}
        for {set j 0} {$j < $columns} {incr j} {
            if {![dict exists $entries [list $i $j]]} {
                error "$what has no value at \[$i,$j\]"
            }
            lappend line [dict get $entries [list $i $j]]
        }
        lappend matrix $line
    }
    return $matrix
}

# Every fitted table of a corner
proc ::actis::validate::judge_corner {corner fittedRows direct centres {what "fitted tables"} {methods {fitted value alpha alpha}}} {
    # Rows by table
    set byTable {}
    foreach row $fittedRows {
        set key [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table]]
        dict set byTable $key entries [list [dict get $row index_1] [dict get $row index_2]] $row
    }
    set results {}

    # Size and least overdrive
    dict for {key table} $byTable {
        set entries [dict get $table entries]
        set rows 0
        set columns 0
        set least ""
        dict for {position row} $entries {
            lassign $position i j
            set rows [expr {max($rows, int($i) + 1)}]
            set columns [expr {max($columns, int($j) + 1)}]
            if {$least eq "" || [dict get $row overdrive] < $least} {
                set least [dict get $row overdrive]
            }
        }

        # Direct entries and centres. A table whose direct run failed is not judged, and is left
        # out as a miss without a figure.
        if {![dict exists $direct $key] || ![dict exists $centres $key]} {
            set missing [expr {[dict exists $direct $key] ? "interval centres" : "validation table"}]
            foreach {method column} $methods {
                lappend results [dict create key $key method $method verdict unjudged least_overdrive $least \
                    missing "no direct $missing at $corner"]
            }
            continue
        }

        # Index vectors
        set index1 {}
        set index2 {}
        for {set i 0} {$i < $rows} {incr i} {
            if {![dict exists $entries [list $i 0]]} {
                error "$what at $corner: [join $key /] has no entry \[$i,0\]"
            }
            lappend index1 [dict get $entries [list $i 0] slew]
        }
        for {set j 0} {$j < $columns} {incr j} {
            if {![dict exists $entries [list 0 $j]]} {
                error "$what at $corner: [join $key /] has no entry \[0,$j\]"
            }
            lappend index2 [dict get $entries [list 0 $j] load]
        }

        # Each method, from its own column
        set directMatrix [matrix [dict get $direct $key] $rows $columns "direct [join $key /] at $corner"]
        set centreMatrix [matrix [dict get $centres $key] [expr {$rows - 1}] [expr {$columns - 1}] "direct centres of [join $key /] at $corner"]
        foreach {method column} $methods {
            set values {}
            dict for {position row} $entries {
                dict set values $position [dict get $row $column]
            }
            set model [matrix $values $rows $columns "$what [join $key /] at $corner"]
            set outside [expr {$least < $::actis::fit::minimumOverdrive}]

            # Outside the domain a table is judged where the model still has values, and it is
            # cut either way.
            if {$outside && "-" in [concat {*}$model]} {
                lappend results [dict create key $key method $method verdict outside least_overdrive $least \
                    index_1 $index1 index_2 $index2]
                continue
            }

            # Verdict
            set judgement [judge_table $index1 $index2 $model $directMatrix $centreMatrix]
            set verdict [expr {$outside ? "outside" : [dict get $judgement worst] <= 1.0 ? "pass" : "miss"}]
            lappend results [dict merge $judgement [dict create key $key method $method verdict $verdict \
                least_overdrive $least index_1 $index1 index_2 $index2]]
        }
    }
    return $results
}

# Reason of a pending row
proc ::actis::validate::reason {result} {
    if {[dict get $result verdict] eq "unjudged"} {
        set lead [expr {[dict get $result method] eq "fitted" ? "left out" : "alpha-power part not judged"}]
        return "$lead: [dict get $result missing], because its direct run failed"
    }
    set domain [format "outside the model's domain, least V - V_T(T) %.3f V" [dict get $result least_overdrive]]
    if {![dict exists $result worst]} {
        return "left out: $domain"
    }
    lassign [dict get $result interval] i j
    lassign [dict get $result entry] error ei ej value reference
    set index1 [dict get $result index_1]
    set index2 [dict get $result index_2]
    set relative [expr {$reference != 0 ? 100.0 * ($value - $reference) / abs($reference) : 0.0}]
    set lead [expr {[dict get $result method] eq "fitted" ? "left out" : "alpha-power part misses"}]
    if {[dict get $result verdict] eq "outside"} {
        append lead " ($domain)"
    }
    return [format "%s: %.2f bounds in the interval \[%d,%d\] (slew %.4g to %.4g ns, load %.4g to %.4g pF); worst entry \[%d,%d\] (%.4g ns, %.4g pF) %.1f ps against %.1f ps direct (%+.1f%%)" \
        $lead [dict get $result worst] $i $j [lindex $index1 $i] [lindex $index1 $i+1] [lindex $index2 $j] [lindex $index2 $j+1] \
        $ei $ej [lindex $index1 $ei] [lindex $index2 $ej] [expr {$value * 1000}] [expr {$reference * 1000}] $relative]
}

# Kept cells of a netlist
proc ::actis::validate::kept_cells {results cells base {unfitted {}}} {
    # Leave out a cell with any group left out, because STA would otherwise find no path through
    # the missing pin. Leave out a cell whose direct library has conditional groups as well,
    # because the fit holds its slowest state alone, which made a timed path through o2bb2ai_1
    # 17.7% slow at tt_125C_1v20. Keep no cell at all without every mapping base cell.
    set leftOut [lsort -unique [concat [lmap group [left_out_groups $results] {lindex $group 0}] $unfitted]]
    set kept [lmap cell $cells {expr {$cell in $leftOut ? [continue] : $cell}}]
    foreach cell $base {
        if {$cell ni $kept} {
            return {}
        }
    }
    return $kept
}

# Groups left out of the fit
proc ::actis::validate::left_out_groups {results} {
    set groups {}
    foreach result $results {
        if {[dict get $result method] eq "fitted" && [dict get $result verdict] ne "pass"} {
            dict set groups [lrange [dict get $result key] 0 3] 1
        }
    }
    return [dict keys $groups]
}

# Misses against the pending list
proc ::actis::validate::compare {netlist results written pendingRows pendingPath} {
    set expected {}
    set figures {}
    set problems {}

    # Expected rows, and misses inside a written library
    dict for {corner cornerResults} $results {
        foreach result $cornerResults {
            lassign [dict get $result key] cell pin relatedPin sense table
            set timingType [timing_type $cell $pin $relatedPin $sense]
            set prefix [expr {[dict get $result method] eq "fitted" ? "fit" : "alpha"}]
            set present [dict exists [dict get $written $corner] [list $cell $pin $relatedPin $timingType $sense $table]]
            if {[dict get $result verdict] eq "pass"} {
                continue
            }
            set key [key $prefix $netlist $cell $pin $relatedPin $timingType $sense $table $corner]
            dict set expected $key [reason $result]
            if {[dict exists $result worst]} {
                dict set figures $key [dict get $result worst]
            }
            if {$prefix eq "fit" && $present} {
                lappend problems "$key: a miss inside the written library of $corner ([reason $result])"
            }
        }
    }

    # Figures and reasons
    set pairs {}
    dict for {key text} $expected {
        set figure ""
        if {[dict exists $figures $key]} {
            set figure [format %.2f [dict get $figures $key]]
        }
        dict set pairs $key [list $figure $text]
    }
    set ::actis::validate::expectedRows $pairs

    # A listed miss whose worst figure differs from its row is a problem too. The rows owned are
    # those of the cells and corners judged here.
    set cells {}
    dict for {corner cornerResults} $results {
        foreach result $cornerResults {
            dict set cells [lindex [dict get $result key] 0] 1
        }
    }
    set owns [::actis::pending::owns {fit alpha} $netlist [dict keys $cells] [dict keys $results]]
    lappend problems {*}[::actis::pending::reconcile $pairs $owns bounds $pendingRows $pendingPath]
    return $problems
}

# Tables of a written library
proc ::actis::validate::WrittenTables {path corner fittedRows {directRows {}}} {
    set library [::actis::liberty_read::own_tables $path]

    # Fitted values
    set values {}
    foreach row $fittedRows {
        dict set values [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] \
            [dict get $row table]] [list [dict get $row index_1] [dict get $row index_2]] [dict get $row value]
    }

    # Disable arcs come from the direct run at every corner
    foreach row $directRows {
        if {[timing_type [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense]] ne "three_state_disable"} {
            continue
        }
        dict set values [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] \
            [dict get $row table]] [list [dict get $row index_1] [dict get $row index_2]] [dict get $row value]
    }

    # Values against the fit
    set present {}
    set problems {}
    dict for {key table} [dict get $library tables] {
        lassign $key cell pin relatedPin timingType sense tableName
        set fittedKey [list $cell $pin $relatedPin $sense $tableName]
        dict set present $key 1
        if {![dict exists $values $fittedKey]} {
            lappend problems "$path: [join $key /] is not a fitted table of $corner"
            continue
        }
        set i 0
        foreach line [dict get $table values] {
            set j 0
            foreach value $line {
                set fitted [dict get $values $fittedKey [list $i $j]]
                if {![::actis::tsv::is_number $fitted] || abs($value - $fitted) > 1e-6 * max(abs($fitted), 1e-3)} {
                    lappend problems "$path: [join $key /] \[$i,$j\] holds $value, the fit gives $fitted"
                }
                incr j
            }
            incr i
        }
    }
    return [list $present $problems]
}

# Written library in the fitted columns
proc ::actis::validate::library_rows {path corner} {
    set rows {}
    dict for {key table} [dict get [::actis::liberty_read::own_tables $path] tables] {
        lassign $key cell pin relatedPin timingType sense tableName

        # Disable delays have no interval centres, because they are direct in the fitted libraries.
        if {$timingType eq "three_state_disable"} {
            continue
        }

        # The flat derate has no model domain, so its overdrive is infinite.
        set i 0
        foreach line [dict get $table values] slew [dict get $table index_1] {
            set j 0
            foreach value $line load [dict get $table index_2] {
                lappend rows [dict create corner $corner cell $cell pin $pin related_pin $relatedPin sense $sense table $tableName \
                    index_1 $i index_2 $j slew $slew load $load value $value alpha $value overdrive Inf]
                incr j
            }
            incr i
        }
    }
    return $rows
}

# Row of arcs.tsv. A table outside the domain or without a direct run has dashes for figures.
proc ::actis::validate::arc_row {prefix result tag} {
    if {![dict exists $result worst]} {
        return [concat $prefix [list [dict get $result verdict] {*}[lrepeat 13 -] [dict get $result least_overdrive] $tag]]
    }
    lassign [dict get $result interval] i j
    lassign [dict get $result entry] error ei ej value reference
    return [concat $prefix [list [dict get $result verdict] [format %.4f [dict get $result worst]] $i $j $ei $ej \
        $value $reference [dict get $result entries] [dict get $result entries_within] \
        [dict get $result centres] [dict get $result centres_within] \
        [dict get $result intervals] [dict get $result intervals_within] [dict get $result least_overdrive] $tag]]
}

# Validation of a netlist
proc ::actis::validate::run {setup netlist pendingPath} {
    variable fittedColumns
    variable fittedNumeric
    variable arcColumns
    variable pointColumns
    variable facts

    # Corners and training tables
    set facts [dict get $setup facts]
    set plan [dict get $setup plan]
    set heldOut [::actis::fit::corners_of $plan $netlist heldout]
    if {[llength $heldOut] == 0} {
        error "plan [dict get $plan file]: netlist $netlist has no held-out corner to validate"
    }
    set folder [file join [dict get $setup build] $netlist]
    set pendingRows [::actis::pending::rows $pendingPath]

    set training [::actis::fit::corners_of $plan $netlist training]
    set unfitted [::actis::characterise::conditional_cells $facts [::actis::plan::cells_of $plan $netlist]]
    set trainingTables [::actis::fit::fitted_only [::actis::fit::load_tables [file join $folder direct] \
        [lmap corner $training {dict get $corner name}]] $facts]

    # Every held-out corner
    set results {}
    set baseline {}
    set written {}
    set problems {}
    set arcRows {}
    set pointRows {}
    foreach corner $heldOut {
        # Fitted, flat and interpolated tables
        set name [dict get $corner name]
        set fittedRows [::actis::tsv::read [file join $folder fitted $name.tsv] $fittedColumns $fittedNumeric]
        set direct [read_direct [file join $folder validation $name.tsv] $name 0]
        set centres [read_direct [file join $folder validation $name.centres.tsv] $name 0.5]
        set cornerResults [judge_corner $name $fittedRows $direct $centres]
        dict set results $name $cornerResults
        set flatResults [judge_corner $name [library_rows [file join $folder flat $name.lib] $name] $direct $centres \
            "flat library" {flat value}]
        set interpolated [judge_corner $name [::actis::interpolate::tables_at $trainingTables $training $corner] $direct $centres \
            "interpolated tables" {interpolation value}]
        dict set baseline $name [concat $interpolated $flatResults]

        # Written library. Having none is right only when every group is left out, which the
        # check below finds.
        set present {}
        set libraryProblems {}
        if {[file exists [file join $folder fitted $name.lib]]} {
            lassign [WrittenTables [file join $folder fitted $name.lib] $name $fittedRows \
                [::actis::tsv::read [file join $folder validation $name.tsv] [::actis::liberty_write::table_columns] {index_1 index_2 slew load value}]] \
                present libraryProblems
        }
        dict set written $name $present
        lappend problems {*}$libraryProblems

        # Every table of a kept cell, none of a cell left out
        set kept [kept_cells $cornerResults [::actis::plan::cells_of $plan $netlist] [dict get $plan mapping_base] $unfitted]
        foreach result $cornerResults {
            lassign [dict get $result key] cell pin relatedPin sense table
            set tableKey [list $cell $pin $relatedPin [timing_type $cell $pin $relatedPin $sense] $sense $table]
            if {[dict get $result method] ne "fitted"} {
                continue
            }
            if {$cell in $kept && ![dict exists $present $tableKey]} {
                lappend problems "[file join $folder fitted $name.lib]: [join $tableKey /] of a kept cell is not in the library"
            }
            if {$cell ni $kept && [dict exists $present $tableKey] && [dict get $result verdict] eq "pass"} {
                lappend problems "[file join $folder fitted $name.lib]: [join $tableKey /] is written, but its cell is left out"
            }
        }

        # Extrapolation tag and log lines
        set reasons [::actis::plan::extrapolation $plan $netlist $corner]
        foreach reason $reasons {
            puts "actis validate: $name is an extrapolation: $reason"
        }
        set tag [expr {[llength $reasons] ? [join [lmap reason $reasons {lindex $reason 0}] +] : "-"}]

        # Arc and point rows
        foreach result [concat $cornerResults $interpolated $flatResults] {
            set prefix [concat [list [dict get $result method] $name] [lrange [dict get $result key] 0 2] \
                [list [timing_type {*}[lrange [dict get $result key] 0 3]]] [lrange [dict get $result key] 3 4]]
            lappend arcRows [arc_row $prefix $result $tag]
            if {![dict exists $result worst]} {
                continue
            }
            foreach point [dict get $result points] {
                lassign $point kind pi pj slew load value reference error
                lappend pointRows [concat [list [dict get $result method] $name] [dict get $result key] \
                    [list $kind $pi $pj $slew $load $value $reference [format %.4f $error]]]
            }
        }
    }
    ::actis::tsv::write [file join $folder validate arcs.tsv] $arcColumns $arcRows

    # Pin capacitances of the fitted libraries
    set pinRows {}
    foreach corner $heldOut {
        set name [dict get $corner name]
        set path [file join $folder validation $name.pins.tsv]
        set direct [::actis::tsv::read $path [::actis::liberty_write::pin_columns] {rise_capacitance fall_capacitance capacitance}]
        if {[llength $direct] == 0 && [llength [::actis::tsv::read [file join $folder validation $name.tsv] [::actis::liberty_write::table_columns]]] == 0} {
            puts "actis validate: pin capacitances at $name not compared, because its direct run failed and every table there is left out"
            continue
        }
        foreach row [pin_differences [::actis::liberty_write::interpolated_pins [file join $folder direct] $training $corner] $direct $path] {
            lappend pinRows [concat $name $row]
        }
    }
    ::actis::tsv::write [file join $folder validate pins.tsv] {corner cell pin interpolated direct difference_pct} $pinRows

    # Points and pending rows
    ::actis::tsv::write [file join $folder validate points.tsv] $pointColumns $pointRows
    lappend problems {*}[compare $netlist $results $written $pendingRows $pendingPath]
    ::actis::pending::write_rows [file join $folder validate rows.txt] $::actis::validate::expectedRows

    # Summary of each method, class and corner
    puts "actis validate [dict get $plan name]/$netlist: tables judged at every entry, centre and interval; passing ones are within the bound at all of them"
    puts [format "  %-13s %-11s %-14s %8s %8s %9s" method class corner passing outside worst]
    foreach method {fitted alpha interpolation flat} {
        foreach class {rise fall transition} {
            foreach corner $heldOut {
                set name [dict get $corner name]
                set count 0
                set passing 0
                set outside 0
                set worst ""
                foreach result [concat [dict get $results $name] [dict get $baseline $name]] {
                    if {[dict get $result method] ne $method || [::actis::fit_study::class_of [lindex [dict get $result key] 4]] ne $class} {
                        continue
                    }
                    incr count
                    switch -- [dict get $result verdict] {
                        pass { incr passing }
                        outside { incr outside; continue }
                        unjudged { continue }
                    }
                    if {$worst eq "" || [dict get $result worst] > $worst} {
                        set worst [dict get $result worst]
                    }
                }
                puts [format "  %-13s %-11s %-14s %8s %8d %9s" $method $class $name "$passing/$count" $outside \
                    [if {$worst eq ""} {string cat -} {format %.2f $worst}]]
            }
        }
    }

    # Largest pin difference
    set largest [lindex [lsort -real -index end [lmap row $pinRows {list {*}$row [expr {abs([lindex $row end])}]}]] end]
    puts [format "  pin capacitance interpolated between training corners: largest difference %+.2f%% (%s/%s at %s)" \
        [lindex $largest 5] [lindex $largest 1] [lindex $largest 2] [lindex $largest 0]]

    # Problems
    if {[llength $problems] > 0} {
        error "validate: [llength $problems] problems\n[join $problems \n]"
    }
    return $results
}
