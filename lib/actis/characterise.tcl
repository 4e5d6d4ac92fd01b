# Direct characterisation of one netlist

package require sha256

namespace eval ::actis::characterise {
    namespace export run step_study context arcs_of_cell kit_netlist units cell_grid \
        input_edge tau kept_points slowest merge_steps
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable edges {rise fall}

    # A state within this fraction of the slowest at any probe is run over the whole grid too,
    # because near-ties at the probes can swap between them.
    variable keepMargin 0.01

    # Step divisors of the halving test, coarsest first. A step passes when halving it moves
    # no delay or slew by more than a tenth of the arc bound.
    variable divisors {25 50 100 200 400 800}
    variable halvingFraction 0.005
    variable halvingFloor 0.2e-12
}

# Stages

proc ::actis::characterise::run {plan netlist options} {
    ::actis::points::reset
    set startCpu $::actis::pool::cpuSeconds
    set context [context $plan $netlist $options]
    if {[dict exists $options progress_file]} {
        set context [::actis::points::watch $context "[dict get $plan name]/$netlist" \
            [dict get $options progress_file] $startCpu]
    }
    set corners [dict get $context corners]
    set groups [Groups $context]

    # Three-state output capacitance
    set capacitance [::actis::three_state::capacitances $context $netlist]
    set context [dict get $capacitance context]
    set failures [dict get $capacitance failures]

    # Time constants
    set lattice [Lattice $context $groups]
    set scales [dict get $lattice scales]
    set failures [dict merge $failures [dict get $lattice failures]]

    # Step of each cell and corner
    set planSteps [expr {[dict exists $plan steps $netlist] ? [dict get $plan steps $netlist] : {}}]
    set study [StepStudy $context $groups $scales $planSteps]
    set check [StepCheck $context $groups $scales $planSteps]
    set steps [merge_steps [dict get $check divisors] [dict get $study divisors]]
    set stepRows [concat [dict get $study rows] [dict get $check rows]]
    set failures [dict merge $failures [dict get $study failures] [dict get $check failures]]

    # Probes
    set outcome [::actis::points::run $context [ProbePoints $context $scales $steps] "probes"]
    set results [dict get $outcome results]
    set failures [dict merge $failures [dict get $outcome failures]]

    # Side states to keep
    set selection [Selection $context $groups $results]
    set kept [dict get $selection kept]

    # Full grids of the kept states, and of every state where a direct library is written, because
    # each state of a group of several gets a conditional timing group of its own there. The kept
    # states alone make the group's default tables.
    set every [EveryState $context $kept [dict get $plan kit]]
    set outcome [::actis::points::run $context [kept_points $context [dict merge $kept $every] $scales $steps 0] "tables"]
    set results [dict merge $results [dict get $outcome results]]
    set failures [dict merge $failures [dict get $outcome failures]]
    set tableRows [TableRows $context $groups $kept $corners $results]
    set stateRows [StateRows $context $groups $every $corners $results]
    set pinRows [PinRows $context [dict get $context arc_ids] $corners $results]

    # Interval centres
    # Held-out corners get them because fitted libraries are read between entries, and the
    # corners of the training study because its folds are judged the same way.
    set heldOut [CentreCorners $context $kept]
    set outcome [::actis::points::run $context [kept_points $context $heldOut $scales $steps 0.5] "interval centres"]
    set results [dict merge $results [dict get $outcome results]]
    set failures [dict merge $failures [dict get $outcome failures]]
    set centreRows [TableRows $context $groups $heldOut $corners $results 0.5]

    set counts [::actis::points::counts]
    return [dict create tables $tableRows states $stateRows centres $centreRows pins $pinRows probes [dict get $selection rows] \
        steps $stepRows failures $failures transients [dict get $counts transients] \
        cell_transients [dict get $counts cell_transients] corner_transients [dict get $counts corner_transients] \
        corner_cost [dict get $counts corner_cost] cpu [expr {$::actis::pool::cpuSeconds - $startCpu}] \
        peak_kb $::actis::pool::peakKb grids [dict get $context grids] \
        context $context results $results kept $kept scales $scales steps_chosen $steps groups $groups]
}

# Halving test alone, for the plan's step block
proc ::actis::characterise::step_study {plan netlist options} {
    ::actis::points::reset
    set startCpu $::actis::pool::cpuSeconds
    set context [context $plan $netlist $options]
    set groups [Groups $context]
    set capacitance [::actis::three_state::capacitances $context $netlist]
    set context [dict get $capacitance context]
    set lattice [Lattice $context $groups]
    set study [StepStudy $context $groups [dict get $lattice scales]]
    return [dict create divisors [dict get $study divisors] rows [dict get $study rows] \
        failures [dict merge [dict get $capacitance failures] [dict get $lattice failures] [dict get $study failures]] \
        transients [dict get [::actis::points::counts] transients] cpu [expr {$::actis::pool::cpuSeconds - $startCpu}]]
}

# Side states by group
proc ::actis::characterise::Groups {context} {
    set groups {}
    foreach arcId [dict get $context arc_ids] {
        dict lappend groups [::actis::points::group_key [dict get $context arcs $arcId]] $arcId
    }
    return $groups
}

# Context

# Liberty units in SI
proc ::actis::characterise::units {header} {
    set time [dict get $header time_unit]
    if {![regexp {^([0-9.]+)(ps|ns|us)$} $time -> scale unit]} {
        error "time_unit '$time' is not understood"
    }
    set timeScale [expr {$scale * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $unit]}]
    lassign [dict get $header capacitive_load_unit] capScale capUnit
    set capUnit [string tolower $capUnit]
    if {![dict exists {ff 1e-15 pf 1e-12} $capUnit]} {
        error "capacitive_load_unit '$capUnit' is not understood"
    }
    set loadScale [expr {$capScale * [dict get {ff 1e-15 pf 1e-12} $capUnit]}]
    return [dict create time $timeScale load $loadScale]
}

# The cell is copied to a file of its own, so that its text alone keys the cache.
proc ::actis::characterise::kit_netlist {kitSpice cell folder} {
    if {![file readable $kitSpice]} {
        error "kit netlist $kitSpice: file not found"
    }
    set channel [open $kitSpice r]
    set text [read $channel]
    close $channel
    set block {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside && [string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[string equal -nocase [lindex $words 0] .ends]} {
                break
            }
        }
    }
    if {[llength $block] == 0} {
        error "kit netlist $kitSpice: no .subckt $cell"
    }
    if {![regexp -nocase {^\s*\.ends} [lindex $block end]]} {
        error "kit netlist $kitSpice: .subckt $cell has no .ends"
    }
    set block [join $block \n]
    set ports [lrange [regexp -all -inline {\S+} [lindex [split $block \n] 0]] 2 end]
    set target [file join $folder $cell.spice]
    file mkdir $folder
    set channel [open $target w]
    puts $channel "* $cell from the kit netlist"
    puts $channel $block
    close $channel
    return [dict create file [file normalize $target] ports $ports]
}

proc ::actis::characterise::cell_grid {plan cell cellFacts} {
    set grid {}
    dict for {pin facts} [dict get $cellFacts pins] {
        if {[dict exists $facts index_1]} {
            set grid [dict create index_1 [dict get $facts index_1] index_2 [dict get $facts index_2]]
            break
        }
    }
    if {[dict exists $plan grids $cell]} {
        set grid [dict merge $grid [dict get $plan grids $cell]]
    }
    if {![dict exists $grid index_1] || ![dict exists $grid index_2]} {
        error "cell $cell: no index grid in the kit Liberty or the plan"
    }
    return $grid
}

# One record per output, input pin and side state
proc ::actis::characterise::arcs_of_cell {cellFacts cell} {
    set inputs {}
    set outputs {}
    dict for {pin facts} [dict get $cellFacts pins] {
        switch -- [dict get $facts direction] {
            input { lappend inputs $pin }
            output { lappend outputs $pin }
            default { error "cell $cell: pin $pin is [dict get $facts direction], which is not supported yet" }
        }
    }
    set arcs {}
    foreach output $outputs {
        set facts [dict get $cellFacts pins $output]
        if {![dict exists $facts function]} {
            error "cell $cell: output $output has no function"
        }
        if {[dict exists $facts three_state]} {
            if {[catch {::actis::three_state::states [dict get $facts function] [dict get $facts three_state] $inputs} states]} {
                error "cell $cell: output $output three_state '[dict get $facts three_state]': $states"
            }
        } else {
            set states [lmap record [::actis::arcs::side_states [dict get $facts function] $inputs] {
                dict set record timing_type combinational
            }]
        }
        foreach record $states {
            dict set record output $output
            dict set record cell $cell
            dict set record three_state [dict exists $facts three_state]
            set name [::actis::arcs::state_name $record]
            if {[dict get $record timing_type] ne "combinational"} {
                append name [string map {three_state_ .} [dict get $record timing_type]]
            }
            dict set record state_name $name
            if {![dict exists $record input_edges]} {
                dict set record input_edges {rise fall}
                # Positive arcs start low, so the output rises first
                dict set record output_first [expr {[dict get $record output_at_low] ? "fall" : "rise"}]
            }
            lappend arcs $record
        }
    }
    return $arcs
}

proc ::actis::characterise::Thresholds {header} {
    set result {}
    foreach {key attribute} {
        input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_rise slew_upper_threshold_pct_rise slew_upper_fall slew_upper_threshold_pct_fall
    } {
        dict set result $key [expr {[dict get $header $attribute] / 100.0}]
    }
    return $result
}

# Deck headers, grids and arcs of every cell on one netlist
proc ::actis::characterise::context {plan netlist options} {
    set facts [dict get $options facts]
    set header [dict get $facts header]
    set context [dict create \
        units [units $header] \
        derate [dict get $header slew_derate_from_library] \
        full_swing [dict create \
            rise [::actis::liberty_read::ramp_full_swing $header rise] \
            fall [::actis::liberty_read::ramp_full_swing $header fall]] \
        model [dict get $options model] \
        models [::actis::kit::model_digest [dict get $options model] [dict get $plan process]] \
        links [dict create $::actis::kit::link [::actis::kit::root]] \
        version [dict get $options version] \
        jobs [dict get $options jobs] \
        run_folder [dict get $options run_folder] \
        arcs {} arc_ids {} headers {} header_hashes {} netlist_hashes {} grids {} centre_i {} centre_j {} \
        corners {} corner_facts {}]
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "jobs '[dict get $options jobs]' is not a positive whole number"
    }
    set thresholds [Thresholds $header]

    foreach cell [::actis::plan::cells_of $plan $netlist] {
        set netlistFacts [dict get $options netlists $cell]
        set channel [open [dict get $netlistFacts file] r]
        dict set context netlist_hashes $cell [sha2::sha256 -hex -- [read $channel]]
        close $channel

        # Grid
        set cellFacts [dict get $facts cells $cell]
        set grid [cell_grid $plan $cell $cellFacts]
        dict set context grids $cell $grid
        set context [::actis::three_state::kit_offsets $context $plan $cell $cellFacts]
        dict set context centre_i $cell [expr {[llength [dict get $grid index_1]] / 2}]
        dict set context centre_j $cell [expr {[llength [dict get $grid index_2]] / 2}]

        # Arcs and deck headers
        foreach arc [arcs_of_cell $cellFacts $cell] {
            dict set arc netlist $netlist
            dict set arc netlist_file [dict get $netlistFacts file]
            dict set arc ports [dict get $netlistFacts ports]
            dict set arc models [::actis::kit::section [dict get $options model] [dict get $plan process]]
            dict set arc process [dict get $plan process]
            dict set arc thresholds $thresholds
            set arcId "$cell.[dict get $arc output].[dict get $arc state_name]"
            dict set context arcs $arcId $arc
            set headerText [::actis::deck::render_header $arc]
            dict set context headers $arcId $headerText
            dict set context header_hashes $arcId [sha2::sha256 -hex -- [::actis::deck::key_header $headerText [dict get $arc netlist_file]]]
            dict lappend context arc_ids $arcId
        }
    }

    # Corners
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] eq $netlist} {
            dict lappend context corners $corner
            dict set context corner_facts [dict get $corner name] $corner
        }
    }
    if {[llength [dict get $context corners]] == 0} {
        error "plan [dict get $plan file]: netlist $netlist has no corner"
    }
    return $context
}

# Time constants

# First state and input edge of a group for each output edge
proc ::actis::characterise::Representatives {context members} {
    set chosen {}
    foreach arcId $members {
        set arc [dict get $context arcs $arcId]
        foreach edge [dict get $arc input_edges] {
            set outputEdge [::actis::deck::output_edge $arc $edge]
            if {![dict exists $chosen $outputEdge]} {
                dict set chosen $outputEdge [list $arcId $edge]
            }
        }
    }
    return [concat {*}[dict values $chosen]]
}

# Each output edge keeps its own time constant, because at 1.10 V and -40 C the rise of
# o2bb2ai_1 is several times slower than its fall.
proc ::actis::characterise::tau {values} {
    return [expr {abs([dict get $values delay]) + [dict get $values transition]}]
}

# The halving test runs at the probes and the midpoints of the grid's edges. The probes alone
# missed the worst of inv_1, whose fast inputs at the centre load moved 1.5% between divisors
# 25 and 800 while the probes moved 0.3%.
proc ::actis::characterise::StepProbes {context cell} {
    set last_i [expr {[llength [dict get $context grids $cell index_1]] - 1}]
    set last_j [expr {[llength [dict get $context grids $cell index_2]] - 1}]
    set positions {}
    foreach i [lsort -integer -unique [list 0 [dict get $context centre_i $cell] $last_i]] {
        foreach j [lsort -integer -unique [list 0 [dict get $context centre_j $cell] $last_j]] {
            lappend positions $i $j
        }
    }
    return $positions
}

# First guesses on the 3 x 3 lattice
proc ::actis::characterise::Lattice {context groups} {
    set points {}
    dict for {groupKey members} $groups {
        set cell [lindex $groupKey 0]
        foreach corner [dict get $context corners] {
            foreach {arcId edge} [Representatives $context $members] {
                foreach {i j} [StepProbes $context $cell] {
                    lappend points [::actis::points::point $context $arcId $corner $i $j $edge {} 1 0]
                }
            }
        }
    }
    set outcome [::actis::points::run $context $points "lattice"]

    # Gathered by group, corner and output edge
    set gathered {}
    dict for {id entry} [dict get $outcome results] {
        lassign $id arcId cornerName i j edge
        set arc [dict get $context arcs $arcId]
        set grid [dict get $context grids [dict get $arc cell]]
        dict lappend gathered [list [::actis::points::group_key $arc] $cornerName [::actis::deck::output_edge $arc $edge]] \
            [lindex [dict get $grid index_1] $i] [lindex [dict get $grid index_2] $j] [tau [dict get $entry values]]
    }

    # Complete lattices only
    set scales {}
    dict for {key lattice} $gathered {
        lassign $key groupKey cornerName edge
        if {[llength $lattice] == 3 * [llength [StepProbes $context [lindex $groupKey 0]]] / 2} {
            dict set scales $groupKey $cornerName $edge $lattice
        }
    }

    # A corner is usable only with both output edges
    dict for {groupKey byCorner} $scales {
        dict for {cornerName byEdge} $byCorner {
            if {[dict size $byEdge] != 2} {
                dict unset scales $groupKey $cornerName
            }
        }
    }
    return [dict create scales $scales failures [dict get $outcome failures]]
}

# Step

# Halving test of each cell and corner
proc ::actis::characterise::StepStudy {context groups scales {skip {}}} {
    variable divisors
    set tests {}
    dict for {groupKey members} $groups {
        set cell [lindex $groupKey 0]
        foreach corner [dict get $context corners] {
            set cornerName [dict get $corner name]
            if {[dict exists $skip $cell $cornerName]} {
                continue
            }
            if {[dict exists $scales $groupKey $cornerName]} {
                dict lappend tests [list $cell $cornerName] {*}[Representatives $context $members]
            }
        }
    }

    set chosen {}
    set rows {}
    set failures {}
    set open [dict keys $tests]
    set level 0
    set runs {}
    while {[llength $open] > 0 && $level + 1 < [llength $divisors]} {
        set coarse [lindex $divisors $level]
        set fine [lindex $divisors $level+1]

        # One pool run a divisor, because both steps of a probe share its point id
        foreach divisor [list $coarse $fine] {
            set points {}
            foreach key $open {
                if {[dict exists $runs $divisor $key]} {
                    continue
                }
                lassign $key cell cornerName
                set corner [dict get $context corner_facts $cornerName]
                foreach {arcId edge} [dict get $tests $key] {
                    foreach {i j} [StepProbes $context $cell] {
                        lappend points [::actis::points::scaled_point $context $scales $arcId $corner $i $j $edge $divisor]
                    }
                }
            }
            set outcome [::actis::points::run $context $points "step test at divisor $divisor"]
            dict for {id entry} [dict get $outcome results] {
                lassign $id arcId cornerName
                set cell [dict get $context arcs $arcId cell]
                dict set runs $divisor [list $cell $cornerName] $id [dict get $entry values]
            }
            set failures [dict merge $failures [dict get $outcome failures]]
        }

        # Verdict of each open corner
        set stillOpen {}
        foreach key $open {
            lassign $key cell cornerName
            set change [HalvingChange $runs $coarse $fine $key]
            if {$change eq ""} {
                # A failed probe is listed among the failures and ends the study of this corner
                lappend rows [list $cornerName $cell "" "" "probe failed"]
                continue
            }

            # The finer step of the pair is kept. Entries between the lattice positions
            # moved up to 1% at the coarser one (nand2_1 at tt_n40C_1v10) and at most 0.46%
            # at the finer one, against a step of a 800th, over four cells at three corners.
            lassign $change worst within
            if {$within} {
                dict set chosen $cell $cornerName $fine
                lappend rows [list $cornerName $cell $fine [format %.4g $worst] ok]
            } else {
                lappend stillOpen $key
            }
        }
        set open $stillOpen
        incr level
    }

    # Corners that never converged
    foreach key $open {
        lassign $key cell cornerName
        set finest [lindex $divisors end]
        dict set failures "$cell@$cornerName step" "halving the step at divisor $finest still moves a delay or slew by more than a tenth of the arc bound"
        lappend rows [list $cornerName $cell $finest "" "not converged"]
    }
    return [dict create divisors $chosen rows $rows failures $failures]
}

# Check of the plan's divisors
proc ::actis::characterise::StepCheck {context groups scales planSteps} {
    # Each divisor is checked at the centre of the grid against twice it. A divisor that no longer
    # holds fails its cell and corner, so the step study must be run again.
    set tests {}
    dict for {groupKey members} $groups {
        set cell [lindex $groupKey 0]
        foreach corner [dict get $context corners] {
            set cornerName [dict get $corner name]
            if {[dict exists $planSteps $cell $cornerName] && [dict exists $scales $groupKey $cornerName]} {
                dict lappend tests [list $cell $cornerName] {*}[Representatives $context $members]
            }
        }
    }

    # Runs at the divisor and at twice it
    set runs {}
    set failures {}
    foreach factor {1 2} {
        set points {}
        dict for {key pairs} $tests {
            lassign $key cell cornerName
            set divisor [expr {$factor * [dict get $planSteps $cell $cornerName]}]
            foreach {arcId edge} $pairs {
                lappend points [::actis::points::scaled_point $context $scales $arcId [dict get $context corner_facts $cornerName] \
                    [dict get $context centre_i $cell] [dict get $context centre_j $cell] $edge $divisor]
            }
        }
        set outcome [::actis::points::run $context $points "step check at the plan's divisors times $factor"]
        dict for {id entry} [dict get $outcome results] {
            lassign $id arcId cornerName
            dict set runs $factor [list [dict get $context arcs $arcId cell] $cornerName] $id [dict get $entry values]
        }
        set failures [dict merge $failures [dict get $outcome failures]]
    }

    # Verdicts
    set chosen {}
    set rows {}
    dict for {key pairs} $tests {
        lassign $key cell cornerName
        set divisor [dict get $planSteps $cell $cornerName]
        set change [HalvingChange $runs 1 2 $key]
        if {$change eq ""} {
            lappend rows [list $cornerName $cell $divisor "" "check failed"]
            continue
        }
        lassign $change worst within
        if {$within} {
            dict set chosen $cell $cornerName $divisor
            lappend rows [list $cornerName $cell $divisor [format %.4g $worst] "plan, checked"]
        } else {
            dict set failures "$cell@$cornerName step" "the plan's step divisor $divisor no longer holds: halving it moves a delay or slew at the centre by [format %.3g [expr {100 * $worst}]]%; run actis step-study again"
            lappend rows [list $cornerName $cell $divisor [format %.4g $worst] "plan, does not hold"]
        }
    }
    return [dict create divisors $chosen rows $rows failures $failures]
}

# Divisors from the plan's check and the halving test
# A shallow dict merge would let a cell's studied corners replace its planned ones, and those
# corners would then have no probes and write empty tables.
proc ::actis::characterise::merge_steps {planned studied} {
    set steps $planned
    dict for {cell byCorner} $studied {
        dict for {cornerName divisor} $byCorner {
            dict set steps $cell $cornerName $divisor
        }
    }
    return $steps
}

# Change between two steps
proc ::actis::characterise::HalvingChange {runs coarse fine key} {
    variable halvingFraction
    variable halvingFloor

    # Nothing when a probe is missing
    if {![dict exists $runs $coarse $key] || ![dict exists $runs $fine $key]} {
        return ""
    }
    set coarseRuns [dict get $runs $coarse $key]
    set fineRuns [dict get $runs $fine $key]
    if {[dict size $coarseRuns] != [dict size $fineRuns]} {
        return ""
    }

    # Worst relative change, and every change within a tenth of the arc bound
    set worst 0.0
    set within 1
    dict for {id fineValues} $fineRuns {
        if {![dict exists $coarseRuns $id]} {
            return ""
        }
        foreach quantity {delay transition} {
            set reference [dict get $fineValues $quantity]
            set moved [expr {abs([dict get $coarseRuns $id $quantity] - $reference)}]
            set worst [expr {max($worst, $moved / max(abs($reference), 1e-15))}]
            if {$moved > max($halvingFraction * abs($reference), $halvingFloor)} {
                set within 0
            }
        }
    }
    return [list $worst $within]
}

# Probes and selection

# The centre, then the four corners of the grid
proc ::actis::characterise::Probes {context cell} {
    set last_i [expr {[llength [dict get $context grids $cell index_1]] - 1}]
    set last_j [expr {[llength [dict get $context grids $cell index_2]] - 1}]
    return [list [dict get $context centre_i $cell] [dict get $context centre_j $cell] \
        0 0 0 $last_j $last_i 0 $last_i $last_j]
}

# Probes of every side state at its chosen step
proc ::actis::characterise::ProbePoints {context scales steps} {
    set points {}
    foreach arcId [dict get $context arc_ids] {
        set arc [dict get $context arcs $arcId]
        set cell [dict get $arc cell]
        foreach corner [dict get $context corners] {
            set cornerName [dict get $corner name]
            if {![dict exists $steps $cell $cornerName] || ![dict exists $scales [::actis::points::group_key $arc] $cornerName]} {
                continue
            }
            foreach {i j} [Probes $context $cell] {
                foreach edge [dict get $arc input_edges] {
                    lappend points [::actis::points::scaled_point $context $scales $arcId $corner $i $j $edge [dict get $steps $cell $cornerName]]
                }
            }
        }
    }
    return $points
}

# Kept states and probe rows
proc ::actis::characterise::Selection {context groups results} {
    variable edges
    set rows {}
    set kept {}
    dict for {groupKey members} $groups {
        set probes [Probes $context [lindex $groupKey 0]]
        foreach corner [dict get $context corners] {
            set cornerName [dict get $corner name]
            foreach edge $edges {
                set driven [lmap arcId $members {
                    expr {$edge in [dict get $context arcs $arcId input_edges] ? $arcId : [continue]}
                }]
                if {[llength $driven] == 0} {
                    continue
                }
                set selection [SelectStates $context $driven $cornerName $probes $edge $results]
                foreach arcId $driven {
                    set keep [expr {$arcId in [dict get $selection kept]}]
                    if {$keep} {
                        dict lappend kept $cornerName [list $arcId $edge]
                    }
                    set outputEdge [::actis::deck::output_edge [dict get $context arcs $arcId] $edge]
                    lappend rows [list $cornerName {*}$groupKey [dict get $context arcs $arcId state_name] \
                        $outputEdge $keep [dict get $selection margins $arcId]]
                }
            }
        }
    }
    return [dict create kept $kept rows $rows]
}

# Slowest states of one input edge, and the margin by which each dropped state missed
proc ::actis::characterise::SelectStates {context members cornerName probes edge results} {
    set byOutput {}
    foreach arcId $members {
        dict lappend byOutput [::actis::deck::output_edge [dict get $context arcs $arcId] $edge] $arcId
    }
    set kept {}
    set margins {}
    dict for {outputEdge sharing} $byOutput {
        set selection [SelectAmong $context $sharing $cornerName $probes $edge $results]
        lappend kept {*}[dict get $selection kept]
        set margins [dict merge $margins [dict get $selection margins]]
    }
    return [dict create kept $kept margins $margins]
}

# Selection among states of the same output edge
proc ::actis::characterise::SelectAmong {context members cornerName probes edge results} {
    variable keepMargin
    set worst {}
    set missing 0
    foreach arcId $members {
        foreach {i j} $probes {
            set id [list $arcId $cornerName $i $j $edge]
            if {![dict exists $results $id]} {
                set missing 1
                continue
            }
            dict set worst $arcId $i,$j [::actis::points::table_values $context [dict get $context arcs $arcId] $edge [dict get $results $id values]]
        }
    }
    set kept {}
    set margins {}
    foreach arcId $members {
        dict set margins $arcId 0.0
    }

    # With a probe missing every state is kept, so that no entry rests on an unsimulated state
    if {$missing || [llength $members] == 1} {
        return [dict create kept $members margins $margins]
    }

    # Shortfall from the slowest
    set first [dict get $context arcs [lindex $members 0]]
    set tables [::actis::points::tables $first [::actis::deck::output_edge $first $edge]]
    foreach arcId $members {
        set closest Inf
        set keep 0
        foreach {i j} $probes {
            foreach table $tables {
                set value [dict get $worst $arcId $i,$j $table]
                set slowest -Inf
                foreach other $members {
                    set slowest [expr {max($slowest, [dict get $worst $other $i,$j $table])}]
                }
                set shortfall [expr {($slowest - $value) / abs($slowest)}]
                set closest [expr {min($closest, $shortfall)}]
                if {$shortfall <= $keepMargin} {
                    set keep 1
                }
            }
        }
        if {$keep} {
            lappend kept $arcId
        }
        dict set margins $arcId $closest
    }
    return [dict create kept $kept margins $margins]
}

# Tables

# Every grid entry (offset 0) or every interval centre (offset 0.5) of the kept states
proc ::actis::characterise::kept_points {context kept scales steps offset} {
    set points {}
    foreach corner [dict get $context corners] {
        set cornerName [dict get $corner name]
        if {![dict exists $kept $cornerName]} {
            continue
        }
        foreach pair [dict get $kept $cornerName] {
            lassign $pair arcId edge
            set cell [dict get $context arcs $arcId cell]
            if {![dict exists $steps $cell $cornerName] || ![dict exists $scales [::actis::points::group_key [dict get $context arcs $arcId]] $cornerName]} {
                continue
            }
            set count_i [expr {[llength [dict get $context grids $cell index_1]] - 2 * $offset}]
            set count_j [expr {[llength [dict get $context grids $cell index_2]] - 2 * $offset}]

            # A kind read in its first load column has no interval centres
            if {[dict get [::actis::points::kind [::actis::points::arc_kind [dict get $context arcs $arcId]]] columns] eq "first"} {
                if {$offset} {
                    continue
                }
                set count_j 1
            }
            for {set i 0} {$i < $count_i} {incr i} {
                for {set j 0} {$j < $count_j} {incr j} {
                    set position_i [expr {$offset ? "$i.5" : $i}]
                    set position_j [expr {$offset ? "$j.5" : $j}]
                    lappend points [::actis::points::scaled_point $context $scales $arcId $corner $position_i $position_j $edge \
                        [dict get $steps $cell $cornerName]]
                }
            }
        }
    }
    return $points
}

# Cells with a timing group whose side states share a table, which get conditional groups
proc ::actis::characterise::conditional_cells {facts cells} {
    set found {}
    foreach cell $cells {
        set context [dict create arcs {} arc_ids {}]
        set groups {}
        foreach arc [arcs_of_cell [dict get $facts cells $cell] $cell] {
            set arcId "$cell.[dict get $arc output].[dict get $arc state_name]"
            dict set context arcs $arcId $arc
            dict lappend groups [::actis::points::group_key $arc] $arcId
        }
        if {[dict size [shared_states $context $groups]] > 0} {
            lappend found $cell
        }
    }
    return $found
}

# Every state and input edge at each corner that has kept states and gets a direct library. A
# held-out corner that the kit does not ship gets none, so its kept states are enough there.
proc ::actis::characterise::EveryState {context kept kit} {
    set every {}
    foreach cornerName [dict keys $kept] {
        if {[dict get $context corner_facts $cornerName role] eq "heldout" && ![::actis::liberty_read::kit_ships $kit $cornerName]} {
            continue
        }
        foreach arcId [dict get $context arc_ids] {
            foreach edge [dict get $context arcs $arcId input_edges] {
                dict lappend every $cornerName [list $arcId $edge]
            }
        }
    }
    return $every
}

# States that share a table of one group, by group and table
proc ::actis::characterise::shared_states {context groups} {
    variable tables
    set shared {}
    dict for {groupKey members} $groups {
        foreach table $tables {
            set givers [lmap arcId $members {
                expr {[input_edge [dict get $context arcs $arcId] $table] ne "" ? $arcId : [continue]}
            }]
            if {[llength $givers] > 1} {
                dict set shared $groupKey $table $givers
            }
        }
    }
    return $shared
}

# Rows of every state of the tables that several states share, one state a row
proc ::actis::characterise::StateRows {context groups every corners results} {
    set units [dict get $context units]
    set rows {}
    dict for {groupKey byTable} [shared_states $context $groups] {
        lassign $groupKey cell output pin sense
        set grid [dict get $context grids $cell]
        foreach corner $corners {
            set cornerName [dict get $corner name]
            if {![dict exists $every $cornerName]} {
                continue
            }
            dict for {table givers} $byTable {
                foreach arcId $givers {
                    set arc [dict get $context arcs $arcId]
                    set edge [input_edge $arc $table]
                    for {set i 0} {$i < [llength [dict get $grid index_1]]} {incr i} {
                        for {set j 0} {$j < [llength [dict get $grid index_2]]} {incr j} {
                            # An entry with a failed state is left out, and the failure is listed
                            set id [::actis::points::result_id $arc $arcId $cornerName $i $j $edge]
                            if {![dict exists $results $id]} {
                                continue
                            }
                            set value [dict get [::actis::points::table_values $context $arc $edge [dict get $results $id values]] $table]
                            lappend rows [list $cornerName $cell $output $pin $sense $table $i $j \
                                [format %.10g [lindex [dict get $grid index_1] $i]] [format %.10g [lindex [dict get $grid index_2] $j]] \
                                [format %.6g [expr {$value / [dict get $units time]}]] [dict get $arc state_name]]
                        }
                    }
                }
            }
        }
    }
    return $rows
}

# Kept states at the held-out and study corners
proc ::actis::characterise::CentreCorners {context kept} {
    set chosen {}
    dict for {cornerName pairs} $kept {
        if {[dict get $context corner_facts $cornerName role] in {heldout study}} {
            dict set chosen $cornerName $pairs
        }
    }
    return $chosen
}

# Input edge of an arc that gives a table, "" when it gives none
proc ::actis::characterise::input_edge {arc table} {
    set edges [expr {[dict exists $arc input_edges] ? [dict get $arc input_edges] : {rise fall}}]
    foreach edge $edges {
        if {$table in [::actis::points::tables $arc [::actis::deck::output_edge $arc $edge]]} {
            return $edge
        }
    }
    return ""
}

# Value and state name of the slowest kept state, "" when a kept state has no result there
proc ::actis::characterise::slowest {context members kept cornerName i j table results} {
    set slowest ""
    set which ""
    set keptHere [expr {[dict exists $kept $cornerName] ? [dict get $kept $cornerName] : {}}]
    foreach arcId $members {
        set arc [dict get $context arcs $arcId]
        set edge [input_edge $arc $table]
        if {$edge eq "" || [list $arcId $edge] ni $keptHere} {
            continue
        }
        set id [::actis::points::result_id $arc $arcId $cornerName $i $j $edge]
        if {![dict exists $results $id]} {
            return ""
        }
        set value [dict get [::actis::points::table_values $context $arc $edge [dict get $results $id values]] $table]
        if {$slowest eq "" || $value > $slowest} {
            set slowest $value
            set which [dict get $arc state_name]
        }
    }
    if {$slowest eq ""} {
        return ""
    }
    return [list $slowest $which]
}

# Rows of every entry (offset 0) or every interval centre (offset 0.5, positions i.5 and j.5)
proc ::actis::characterise::TableRows {context groups kept corners results {offset 0}} {
    variable tables
    set units [dict get $context units]
    set rows {}
    dict for {groupKey members} $groups {
        lassign $groupKey cell output pin sense
        set grid [dict get $context grids $cell]
        set count_i [expr {[llength [dict get $grid index_1]] - 2 * $offset}]
        set count_j [expr {[llength [dict get $grid index_2]] - 2 * $offset}]
        foreach corner $corners {
            set cornerName [dict get $corner name]
            if {![dict exists $kept $cornerName]} {
                continue
            }
            foreach table $tables {
                for {set i 0} {$i < $count_i} {incr i} {
                    for {set j 0} {$j < $count_j} {incr j} {
                        set position_i [expr {$offset ? "$i.5" : $i}]
                        set position_j [expr {$offset ? "$j.5" : $j}]

                        # An entry with a failed state is left out, and the failure is listed
                        set slowest [slowest $context $members $kept $cornerName $position_i $position_j $table $results]
                        if {$slowest eq ""} {
                            continue
                        }
                        lassign $slowest value which
                        lappend rows [list $cornerName $cell $output $pin $sense $table $position_i $position_j \
                            [format %.10g [::actis::points::index_value [dict get $grid index_1] $position_i]] \
                            [format %.10g [::actis::points::index_value [dict get $grid index_2] $position_j]] \
                            [format %.6g [expr {$value / [dict get $units time]}]] $which]
                    }
                }
            }
        }
    }
    return $rows
}

# Pin capacitance is charge over swing at the centre probe, the largest over side states and
# arcs for each input edge. A three-state enable pin takes its rise from the disable arcs and
# its fall from the enable arcs.
proc ::actis::characterise::PinRows {context arcIds corners results} {
    set units [dict get $context units]
    set largest {}
    foreach arcId $arcIds {
        set arc [dict get $context arcs $arcId]
        set cell [dict get $arc cell]
        foreach corner $corners {
            set cornerName [dict get $corner name]
            set vdd [dict get $corner supply]
            set key [list $cornerName $cell [dict get $arc pin]]
            foreach edge [dict get $arc input_edges] {
                set id [list $arcId $cornerName [dict get $context centre_i $cell] [dict get $context centre_j $cell] $edge]
                if {![dict exists $results $id]} {
                    continue
                }
                set sign [expr {$edge eq "rise" ? -1.0 : 1.0}]
                set capacitance [expr {$sign * [dict get $results $id values charge] / $vdd}]
                if {![dict exists $largest $key $edge] || $capacitance > [dict get $largest $key $edge]} {
                    dict set largest $key $edge $capacitance
                }
            }
        }
    }

    # Pins with both edges
    foreach key [dict keys $largest] {
        if {![dict exists $largest $key rise] || ![dict exists $largest $key fall]} {
            dict unset largest $key
            continue
        }
        dict set largest $key [list [dict get $largest $key rise] [dict get $largest $key fall]]
    }

    # Input pins
    set rows {}
    dict for {key pair} $largest {
        lassign $pair riseCap fallCap
        if {$riseCap <= 0 || $fallCap <= 0} {
            error "pin [lindex $key 1]/[lindex $key 2] at [lindex $key 0]: charge over swing is not positive (rise $riseCap F, fall $fallCap F)"
        }
        set scale [dict get $units load]
        lappend rows [list {*}$key [format %.6g [expr {$riseCap / $scale}]] [format %.6g [expr {$fallCap / $scale}]] \
            [format %.6g [expr {($riseCap + $fallCap) / 2.0 / $scale}]]]
    }

    # Three-state outputs with the driver off
    lappend rows {*}[::actis::three_state::pin_rows $context $arcIds $corners]
    return $rows
}
