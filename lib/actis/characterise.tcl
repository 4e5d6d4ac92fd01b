# Direct characterisation: probes, side-state selection, full grids and pin capacitance

package require sha256

namespace eval ::actis::characterise {
    namespace export run arcs_of_cell kit_netlist units
    variable tables {cell_rise cell_fall rise_transition fall_transition}

    # A state within this fraction of the slowest at any probe is run over the
    # whole grid too, because near-ties at the probes can swap between them.
    variable keepMargin 0.01

    # First guess of a corner's output time constant, before its centre probe
    variable firstTau 0.25e-9
    variable settleFactor 4.0
    variable minimumSettle 0.25
    variable minimumStep 0.1
    variable retryFactor 4.0
    variable retries 3
    variable settleTolerance 0.02
    variable sessionPoints 600
    variable simulated 0
    variable transientsPerPoint 2
}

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

# Kit netlist of one cell, copied to a file of its own so that its text keys the cache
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

# Arcs of a cell, one record per output, input pin and side state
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
        if {[dict exists $facts three_state]} {
            error "cell $cell: three-state output $output is not supported yet"
        }
        if {![dict exists $facts function]} {
            error "cell $cell: output $output has no function"
        }
        set states [::actis::arcs::side_states [dict get $facts function] $inputs]
        foreach record $states {
            dict set record output $output
            dict set record cell $cell
            dict set record state_name [::actis::arcs::state_name $record]
            # Positive arcs start low, so the output rises first
            dict set record output_first [expr {[dict get $record output_at_low] ? "fall" : "rise"}]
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

# Index value at a grid position; a half position is the midpoint of its interval
proc ::actis::characterise::IndexValue {index position} {
    if {[string is integer -strict $position]} {
        if {$position < 0 || $position >= [llength $index]} {
            error "grid position $position is outside an index of [llength $index] values"
        }
        return [lindex $index $position]
    }
    set lower [expr {int(floor($position))}]
    if {$position != $lower + 0.5 || $lower < 0 || $lower + 1 >= [llength $index]} {
        error "grid position $position is not the midpoint of an interval"
    }
    return [expr {([lindex $index $lower] + [lindex $index $lower+1]) / 2.0}]
}

# Point of one arc at one corner and grid entry; windows follow the corner's time constant
proc ::actis::characterise::Point {context arcId corner i j tau retry} {
    variable settleFactor
    variable retryFactor
    variable firstTau
    variable minimumSettle
    variable minimumStep
    set arc [dict get $context arcs $arcId]
    set grid [dict get $context grids [dict get $arc cell]]
    set units [dict get $context units]
    set slew [expr {[IndexValue [dict get $grid index_1] $i] * [dict get $units time]}]
    set load [expr {[IndexValue [dict get $grid index_2] $j] * [dict get $units load]}]
    set tfullRise [expr {$slew * [dict get $context full_swing rise]}]
    set tfullFall [expr {$slew * [dict get $context full_swing fall]}]

    set scale [expr {pow($retryFactor, $retry)}]
    if {$tau eq ""} {
        set settle [expr {$settleFactor * $firstTau * $scale}]
        set step [expr {$settle / 400.0}]
    } else {
        # Window and step follow the load, because a small load switches many times
        # faster than the centre probe at low supply (a 50 ps edge against a 1.5 ns centre)
        set centreLoad [expr {[lindex [dict get $grid index_2] [dict get $context centre_j [dict get $arc cell]]] * [dict get $units load]}]
        set ratio [expr {$load / $centreLoad}]
        set settle [expr {$settleFactor * $tau * max($minimumSettle, $ratio) * $scale}]
        set step [expr {min(max($tau / 100.0 * max($minimumStep, min(1.0, $ratio)), 0.2e-12), 50e-12)}]
    }
    set t1 20e-12
    return [dict create arc $arcId corner [dict get $corner name] i $i j $j tau $tau retry $retry \
        vdd [dict get $corner supply] temperature [dict get $corner temperature] \
        load_f $load tfull_rise $tfullRise tfull_fall $tfullFall t1 $t1 \
        tstop_1 [expr {$t1 + $tfullRise + $settle}] tstop_2 [expr {$t1 + $tfullFall + $settle}] step $step]
}

proc ::actis::characterise::PointName {context point} {
    set arc [dict get $context arcs [dict get $point arc]]
    return "[dict get $arc cell]/[dict get $arc output]/[dict get $arc state_name]@[dict get $point corner]\[[dict get $point i],[dict get $point j]\]"
}

# Judges one point's printed values: ok, retry or fail, with a reason
proc ::actis::characterise::Judge {point values} {
    foreach key {temper supply temper_2 supply_2} {
        if {![dict exists $values $key] || ![::actis::tsv::is_number [dict get $values $key]]} {
            return [list fail "$key not printed"]
        }
    }
    foreach key {delay_1 transition_1 delay_2 transition_2} {
        if {![dict exists $values $key] || [dict get $values $key] eq ""} {
            return [list retry "no crossing for $key"]
        }
    }
    foreach key {delay_1 transition_1 level_1 charge_1 delay_2 transition_2 level_2 charge_2} {
        if {![dict exists $values $key]} {
            return [list fail "$key not printed"]
        }
        if {![::actis::tsv::is_number [dict get $values $key]]} {
            return [list fail "$key = '[dict get $values $key]' is not a number"]
        }
    }
    return [list ok ""]
}

# Whole-run checks: temperature and supply as the corner says (design review R3)
proc ::actis::characterise::RunMismatch {point values} {
    foreach suffix {"" _2} {
        set temper [dict get $values temper$suffix]
        if {abs($temper - [dict get $point temperature]) > 0.01} {
            return "simulator temperature $temper C, corner [dict get $point temperature] C"
        }
        set supply [dict get $values supply$suffix]
        if {abs($supply - [dict get $point vdd]) > 1e-3} {
            return "measured supply $supply V, corner [dict get $point vdd] V"
        }
    }
    return ""
}

proc ::actis::characterise::Settled {context point values} {
    variable settleTolerance
    set arc [dict get $context arcs [dict get $point arc]]
    set vdd [dict get $point vdd]
    if {[dict get $arc output_first] eq "rise"} {
        set rails [list $vdd 0.0]
    } else {
        set rails [list 0.0 $vdd]
    }
    foreach key {level_1 level_2} rail $rails {
        if {abs([dict get $values $key] - $rail) > $settleTolerance * $vdd} {
            return "$key [dict get $values $key] V is not within [expr {$settleTolerance * 100}]% of the $rail V rail"
        }
    }
    return ""
}

# Runs points through the cache and the pool, with retries at four times the window
proc ::actis::characterise::RunPoints {context points} {
    variable transientsPerPoint
    variable retries
    variable sessionPoints
    variable simulated
    set results {}
    set failures {}
    set pending $points
    set round 0
    while {[llength $pending] > 0} {
        incr round
        set jobs {}
        set jobPoints {}
        set byArc {}
        foreach point $pending {
            set arcId [dict get $point arc]
            set header [dict get $context headers $arcId]
            set block [::actis::deck::render_point [dict get $context arcs $arcId] $point]
            set key [::actis::deck::point_key [dict get $context header_hashes $arcId] $block \
                [dict get $context netlist_hashes [dict get [dict get $context arcs $arcId] cell]] \
                [dict get $context model] [dict get $context version]]
            dict set point key $key
            set cached [::actis::cache::lookup $key]
            if {[dict size $cached] > 0} {
                dict set results [PointId $point] [dict create point $point values $cached]
                continue
            }
            dict lappend byArc $arcId [list $point $block]
        }
        set pending {}

        dict for {arcId entries} $byArc {
            for {set first 0} {$first < [llength $entries]} {incr first $sessionPoints} {
                set chunk [lrange $entries $first [expr {$first + $sessionPoints - 1}]]
                set jobId "$arcId.r$round.$first"
                set blocks {}
                set members {}
                set index 0
                foreach entry $chunk {
                    lassign $entry point block
                    set id p$index
                    incr index
                    lappend blocks [string map [list @ID@ $id] $block]
                    lappend members $id $point
                }
                lappend jobs [list $jobId [::actis::deck::assemble [dict get $context headers $arcId] $blocks]]
                dict set jobPoints $jobId $members
            }
        }
        if {[llength $jobs] == 0} {
            break
        }
        set outputs [::actis::pool::run $jobs [dict get $context jobs] [dict get $context run_folder]]

        dict for {jobId members} $jobPoints {
            set output [dict get $outputs $jobId]
            set parsed [::actis::deck::parse_output [dict get $output stdout] [dict get $output stderr]]
            set runErrors [dict get $parsed errors]
            if {[dict get $output exit] ne "0"} {
                lappend runErrors "ngspice exit status [dict get $output exit]"
            }
            dict for {id point} $members {
                incr simulated $transientsPerPoint
                if {[dict exists $parsed points $id]} {
                    set values [dict get $parsed points $id]
                    lassign [Judge $point $values] verdict reason
                    if {$verdict ne "fail"} {
                        set mismatch [RunMismatch $point $values]
                        if {$mismatch ne ""} {
                            lappend runErrors $mismatch
                        }
                    }
                }
            }
            set runErrors [lsort -unique $runErrors]
            dict for {id point} $members {
                set name [PointName $context $point]
                if {[llength $runErrors] > 0} {
                    dict set failures $name "run failed: [join $runErrors {; }]"
                    continue
                }
                if {![dict exists $parsed points $id]} {
                    dict set failures $name "no result printed"
                    continue
                }
                set values [dict get $parsed points $id]
                lassign [Judge $point $values] verdict reason
                if {$verdict eq "ok"} {
                    set unsettled [Settled $context $point $values]
                    if {$unsettled ne ""} {
                        set verdict retry
                        set reason $unsettled
                    }
                }
                switch -- $verdict {
                    ok {
                        ::actis::cache::store [dict get $point key] $values
                        dict set results [PointId $point] [dict create point $point values $values]
                    }
                    retry {
                        if {[dict get $point retry] < $retries} {
                            set again [Point $context [dict get $point arc] [dict get $context corner_facts [dict get $point corner]] \
                                [dict get $point i] [dict get $point j] [dict get $point tau] [expr {[dict get $point retry] + 1}]]
                            lappend pending $again
                        } else {
                            dict set failures $name "$reason after $retries retries (stop time [format %.3g [dict get $point tstop_1]] s)"
                        }
                    }
                    fail {
                        dict set failures $name $reason
                    }
                }
            }
        }
    }
    return [dict create results $results failures $failures]
}

proc ::actis::characterise::PointId {point} {
    return [list [dict get $point arc] [dict get $point corner] [dict get $point i] [dict get $point j]]
}

# Table values of one simulated point in SI, by Liberty table name
proc ::actis::characterise::TableValues {context arc values} {
    set derate [dict get $context derate]
    if {[dict get $arc output_first] eq "rise"} {
        set first {cell_rise rise_transition}
        set second {cell_fall fall_transition}
    } else {
        set first {cell_fall fall_transition}
        set second {cell_rise rise_transition}
    }
    return [dict create \
        [lindex $first 0] [dict get $values delay_1] \
        [lindex $first 1] [expr {[dict get $values transition_1] / $derate}] \
        [lindex $second 0] [dict get $values delay_2] \
        [lindex $second 1] [expr {[dict get $values transition_2] / $derate}]]
}

# Output time constant of an arc at a corner, from its centre probe
proc ::actis::characterise::Tau {values} {
    return [expr {max([dict get $values delay_1] + [dict get $values transition_1], \
                      [dict get $values delay_2] + [dict get $values transition_2])}]
}

proc ::actis::characterise::GroupKey {arc} {
    return [list [dict get $arc cell] [dict get $arc output] [dict get $arc pin] [dict get $arc sense]]
}

# Deck headers, grids and arcs of every cell of the plan, for one netlist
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
        version [dict get $options version] \
        jobs [dict get $options jobs] \
        run_folder [dict get $options run_folder] \
        arcs {} arc_ids {} headers {} header_hashes {} netlist_hashes {} grids {} centre_i {} centre_j {} \
        corners {} corner_facts {}]
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "jobs '[dict get $options jobs]' is not a positive whole number"
    }
    set thresholds [Thresholds $header]

    foreach cell [dict get $plan cells] {
        set netlistFacts [dict get $options netlists $cell]
        set channel [open [dict get $netlistFacts file] r]
        dict set context netlist_hashes $cell [sha2::sha256 -hex -- [read $channel]]
        close $channel

        set cellFacts [dict get $facts cells $cell]
        set grid [CellGrid $plan $cell $cellFacts]
        dict set context grids $cell $grid
        dict set context centre_i $cell [expr {[llength [dict get $grid index_1]] / 2}]
        dict set context centre_j $cell [expr {[llength [dict get $grid index_2]] / 2}]

        foreach arc [arcs_of_cell $cellFacts $cell] {
            dict set arc netlist $netlist
            dict set arc netlist_file [dict get $netlistFacts file]
            dict set arc ports [dict get $netlistFacts ports]
            dict set arc model [dict get $options model]
            dict set arc process [dict get $plan process]
            dict set arc thresholds $thresholds
            set arcId "$cell.[dict get $arc output].[dict get $arc state_name]"
            dict set context arcs $arcId $arc
            set headerText [::actis::deck::render_header $arc]
            dict set context headers $arcId $headerText
            dict set context header_hashes $arcId [sha2::sha256 -hex -- $headerText]
            dict lappend context arc_ids $arcId
        }
    }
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

# Main entry: returns dict with tables, pins, probes, failures, counts
proc ::actis::characterise::run {plan netlist options} {
    variable tables
    variable keepMargin
    variable simulated
    set simulated 0
    set startCpu $::actis::pool::cpuSeconds
    set context [context $plan $netlist $options]
    set arcIds [dict get $context arc_ids]
    set corners [dict get $context corners]

    # Centre probes
    set failures {}
    set points {}
    foreach arcId $arcIds {
        set cell [dict get $context arcs $arcId cell]
        foreach corner $corners {
            lappend points [Point $context $arcId $corner [dict get $context centre_i $cell] [dict get $context centre_j $cell] {} 0]
        }
    }
    set outcome [RunPoints $context $points]
    set results [dict get $outcome results]
    set failures [dict merge $failures [dict get $outcome failures]]
    set taus {}
    dict for {id entry} $results {
        lassign $id arcId cornerName
        dict set taus $arcId $cornerName [Tau [dict get $entry values]]
    }

    # Corner probes
    set points {}
    foreach arcId $arcIds {
        set cell [dict get $context arcs $arcId cell]
        set last_i [expr {[llength [dict get $context grids $cell index_1]] - 1}]
        set last_j [expr {[llength [dict get $context grids $cell index_2]] - 1}]
        foreach corner $corners {
            set cornerName [dict get $corner name]
            if {![dict exists $taus $arcId $cornerName]} {
                continue
            }
            foreach {i j} [list 0 0 0 $last_j $last_i 0 $last_i $last_j] {
                lappend points [Point $context $arcId $corner $i $j [dict get $taus $arcId $cornerName] 0]
            }
        }
    }
    set outcome [RunPoints $context $points]
    set results [dict merge $results [dict get $outcome results]]
    set failures [dict merge $failures [dict get $outcome failures]]

    # Side states to keep, per group and corner
    set probeRows {}
    set kept {}
    set groups {}
    foreach arcId $arcIds {
        dict lappend groups [GroupKey [dict get $context arcs $arcId]] $arcId
    }
    dict for {groupKey members} $groups {
        set cell [lindex $groupKey 0]
        set last_i [expr {[llength [dict get $context grids $cell index_1]] - 1}]
        set last_j [expr {[llength [dict get $context grids $cell index_2]] - 1}]
        set probes [list [dict get $context centre_i $cell] [dict get $context centre_j $cell] 0 0 0 $last_j $last_i 0 $last_i $last_j]
        foreach corner $corners {
            set cornerName [dict get $corner name]
            set selection [SelectStates $context $members $cornerName $probes $results]
            foreach arcId $members {
                set margin [dict get $selection margins $arcId]
                set keep [expr {$arcId in [dict get $selection kept]}]
                if {$keep} {
                    dict lappend kept $cornerName $arcId
                }
                lappend probeRows [list $cornerName {*}$groupKey [dict get $context arcs $arcId state_name] $keep $margin]
            }
        }
    }

    # Full grids of the kept states
    set points {}
    foreach corner $corners {
        set cornerName [dict get $corner name]
        if {![dict exists $kept $cornerName]} {
            continue
        }
        foreach arcId [dict get $kept $cornerName] {
            set cell [dict get $context arcs $arcId cell]
            if {![dict exists $taus $arcId $cornerName]} {
                continue
            }
            set count_i [llength [dict get $context grids $cell index_1]]
            set count_j [llength [dict get $context grids $cell index_2]]
            for {set i 0} {$i < $count_i} {incr i} {
                for {set j 0} {$j < $count_j} {incr j} {
                    lappend points [Point $context $arcId $corner $i $j [dict get $taus $arcId $cornerName] 0]
                }
            }
        }
    }
    set outcome [RunPoints $context $points]
    set results [dict merge $results [dict get $outcome results]]
    set failures [dict merge $failures [dict get $outcome failures]]

    set tableRows [TableRows $context $groups $kept $corners $results]
    set pinRows [PinRows $context $arcIds $corners $results]

    return [dict create tables $tableRows pins $pinRows probes $probeRows failures $failures \
        transients $simulated cpu [expr {$::actis::pool::cpuSeconds - $startCpu}] \
        peak_kb $::actis::pool::peakKb grids [dict get $context grids] \
        context $context results $results kept $kept taus $taus groups $groups]
}

proc ::actis::characterise::CellGrid {plan cell cellFacts} {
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

# Picks the slowest states at the probes, and the margin by which each dropped state missed
proc ::actis::characterise::SelectStates {context members cornerName probes results} {
    variable tables
    variable keepMargin
    set worst {}
    set missing 0
    foreach arcId $members {
        foreach {i j} $probes {
            set id [list $arcId $cornerName $i $j]
            if {![dict exists $results $id]} {
                set missing 1
                continue
            }
            set values [TableValues $context [dict get $context arcs $arcId] [dict get $results $id values]]
            foreach table $tables {
                dict set worst $arcId $i,$j $table [dict get $values $table]
            }
        }
    }
    set kept {}
    set margins {}
    foreach arcId $members {
        dict set margins $arcId 0.0
    }
    # With a probe missing we keep every state, so that no entry rests on an unsimulated state
    if {$missing || [llength $members] == 1} {
        return [dict create kept $members margins $margins]
    }
    set best {}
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

proc ::actis::characterise::TableRows {context groups kept corners results} {
    variable tables
    set units [dict get $context units]
    set rows {}
    dict for {groupKey members} $groups {
        lassign $groupKey cell output pin sense
        set grid [dict get $context grids $cell]
        foreach corner $corners {
            set cornerName [dict get $corner name]
            if {![dict exists $kept $cornerName]} {
                continue
            }
            set states {}
            foreach arcId $members {
                if {$arcId in [dict get $kept $cornerName]} {
                    lappend states $arcId
                }
            }
            foreach table $tables {
                for {set i 0} {$i < [llength [dict get $grid index_1]]} {incr i} {
                    for {set j 0} {$j < [llength [dict get $grid index_2]]} {incr j} {
                        set slowest ""
                        set which ""
                        set complete 1
                        foreach arcId $states {
                            set id [list $arcId $cornerName $i $j]
                            if {![dict exists $results $id]} {
                                set complete 0
                                break
                            }
                            set value [dict get [TableValues $context [dict get $context arcs $arcId] [dict get $results $id values]] $table]
                            if {$slowest eq "" || $value > $slowest} {
                                set slowest $value
                                set which [dict get $context arcs $arcId state_name]
                            }
                        }
                        # An entry with a failed state is left out, and the failure is listed
                        if {!$complete || $slowest eq ""} {
                            continue
                        }
                        lappend rows [list $cornerName $cell $output $pin $sense $table $i $j \
                            [lindex [dict get $grid index_1] $i] [lindex [dict get $grid index_2] $j] \
                            [format %.6g [expr {$slowest / [dict get $units time]}]] $which]
                    }
                }
            }
        }
    }
    return $rows
}

# Pin capacitance, charge over swing at the centre probe, the largest over side states
proc ::actis::characterise::PinRows {context arcIds corners results} {
    set units [dict get $context units]
    set largest {}
    foreach arcId $arcIds {
        set arc [dict get $context arcs $arcId]
        set cell [dict get $arc cell]
        foreach corner $corners {
            set cornerName [dict get $corner name]
            set id [list $arcId $cornerName [dict get $context centre_i $cell] [dict get $context centre_j $cell]]
            if {![dict exists $results $id]} {
                continue
            }
            set values [dict get $results $id values]
            set vdd [dict get $corner supply]
            set rise [expr {-[dict get $values charge_1] / $vdd}]
            set fall [expr {[dict get $values charge_2] / $vdd}]
            set key [list $cornerName $cell [dict get $arc pin]]
            if {![dict exists $largest $key]} {
                dict set largest $key [list $rise $fall]
            } else {
                lassign [dict get $largest $key] oldRise oldFall
                dict set largest $key [list [expr {max($oldRise, $rise)}] [expr {max($oldFall, $fall)}]]
            }
        }
    }
    set rows {}
    dict for {key pair} $largest {
        lassign $pair rise fall
        if {$rise <= 0 || $fall <= 0} {
            error "pin [lindex $key 1]/[lindex $key 2] at [lindex $key 0]: charge over swing is not positive (rise $rise F, fall $fall F)"
        }
        set scale [dict get $units load]
        lappend rows [list {*}$key [format %.6g [expr {$rise / $scale}]] [format %.6g [expr {$fall / $scale}]] \
            [format %.6g [expr {($rise + $fall) / 2.0 / $scale}]]]
    }
    return $rows
}
