# Fit of the alpha-power model

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set trainingNames {tt_n40C_1v80 tt_025C_1v80 tt_125C_1v80 tt_n40C_1v40 tt_025C_1v40 tt_125C_1v40 tt_n40C_1v10 tt_025C_1v10 tt_125C_1v10}
set training [lmap name $trainingNames {::actis::plan::parse_corner $name}]
set known {1.4 0.45 -0.0012 1.2}

# Values of one entry at the training corners from known parameters
proc synthetic {parameters slope scale {smooth 0}} {
    lmap corner $::training {
        ::actis::alpha::value $parameters $slope $scale [dict get $corner supply] [dict get $corner temperature] $smooth
    }
}

test bound-relative {5% of the value above 40 ps} -body {
    list [format %.6f [::actis::fit::bound 0.1]] [format %.6f [::actis::fit::bound -0.1]]
} -result {0.005000 0.005000}

test bound-floor {2 ps below 40 ps} -body {
    ::actis::fit::bound 0.01
} -result 0.002

test solve-exact {least squares returns the slope weight and load scale that made the values} -body {
    set sigmas {0.1 0.2 0.3}
    set loads {1.0 3.0 2.0}
    set ys [lmap sigma $sigmas load $loads {expr {2.0 * $sigma + 3.0 * $load}}]
    lmap value [::actis::fit::Solve $sigmas $loads $ys {1.0 1.0 1.0} 0] {format %.9f $value}
} -result {2.000000000 3.000000000}

test solve-plain {the plain form holds the slope weight at zero} -body {
    lmap value [::actis::fit::Solve {0.1 0.2} {1.0 2.0} {3.0 6.0} {1.0 1.0} 1] {format %.6f $value}
} -result {0.000000 3.000000}

test solve-collinear {collinear terms have no solution} -body {
    ::actis::fit::Solve {1.0 2.0} {2.0 4.0} {1.0 2.0} {1.0 1.0} 0
} -result {}

# Term limit: each term within ten times the entry's largest training value. Near-collinear
# terms that cancel are taken just inside and just past the limit.

proc termRatio {sigmas loads ys solution} {
    lassign $solution slope scale
    set largest [::tcl::mathfunc::max {*}[lmap y $ys {expr {abs($y)}}]]
    set ratio 0.0
    foreach sigma $sigmas load $loads {
        set ratio [expr {max($ratio, abs($slope * $sigma) / $largest, abs($scale * $load) / $largest)}]
    }
    return $ratio
}

test solve-limit-edges {a free solution just inside the limit is kept, one just past it is held at the limit} -setup {
    set saved $::actis::fit::termLimit
} -body {
    set sigmas {0.10 0.20 0.30 0.25}
    set loads {1.00 2.10 3.30 2.60}
    set ys [lmap sigma $sigmas load $loads {expr {$load - 10.0 * $sigma}}]
    set weights {1.0 1.0 1.0 1.0}
    set ::actis::fit::termLimit 1e9
    set free [::actis::fit::Solve $sigmas $loads $ys $weights 0]
    set ratio [termRatio $sigmas $loads $ys $free]
    set ::actis::fit::termLimit [expr {1.01 * $ratio}]
    set inside [::actis::fit::Solve $sigmas $loads $ys $weights 0]
    set ::actis::fit::termLimit [expr {0.99 * $ratio}]
    set past [::actis::fit::Solve $sigmas $loads $ys $weights 0]
    list [format %.6f [lindex $free 0]] [format %.6f [lindex $free 1]] [expr {$inside eq $free}] \
        [expr {abs([termRatio $sigmas $loads $ys $past] - 0.99 * $ratio) < 1e-9 * $ratio}] [expr {$ratio > 5}]
} -cleanup {
    set ::actis::fit::termLimit $saved
} -result {-10.000000 1.000000 1 1 1}

# An ill-posed entry of the project's own runs: inv_1 fall_transition at 1.5 ns and 3.6 fF of the
# extracted netlist at the nine training corners (the CI run of commit 036c284), at the parameters
# that the warm-started search reached there. sigma and g then hardly depend on temperature, and
# the free solve gave S = -9,285 ns and K = 1,044 ns.
set illPosed {0.193755 0.197853 0.206189 0.216603 0.237278 0.248851 0.237997 0.261432 0.29241}
set illParameters {1.2840728887782258 0.19872290340936793 -7.74849435596927e-12 3.4419892225484735e-5}

proc illPosedAt {limit points} {
    set saved $::actis::fit::termLimit
    set ::actis::fit::termLimit $limit
    set sigmas {}
    set loads {}
    foreach corner $::training {
        lassign [::actis::alpha::terms $::illParameters [dict get $corner supply] [dict get $corner temperature] 1] sigma load
        lappend sigmas $sigma
        lappend loads $load
    }
    set weights [lmap y $::illPosed {expr {1.0 / [::actis::fit::bound $y]}}]
    set solution [::actis::fit::Solve $sigmas $loads $::illPosed $weights 0]
    set ::actis::fit::termLimit $saved
    set item [dict create parameters $::illParameters coefficients $solution smooth 1]
    set values [lmap {supply temperature} $points {::actis::fit::alpha_part $item $supply $temperature}]
    return [list [termRatio $sigmas $loads $::illPosed $solution] $values]
}

test solve-ill-posed-free {without the limit the nearly collinear entry cancels and goes negative between its corners} -body {
    lassign [illPosedAt 1e9 {1.20 -40 1.25 25}] ratio values
    list [expr {$ratio > 1000}] [expr {[lindex $values 0] < 0}] [expr {[lindex $values 1] < 0}]
} -result {1 1 1}

test solve-ill-posed-limited {with the limit the same entry stays within the range of its training values between its corners} -body {
    lassign [illPosedAt $::actis::fit::termLimit {1.20 -40 1.25 25}] ratio values
    set least [::tcl::mathfunc::min {*}$::illPosed]
    set greatest [::tcl::mathfunc::max {*}$::illPosed]
    list [expr {$ratio <= $::actis::fit::termLimit * (1 + 1e-9)}] \
        {*}[lmap value $values {expr {$value >= $least && $value <= $greatest}}]
} -result {1 1 1}

test solve-limit-value {the term limit is ten times the largest training value} -body {
    set ::actis::fit::termLimit
} -result 10.0

# Folds of the fit study: inner where the other corners bracket the left-out one along a line

test fold-kind-three-by-three {with three supplies at three temperatures, 25 C at each supply and 1.40 V at each temperature are inner} -body {
    lsort [lmap name $trainingNames {
        expr {[::actis::fit_study::fold_kind $name $training] eq "inner" ? $name : [continue]}
    }]
} -result {tt_025C_1v10 tt_025C_1v40 tt_025C_1v80 tt_125C_1v40 tt_n40C_1v40}

test fold-kind-order {the kind of a fold does not depend on the order of the corners} -body {
    list [::actis::fit_study::fold_kind tt_025C_1v80 [lreverse $training]] [::actis::fit_study::fold_kind tt_n40C_1v80 [lreverse $training]]
} -result {inner edge}

test fold-kind-missing-neighbour {a corner whose lines both lack a side is an edge fold, one bracketed along its temperature is inner} -body {
    set partial [lmap corner $training {expr {[dict get $corner name] in {tt_125C_1v80 tt_n40C_1v40 tt_125C_1v40} ? [continue] : $corner}}]
    list [::actis::fit_study::fold_kind tt_025C_1v80 $partial] [::actis::fit_study::fold_kind tt_025C_1v40 $partial]
} -result {edge inner}

test fold-kind-unknown {a fold that is not a training corner fails} -body {
    ::actis::fit_study::fold_kind tt_100C_1v80 $training
} -returnCodes error -result {fit study: fold tt_100C_1v80 is not a training corner}

test part-figures-below-threshold {a supply where the plain form has no overdrive gets no temperature figures, and the others do} -body {
    set scratch [makeDirectory part_below]
    set values [lmap corner $training {
        set y [::actis::alpha::value $known 0.0 0.08 [dict get $corner supply] [dict get $corner temperature]]
        list [list $y $y] [list $y $y]
    }]
    set table [dict create index_1 {0.1 0.2} index_2 {0.001 0.002} values $values]
    set input [file join $scratch part.in]
    set channel [open $input w]
    puts -nonewline $channel [list {cell Y A negative_unate cell_rise} $table $training plain {1.80 0.30} [lmap corner $training {dict set corner role training}]]
    close $channel
    ::actis::fit::part $input [file join $scratch part]
    set rows [::actis::tsv::read [file join $scratch part.figures.tsv] $::actis::fit::figureColumns]
    lsort -unique [lmap row $rows {list [dict get $row supply] [expr {[dict get $row min_temperature] eq "-"}] [expr {[dict get $row max_temperature] eq "-"}]}]
} -result {{0.30 1 1} {1.80 0 0}}

# Each base form fitted back to values made from known parameters; the fitted entry must give the
# values at a corner it never saw within a tenth of the bound
foreach {variant slope scale smooth} {plain 0.0 0.08 0 entry 0.3 0.05 0 smooth 0.3 0.05 1} {
    test synthetic-$variant "$variant form fitted back to its own values" -body {
        set ys [synthetic $known $slope $scale $smooth]
        set fit [::actis::fit::entry $training [list $ys] $variant]
        set item [dict create parameters [dict get $fit parameters] coefficients [lindex [dict get $fit coefficients] 0] smooth $smooth]
        set direct [::actis::alpha::value $known $slope $scale 1.20 100 $smooth]
        set model [::actis::fit::alpha_part $item 1.20 100]
        list [expr {[dict get $fit worst] < 0.02}] [expr {abs($model - $direct) < 0.1 * [::actis::fit::bound $direct]}]
    } -result {1 1}
}

test synthetic-shared {shared parameters fitted back across entries of unequal weights} -body {
    set targets {}
    foreach {slope scale} {0.3 0.05 -0.1 0.02 0.8 0.01} {
        lappend targets [synthetic $known $slope $scale]
    }
    set fit [::actis::fit::entry $training $targets shared]
    set misses 0
    foreach pair [dict get $fit coefficients] {slope scale} {0.3 0.05 -0.1 0.02 0.8 0.01} {
        set item [dict create parameters [dict get $fit parameters] coefficients $pair smooth 0]
        set direct [::actis::alpha::value $known $slope $scale 1.20 100]
        if {abs([::actis::fit::alpha_part $item 1.20 100] - $direct) > 0.1 * [::actis::fit::bound $direct]} {
            incr misses
        }
    }
    list [expr {[dict get $fit worst] < 0.02}] $misses
} -result {1 0}

test synthetic-residual {a residual variant gives every training corner back exactly} -body {
    set ys [lmap y [synthetic $known 0.3 0.05] k {1 2 3 4 5 6 7 8 9} {expr {$y * (1.0 + 0.01 * $k)}}]
    set fit [::actis::fit::entry $training [list $ys] entry+residual]
    set item [dict create parameters [dict get $fit parameters] coefficients [lindex [dict get $fit coefficients] 0] \
        smooth 0 residuals [lindex [dict get $fit residuals] 0]]
    set worst 0.0
    foreach corner $training y $ys {
        set model [::actis::fit::predict $item $training [dict get $corner supply] [dict get $corner temperature]]
        set worst [expr {max($worst, abs($model - $y) / abs($y))}]
    }
    expr {$worst < 1e-9}
} -result 1

# An entry at large input slew and small load whose delay is negative at 1.80 V and positive below
test sign-change-full {the full form follows a delay that changes sign between supplies} -body {
    set ys [synthetic $known -0.25 0.04]
    set signs [lsort -unique [lmap y $ys {expr {$y > 0}}]]
    set fit [::actis::fit::entry $training [list $ys] entry]
    list $signs [expr {[dict get $fit worst] < 0.05}]
} -result {{0 1} 1}

test sign-change-plain {the plain form can't change sign and misses such an entry} -body {
    set fit [::actis::fit::entry $training [list [synthetic $known -0.25 0.04]] plain]
    expr {[dict get $fit worst] > 1.0}
} -result 1

test fit-limits {values made with a negative mobility exponent are fitted within the physical ranges} -body {
    set fit [::actis::fit::entry $training [list [synthetic {1.4 0.45 -0.0012 -1.0} 0.3 0.05]] entry]
    set inside 1
    foreach value [dict get $fit parameters] range $::actis::fit::limits {
        if {$value < [lindex $range 0] || $value > [lindex $range 1]} {
            set inside 0
        }
    }
    set inside
} -result 1

test fit-deterministic {the same values give the same fit twice} -body {
    set ys [synthetic $known 0.3 0.05]
    expr {[dict get [::actis::fit::entry $training [list $ys] entry] parameters] eq [dict get [::actis::fit::entry $training [list $ys] entry] parameters]}
} -result 1

test fit-unknown-variant {an unknown variant fails} -body {
    ::actis::fit::entry $training [list [synthetic $known 0.3 0.05]] spline
} -returnCodes error -match glob -result {fit variant 'spline' is not one of*}

test fit-short-values {fewer values than corners fail} -body {
    ::actis::fit::entry $training [list {0.1 0.2}] entry
} -returnCodes error -result {fit: 2 values for 9 corners}

test fit-evaluations-counted {a warm start spends at most its budget} -body {
    set ys [synthetic $known 0.3 0.05]
    set fit [::actis::fit::entry $training [list $ys] entry {1.3 0.4 -0.001 1.0}]
    set limit [expr {16 + ($::actis::fit::warmScreened + 1) * $::actis::fit::warmSquares + $::actis::fit::warmWorst}]
    expr {[dict get $fit evaluations] <= $limit}
} -result 1

# Residual interpolation on a 3 x 3 grid whose values all differ
set grid {}
set residuals {}
foreach supply {1.10 1.40 1.80} {
    foreach temperature {-40 25 125} {
        lappend grid [dict create supply $supply temperature $temperature]
        lappend residuals [expr {0.1 * $supply + 0.001 * $temperature + 0.01 * $supply * $temperature}]
    }
}
proc residualAt {supply temperature} {
    expr {0.1 * $supply + 0.001 * $temperature + 0.01 * $supply * $temperature}
}

test residual-first-interval {off the grid in both axes, first intervals} -body {
    expr {abs([::actis::fit::interpolate $grid $residuals 1.20 0] - [residualAt 1.20 0]) < 1e-12}
} -result 1

test residual-last-interval {off the grid in both axes, last intervals} -body {
    expr {abs([::actis::fit::interpolate $grid $residuals 1.60 100] - [residualAt 1.60 100]) < 1e-12}
} -result 1

test residual-axes {supply and temperature are not swapped} -body {
    list [format %.4f [::actis::fit::interpolate $grid $residuals 1.80 -40]] [format %.4f [::actis::fit::interpolate $grid $residuals 1.10 125]]
} -result {-0.5800 1.6100}

test residual-beyond {beyond the grid the nearest value is held} -body {
    list [format %.4f [::actis::fit::interpolate $grid $residuals 1.00 -50]] [format %.4f [::actis::fit::interpolate $grid $residuals 1.95 130]]
} -result {-0.3700 2.5550}

test residual-hole {with a corner left out, the row of that supply interpolates across the hole} -body {
    set fold [lreplace $grid 4 4]
    set foldResiduals [lreplace $residuals 4 4]
    set expected [expr {[residualAt 1.40 -40] + ([residualAt 1.40 125] - [residualAt 1.40 -40]) * 65.0 / 165.0}]
    expr {abs([::actis::fit::interpolate $fold $foldResiduals 1.40 25] - $expected) < 1e-12}
} -result 1

test residual-hole-edge {with an end corner left out, supply brackets it where its own row can't} -body {
    set fold [lreplace $grid 3 3]
    set foldResiduals [lreplace $residuals 3 3]
    set expected [expr {[residualAt 1.10 -40] + ([residualAt 1.80 -40] - [residualAt 1.10 -40]) * 0.30 / 0.70}]
    expr {abs([::actis::fit::interpolate $fold $foldResiduals 1.40 -40] - $expected) < 1e-12}
} -result 1

test order-outward {the centre comes first and every entry starts from a neighbour nearer the centre} -body {
    set order [::actis::fit::Order 3 4]
    set seen {}
    set bad 0
    foreach step $order {
        lassign $step i j from
        if {$from ne ""} {
            lassign $from fi fj
            if {![dict exists $seen $from] || abs($fi - $i) + abs($fj - $j) != 1} {
                incr bad
            }
        }
        dict set seen [list $i $j] 1
    }
    list [lrange [lindex $order 0] 0 1] [llength $order] $bad
} -result {{1 2} 12 0}

# Warm-started fits against the cold search on two tables of our own runs (inv_1 cell_rise and
# cell_fall, extracted, kit entries, written by tools/fit_case.tcl): each table's worst error must
# come within 1% of the cold search's
proc tableWorst {fit} {
    set worst 0.0
    dict for {position item} [dict get $fit entries] {
        set worst [expr {max($worst, [dict get $item worst])}]
    }
    return $worst
}
proc caseTable {name} {
    set tables [::actis::fit::load_tables [file join $::root tests cases fit $name] $::trainingNames]
    return [dict get [lindex [dict values $tables] 0] values]
}
foreach name {inv_1_cell_rise inv_1_cell_fall} {
    test warm-against-cold-$name "the warm-started fit of $name reaches the cold search's worst error within 1%" -body {
        set values [caseTable $name]
        set warm [::actis::fit::table $training $values entry]
        set cold [::actis::fit::table $training $values entry 1]
        puts [format "warm against cold, %s: table worst %.4f against %.4f, %d against %d evaluations" $name \
            [tableWorst $warm] [tableWorst $cold] [dict get $warm evaluations] [dict get $cold evaluations]]
        expr {[tableWorst $warm] <= 1.01 * [tableWorst $cold]}
    } -result 1
}

# The plan's first scheme: the neighbour's optimum alone, 200 evaluations on the squares and 100 on the worst
test warm-neighbour-only {starting from the neighbour alone with 300 evaluations misses the cold search on cell_rise} -body {
    set saved [list $::actis::fit::warmScreened $::actis::fit::warmSquares $::actis::fit::warmWorst]
    lassign {0 200 100} ::actis::fit::warmScreened ::actis::fit::warmSquares ::actis::fit::warmWorst
    set warm [::actis::fit::table $training [caseTable inv_1_cell_rise] entry]
    lassign $saved ::actis::fit::warmScreened ::actis::fit::warmSquares ::actis::fit::warmWorst
    set cold [::actis::fit::table $training [caseTable inv_1_cell_rise] entry 1]
    puts [format "neighbour only, inv_1_cell_rise: table worst %.4f against %.4f" [tableWorst $warm] [tableWorst $cold]]
    expr {[tableWorst $warm] > 1.01 * [tableWorst $cold]}
} -result 1

test fit-domain {every fitted entry keeps V - V_T at 0.1 V or more at every training corner} -body {
    set fit [::actis::fit::table $training [caseTable inv_1_cell_rise] entry]
    set least Inf
    dict for {position item} [dict get $fit entries] {
        foreach corner $training {
            set drive [expr {[dict get $corner supply] - [::actis::alpha::threshold [dict get $item parameters] [dict get $corner temperature]]}]
            set least [expr {min($least, $drive)}]
        }
    }
    expr {$least >= 0.1}
} -result 1

# Reading direct tables
proc writeCase {folder corner rows} {
    file mkdir $folder
    ::actis::tsv::write [file join $folder $corner.tsv] [::actis::liberty_write::table_columns] $rows
}
proc caseRow {corner i j value} {
    list $corner sky130_fd_sc_hd__inv_1 Y A negative_unate cell_rise $i $j [expr {0.01 * ($i + 1)}] [expr {0.001 * ($j + 1)}] $value A
}

test load-tables {rows become one table per corner with its index vectors} -setup {
    set folder [makeDirectory fit_load]
    writeCase $folder tt_025C_1v80 [list [caseRow tt_025C_1v80 0 0 0.1] [caseRow tt_025C_1v80 0 1 0.2] \
        [caseRow tt_025C_1v80 1 0 0.3] [caseRow tt_025C_1v80 1 1 0.4]]
} -body {
    set table [dict get [::actis::fit::load_tables $folder tt_025C_1v80] {sky130_fd_sc_hd__inv_1 Y A negative_unate cell_rise}]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -cleanup {
    removeDirectory fit_load
} -result {{0.01 0.02} {0.001 0.002} {{{0.1 0.2} {0.3 0.4}}}}

test load-missing-file {a missing corner file fails with its path} -body {
    ::actis::fit::load_tables [file join [temporaryDirectory] none] tt_025C_1v80
} -returnCodes error -match glob -result {*tt_025C_1v80.tsv: file not found}

test load-garbled {a value that is not a number fails with the file and line} -setup {
    set folder [makeDirectory fit_garbled]
    writeCase $folder tt_025C_1v80 [list [caseRow tt_025C_1v80 0 0 0.1] [caseRow tt_025C_1v80 0 1 x]]
} -body {
    ::actis::fit::load_tables $folder tt_025C_1v80
} -cleanup {
    removeDirectory fit_garbled
} -returnCodes error -match glob -result {*tt_025C_1v80.tsv:3: value 'x' is not a number}

test load-hole {a missing entry fails} -setup {
    set folder [makeDirectory fit_hole]
    writeCase $folder tt_025C_1v80 [list [caseRow tt_025C_1v80 0 0 0.1] [caseRow tt_025C_1v80 0 1 0.2] [caseRow tt_025C_1v80 1 0 0.3]]
} -body {
    ::actis::fit::load_tables $folder tt_025C_1v80
} -cleanup {
    removeDirectory fit_hole
} -returnCodes error -match glob -result {*has no entry \[1,1\]}

test load-duplicate {two rows for one entry fail} -setup {
    set folder [makeDirectory fit_twice]
    writeCase $folder tt_025C_1v80 [list [caseRow tt_025C_1v80 0 0 0.1] [caseRow tt_025C_1v80 0 0 0.2]]
} -body {
    ::actis::fit::load_tables $folder tt_025C_1v80
} -cleanup {
    removeDirectory fit_twice
} -returnCodes error -match glob -result {*two rows for sky130_fd_sc_hd__inv_1/Y/A/negative_unate/cell_rise \[0,0\]}

test load-absent-corner {a table missing at one corner fails} -setup {
    set folder [makeDirectory fit_absent]
    writeCase $folder tt_025C_1v80 [list [caseRow tt_025C_1v80 0 0 0.1]]
    writeCase $folder tt_125C_1v80 {}
} -body {
    ::actis::fit::load_tables $folder {tt_025C_1v80 tt_125C_1v80}
} -cleanup {
    removeDirectory fit_absent
} -returnCodes error -match glob -result {*is missing at 1 of the corners*}

# The study's choice of variant
proc summaryOf {a b} {
    set summary {}
    foreach variant $::actis::fit::variants {
        foreach class {rise fall transition} {
            dict set summary [list $variant $class] [dict create arc_fold_passes 0 within 0 worst [list 99.0]]
        }
    }
    foreach class {rise fall transition} {
        foreach variant {entry smooth} figures [list $a $b] {
            lassign $figures passes within worst
            dict set summary [list $variant $class] [dict create arc_fold_passes $passes within $within worst [list $worst]]
        }
    }
    return $summary
}

test choose-more-passes {more passing arc and fold pairs win over more points, in either order} -body {
    list [dict get [::actis::fit_study::choose [summaryOf {3 10 5.0} {4 9 9.0}]] rise] \
        [dict get [::actis::fit_study::choose [summaryOf {4 9 9.0} {3 10 5.0}]] rise]
} -result {smooth entry}

test choose-more-within {on equal passes more points within the bound win, in either order} -body {
    list [dict get [::actis::fit_study::choose [summaryOf {3 10 5.0} {3 11 9.0}]] rise] \
        [dict get [::actis::fit_study::choose [summaryOf {3 11 9.0} {3 10 5.0}]] rise]
} -result {smooth entry}

test choose-worst-breaks-tie {on equal counts the smaller worst error wins, in either order} -body {
    list [dict get [::actis::fit_study::choose [summaryOf {3 10 5.0} {3 10 4.0}]] fall] \
        [dict get [::actis::fit_study::choose [summaryOf {3 10 4.0} {3 10 5.0}]] fall]
} -result {smooth entry}

test choose-full-tie {a full tie goes to the earlier variant of the list} -body {
    dict get [::actis::fit_study::choose [summaryOf {3 10 4.0} {3 10 4.0}]] transition
} -result entry

test choose-missing {a variant without results fails} -body {
    ::actis::fit_study::choose [dict remove [summaryOf {1 1 1.0} {1 1 1.0}] {plain rise}]
} -returnCodes error -result {fit study: no leave-one-out result for plain on rise arcs}

test ranking-runner-up {the ranking puts the winner first and the runner-up second, with ties to the earlier variant} -body {
    list [lrange [::actis::fit_study::ranking [summaryOf {3 10 5.0} {4 9 9.0}] rise] 0 1] \
        [lrange [::actis::fit_study::ranking [summaryOf {3 10 4.0} {3 10 4.0}] rise] 0 1]
} -result {{smooth entry} {entry smooth}}

# Leave-one-out summary from study rows
proc studyRow {base fold table i direct alpha residual overdrive} {
    dict create cell sky130_fd_sc_hd__inv_1 pin Y related_pin A sense negative_unate table $table base $base \
        fold $fold index_1 $i index_2 0 corner $fold direct $direct alpha $alpha residual $residual overdrive $overdrive evaluations 10
}

test summarise-counts {worst error, points within the bound and outside the domain} -body {
    set rows {}
    foreach base $::actis::fit_study::bases {
        lappend rows [studyRow $base tt_025C_1v40 cell_rise 0 0.100 0.104 0.101 0.5]
        lappend rows [studyRow $base tt_025C_1v40 cell_rise 1 0.100 0.090 0.0951 0.5]
        lappend rows [studyRow $base tt_n40C_1v10 cell_rise 0 0.300 - - 0.05]
        lappend rows [studyRow $base all cell_rise 0 0.300 0.300 0.300 0.6]
    }
    set summary [dict get [::actis::fit_study::summarise $rows] summary]
    set plain [dict get $summary {plain rise}]
    set residual [dict get $summary {entry+residual rise}]
    list [dict get $plain points] [dict get $plain outside] [dict get $plain within] [format %.2f [lindex [dict get $plain worst] 0]] \
        [dict get $residual within] [format %.2f [lindex [dict get $residual worst] 0]] [dict get $plain arc_fold_passes]
} -result {3 1 1 2.00 2 0.98 0}

test summarise-folds {only the folds given count} -body {
    set rows {}
    foreach base $::actis::fit_study::bases {
        lappend rows [studyRow $base tt_025C_1v40 cell_rise 0 0.100 0.104 0.101 0.5]
        lappend rows [studyRow $base tt_n40C_1v10 cell_rise 0 0.100 0.150 0.150 0.5]
    }
    list [dict get [::actis::fit_study::summarise $rows tt_025C_1v40] summary {plain rise} points] \
        [format %.2f [lindex [dict get [::actis::fit_study::summarise $rows tt_n40C_1v10] summary {plain rise} worst] 0]]
} -result {1 10.00}

test summarise-unknown-table {a row of a table outside every arc class fails} -body {
    ::actis::fit_study::summarise [list [studyRow plain tt_025C_1v40 rise_power 0 0.1 0.1 0.1 0.5]]
} -returnCodes error -result {fit study: table 'rise_power' belongs to no arc class}

test study-point-garbled {a fitted value that is neither a number nor '-' fails} -body {
    ::actis::fit_study::point_error [studyRow entry tt_025C_1v40 cell_rise 0 0.1 fast 0.1 0.5] entry
} -returnCodes error -result {fit study: 'fast' is neither a number nor '-'}

test study-point-no-value {a '-' value counts as outside the domain} -body {
    ::actis::fit_study::point_error [studyRow entry tt_025C_1v40 cell_rise 0 0.1 - - 0.5] entry+residual
} -result {- 1 {}}

test study-rows-garbled {a study file whose direct value is not a number fails with its line} -setup {
    set path [makeFile "[join $::actis::fit_study::columns \t]\n[join {c Y A negative_unate cell_rise entry all 0 0 tt_025C_1v80 x 0.1 - 0.5 10} \t]\n" study_rows.tsv]
} -body {
    ::actis::fit_study::read_rows $path
} -cleanup {
    removeFile study_rows.tsv
} -returnCodes error -match glob -result {*study_rows.tsv:2: direct 'x' is not a number}

test study-no-inner-fold {a study whose training corners bracket none of each other fails, naming the plan} -setup {
    set build [makeDirectory fit_study_edges]
    foreach name {tt_n40C_1v80 tt_125C_1v80} {
        writeCase [file join $build extracted direct] $name {}
    }
} -body {
    set corners [lmap name {tt_n40C_1v80 tt_125C_1v80} {dict merge [::actis::plan::parse_corner $name] {role training netlist extracted}}]
    set setup [dict create plan [dict create file plans/edges.tcl corners $corners] build $build facts {}]
    ::actis::fit_study::run $setup extracted 1 [file join $build edges.tcl]
} -cleanup {
    removeDirectory fit_study_edges
} -returnCodes error -result {fit study: no training corner of plans/edges.tcl is bracketed by the others, so there is no inner fold to judge}

# Child processes of actis fit: one good task and one whose input is garbled
test dispatch-children {children write their outputs, and a failing child fails the run naming its task} -setup {
    set work [makeDirectory fit_dispatch]
} -body {
    set tables [::actis::fit::load_tables [file join $root tests cases fit inv_1_cell_rise] $trainingNames]
    set key [lindex [dict keys $tables] 0]
    set targets [lmap corner $training {dict set corner role training}]
    set good [list $key [dict get $tables $key] $training plain {1.80} $targets]
    set result [::actis::fit::dispatch $work fit [list $good] 1]
    set rows [llength [::actis::tsv::read [lindex [dict get $result outputs] 0].entries.tsv $::actis::fit::entryColumns]]
    set failed [catch {::actis::fit::dispatch $work fit [list $good {garbled}] 2} message]
    list $rows [expr {[dict get $result evaluations] > 0}] $failed [string match {*1 child processes failed*-input*2.in*} $message]
} -cleanup {
    removeDirectory fit_dispatch
} -result {49 1 1 1}

# Plan line of the fit variants
test plan-fit-line {the plan's fit line gives a variant per class} -setup {
    set path [makeFile "process tt\nkit sky130_fd_sc_hd\nmodel libs.tech/combined/sky130.lib.spice\nsupplies 1.8\ntemperatures 25\ncells sky130_fd_sc_hd__inv_1\nnetlist kit -direct tt_025C_1v80\nfit -rise entry -fall smooth+residual -transition shared\n" fit_plan.tcl]
} -body {
    dict get [::actis::plan::read $path] fit
} -cleanup {
    removeFile fit_plan.tcl
} -result {rise entry fall smooth+residual transition shared}

test plan-fit-unknown {an unknown variant in the plan fails with its line} -setup {
    set path [makeFile "process tt\nfit -rise entry -fall spline -transition shared\n" fit_plan.tcl]
} -body {
    ::actis::plan::read $path
} -cleanup {
    removeFile fit_plan.tcl
} -returnCodes error -match glob -result {plan *fit_plan.tcl:2: fit -fall: 'spline' is not one of*}

test plan-fit-incomplete {a class without a variant fails} -setup {
    set path [makeFile "fit -rise entry -fall entry\n" fit_plan.tcl]
} -body {
    ::actis::plan::read $path
} -cleanup {
    removeFile fit_plan.tcl
} -returnCodes error -match glob -result {*fit: no variant for -transition}

# One table through the child process's work, as actis fit runs it
test part-outputs {entries, residuals, figures and overdrive of one table} -setup {
    set folder [makeDirectory fit_part]
} -body {
    set tables [::actis::fit::load_tables [file join $root tests cases fit inv_1_cell_rise] $trainingNames]
    set key [lindex [dict keys $tables] 0]
    set targets [concat [lmap corner $training {dict set corner role training}] \
        [list [dict merge [::actis::plan::parse_corner tt_n40C_1v20] {role heldout}]]]
    ::actis::fit::write_list [file join $folder in] [list $key [dict get $tables $key] $training entry+residual {1.80 1.10} $targets]
    ::actis::fit::part [file join $folder in] [file join $folder out]
    set entries [::actis::tsv::read [file join $folder out.entries.tsv] $::actis::fit::entryColumns]
    set residuals [::actis::tsv::read [file join $folder out.residuals.tsv] $::actis::fit::residualColumns]
    set figures [::actis::tsv::read [file join $folder out.figures.tsv] $::actis::fit::figureColumns]
    set overdrive [::actis::tsv::read [file join $folder out.overdrive.tsv] $::actis::fit::overdriveColumns]

    # Least overdrive at tt_n40C_1v20 recomputed from the written parameters
    set least ""
    foreach row $entries {
        set drive [expr {1.20 - ([dict get $row vt0] + [dict get $row kt] * (-40 - 25))}]
        if {$least eq "" || $drive < $least} {
            set least $drive
        }
    }
    set written [dict get [lindex $overdrive end] min_overdrive]
    list [llength $entries] [llength $residuals] [llength $figures] [llength $overdrive] \
        [dict get [lindex $overdrive end] corner] [expr {abs($written - $least) < 1e-9}]
} -cleanup {
    removeDirectory fit_part
} -result {49 441 98 10 tt_n40C_1v20 1}

# A fit of some cells, with the fit of the others kept
proc fitFiles {folder} {
    lmap path [lsort [glob -directory $folder *.tsv]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        list [file tail $path] $text
    }
}

test fit-cells-kept {a fit of one cell leaves the other cell's file alone and gives the files of a whole fit} -setup {
    set folder [makeDirectory fit_cells]
} -body {
    # 3 x 3 corner of inv_1 cell_rise, under its own name and a made-up one
    set tables [::actis::fit::load_tables [file join $root tests cases fit inv_1_cell_rise] $trainingNames]
    set key [lindex [dict keys $tables] 0]
    set table [dict get $tables $key]
    dict set table index_1 [lrange [dict get $table index_1] 0 2]
    dict set table index_2 [lrange [dict get $table index_2] 0 2]
    dict set table values [lmap matrix [dict get $table values] {lmap line [lrange $matrix 0 2] {lrange $line 0 2}}]
    set tables [dict create $key $table [lreplace $key 0 0 made_up__inv] $table]
    set targets [lmap corner $training {dict set corner role training}]
    set choice {rise plain fall plain transition plain}
    set whole [::actis::fit::fit_tables $tables $training $choice {1.80} $targets $folder 2]
    set before [fitFiles $folder]
    file mtime [file join $folder sky130_fd_sc_hd__inv_1.tsv] 1000000000
    set part [::actis::fit::fit_tables $tables $training $choice {1.80} $targets $folder 2 made_up__inv]
    list [dict get $whole tables] [dict get $part tables] [dict get $part cells] [expr {[fitFiles $folder] eq $before}] \
        [file mtime [file join $folder sky130_fd_sc_hd__inv_1.tsv]]
} -cleanup {
    removeDirectory fit_cells
} -result {2 1 1 1 1000000000}

test fit-cells-nothing-kept {a fit of some cells fails before fitting when another cell has no fit to keep} -setup {
    set folder [makeDirectory fit_cells_empty]
} -body {
    set tables [::actis::fit::load_tables [file join $root tests cases fit inv_1_cell_rise] $trainingNames]
    set key [lindex [dict keys $tables] 0]
    dict set tables [lreplace $key 0 0 made_up__inv] [dict get $tables $key]
    ::actis::fit::fit_tables $tables $training {rise plain fall plain transition plain} {1.80} $training $folder 1 made_up__inv
} -cleanup {
    removeDirectory fit_cells_empty
} -returnCodes error -match glob -result {fit: *sky130_fd_sc_hd__inv_1.tsv is missing, so sky130_fd_sc_hd__inv_1 has no fit to keep; fit every cell first}

test fit-cells-unknown {a cell that is not on the netlist fails naming it} -body {
    set setup [dict create plan [dict create file plans/sample.tcl cells made_up__inv]]
    catch {::actis::fit::run $setup extracted 1 {made_up__inv made_up__nor}} message options
    list [dict get $options -errorcode] $message
} -result {{ACTIS FIT CELL made_up__nor} {actis fit: made_up__nor is not a cell of netlist extracted in plan plans/sample.tcl}}

test cpu-seconds {this process's CPU time reads as a number} -body {
    string is double -strict [::actis::fit::cpu_seconds]
} -result 1

# Fitted entries read back and evaluated at a held-out corner
set fitFolder [makeDirectory fit_outputs]
proc writeFit {{residualRows ""}} {
    global fitFolder
    set entries {}
    foreach j {0 1} load {0.001 0.002} vt0 {0.45 1.15} {
        lappend entries [list made_up__inv Y A negative_unate cell_rise entry+residual 0 $j 0.01 $load 2.0 $vt0 0.0 0.0 0.1 0.0 0.0 0.02 0.5 100]
    }
    ::actis::tsv::write [file join $fitFolder made_up__inv.tsv] $::actis::fit::entryColumns $entries
    if {$residualRows eq ""} {
        foreach j {0 1} {
            lappend residualRows [list made_up__inv Y A negative_unate cell_rise 0 $j tt_025C_1v10 0.1] \
                [list made_up__inv Y A negative_unate cell_rise 0 $j tt_025C_1v80 0.3]
        }
    }
    ::actis::tsv::write [file join $fitFolder residuals.tsv] $::actis::fit::residualColumns $residualRows
}
set fitTraining [list [::actis::plan::parse_corner tt_025C_1v10] [::actis::plan::parse_corner tt_025C_1v80]]

test fitted-value-hand {a fitted entry with its residual at a corner between the training supplies, against a hand calculation} -body {
    # alpha 2, V_T 0.45 V at 25 C and 1.45 V: sigma = 0.5 - (1 - 0.45/1.45)/3 = 0.270115, g = 1.45 / 1^2 = 1.45;
    # alpha-power part 0.1 sigma + 0.02 g = 0.0560115 ns, residual 0.2 halfway between 0.1 and 0.3,
    # so 0.0560115 x 1.2 = 0.0672138 ns
    writeFit
    set fits [::actis::fit::load_fit $fitFolder made_up__inv $fitTraining]
    set row [lindex [::actis::fit::tables_at $fits $fitTraining [dict create name tt_025C_1v45 supply 1.45 temperature 25]] 0]
    lrange $row 6 end
} -result {0 0 0.01 0.001 0.0672138 0.0560115 1.0000}

test fitted-outside-domain {an entry below 0.1 V of overdrive keeps its value where the model has one, and its overdrive shows it} -body {
    writeFit
    set fits [::actis::fit::load_fit $fitFolder made_up__inv $fitTraining]
    lmap row [::actis::fit::tables_at $fits $fitTraining [dict create name tt_n40C_1v20 supply 1.20 temperature -40]] {
        list [lindex $row 7] [string is double -strict [lindex $row 10]] [lindex $row 12]
    }
} -result {{0 1 0.7500} {1 1 0.0500}}

test fitted-missing-residual {an entry of a residual variant without its residual at a training corner fails} -body {
    writeFit [list [list made_up__inv Y A negative_unate cell_rise 0 0 tt_025C_1v10 0.1]]
    ::actis::fit::load_fit $fitFolder made_up__inv $fitTraining
} -returnCodes error -match glob -result {*residuals.tsv: no residual of made_up__inv/Y/A/negative_unate/cell_rise \[0,0\] at tt_025C_1v80}

test fitted-garbled {a parameter that is not a number fails with its file and line} -body {
    writeFit
    set path [file join $fitFolder made_up__inv.tsv]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"\t2.0\t1.15\t" "\tfast\t1.15\t"} $text]
    close $channel
    ::actis::fit::load_fit $fitFolder made_up__inv $fitTraining
} -returnCodes error -match glob -result {*made_up__inv.tsv:3: alpha 'fast' is not a number}

test largest-magnitude {the largest magnitude of each list, negative or positive, whatever the order} -body {
    ::actis::fit::Largest {1 -3 2} {2 1 -3} {-3 2 1} {0.5 -0.25} {-0.25 0.5} {}
} -result {3.0 3.0 3.0 0.5 0.5 0.0}

test largest-garbled {a value that is not a number fails} -body {
    ::actis::fit::Largest {1 x}
} -returnCodes error -match glob -result {*}

cleanupTests
