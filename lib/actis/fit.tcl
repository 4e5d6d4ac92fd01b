# Alpha-power fit of the training corners

package require math::optimize

namespace eval ::actis::fit {
    namespace export entry table predict alpha_part residuals bound load_tables run \
        base interpolate write_list read_list has_residual values_at fitted_only corners_of \
        kit_index cpu_seconds dispatch part fit_tables load_fit tables_at choice_at folder_at

    # Fit variants
    variable variants {plain shared entry smooth shared+residual entry+residual smooth+residual threshold threshold+residual}

    # Validation bound
    variable fraction 0.05
    variable floor 0.002

    # Cold-start grid and step
    variable startGrid {{1.2 1.8} {0.35 0.6} {-0.0005 -0.002} {0.5 1.5}}
    variable startScale {0.1 0.05 0.0003 0.3}

    # Every list of parameters holds alpha, V_T0 (V), k_T (V/C) and m in this order. k_T is
    # negative because V_T falls with temperature, and mobility falls as T^-m.
    variable limits {{1.0 2.5} {0.1 1.2} {-0.004 0.0} {0.0 3.0}}

    # Search budgets
    variable coldPerStart 300
    variable coldPolish 1000
    variable coldWorst 1200
    variable warmSquares 200
    variable warmWorst 500
    variable warmScreened 4
    variable penalty 1e30

    # Term limit of Solve
    variable termLimit 10.0

    # Least overdrive of the model (V)
    variable minimumOverdrive 0.1

    # Output columns
    variable entryColumns {cell pin related_pin sense table variant index_1 index_2 slew load alpha vt0 kt m slope slope_offset slope_drift scale worst evaluations}
    variable residualColumns {cell pin related_pin sense table index_1 index_2 corner residual}
    variable figureColumns {cell pin related_pin sense table index_1 index_2 slew load crossover crossings trend supply min_temperature min_interior min_stationary max_temperature max_interior max_stationary}
    variable overdriveColumns {cell pin related_pin sense table corner role min_overdrive max_overdrive entries_outside domain}
    variable rangeColumns {cell pin related_pin sense table supply entries crossover_low crossover_high entries_without_crossover min_temperature_low min_temperature_high min_interior_entries max_temperature_low max_temperature_high max_interior_entries}
}

# Validation bound (ns)
proc ::actis::fit::bound {value} {
    variable fraction
    variable floor
    return [expr {max($fraction * abs($value), $floor)}]
}

# Base form of a variant
proc ::actis::fit::base {variant} {
    variable variants
    if {$variant ni $variants} {
        error "fit variant '$variant' is not one of [join $variants {, }]"
    }
    return [lindex [split $variant +] 0]
}

# Variant with a residual
proc ::actis::fit::has_residual {variant} {
    base $variant
    return [string match *+residual $variant]
}

# Problem state of Objective
proc ::actis::fit::Load {corners targets base} {
    variable P
    array unset P

    # Corner terms
    set P(supplies) {}
    set P(offsets) {}
    set P(ratios) {}
    set P(scales) {}
    foreach corner $corners {
        set temperature [dict get $corner temperature]
        lappend P(supplies) [expr {double([dict get $corner supply])}]
        lappend P(offsets) [expr {$temperature - 25.0}]
        lappend P(ratios) [expr {($temperature + $::actis::alpha::kelvin) / $::actis::alpha::reference}]
        lappend P(scales) [expr {2.0 * $::actis::alpha::slopeFactor * $::actis::alpha::thermalVoltage \
            * ($temperature + $::actis::alpha::kelvin)}]
    }

    # Target weights
    set P(targets) $targets
    set P(largest) [Largest {*}$targets]
    set P(weights) {}
    foreach ys $targets {
        if {[llength $ys] != [llength $corners]} {
            error "fit: [llength $ys] values for [llength $corners] corners"
        }
        set weights {}
        foreach y $ys {
            lappend weights [expr {1.0 / [bound $y]}]
        }
        lappend P(weights) $weights
    }

    # Search state
    set P(plain) [expr {$base eq "plain"}]
    set P(smooth) [expr {$base eq "smooth"}]
    set P(threshold) [expr {$base eq "threshold"}]
    if {$P(threshold)} {
        ThresholdLoad
    }
    set P(mode) squares
    set P(count) 0
    set P(budget) 0
    set P(best) ""
    set P(bestAt) ""
}

# Slope and load terms at each corner
proc ::actis::fit::Terms {alpha vt0 kt m} {
    variable P
    variable minimumOverdrive
    variable limits

    # Outside the physical ranges
    lassign $limits alphaLimits vt0Limits ktLimits mLimits
    if {$alpha < [lindex $alphaLimits 0] || $alpha > [lindex $alphaLimits 1]
            || $vt0 < [lindex $vt0Limits 0] || $vt0 > [lindex $vt0Limits 1]
            || $kt < [lindex $ktLimits 0] || $kt > [lindex $ktLimits 1]
            || $m < [lindex $mLimits 0] || $m > [lindex $mLimits 1]} {
        return {}
    }

    # Overdrive of each corner
    set sigmas {}
    set loads {}
    foreach supply $P(supplies) offset $P(offsets) ratio $P(ratios) scale $P(scales) {
        # Every corner must keep V - V_T(T) at 0.1 V or more. Below that the search would fit the
        # slowdown near threshold with the pole of g.
        set drive [expr {$supply - $vt0 - $kt * $offset}]
        if {$drive < $minimumOverdrive} {
            return {}
        }

        # Smooth overdrive
        if {$P(smooth)} {
            set x [expr {$drive / $scale}]
            if {$x > 40.0} {
                set drive [expr {$drive + $scale * log(1.0 + exp(-$x))}]
            } else {
                set drive [expr {$scale * log(1.0 + exp($x))}]
            }
        }

        # Slope and load terms
        lappend sigmas [expr {0.5 - ($drive / $supply) / (1.0 + $alpha)}]
        lappend loads [expr {$supply * pow($ratio, $m) / pow($drive, $alpha)}]
    }
    return [list $sigmas $loads]
}

# Least squares of one entry
proc ::actis::fit::Solve {sigmas loads ys weights plain {largests {}}} {
    variable termLimit

    # Normal equations
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set b1 0.0
    set b2 0.0
    if {$plain} {
        foreach load $loads y $ys w $weights {
            set w2 [expr {$w * $w}]
            set a22 [expr {$a22 + $w2 * $load * $load}]
            set b2 [expr {$b2 + $w2 * $load * $y}]
        }
    } else {
        foreach sigma $sigmas load $loads y $ys w $weights {
            set w2 [expr {$w * $w}]
            set a22 [expr {$a22 + $w2 * $load * $load}]
            set b2 [expr {$b2 + $w2 * $load * $y}]
            set a11 [expr {$a11 + $w2 * $sigma * $sigma}]
            set a12 [expr {$a12 + $w2 * $sigma * $load}]
            set b1 [expr {$b1 + $w2 * $sigma * $y}]
        }
    }

    # Plain form without slope
    if {$plain} {
        if {$a22 <= 0.0} {
            return {}
        }
        return [list 0.0 [expr {$b2 / $a22}]]
    }
    if {$a11 <= 0.0 || $a22 <= 0.0} {
        return {}
    }

    # Hold each term within termLimit times the largest training value. Where sigma and g move
    # almost in proportion over the corners, the free solve gives two huge terms of opposite
    # sign that cancel there and run wild between them.
    if {[llength $largests] == 3} {
        lassign $largests largest sigmaLargest loadLargest
    } else {
        lassign [Largest $ys] largest
        lassign [Largest $sigmas $loads] sigmaLargest loadLargest
    }
    set slopeLimit [expr {$sigmaLargest > 0.0 ? $termLimit * $largest / $sigmaLargest : Inf}]
    set scaleLimit [expr {$termLimit * $largest / $loadLargest}]

    # Free solve within the limits
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    if {$determinant <= 1e-12 * $a11 * $a22} {
        return {}
    }
    set slope [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set scale [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    if {abs($slope) <= $slopeLimit && abs($scale) <= $scaleLimit} {
        return [list $slope $scale]
    }

    # Best of the four box edges
    set best ""
    foreach edge [list [list slope $slopeLimit] [list slope [expr {-$slopeLimit}]] \
            [list scale $scaleLimit] [list scale [expr {-$scaleLimit}]]] {
        lassign $edge fixed value
        if {$fixed eq "slope"} {
            if {$value == Inf || $value == -Inf} {
                continue
            }
            set slope $value
            set scale [expr {min(max(($b2 - $a12 * $slope) / $a22, -$scaleLimit), $scaleLimit)}]
        } else {
            set scale $value
            set slope [expr {($b1 - $a12 * $scale) / $a11}]
            if {$slopeLimit != Inf} {
                set slope [expr {min(max($slope, -$slopeLimit), $slopeLimit)}]
            }
        }
        set cost [expr {$a11 * $slope * $slope + 2.0 * $a12 * $slope * $scale + $a22 * $scale * $scale \
            - 2.0 * ($b1 * $slope + $b2 * $scale)}]
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost $slope $scale]
        }
    }
    if {$best eq ""} {
        return {}
    }
    return [lrange $best 1 2]
}

# Largest magnitude of each list
proc ::actis::fit::Largest {args} {
    set result {}
    foreach values $args {
        # Compares instead of max() and abs(), which are function calls and took half the time
        # of an evaluation of the fit.
        set largest 0.0
        foreach value $values {
            if {$value > $largest} {
                set largest [expr {double($value)}]
            } elseif {-$value > $largest} {
                set largest [expr {-double($value)}]
            }
        }
        lappend result $largest
    }
    return $result
}

# Objective of the search
proc ::actis::fit::Objective {alpha vt0 kt m} {
    variable P
    variable penalty

    # Evaluation budget
    if {$P(count) >= $P(budget)} {
        return -code error -errorcode {ACTIS FIT BUDGET} "fit: evaluation budget spent"
    }
    incr P(count)
    set terms [Terms $alpha $vt0 $kt $m]
    if {$terms eq ""} {
        return $penalty
    }

    # Switching-threshold form
    if {$P(threshold)} {
        set total [ThresholdTotal $terms]
        if {$total eq ""} {
            return $penalty
        }
        return [Best $total [list $alpha $vt0 $kt $m]]
    }

    # Squares or worst error
    # The largest terms are the same for every entry, so they are taken once an evaluation.
    lassign $terms sigmas loads
    lassign [Largest $sigmas $loads] sigmaLargest loadLargest
    set total 0.0
    foreach ys $P(targets) weights $P(weights) largest $P(largest) {
        set solution [Solve $sigmas $loads $ys $weights $P(plain) [list $largest $sigmaLargest $loadLargest]]
        if {$solution eq ""} {
            return $penalty
        }
        lassign $solution slope scale
        # The square of an error needs no abs, and the worst error drops its sign with a compare;
        # both give the same bits as abs() and save a function call a corner.
        if {$P(mode) eq "squares"} {
            foreach sigma $sigmas load $loads y $ys w $weights {
                set error [expr {($slope * $sigma + $scale * $load - $y) * $w}]
                set total [expr {$total + $error * $error}]
            }
        } else {
            foreach sigma $sigmas load $loads y $ys w $weights {
                set error [expr {($slope * $sigma + $scale * $load - $y) * $w}]
                if {$error < 0.0} {
                    set error [expr {-$error}]
                }
                if {$error > $total} {
                    set total $error
                }
            }
        }
    }

    return [Best $total [list $alpha $vt0 $kt $m]]
}

# Best point seen
proc ::actis::fit::Best {total point} {
    variable P
    if {$P(best) eq "" || $total < $P(best)} {
        set P(best) $total
        set P(bestAt) $point
    }
    return $total
}

# Fixed terms of the switching-threshold form
proc ::actis::fit::ThresholdLoad {} {
    variable P
    variable termLimit

    # The ramp part S (V_S(T) / V - 1/2) is linear in S, S V_S0 and S k_S, on the columns
    # -1/2, 1/V and (T - 25) / V, which do not depend on the searched parameters. Their normal
    # equations are therefore solved once an entry, and an evaluation adds only the load term.
    set P(columns) {}
    foreach supply $P(supplies) offset $P(offsets) {
        lappend P(columns) [list -0.5 [expr {1.0 / $supply}] [expr {$offset / $supply}]]
    }
    set columnLargests [lmap index {0 1 2} {
        ::tcl::mathfunc::max {*}[lmap row $P(columns) {expr {abs([lindex $row $index])}}]
    }]

    set P(fixed) {}
    foreach ys $P(targets) weights $P(weights) largest $P(largest) {
        set matrix [lrepeat 3 [lrepeat 3 0.0]]
        set vector [lrepeat 3 0.0]
        foreach row $P(columns) y $ys w $weights {
            set w2 [expr {$w * $w}]
            for {set a 0} {$a < 3} {incr a} {
                lset vector $a [expr {[lindex $vector $a] + $w2 * [lindex $row $a] * $y}]
                for {set b 0} {$b < 3} {incr b} {
                    lset matrix $a $b [expr {[lindex $matrix $a $b] + $w2 * [lindex $row $a] * [lindex $row $b]}]
                }
            }
        }

        # Inverse by columns, and the solution without the load term
        set inverse {}
        foreach unit {{1.0 0.0 0.0} {0.0 1.0 0.0} {0.0 0.0 1.0}} {
            set column [Gauss $matrix $unit]
            if {$column eq ""} {
                error "fit: the columns of the switching-threshold form are collinear at these training corners"
            }
            lappend inverse $column
        }
        set limits [lmap columnLargest $columnLargests {expr {$termLimit * $largest / $columnLargest}}]
        lappend P(fixed) [dict create matrix $matrix vector $vector inverse $inverse \
            base [Gauss $matrix $vector] limits $limits]
    }
}

# Squares or worst error of the switching-threshold form
proc ::actis::fit::ThresholdTotal {terms} {
    variable P
    lassign $terms sigmas loads
    lassign [Largest $loads] loadLargest
    set total 0.0
    foreach ys $P(targets) weights $P(weights) largest $P(largest) fixed $P(fixed) {
        set solution [SolveThreshold $fixed $loads $ys $weights $largest $loadLargest]
        if {$solution eq ""} {
            return {}
        }
        lassign $solution slope offset drift scale
        foreach row $P(columns) load $loads y $ys w $weights {
            lassign $row half inverse drifted
            set error [expr {($slope * $half + $offset * $inverse + $drift * $drifted + $scale * $load - $y) * $w}]
            if {$P(mode) eq "squares"} {
                set total [expr {$total + $error * $error}]
            } elseif {$error > $total} {
                set total $error
            } elseif {-$error > $total} {
                set total [expr {-$error}]
            }
        }
    }
    return $total
}

# Least squares of the switching-threshold form, S, S V_S0, S k_S and K, each term held within
# termLimit times the largest training value as in Solve; empty where the terms are collinear
proc ::actis::fit::SolveThreshold {fixed loads ys weights largest loadLargest} {
    variable P
    variable termLimit

    # Load column against the fixed columns
    set gg 0.0
    set gy 0.0
    set g0 0.0
    set g1 0.0
    set g2 0.0
    foreach row $P(columns) load $loads y $ys w $weights {
        lassign $row c0 c1 c2
        set weighted [expr {$w * $w * $load}]
        set gg [expr {$gg + $weighted * $load}]
        set gy [expr {$gy + $weighted * $y}]
        set g0 [expr {$g0 + $weighted * $c0}]
        set g1 [expr {$g1 + $weighted * $c1}]
        set g2 [expr {$g2 + $weighted * $c2}]
    }
    if {$gg <= 0.0} {
        return {}
    }

    # Load scale by the Schur complement of the fixed columns
    lassign [dict get $fixed inverse] r0 r1 r2
    set z0 [expr {[lindex $r0 0] * $g0 + [lindex $r0 1] * $g1 + [lindex $r0 2] * $g2}]
    set z1 [expr {[lindex $r1 0] * $g0 + [lindex $r1 1] * $g1 + [lindex $r1 2] * $g2}]
    set z2 [expr {[lindex $r2 0] * $g0 + [lindex $r2 1] * $g1 + [lindex $r2 2] * $g2}]
    set complement [expr {$gg - $z0 * $g0 - $z1 * $g1 - $z2 * $g2}]
    if {$complement <= 1e-12 * $gg} {
        return {}
    }
    lassign [dict get $fixed vector] v0 v1 v2
    set scale [expr {($gy - $z0 * $v0 - $z1 * $v1 - $z2 * $v2) / $complement}]
    lassign [dict get $fixed base] b0 b1 b2
    set solution [list [expr {$b0 - $z0 * $scale}] [expr {$b1 - $z1 * $scale}] [expr {$b2 - $z2 * $scale}] $scale]

    # Within the limits, or the best point of the box
    set limits [concat [dict get $fixed limits] [expr {$termLimit * $largest / $loadLargest}]]
    if {[Inside $solution $limits]} {
        return $solution
    }
    set matrix {}
    foreach row [dict get $fixed matrix] g [list $g0 $g1 $g2] {
        lappend matrix [concat $row $g]
    }
    lappend matrix [list $g0 $g1 $g2 $gg]
    return [BoxSolve $matrix [concat [dict get $fixed vector] $gy] $limits]
}

# Quadratic least squares within a box, by the clamped sets in order of size. The first set
# whose free part lies inside the box and whose clamped part pushes outward is the optimum,
# because the problem is convex.
proc ::actis::fit::BoxSolve {matrix vector limits} {
    set count [llength $vector]
    set free [Gauss $matrix $vector]
    if {$free eq ""} {
        return {}
    }
    if {[Inside $free $limits]} {
        return $free
    }

    foreach pattern [ClampPatterns $count] {
        # Clamped values
        set fixed {}
        set skip 0
        foreach {index sign} $pattern {
            set limit [lindex $limits $index]
            if {$limit == Inf} {
                set skip 1
                break
            }
            dict set fixed $index [expr {$sign * $limit}]
        }
        if {$skip} {
            continue
        }

        # Free part given the clamped values
        set open {}
        for {set a 0} {$a < $count} {incr a} {
            if {![dict exists $fixed $a]} {
                lappend open $a
            }
        }
        set reduced {}
        set right {}
        foreach a $open {
            lappend reduced [lmap b $open {lindex $matrix $a $b}]
            set value [lindex $vector $a]
            dict for {b fixedValue} $fixed {
                set value [expr {$value - [lindex $matrix $a $b] * $fixedValue}]
            }
            lappend right $value
        }
        set solution [lrepeat $count 0.0]
        dict for {b fixedValue} $fixed {
            lset solution $b $fixedValue
        }
        if {[llength $open] > 0} {
            set part [Gauss $reduced $right]
            if {$part eq ""} {
                continue
            }
            foreach a $open value $part {
                lset solution $a $value
            }
            if {![Inside $solution $limits]} {
                continue
            }
        }

        # Clamped values must push against their limits
        set pushes 1
        dict for {b fixedValue} $fixed {
            set gradient [expr {-[lindex $vector $b]}]
            for {set a 0} {$a < $count} {incr a} {
                set gradient [expr {$gradient + [lindex $matrix $b $a] * [lindex $solution $a]}]
            }
            set scale [expr {abs([lindex $vector $b]) + abs([lindex $matrix $b $b] * $fixedValue)}]
            if {$fixedValue > 0.0 ? $gradient > 1e-9 * $scale : $gradient < -1e-9 * $scale} {
                set pushes 0
                break
            }
        }
        if {$pushes} {
            return $solution
        }
    }
    return {}
}

# Inside the box
proc ::actis::fit::Inside {solution limits} {
    foreach value $solution limit $limits {
        if {abs($value) > $limit} {
            return 0
        }
    }
    return 1
}

# Clamped sets of a box, fewest first, each a list of index and sign
proc ::actis::fit::ClampPatterns {count} {
    variable Patterns
    if {[info exists Patterns($count)]} {
        return $Patterns($count)
    }
    set sets {{}}
    for {set index 0} {$index < $count} {incr index} {
        set grown {}
        foreach pattern $sets {
            lappend grown $pattern [concat $pattern [list $index 1.0]] [concat $pattern [list $index -1.0]]
        }
        set sets $grown
    }
    set sized {}
    foreach pattern [lrange $sets 1 end] {
        lappend sized [list [llength $pattern] $pattern]
    }
    set Patterns($count) [lmap item [lsort -integer -index 0 $sized] {lindex $item 1}]
    return $Patterns($count)
}

# Gaussian elimination with partial pivoting; empty where a pivot vanishes against its diagonal
proc ::actis::fit::Gauss {matrix vector} {
    set count [llength $vector]
    set diagonal {}
    for {set a 0} {$a < $count} {incr a} {
        lappend diagonal [expr {abs([lindex $matrix $a $a])}]
        lset matrix $a [concat [lindex $matrix $a] [list [lindex $vector $a]]]
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set a [expr {$column + 1}]} {$a < $count} {incr a} {
            if {abs([lindex $matrix $a $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $a
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * [lindex $diagonal $column]} {
            return {}
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set head [lindex $matrix $column]
        set lead [lindex $head $column]
        for {set a [expr {$column + 1}]} {$a < $count} {incr a} {
            set factor [expr {[lindex $matrix $a $column] / $lead}]
            if {$factor == 0.0} {
                continue
            }
            lset matrix $a [lmap value [lindex $matrix $a] top $head {expr {$value - $factor * $top}}]
        }
    }
    set solution [lrepeat $count 0.0]
    for {set a [expr {$count - 1}]} {$a >= 0} {incr a -1} {
        set value [lindex $matrix $a $count]
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set value [expr {$value - [lindex $matrix $a $b] * [lindex $solution $b]}]
        }
        lset solution $a [expr {$value / [lindex $matrix $a $a]}]
    }
    return $solution
}

# Nelder-Mead under an evaluation budget
proc ::actis::fit::Search {start mode budget} {
    variable P
    variable startScale
    set P(mode) $mode
    set P(best) ""
    set P(bestAt) ""
    set P(budget) [expr {$P(count) + $budget}]

    # The budget ends the search with an error, so that error is caught and the best point kept.
    set status [catch {
        ::math::optimize::nelderMead ::actis::fit::Objective $start -scale $startScale -ftol 1e-10 -maxiter 1000000
    } message options]
    if {$status && [dict get $options -errorcode] ne {ACTIS FIT BUDGET}} {
        return -options $options $message
    }
    return [list $P(bestAt) $P(best)]
}

# Starts of the cold grid
proc ::actis::fit::ColdStarts {} {
    variable startGrid
    set starts {}
    foreach alpha [lindex $startGrid 0] {
        foreach vt0 [lindex $startGrid 1] {
            foreach kt [lindex $startGrid 2] {
                foreach m [lindex $startGrid 3] {
                    lappend starts [list $alpha $vt0 $kt $m]
                }
            }
        }
    }
    return $starts
}

# Best of several starts
proc ::actis::fit::BestStart {starts budget} {
    set best ""
    foreach start $starts {
        lassign [Search $start squares $budget] point value
        if {$point ne "" && ($best eq "" || $value < $bestValue)} {
            set best $point
            set bestValue $value
        }
    }
    return $best
}

# Shared parameters, cold or warm
proc ::actis::fit::Shared {start} {
    variable P
    variable coldPerStart
    variable coldPolish
    variable coldWorst
    variable warmSquares
    variable warmWorst
    set P(count) 0
    if {$start eq ""} {
        # Cold grid, then polish
        set best [BestStart [ColdStarts] $coldPerStart]
        if {$best eq ""} {
            error "fit: no start of the cold grid gives a finite objective"
        }
        lassign [Search $best squares $coldPolish] point value
        set worstBudget $coldWorst
    } else {
        # Race the neighbour's optimum against the cold starts that score best at their first
        # evaluation, because the objective has several basins.
        variable warmScreened
        set screened {}
        foreach candidate [ColdStarts] {
            set P(mode) squares
            set P(budget) [expr {$P(count) + 1}]
            lappend screened [list [Objective {*}$candidate] $candidate]
        }
        set candidates [concat [list $start] [lmap item [lrange [lsort -real -index 0 $screened] 0 $warmScreened-1] {lindex $item 1}]]
        set point [BestStart $candidates $warmSquares]
        if {$point eq ""} {
            error "fit: the warm start [list $start] gives no finite objective"
        }
        set worstBudget $warmWorst
    }

    # Worst-error search
    lassign [Search $point worst $worstBudget] worstPoint worstValue
    if {$worstPoint eq ""} {
        error "fit: no finite worst error"
    }
    return [dict create parameters $worstPoint worst $worstValue evaluations $P(count)]
}

# Coefficients at fixed parameters
proc ::actis::fit::Coefficients {parameters} {
    variable P
    set terms [Terms {*}$parameters]
    if {$terms eq ""} {
        error "fit: parameters [list $parameters] lie outside the model's range"
    }
    lassign $terms sigmas loads
    set result {}
    foreach ys $P(targets) weights $P(weights) {
        # The switching-threshold form keeps S, D0 and D1 together as its slope
        if {$P(threshold)} {
            set solution [SolveThreshold [lindex $P(fixed) [llength $result]] $loads $ys $weights \
                [lindex $P(largest) [llength $result]] [lindex [Largest $loads] 0]]
            if {$solution eq ""} {
                error "fit: ramp and load terms are collinear at [list $parameters]"
            }
            lassign $solution slope offset drift scale
            lappend result [list [list $slope $offset $drift] $scale]
            continue
        }
        set solution [Solve $sigmas $loads $ys $weights $P(plain)]
        if {$solution eq ""} {
            error "fit: slope and load terms are collinear at [list $parameters]"
        }
        lappend result $solution
    }
    return $result
}

# Entries sharing parameters (values in ns)
proc ::actis::fit::entry {corners targets variant {start ""}} {
    set base [base $variant]
    Load $corners $targets $base
    set fit [Shared $start]
    set coefficients [Coefficients [dict get $fit parameters]]
    dict set fit coefficients $coefficients
    dict set fit variant $variant
    dict set fit smooth [expr {$base eq "smooth"}]

    # Residuals of the variant
    if {[has_residual $variant]} {
        set residuals {}
        foreach ys $targets pair $coefficients {
            lappend residuals [residuals $corners $ys [dict get $fit parameters] {*}$pair [dict get $fit smooth]]
        }
        dict set fit residuals $residuals
    }
    return $fit
}

# Warm-start order from the centre
proc ::actis::fit::Order {rows columns} {
    set centreRow [expr {$rows / 2}]
    set centreColumn [expr {$columns / 2}]
    set entries {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            lappend entries [list [expr {abs($i - $centreRow) + abs($j - $centreColumn)}] $i $j]
        }
    }

    # Neighbour one step nearer the centre
    set order {}
    foreach item [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $entries]]] {
        lassign $item distance i j
        if {$distance == 0} {
            lappend order [list $i $j {}]
            continue
        }
        if {$i != $centreRow} {
            set from [list [expr {$i > $centreRow ? $i - 1 : $i + 1}] $j]
        } else {
            set from [list $i [expr {$j > $centreColumn ? $j - 1 : $j + 1}]]
        }
        lappend order [list $i $j $from]
    }
    return $order
}

# Fit of every table entry
proc ::actis::fit::table {corners values variant {cold 0}} {
    set rows [llength [lindex $values 0]]
    set columns [llength [lindex $values 0 0]]

    # Same shape at every corner
    foreach corner $corners table $values {
        if {[llength $table] != $rows || [llength [lindex $table 0]] != $columns} {
            error "fit: the table at [dict get $corner name] is not $rows x $columns"
        }
    }

    set base [base $variant]
    set entries {}
    set evaluations 0

    # One shared fit for the table
    if {$base in {plain shared}} {
        set targets {}
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                set ys {}
                foreach table $values {
                    lappend ys [lindex $table $i $j]
                }
                lappend targets $ys
            }
        }
        set fit [entry $corners $targets $variant]
        set evaluations [dict get $fit evaluations]

        # One item per entry
        set position 0
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                set item [dict create parameters [dict get $fit parameters] \
                    coefficients [lindex [dict get $fit coefficients] $position] \
                    smooth 0 variant $variant worst [dict get $fit worst] \
                    evaluations [expr {$position == 0 ? $evaluations : 0}]]
                if {[dict exists $fit residuals]} {
                    dict set item residuals [lindex [dict get $fit residuals] $position]
                }
                dict set entries [list $i $j] $item
                incr position
            }
        }
        return [dict create entries $entries evaluations $evaluations]
    }

    # Entry by entry, warm-started
    foreach step [Order $rows $columns] {
        lassign $step i j from
        set ys {}
        foreach table $values {
            lappend ys [lindex $table $i $j]
        }
        set start ""
        if {$from ne "" && !$cold} {
            set start [dict get $entries $from parameters]
        }
        set fit [entry $corners [list $ys] $variant $start]
        incr evaluations [dict get $fit evaluations]
        set item [dict create parameters [dict get $fit parameters] coefficients [lindex [dict get $fit coefficients] 0] \
            smooth [dict get $fit smooth] variant $variant worst [dict get $fit worst] evaluations [dict get $fit evaluations]]
        if {[dict exists $fit residuals]} {
            dict set item residuals [lindex [dict get $fit residuals] 0]
        }
        dict set entries [list $i $j] $item
    }
    return [dict create entries $entries evaluations $evaluations]
}

# Residuals relative to both terms
proc ::actis::fit::residuals {corners ys parameters slope scale smooth} {
    set result {}
    foreach corner $corners y $ys {
        set supply [dict get $corner supply]
        set temperature [dict get $corner temperature]
        lassign [::actis::alpha::terms $parameters $supply $temperature $smooth] sigma load
        set ramp [::actis::alpha::ramp $parameters $slope $sigma $supply $temperature]
        set size [expr {abs($ramp) + abs($scale * $load)}]
        lappend result [expr {($y - $ramp - $scale * $load) / $size}]
    }
    return $result
}

# Residual between the fitted corners
proc ::actis::fit::interpolate {corners residuals supply temperature} {
    # Temperature first, then supply
    lassign [Separable $corners $residuals supply temperature $supply $temperature] value held
    if {!$held} {
        return $value
    }

    # Take the other order when this one held an end value and that one holds none, because
    # the row of a supply with a corner left out may not bracket the point.
    lassign [Separable $corners $residuals temperature supply $temperature $supply] other otherHeld
    return [expr {$otherHeld ? $value : $other}]
}

# Inner key, then outer key
proc ::actis::fit::Separable {corners residuals outer inner outerValue innerValue} {
    set rows {}
    foreach corner $corners residual $residuals {
        dict lappend rows [expr {double([dict get $corner $outer])}] [list [dict get $corner $inner] $residual]
    }

    # Along each row
    set held 0
    set column {}
    foreach rowKey [lsort -real [dict keys $rows]] {
        lassign [Linear [lsort -real -index 0 [dict get $rows $rowKey]] $innerValue] value rowHeld
        lappend column [list $rowKey $value]
        set held [expr {$held || $rowHeld}]
    }

    # Across the rows
    lassign [Linear $column $outerValue] value columnHeld
    return [list $value [expr {$held || $columnHeld}]]
}

# Linear with held ends
proc ::actis::fit::Linear {points x} {
    if {$x < [lindex $points 0 0]} {
        return [list [lindex $points 0 1] 1]
    }
    if {$x > [lindex $points end 0]} {
        return [list [lindex $points end 1] 1]
    }
    if {[llength $points] == 1} {
        return [list [lindex $points 0 1] 0]
    }

    # Interval holding x
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] x0 y0
        lassign [lindex $points $k] x1 y1
        if {$x <= $x1} {
            return [list [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}] 0]
        }
    }
}

# Alpha-power part of an entry
proc ::actis::fit::alpha_part {item supply temperature} {
    lassign [dict get $item coefficients] slope scale
    return [::actis::alpha::value [dict get $item parameters] $slope $scale $supply $temperature [dict get $item smooth]]
}

# Value of a fitted entry
proc ::actis::fit::predict {item corners supply temperature} {
    set value [alpha_part $item $supply $temperature]
    if {![dict exists $item residuals]} {
        return $value
    }

    # Scaled residual
    lassign [dict get $item coefficients] slope scale
    lassign [::actis::alpha::terms [dict get $item parameters] $supply $temperature [dict get $item smooth]] sigma load
    set ramp [::actis::alpha::ramp [dict get $item parameters] $slope $sigma $supply $temperature]
    set size [expr {abs($ramp) + abs($scale * $load)}]
    return [expr {$value + $size * [interpolate $corners [dict get $item residuals] $supply $temperature]}]
}

# Overdrive and values at a corner
proc ::actis::fit::values_at {item corners supply temperature} {
    set overdrive [expr {$supply - [::actis::alpha::threshold [dict get $item parameters] $temperature]}]

    # The plain form has no value at or below threshold, so both values stay '-' there. The
    # second also stays '-' without a residual.
    set alpha -
    set residual -
    if {[dict get $item smooth] || $overdrive > 0.0} {
        set alpha [alpha_part $item $supply $temperature]
        if {[dict exists $item residuals]} {
            set residual [predict $item $corners $supply $temperature]
        }
    }
    return [list $overdrive $alpha $residual]
}

# Direct tables by cell, pin, related pin, sense and table
proc ::actis::fit::load_tables {folder cornerNames} {
    set columns [::actis::liberty_write::table_columns]
    set tables {}
    foreach name $cornerNames {
        set path [file join $folder $name.tsv]

        # Rows of one corner
        set grid {}
        foreach row [::actis::tsv::read $path $columns {index_1 index_2 slew load value}] {
            if {[dict get $row corner] ne $name} {
                error "$path: a row of corner [dict get $row corner]"
            }
            set key [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] \
                [dict get $row sense] [dict get $row table]]
            set i [dict get $row index_1]
            set j [dict get $row index_2]
            if {[dict exists $grid $key cells $i $j]} {
                error "$path: two rows for [join $key /] \[$i,$j\]"
            }
            dict set grid $key cells $i $j [dict get $row value]
            dict set grid $key slew $i [dict get $row slew]
            dict set grid $key load $j [dict get $row load]
        }

        # Index vectors and values
        dict for {key table} $grid {
            set rows [dict size [dict get $table slew]]
            set columnCount [dict size [dict get $table load]]
            set index1 {}
            set index2 {}
            for {set i 0} {$i < $rows} {incr i} {
                if {![dict exists $table slew $i]} {
                    error "$path: [join $key /] has no row $i"
                }
                lappend index1 [dict get $table slew $i]
            }
            for {set j 0} {$j < $columnCount} {incr j} {
                if {![dict exists $table load $j]} {
                    error "$path: [join $key /] has no column $j"
                }
                lappend index2 [dict get $table load $j]
            }
            set values {}
            for {set i 0} {$i < $rows} {incr i} {
                set line {}
                for {set j 0} {$j < $columnCount} {incr j} {
                    if {![dict exists $table cells $i $j]} {
                        error "$path: [join $key /] has no entry \[$i,$j\]"
                    }
                    lappend line [dict get $table cells $i $j]
                }
                lappend values $line
            }

            # Same vectors at every corner
            if {[dict exists $tables $key]} {
                if {[dict get $tables $key index_1] ne $index1 || [dict get $tables $key index_2] ne $index2} {
                    error "$path: [join $key /] has other index vectors than at the corners before it"
                }
            } else {
                dict set tables $key [dict create index_1 $index1 index_2 $index2 values {}]
            }
            set perCorner [dict get $tables $key values]
            lappend perCorner $values
            dict set tables $key values $perCorner
        }
    }

    # Present at every corner
    dict for {key table} $tables {
        if {[llength [dict get $table values]] != [llength $cornerNames]} {
            error "fit: [join $key /] is missing at [expr {[llength $cornerNames] - [llength [dict get $table values]]}] of the corners [join $cornerNames {, }]"
        }
    }
    return $tables
}

# Tables that the fit models
proc ::actis::fit::fitted_only {tables facts} {
    dict for {key table} $tables {
        # Disable arcs stay direct at every corner, because they end at high impedance, do not
        # depend on the load and can be negative.
        lassign $key cell pin relatedPin sense
        if {[::actis::timing_type $facts $cell $pin $relatedPin $sense] eq "three_state_disable"} {
            dict unset tables $key
        }
    }
    return $tables
}

# Child bin/actis processes, jobs at a time
proc ::actis::fit::parallel {jobs tasks} {
    variable Running
    set program [file normalize [file join $::actis::libraryDir .. .. bin actis]]
    set Running [dict create queue $tasks busy {} failures {}]
    ParallelFill $jobs $program
    while {[dict size [dict get $Running busy]] > 0} {
        vwait ::actis::fit::Running
        ParallelFill $jobs $program
    }

    # Failed children
    if {[llength [dict get $Running failures]] > 0} {
        error "fit: [llength [dict get $Running failures]] child processes failed:\n[join [dict get $Running failures] \n]"
    }
}

# Start queued tasks
proc ::actis::fit::ParallelFill {jobs program} {
    variable Running
    while {[llength [dict get $Running queue]] > 0 && [dict size [dict get $Running busy]] < $jobs} {
        set task [lindex [dict get $Running queue] 0]
        dict set Running queue [lrange [dict get $Running queue] 1 end]
        set pipe [open |[list [info nameofexecutable] $program {*}$task 2>@1] r]
        fconfigure $pipe -blocking 0
        dict set Running busy $pipe [dict create task $task output ""]
        fileevent $pipe readable [list ::actis::fit::ParallelDone $pipe]
    }
}

# Output and exit of a child
proc ::actis::fit::ParallelDone {pipe} {
    variable Running
    dict set Running busy $pipe output "[dict get $Running busy $pipe output][read $pipe]"
    if {![eof $pipe]} {
        return
    }

    # Exit status
    fconfigure $pipe -blocking 1
    set record [dict get $Running busy $pipe]
    dict unset Running busy $pipe
    if {[catch {close $pipe}]} {
        dict lappend Running failures "[dict get $record task]: [string trim [dict get $record output]]"
    }
}

# fit-part of each input in children
proc ::actis::fit::dispatch {work mode inputs jobs} {
    # Fresh work folder
    file delete -force $work
    file mkdir $work

    # One task per input
    set tasks {}
    set outputs {}
    set number 0
    foreach input $inputs {
        set path [file join $work [incr number].in]
        write_list $path $input
        lappend tasks [list fit-part -mode $mode -input $path -output [file join $work $number]]
        lappend outputs [file join $work $number]
    }
    parallel $jobs $tasks

    # Evaluations and CPU time
    set cpu 0.0
    set evaluations 0
    foreach output $outputs {
        lassign [read_list $output.cpu] count seconds
        incr evaluations $count
        set cpu [expr {$cpu + $seconds}]
    }
    return [dict create outputs $outputs cpu $cpu evaluations $evaluations]
}

# CPU seconds from /proc
proc ::actis::fit::cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel

    # Split after the last parenthesis, because the command name may hold spaces.
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "fit: no CPU time in /proc/self/stat"
    }
    set ticks [exec getconf CLK_TCK]
    return [expr {($user + $system) / double($ticks)}]
}

# Corners of a netlist by role
proc ::actis::fit::corners_of {plan netlist roles} {
    set corners {}
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] eq $netlist && [dict get $corner role] in $roles} {
            lappend corners $corner
        }
    }
    return $corners
}

# Unrefined kit index of a cell
proc ::actis::fit::kit_index {facts cell} {
    return [::actis::characterise::cell_grid {} $cell [dict get $facts cells $cell]]
}

# List files of the children
proc ::actis::fit::write_list {path value} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $value
    close $channel
}

proc ::actis::fit::read_list {path} {
    if {![file readable $path]} {
        error "fit: $path not found"
    }
    set channel [open $path r]
    set value [read $channel]
    close $channel
    return $value
}

# Centre and corners, by name
proc ::actis::fit::named_entries {rows columns} {
    set lastRow [expr {$rows - 1}]
    set lastColumn [expr {$columns - 1}]
    return [list centre [list [expr {$rows / 2}] [expr {$columns / 2}]] \
        low_slew_low_load {0 0} low_slew_high_load [list 0 $lastColumn] \
        high_slew_low_load [list $lastRow 0] high_slew_high_load [list $lastRow $lastColumn]]
}

# Child fit of one table
proc ::actis::fit::part {input output} {
    variable entryColumns
    variable residualColumns
    variable figureColumns
    variable overdriveColumns
    lassign [read_list $input] key table corners variant supplies targets
    set fit [table $corners [dict get $table values] $variant]
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]

    # Entries, residuals and figures
    set entryRows {}
    set residualRows {}
    set figureRows {}
    dict for {position item} [dict get $fit entries] {
        lassign $position i j
        lassign [dict get $item coefficients] slope scale
        lassign [concat $slope 0.0 0.0] weight offset drift
        lappend entryRows [concat $key [list $variant $i $j [lindex $index1 $i] [lindex $index2 $j]] \
            [dict get $item parameters] [list $weight $offset $drift $scale [dict get $item worst] [dict get $item evaluations]]]
        if {[dict exists $item residuals]} {
            foreach corner $corners residual [dict get $item residuals] {
                lappend residualRows [concat $key [list $i $j [dict get $corner name] $residual]]
            }
        }

        # Crossover and trend
        set crossover [::actis::alpha::crossover [dict get $item parameters] $slope $scale [dict get $item smooth]]
        set crossings [dict get $crossover crossings]
        set first [expr {[llength $crossings] ? [lindex $crossings 0] : "none"}]
        set trend [dict get {1 hot_slower -1 cold_slower 0 flat} [dict get $crossover trend]]
        foreach supply $supplies {
            # Write empty figures where V_T at -40 C reaches the supply, because the plain
            # overdrive has no value at or below threshold. A fold or a fit whose training
            # supplies lie higher can meet this.
            set coldest [expr {$supply - [::actis::alpha::threshold [dict get $item parameters] $::actis::alpha::coldest]}]
            if {![dict get $item smooth] && $coldest <= 0.0} {
                lappend figureRows [concat $key [list $i $j [lindex $index1 $i] [lindex $index2 $j] $first [llength $crossings] $trend $supply \
                    - 0 - - 0 -]]
                continue
            }
            set figures [::actis::alpha::temperature_figures [dict get $item parameters] $slope $scale $supply [dict get $item smooth]]
            lappend figureRows [concat $key [list $i $j [lindex $index1 $i] [lindex $index2 $j] $first [llength $crossings] $trend $supply \
                [dict get $figures min_temperature] [dict get $figures min_interior] [Dash [dict get $figures min_stationary]] \
                [dict get $figures max_temperature] [dict get $figures max_interior] [Dash [dict get $figures max_stationary]]]]
        }
    }

    # Overdrive at each target corner
    set overdriveRows {}
    foreach corner $targets {
        set least ""
        set greatest ""
        set outside 0
        dict for {position item} [dict get $fit entries] {
            set drive [expr {[dict get $corner supply] - [::actis::alpha::threshold [dict get $item parameters] [dict get $corner temperature]]}]
            if {$least eq "" || $drive < $least} {
                set least $drive
            }
            if {$greatest eq "" || $drive > $greatest} {
                set greatest $drive
            }
            if {$drive < $::actis::fit::minimumOverdrive} {
                incr outside
            }
        }
        lappend overdriveRows [concat $key [list [dict get $corner name] [dict get $corner role] $least $greatest $outside \
            [expr {$outside ? "outside" : "inside"}]]]
    }

    # Output files
    ::actis::tsv::write $output.entries.tsv $entryColumns $entryRows
    ::actis::tsv::write $output.residuals.tsv $residualColumns $residualRows
    ::actis::tsv::write $output.figures.tsv $figureColumns $figureRows
    ::actis::tsv::write $output.overdrive.tsv $overdriveColumns $overdriveRows
    ::actis::fit::write_list $output.cpu [list [dict get $fit evaluations] [cpu_seconds]]
}

# Dash for an empty value
proc ::actis::fit::Dash {value} {
    return [expr {$value eq "" ? "-" : $value}]
}

# Fit of a netlist, or of some of its cells with the other cells' fit kept as it stands
proc ::actis::fit::run {setup netlist jobs {cells {}}} {
    # Plan and cells
    set plan [dict get $setup plan]
    set planCells [::actis::plan::cells_of $plan $netlist]
    foreach cell $cells {
        if {$cell ni $planCells} {
            throw [list ACTIS FIT CELL $cell] "actis fit: $cell is not a cell of netlist $netlist in plan [dict get $plan file]"
        }
    }

    # Variants and corners
    set choice [dict get $plan fit]
    if {$choice eq ""} {
        error "plan [dict get $plan file]: no fit line; run actis fit-study first"
    }
    set training [corners_of $plan $netlist training]
    if {[llength $training] == 0} {
        error "plan [dict get $plan file]: netlist $netlist has no training corners to fit"
    }
    set targets [corners_of $plan $netlist {training heldout}]

    # Training tables
    set folder [file join [dict get $setup build] $netlist]
    set tables [fitted_only [load_tables [file join $folder direct] [lmap corner $training {dict get $corner name}]] \
        [dict get $setup facts]]
    set started [clock milliseconds]
    set outcome [fit_tables $tables $training $choice [dict get $plan supplies] $targets [file join $folder fit] $jobs $cells]

    # Fit again below the lowest training supply where the edge fold chose other variants
    set below [below_corners $plan $netlist]
    if {[llength $below] > 0 && [choice_at $plan $netlist [lindex $below 0]] ne $choice} {
        set extra [fit_tables $tables $training [choice_at $plan $netlist [lindex $below 0]] [dict get $plan supplies] \
            [concat $training $below] [file join $folder fit below] $jobs $cells]
        dict incr outcome evaluations [dict get $extra evaluations]
        dict set outcome cpu [expr {[dict get $outcome cpu] + [dict get $extra cpu]}]
        dict incr outcome outside [dict get $extra outside]
    }

    # Summary line
    puts "actis fit [dict get $plan name]/$netlist: [dict get $outcome tables] tables,\
        [dict get $outcome cells] cells, [dict get $outcome evaluations] evaluations, [format %.1f [dict get $outcome cpu]] s CPU time in $jobs processes\
        ([format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall);\
        [dict get $outcome outside] arc and corner pairs outside the model's domain"
    return $outcome
}

# Held-out corners below training
proc ::actis::fit::below_corners {plan netlist} {
    set supplies [lmap corner [corners_of $plan $netlist training] {dict get $corner supply}]
    if {[llength $supplies] == 0} {
        return {}
    }
    set lowest [::tcl::mathfunc::min {*}$supplies]
    return [lmap corner [corners_of $plan $netlist heldout] {
        expr {[dict get $corner supply] < $lowest - 1e-9 ? $corner : [continue]}
    }]
}

# Variants of a corner's tables
proc ::actis::fit::choice_at {plan netlist corner} {
    # fit_below line below training
    if {[dict exists $plan fit_below $netlist] && [dict get $corner name] in [lmap other [below_corners $plan $netlist] {dict get $other name}]} {
        return [dict get $plan fit_below $netlist]
    }
    return [dict get $plan fit]
}

# Fit folder of a corner
proc ::actis::fit::folder_at {plan netlist corner folder} {
    if {[choice_at $plan $netlist $corner] ne [dict get $plan fit]} {
        return [file join $folder fit below]
    }
    return [file join $folder fit]
}

# Fit of tables in child processes. With cells given, only their tables are fitted, and the
# rows of every other table come from the files already in the fit folder.
proc ::actis::fit::fit_tables {tables training choice supplies targets fitFolder jobs {cells {}}} {
    variable rangeColumns
    variable entryColumns
    variable residualColumns
    variable figureColumns
    variable overdriveColumns

    # Kept fit of the other cells
    set kept {}
    if {[llength $cells] > 0} {
        set kept [KeptRows $tables $cells $fitFolder]
    }

    # One input per table
    set work [file join $fitFolder work]
    set inputs {}
    dict for {key table} $tables {
        if {[llength $cells] > 0 && [lindex $key 0] ni $cells} {
            continue
        }
        set variant [dict get $choice [::actis::fit_study::class_of [lindex $key end]]]
        lappend inputs [list $key $table $training $variant $supplies $targets]
    }
    set dispatched [dispatch $work fit $inputs $jobs]

    # Rows of every child
    set byCell {}
    set residualRows {}
    set figureRows {}
    set overdriveRows {}
    foreach output [dict get $dispatched outputs] {
        foreach row [::actis::tsv::read $output.entries.tsv $entryColumns] {
            dict lappend byCell [dict get $row cell] [dict values $row]
        }
        foreach {name suffix columns} [list residualRows residuals $residualColumns figureRows figures $figureColumns \
                overdriveRows overdrive $overdriveColumns] {
            foreach row [::actis::tsv::read $output.$suffix.tsv $columns] {
                lappend $name [dict values $row]
            }
        }
    }

    # Rows in table order, the kept ones beside the new
    if {[llength $cells] > 0} {
        foreach name {residualRows figureRows overdriveRows} {
            set byTable [dict get $kept $name]
            foreach row [set $name] {
                dict lappend byTable [lrange $row 0 4] $row
            }
            set $name {}
            foreach key [dict keys $tables] {
                if {[dict exists $byTable $key]} {
                    lappend $name {*}[dict get $byTable $key]
                }
            }
        }
    }

    # Fit folder files
    dict for {cell rows} $byCell {
        ::actis::tsv::write [file join $fitFolder $cell.tsv] $entryColumns $rows
    }
    ::actis::tsv::write [file join $fitFolder residuals.tsv] $residualColumns $residualRows
    ::actis::tsv::write [file join $fitFolder figures.tsv] $figureColumns $figureRows
    ::actis::tsv::write [file join $fitFolder overdrive.tsv] $overdriveColumns $overdriveRows
    set named [named_figures $tables $figureRows]
    ::actis::tsv::write [file join $fitFolder figures_named.tsv] [concat entry $figureColumns] [dict get $named named]
    ::actis::tsv::write [file join $fitFolder figures_range.tsv] $rangeColumns [dict get $named range]
    file delete -force $work

    # Pairs outside the domain
    set outside 0
    foreach row $overdriveRows {
        if {[lindex $row end] eq "outside"} {
            incr outside
        }
    }
    return [dict create evaluations [dict get $dispatched evaluations] cpu [dict get $dispatched cpu] \
        tables [llength $inputs] cells [dict size $byCell] outside $outside]
}

# Rows of the fit folder's shared files that belong to tables of other cells, by table
proc ::actis::fit::KeptRows {tables cells fitFolder} {
    variable residualColumns
    variable figureColumns
    variable overdriveColumns

    # Every other cell must have its fit already
    foreach cell [lsort -unique [lmap key [dict keys $tables] {lindex $key 0}]] {
        if {$cell ni $cells && ![file exists [file join $fitFolder $cell.tsv]]} {
            error "fit: [file join $fitFolder $cell.tsv] is missing, so $cell has no fit to keep; fit every cell first"
        }
    }

    # Shared files without the rows of the cells fitted again
    set kept {}
    foreach {name file columns} [list residualRows residuals.tsv $residualColumns figureRows figures.tsv $figureColumns \
            overdriveRows overdrive.tsv $overdriveColumns] {
        set byTable {}
        set path [file join $fitFolder $file]
        if {![file exists $path]} {
            error "fit: $path is missing, so the other cells have no fit to keep; fit every cell first"
        }
        foreach row [::actis::tsv::read $path $columns] {
            if {[dict get $row cell] ni $cells} {
                set row [dict values $row]
                dict lappend byTable [lrange $row 0 4] $row
            }
        }
        dict set kept $name $byTable
    }
    return $kept
}

# Named figures and ranges
proc ::actis::fit::named_figures {tables figureRows} {
    variable figureColumns

    # Rows by table
    set byTable {}
    foreach row $figureRows {
        dict lappend byTable [lrange $row 0 4] $row
    }

    # Named figures of each table
    set named {}
    set range {}
    dict for {key rows} $byTable {
        set table [dict get $tables $key]
        set entries [named_entries [llength [dict get $table index_1]] [llength [dict get $table index_2]]]
        set bySupply {}
        foreach row $rows {
            set record [dict create {*}[concat {*}[lmap column $figureColumns value $row {list $column $value}]]]
            dict for {name position} $entries {
                if {[dict get $record index_1] == [lindex $position 0] && [dict get $record index_2] == [lindex $position 1]} {
                    lappend named [concat $name $row]
                }
            }
            dict lappend bySupply [dict get $record supply] $record
        }

        # Range at each supply
        dict for {supply records} $bySupply {
            set crossovers {}
            set without 0
            set minimum {}
            set maximum {}
            set minInterior 0
            set maxInterior 0
            foreach record $records {
                if {[dict get $record crossover] eq "none"} {
                    incr without
                } else {
                    lappend crossovers [dict get $record crossover]
                }
                if {[dict get $record min_temperature] ne "-"} {
                    lappend minimum [dict get $record min_temperature]
                    lappend maximum [dict get $record max_temperature]
                }
                incr minInterior [dict get $record min_interior]
                incr maxInterior [dict get $record max_interior]
            }
            set crossovers [lsort -real $crossovers]
            set minimum [lsort -real $minimum]
            set maximum [lsort -real $maximum]
            lappend range [concat $key [list $supply [llength $records] \
                [Dash [lindex $crossovers 0]] [Dash [lindex $crossovers end]] $without \
                [Dash [lindex $minimum 0]] [Dash [lindex $minimum end]] $minInterior \
                [Dash [lindex $maximum 0]] [Dash [lindex $maximum end]] $maxInterior]]
        }
    }
    return [dict create named $named range $range]
}

# Fitted tables written by run
proc ::actis::fit::load_fit {folder cells training} {
    variable entryColumns
    variable residualColumns

    # Residuals of the training corners
    set names [lmap corner $training {dict get $corner name}]
    set residuals {}
    set path [file join $folder residuals.tsv]
    foreach row [::actis::tsv::read $path $residualColumns {index_1 index_2 residual}] {
        set key [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table]]
        set position [list [dict get $row index_1] [dict get $row index_2]]
        if {[dict get $row corner] ni $names} {
            error "$path: residual at [dict get $row corner], which is not a training corner"
        }
        dict set residuals $key $position [dict get $row corner] [dict get $row residual]
    }

    # Entries of each cell
    set fits {}
    foreach cell $cells {
        set path [file join $folder $cell.tsv]
        set numeric {index_1 index_2 slew load alpha vt0 kt m slope slope_offset slope_drift scale worst evaluations}
        foreach row [::actis::tsv::read $path $entryColumns $numeric] {
            set key [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table]]
            set i [dict get $row index_1]
            set j [dict get $row index_2]
            set variant [dict get $row variant]
            if {[dict exists $fits $key entries [list $i $j]]} {
                error "$path: two rows for [join $key /] \[$i,$j\]"
            }
            set slope [Slope $path $row [base $variant]]
            set item [dict create variant $variant smooth [expr {[base $variant] eq "smooth"}] \
                parameters [list [dict get $row alpha] [dict get $row vt0] [dict get $row kt] [dict get $row m]] \
                coefficients [list $slope [dict get $row scale]]]
            if {[has_residual $variant]} {
                set values {}
                foreach name $names {
                    if {![dict exists $residuals $key [list $i $j] $name]} {
                        error "[file join $folder residuals.tsv]: no residual of [join $key /] \[$i,$j\] at $name"
                    }
                    lappend values [dict get $residuals $key [list $i $j] $name]
                }
                dict set item residuals $values
            }
            dict set fits $key entries [list $i $j] $item
            dict set fits $key slew $i [dict get $row slew]
            dict set fits $key load $j [dict get $row load]
        }
    }

    # Complete tables
    if {[dict size $fits] == 0} {
        error "$folder: no fitted table"
    }
    dict for {key fit} $fits {
        set rows [dict size [dict get $fit slew]]
        set columns [dict size [dict get $fit load]]
        if {[dict size [dict get $fit entries]] != $rows * $columns} {
            error "[file join $folder [lindex $key 0].tsv]: [join $key /] has [dict size [dict get $fit entries]] entries, not $rows x $columns"
        }
    }
    return $fits
}

# Slope of a fit file row
proc ::actis::fit::Slope {path row base} {
    if {$base eq "threshold"} {
        return [list [dict get $row slope] [dict get $row slope_offset] [dict get $row slope_drift]]
    }

    # Other forms have no threshold shift, so anything else there is a damaged file.
    foreach column {slope_offset slope_drift} {
        if {[dict get $row $column] != 0.0} {
            error "$path: $column of [dict get $row cell] [dict get $row pin]-[dict get $row related_pin] [dict get $row table]\
                \[[dict get $row index_1],[dict get $row index_2]\] is [dict get $row $column], but variant [dict get $row variant] has no threshold shift"
        }
    }
    return [dict get $row slope]
}

# Fitted rows at one corner
proc ::actis::fit::tables_at {fits training corner} {
    set supply [dict get $corner supply]
    set temperature [dict get $corner temperature]
    set rows {}
    dict for {key fit} $fits {
        dict for {position item} [dict get $fit entries] {
            lassign $position i j

            # Values outside the model's domain are given too where the model has them, so that
            # the miss is measured.
            lassign [values_at $item $training $supply $temperature] drive alpha value
            if {![dict exists $item residuals]} {
                set value $alpha
            }
            lappend rows [concat [list [dict get $corner name]] $key [list $i $j \
                [dict get $fit slew $i] [dict get $fit load $j] [Number $value] [Number $alpha] [format %.4f $drive]]]
        }
    }
    return $rows
}

# Number or dash
proc ::actis::fit::Number {value} {
    return [expr {$value eq "-" ? "-" : [format %.6g $value]}]
}
