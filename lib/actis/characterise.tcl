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
    variable settleFactor 3.0
    variable retryFactor 4.0
    variable retries 3
    # A first guess starts at 0.75 ns, and the slow tail of an hvt pull-up at 1.10 V,
    # -40 C and the largest load was still 5% short of the rail after 48 ns
    variable firstRetries 5
    variable settleTolerance 0.02
    variable sessionPoints 600
    # Transients longer than this many steps are refused, not run
    variable maxSteps 200000
    variable simulated 0
    variable cellTransients {}
    variable cornerTransients {}
    # Transients each resolved point cost when it was simulated, its short windows included,
    # by corner, whether it ran now or came from the cache
    variable cornerCost {}

    # Progress lines of a run: one a tenth of a stage's points, no closer than this
    variable progressSeconds 30
    variable progress {}

    # Step divisors tried by the halving test, coarsest first; a step passes when
    # halving it moves no delay or slew by more than a tenth of the arc bound
    variable divisors {25 50 100 200 400 800}
    variable halvingFraction 0.005
    variable halvingFloor 0.2e-12
    variable edges {rise fall}

    # Largest gap between a three-state output's capacitance on the kit netlist, other inputs
    # low, and the kit's own load index offset
    variable zcapLimit 0.10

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
        if {![dict exists $facts function]} {
            error "cell $cell: output $output has no function"
        }
        if {[dict exists $facts three_state]} {
            if {[catch {::actis::arcs::three_state_states [dict get $facts function] [dict get $facts three_state] $inputs} states]} {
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

# One transient of one arc at one corner, grid entry and input edge. scale is the
# point's own output time constant ("" for a first guess); the window is a few of
# them after the input ramp, and the step is scale / divisor.
proc ::actis::characterise::Point {context arcId corner i j edge scale divisor retry} {
    variable settleFactor
    variable retryFactor
    variable firstTau
    set arc [dict get $context arcs $arcId]
    set grid [dict get $context grids [dict get $arc cell]]
    set units [dict get $context units]
    set slew [expr {[IndexValue [dict get $grid index_1] $i] * [dict get $units time]}]
    set load [expr {[IndexValue [dict get $grid index_2] $j] * [dict get $units load]}]
    set tfull [expr {$slew * [dict get $context full_swing $edge]}]

    # A three-state output's load index counts its own capacitance, as OpenSTA adds the
    # driver pin's capacitance to the net, so the deck gets the index less that capacitance
    if {[dict exists $arc three_state] && [dict get $arc three_state] && ![Disable $arc]} {
        set own [ZCapacitance $context [dict get $arc cell] [dict get $corner name]]
        set load [expr {$load - $own}]
        if {$load <= 0} {
            error "[dict get $arc cell]/[dict get $arc output] at [dict get $corner name]: load index [IndexValue [dict get $grid index_2] $j] lies below the output's own capacitance [format %.6g [expr {$own / [dict get $units load]}]]"
        }
    }

    set widen [expr {pow($retryFactor, $retry)}]
    if {$scale eq ""} {
        set settle [expr {$settleFactor * $firstTau * $widen}]
        set step [expr {$settle / 400.0}]
    } else {
        set settle [expr {$settleFactor * $scale * $widen}]
        set step [expr {$scale / $divisor}]
    }
    set t1 20e-12
    return [dict create arc $arcId corner [dict get $corner name] i $i j $j edge $edge \
        kind [::actis::deck::Kind $arc] output_edge [::actis::deck::output_edge $arc $edge] scale $scale divisor $divisor retry $retry \
        vdd [dict get $corner supply] temperature [dict get $corner temperature] \
        load_f $load tfull $tfull t1 $t1 tstop [expr {$t1 + $tfull + $settle}] step $step]
}

# Point whose time constant is read off its group's lattice of first runs
proc ::actis::characterise::ScaledPoint {context scales arcId corner i j edge divisor} {
    set arc [dict get $context arcs $arcId]
    set lattice [dict get $scales [GroupKey $arc] [dict get $corner name] [::actis::deck::output_edge $arc $edge]]
    set grid [dict get $context grids [dict get $arc cell]]
    set scale [TimeScale $lattice [IndexValue [dict get $grid index_1] $i] [IndexValue [dict get $grid index_2] $j]]
    return [Point $context $arcId $corner $i $j $edge $scale $divisor 0]
}

# Output capacitance of a three-state cell with the driver off: one output ramp of the given
# edge, with the disable arc's input at its off level and the other inputs as the arc holds them
proc ::actis::characterise::CapacitancePoint {context arcId corner edge retry} {
    variable settleFactor
    variable retryFactor
    variable firstTau
    set settle [expr {$settleFactor * $firstTau * pow($retryFactor, $retry)}]
    set t1 20e-12
    set tfull 100e-12
    return [dict create arc $arcId corner [dict get $corner name] i zcap j zcap edge $edge \
        kind zcap scale "" divisor 1 retry $retry \
        vdd [dict get $corner supply] temperature [dict get $corner temperature] \
        load_f 0 tfull $tfull t1 $t1 tstop [expr {$t1 + $tfull + $settle}] step [expr {$settle / 400.0}]]
}

proc ::actis::characterise::ZCapacitance {context cell cornerName} {
    if {![dict exists $context zcap $cell $cornerName]} {
        error "$cell: output capacitance with the driver off was not measured at $cornerName"
    }
    return [dict get $context zcap $cell $cornerName]
}

# Time constant at a slew and load, interpolated in the logarithms of all three
# between the 3 x 3 lattice {slew load value ...} around it
proc ::actis::characterise::TimeScale {lattice slew load} {
    set slews [lsort -real -unique [lmap {x y value} $lattice {set x}]]
    set loads [lsort -real -unique [lmap {x y value} $lattice {set y}]]
    set table {}
    foreach {x y value} $lattice {
        if {![::actis::tsv::is_number $value] || $value <= 0} {
            error "time constant '$value' at slew $x and load $y is not a positive number"
        }
        dict set table $x $y [expr {log($value)}]
    }
    if {[dict size $table] * [llength $loads] != [llength $lattice] / 3 || [dict size $table] != [llength $slews]} {
        error "lattice of time constants is not complete: [llength $slews] slews, [llength $loads] loads, [expr {[llength $lattice] / 3}] values"
    }
    set logSlews [lmap value $slews {expr {log($value)}}]
    set logLoads [lmap value $loads {expr {log($value)}}]
    set values [lmap x $slews {lmap y $loads {dict get $table $x $y}}]
    set logSlew [expr {log(min(max($slew, [lindex $slews 0]), [lindex $slews end]))}]
    set logLoad [expr {log(min(max($load, [lindex $loads 0]), [lindex $loads end]))}]
    return [expr {exp([::actis::grid::bilinear $logSlews $logLoads $values $logSlew $logLoad])}]
}

proc ::actis::characterise::PointName {context point} {
    set arc [dict get $context arcs [dict get $point arc]]
    if {[PointKind $point] eq "zcap"} {
        return "[dict get $arc cell]/[dict get $arc output]/[dict get $arc state_name]@[dict get $point corner] capacitance [dict get $point edge]"
    }
    return "[dict get $arc cell]/[dict get $arc output]/[dict get $arc state_name]@[dict get $point corner]\[[dict get $point i],[dict get $point j]\] input [dict get $point edge]"
}

proc ::actis::characterise::PointKind {point} {
    return [expr {[dict exists $point kind] ? [dict get $point kind] : "data"}]
}

# Disable delay and the driver current's fall time from the printed crossing times, and the
# current left at the end as a fraction of the current before the edge. The delay ends at the
# current's last fall through a tenth, because it can dip under and come back. A crossing that was
# not found leaves its figure empty, so the point is run again with a longer window.
proc ::actis::characterise::DisableValues {values} {
    foreach key {current cross off ninety remaining} {
        if {![dict exists $values $key]} {
            return $values
        }
    }
    set numbers 1
    foreach key {current cross off ninety remaining} {
        if {![::actis::tsv::is_number [dict get $values $key]]} {
            set numbers 0
        }
    }
    if {!$numbers || [dict get $values current] <= 0} {
        return [dict merge $values {delay "" transition "" level ""}]
    }
    set off [dict get $values off]
    dict set values delay [expr {$off - [dict get $values cross]}]
    dict set values transition [expr {$off - [dict get $values ninety]}]
    dict set values level [expr {[dict get $values remaining] / [dict get $values current]}]
    return $values
}

# Judges one transient's printed values: ok, retry or fail, with a reason
proc ::actis::characterise::Judge {point values} {
    foreach key {temper supply} {
        if {![dict exists $values $key] || ![::actis::tsv::is_number [dict get $values $key]]} {
            return [list fail "$key not printed"]
        }
    }
    if {[PointKind $point] eq "zcap"} {
        if {![dict exists $values charge] || ![::actis::tsv::is_number [dict get $values charge]]} {
            return [list fail "charge not printed"]
        }
        return [list ok ""]
    }
    if {[PointKind $point] eq "enable"} {
        if {![dict exists $values start] || ![::actis::tsv::is_number [dict get $values start]]} {
            return [list fail "start not printed"]
        }
        set rail [expr {[dict get $point output_edge] eq "rise" ? 0.0 : [dict get $point vdd]}]
        if {abs([dict get $values start] - $rail) > $::actis::characterise::settleTolerance * [dict get $point vdd]} {
            return [list fail "output started at [dict get $values start] V, not at the other rail $rail V"]
        }
    }
    if {[PointKind $point] eq "disable"} {
        if {![dict exists $values current]} {
            return [list fail "current not printed"]
        }
        if {![::actis::tsv::is_number [dict get $values current]] || [dict get $values current] <= 0} {
            return [list fail "no driver current before the disabling edge ([dict get $values current])"]
        }
    }
    foreach key {delay transition} {
        if {![dict exists $values $key] || [dict get $values $key] eq ""} {
            return [list retry "no crossing for $key"]
        }
    }
    foreach key {delay transition level charge} {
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
    set temper [dict get $values temper]
    if {abs($temper - [dict get $point temperature]) > 0.01} {
        return "simulator temperature $temper C, corner [dict get $point temperature] C"
    }
    set supply [dict get $values supply]
    if {abs($supply - [dict get $point vdd]) > 1e-3} {
        return "measured supply $supply V, corner [dict get $point vdd] V"
    }
    return ""
}

proc ::actis::characterise::Settled {context point values} {
    variable settleTolerance
    switch -- [PointKind $point] {
        zcap {
            return ""
        }
        disable {
            if {abs([dict get $values level]) > $settleTolerance} {
                return "driver current at the end is [format %.3g [dict get $values level]] of its value before the edge"
            }
            return ""
        }
    }
    set arc [dict get $context arcs [dict get $point arc]]
    set vdd [dict get $point vdd]
    set rail [expr {[::actis::deck::output_edge $arc [dict get $point edge]] eq "rise" ? $vdd : 0.0}]
    if {abs([dict get $values level] - $rail) > $settleTolerance * $vdd} {
        return "output [dict get $values level] V is not within [expr {$settleTolerance * 100}]% of the $rail V rail"
    }
    return ""
}

# Runs points through the cache and the pool, with retries at four times the window
proc ::actis::characterise::RunPoints {context points {stage ""}} {
    variable maxSteps
    variable sessionPoints
    set results {}
    set failures {}
    set pending $points
    set round 0
    ProgressStart $stage [llength $points]
    while {[llength $pending] > 0} {
        incr round
        set jobs {}
        set jobPoints {}
        set byArc {}
        set keyTexts {}
        set blocks {}
        set accepted {}
        foreach point $pending {
            set arcId [dict get $point arc]
            if {[dict get $point tstop] / [dict get $point step] > $maxSteps} {
                dict set failures [PointName $context $point] \
                    "window of [format %.0f [expr {[dict get $point tstop] / [dict get $point step]}]] steps exceeds $maxSteps"
                ProgressAdd $context 1 1
                continue
            }
            set block [::actis::deck::render_point [dict get $context arcs $arcId] $point]
            lappend keyTexts [::actis::deck::key_text [dict get $context header_hashes $arcId] $block \
                [dict get $context netlist_hashes [dict get [dict get $context arcs $arcId] cell]] \
                [dict get $context models] [dict get $context version]]
            lappend blocks $block
            lappend accepted $point
        }
        set pending {}
        foreach point $accepted block $blocks key [::actis::cache::digests $keyTexts] {
            set arcId [dict get $point arc]
            dict set point key $key
            set cached [::actis::cache::lookup $key]

            # A window known to be too short goes straight to the longer one; the last
            # attempt is never recorded, so a point that fails is simulated again
            if {[dict exists $cached window_short]} {
                set next [NextAttempt $context $point]
                if {$next ne ""} {
                    lappend pending $next
                    continue
                }
                set cached {}
            }
            if {[dict size $cached] > 0} {
                AddCost $point [expr {[dict exists $cached transients] ? [dict get $cached transients] : ""}]
                dict set results [PointId $point] [dict create point $point values $cached]
                ProgressAdd $context 1 0
                continue
            }
            dict lappend byArc $arcId [list $point $block]
        }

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
            continue
        }

        # Each job is judged as it ends, for the progress lines, and merged in job order
        # afterwards, so that results and retries come out the same whatever finished first
        variable jobOutcomes {}
        ::actis::pool::run $jobs [dict get $context jobs] [dict get $context run_folder] \
            [list ::actis::characterise::JobDone $context $jobPoints] [dict get $context links]
        dict for {jobId members} $jobPoints {
            set outcome [dict get $jobOutcomes $jobId]
            set results [dict merge $results [dict get $outcome results]]
            set failures [dict merge $failures [dict get $outcome failures]]
            lappend pending {*}[dict get $outcome retries]
        }
        set jobOutcomes {}
    }
    ProgressEnd $context
    return [dict create results $results failures $failures]
}

# Judges the points of one finished job: results, failures and the points to run again
proc ::actis::characterise::JobDone {context jobPoints jobId output} {
    variable simulated
    variable jobOutcomes
    set members [dict get $jobPoints $jobId]
    set results {}
    set failures {}
    set again {}
    set parsed [::actis::deck::parse_output [dict get $output stdout] [dict get $output stderr]]
    set runErrors [dict get $parsed errors]
    if {[dict get $output exit] ne "0"} {
        lappend runErrors "ngspice exit status [dict get $output exit]"
    }
    dict for {id point} $members {
        if {[PointKind $point] eq "disable" && [dict exists $parsed points $id]} {
            dict set parsed points $id [DisableValues [dict get $parsed points $id]]
        }
    }
    variable cellTransients
    variable cornerTransients
    dict for {id point} $members {
        incr simulated
        dict incr cellTransients [dict get $context arcs [dict get $point arc] cell]
        dict incr cornerTransients [list [dict get $point corner] [expr {[string match *.5 [dict get $point i]] ? "centres" : "tables"}]]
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
                dict set values transients [expr {[dict get $point retry] + 1}]
                ::actis::cache::store [dict get $point key] $values
                AddCost $point [dict get $values transients]
                dict set results [PointId $point] [dict create point $point values $values]
            }
            retry {
                set next [NextAttempt $context $point]
                if {$next ne ""} {
                    ::actis::cache::store_short [dict get $point key]
                    lappend again $next
                } else {
                    dict set failures $name "$reason after [RetryLimit $point] retries (stop time [format %.3g [dict get $point tstop]] s)"
                }
            }
            fail {
                dict set failures $name $reason
            }
        }
    }
    dict set jobOutcomes $jobId [dict create results $results failures $failures retries $again]
    ProgressAdd $context [expr {[dict size $results] + [dict size $failures]}] [dict size $failures]
}

# Cost of one resolved point, once a cache key, because stages share points (a probe is also a
# step-test point); an entry stored before costs were recorded counts as unknown
proc ::actis::characterise::AddCost {point transients} {
    variable cornerCost
    set kind [expr {$transients eq "" ? "unknown" : [string match *.5 [dict get $point i]] ? "centres" : "tables"}]
    dict set cornerCost [dict get $point key] [list [dict get $point corner] $kind [expr {$transients eq "" ? 1 : $transients}]]
}

# Transients by corner and kind ({CORNER tables|centres|unknown}) of every point resolved so far
proc ::actis::characterise::CornerCosts {} {
    variable cornerCost
    set totals {}
    foreach {key record} $cornerCost {
        lassign $record corner kind transients
        dict incr totals [list $corner $kind] $transients
    }
    return $totals
}

# Retries of a point: more for a first guess, whose window has further to grow
proc ::actis::characterise::RetryLimit {point} {
    variable retries
    variable firstRetries
    return [expr {[dict get $point scale] eq "" ? $firstRetries : $retries}]
}

# The same point with a window four times as long, or "" when its retries are used up
proc ::actis::characterise::NextAttempt {context point} {
    set retry [dict get $point retry]
    if {$retry >= [RetryLimit $point]} {
        return ""
    }
    set corner [dict get $context corner_facts [dict get $point corner]]
    if {[PointKind $point] eq "zcap"} {
        return [CapacitancePoint $context [dict get $point arc] $corner [dict get $point edge] [expr {$retry + 1}]]
    }
    return [Point $context [dict get $point arc] $corner [dict get $point i] [dict get $point j] [dict get $point edge] \
        [dict get $point scale] [dict get $point divisor] [expr {$retry + 1}]]
}

# Progress of one stage of a run: points done of the total, transients and ngspice CPU time
# since the run began, and failed points. Quiet unless the context names a progress file.
proc ::actis::characterise::ProgressStart {stage total} {
    variable progress
    if {$stage eq "" || $total == 0} {
        set progress {}
        return
    }
    set progress [dict create stage $stage total $total done 0 failed 0 mark 0.1 last [clock milliseconds]]
}

proc ::actis::characterise::ProgressAdd {context done failed} {
    variable progress
    variable progressSeconds
    if {$progress eq "" || ![dict exists $context progress]} {
        return
    }
    dict incr progress done $done
    dict incr progress failed $failed
    set fraction [expr {double([dict get $progress done]) / [dict get $progress total]}]
    if {$fraction < [dict get $progress mark] || $fraction >= 1.0
            || [clock milliseconds] - [dict get $progress last] < 1000 * $progressSeconds} {
        return
    }
    dict set progress mark [expr {(floor($fraction * 10) + 1) / 10.0}]
    dict set progress last [clock milliseconds]
    ProgressLine $context ""
}

proc ::actis::characterise::ProgressEnd {context} {
    variable progress
    if {$progress ne "" && [dict exists $context progress]} {
        ProgressLine $context done
    }
    set progress {}
}

proc ::actis::characterise::ProgressLine {context state} {
    variable progress
    variable simulated
    set facts [dict get $context progress]
    set cpu [expr {$::actis::pool::cpuSeconds - [dict get $facts cpu_start]}]
    set done [dict get $progress done]
    set total [dict get $progress total]
    puts "actis characterise [dict get $facts label] [dict get $progress stage]: $done of $total points\
        ([expr {100 * $done / $total}]%), $simulated transients and [format %.1f $cpu] s ngspice CPU time so far,\
        [dict get $progress failed] failed[expr {$state eq "" ? "" : ", $state"}]"
    flush stdout
    set channel [open [dict get $facts file] a]
    puts $channel [join [list [dict get $progress stage] $done $total $simulated [format %.1f $cpu] \
        [dict get $progress failed] [expr {$state eq "done"}]] \t]
    close $channel
}

proc ::actis::characterise::PointId {point} {
    return [list [dict get $point arc] [dict get $point corner] [dict get $point i] [dict get $point j] [dict get $point edge]]
}

# Liberty tables of an output edge
proc ::actis::characterise::EdgeTables {outputEdge} {
    return [list cell_$outputEdge ${outputEdge}_transition]
}

# Tables that one transient of an arc gives. A disable arc has a delay only, because its output
# goes to high impedance.
proc ::actis::characterise::ArcTables {arc outputEdge} {
    if {[Disable $arc]} {
        return [list cell_$outputEdge]
    }
    return [EdgeTables $outputEdge]
}

proc ::actis::characterise::Disable {arc} {
    return [expr {[dict exists $arc timing_type] && [dict get $arc timing_type] eq "three_state_disable"}]
}

# Input edge of an arc that gives a table, "" when the arc gives no such table
proc ::actis::characterise::InputEdge {arc table} {
    set edges [expr {[dict exists $arc input_edges] ? [dict get $arc input_edges] : {rise fall}}]
    foreach edge $edges {
        if {$table in [ArcTables $arc [::actis::deck::output_edge $arc $edge]]} {
            return $edge
        }
    }
    return ""
}

# Result key of an entry. A disable delay does not depend on the load, so it is simulated in
# the first load column and read there for every column.
proc ::actis::characterise::ResultId {arc arcId cornerName i j edge} {
    if {[Disable $arc]} {
        set j 0
    }
    return [list $arcId $cornerName $i $j $edge]
}

# First state and input edge of a group for each output edge, whose runs set the time
# constants of that output edge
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

# Table values of one simulated transient in SI, by Liberty table name
proc ::actis::characterise::TableValues {context arc edge values} {
    lassign [EdgeTables [::actis::deck::output_edge $arc $edge]] delayTable transitionTable
    if {[Disable $arc]} {
        return [dict create $delayTable [dict get $values delay]]
    }
    return [dict create $delayTable [dict get $values delay] \
        $transitionTable [expr {[dict get $values transition] / [dict get $context derate]}]]
}

# Output time constant of one transient. Each edge keeps its own, because at 1.10 V
# and -40 C the rise of o2bb2ai_1 is several times slower than its fall.
proc ::actis::characterise::Tau {values} {
    return [expr {abs([dict get $values delay]) + [dict get $values transition]}]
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

        set cellFacts [dict get $facts cells $cell]
        set grid [CellGrid $plan $cell $cellFacts]
        dict set context grids $cell $grid
        dict for {pin pinFacts} [dict get $cellFacts pins] {
            if {[dict exists $pinFacts three_state_offset] && ![dict exists $plan grids $cell index_2]} {
                dict set context kit_offsets $cell [dict get $pinFacts three_state_offset]
            }
        }
        dict set context centre_i $cell [expr {[llength [dict get $grid index_1]] / 2}]
        dict set context centre_j $cell [expr {[llength [dict get $grid index_2]] / 2}]

        foreach arc [arcs_of_cell $cellFacts $cell] {
            dict set arc netlist $netlist
            dict set arc netlist_file [dict get $netlistFacts file]
            dict set arc ports [dict get $netlistFacts ports]
            dict set arc model [::actis::kit::link [dict get $options model]]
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

# Grid positions of the five probes: the centre, then the four corners
proc ::actis::characterise::Probes {context cell} {
    set last_i [expr {[llength [dict get $context grids $cell index_1]] - 1}]
    set last_j [expr {[llength [dict get $context grids $cell index_2]] - 1}]
    return [list [dict get $context centre_i $cell] [dict get $context centre_j $cell] \
        0 0 0 $last_j $last_i 0 $last_i $last_j]
}

# Grid positions of the halving test: the five probes and the midpoints of the grid's
# edges. The five probes alone missed the worst of inv_1, whose fast inputs at the
# centre load moved 1.5% between divisors 25 and 800 while the probes moved 0.3%.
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

# Main entry: returns dict with tables, pins, probes, steps, failures and counts
proc ::actis::characterise::run {plan netlist options} {
    variable simulated
    variable cellTransients
    variable cornerTransients
    variable cornerCost
    variable edges
    set simulated 0
    set cellTransients {}
    set cornerTransients {}
    set cornerCost {}
    set startCpu $::actis::pool::cpuSeconds
    set context [context $plan $netlist $options]
    if {[dict exists $options progress_file]} {
        set path [dict get $options progress_file]
        dict set context progress [dict create label "[dict get $plan name]/$netlist" file $path cpu_start $startCpu]
        set channel [open $path w]
        puts $channel [join {stage points_done points_total transients cpu_s failed final} \t]
        close $channel
    }
    set arcIds [dict get $context arc_ids]
    set corners [dict get $context corners]
    set groups {}
    foreach arcId $arcIds {
        dict lappend groups [GroupKey [dict get $context arcs $arcId]] $arcId
    }

    # Output capacitance of three-state cells with the driver off, which their load index counts
    set capacitance [Capacitances $context $netlist]
    set context [dict get $capacitance context]
    set failures [dict get $capacitance failures]

    # First runs of each group's first state on a 3 x 3 lattice, for the time constants
    set lattice [Lattice $context $groups]
    set scales [dict get $lattice scales]
    set failures [dict merge $failures [dict get $lattice failures]]

    # Step of each cell and corner: from the plan's step study where it has one, checked by
    # halving at the centre, and from the halving test everywhere else
    set planSteps [expr {[dict exists $plan steps $netlist] ? [dict get $plan steps $netlist] : {}}]
    set study [StepStudy $context $groups $scales $planSteps]
    set check [StepCheck $context $groups $scales $planSteps]
    set steps [merge_steps [dict get $check divisors] [dict get $study divisors]]
    dict set study rows [concat [dict get $study rows] [dict get $check rows]]
    set failures [dict merge $failures [dict get $study failures] [dict get $check failures]]

    # Probes of every side state at the chosen step
    set points {}
    foreach arcId $arcIds {
        set arc [dict get $context arcs $arcId]
        set cell [dict get $arc cell]
        foreach corner $corners {
            set cornerName [dict get $corner name]
            if {![dict exists $steps $cell $cornerName] || ![dict exists $scales [GroupKey $arc] $cornerName]} {
                continue
            }
            foreach {i j} [Probes $context $cell] {
                foreach edge [dict get $arc input_edges] {
                    lappend points [ScaledPoint $context $scales $arcId $corner $i $j $edge [dict get $steps $cell $cornerName]]
                }
            }
        }
    }
    set outcome [RunPoints $context $points "probes"]
    set results [dict get $outcome results]
    set failures [dict merge $failures [dict get $outcome failures]]

    # Side states to keep, per group, corner and input edge
    set probeRows {}
    set kept {}
    dict for {groupKey members} $groups {
        set probes [Probes $context [lindex $groupKey 0]]
        foreach corner $corners {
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
                    lappend probeRows [list $cornerName {*}$groupKey [dict get $context arcs $arcId state_name] \
                        $outputEdge $keep [dict get $selection margins $arcId]]
                }
            }
        }
    }

    # Full grids of the kept states and edges
    set points [KeptPoints $context $kept $scales $steps 0]
    set outcome [RunPoints $context $points "tables"]
    set results [dict merge $results [dict get $outcome results]]
    set failures [dict merge $failures [dict get $outcome failures]]

    set tableRows [TableRows $context $groups $kept $corners $results]
    set pinRows [PinRows $context $arcIds $corners $results]

    # Interval centres at held-out corners, where the fitted libraries are read between entries, and
    # at the corners of the training study, whose folds are judged the same way
    set heldOut {}
    dict for {cornerName pairs} $kept {
        if {[dict get $context corner_facts $cornerName role] in {heldout study}} {
            dict set heldOut $cornerName $pairs
        }
    }
    set points [KeptPoints $context $heldOut $scales $steps 0.5]
    set outcome [RunPoints $context $points "interval centres"]
    set results [dict merge $results [dict get $outcome results]]
    set failures [dict merge $failures [dict get $outcome failures]]
    set centreRows [TableRows $context $groups $heldOut $corners $results 0.5]

    return [dict create tables $tableRows centres $centreRows pins $pinRows probes $probeRows steps [dict get $study rows] \
        failures $failures transients $simulated cell_transients $cellTransients corner_transients $cornerTransients corner_cost [CornerCosts] cpu [expr {$::actis::pool::cpuSeconds - $startCpu}] \
        peak_kb $::actis::pool::peakKb grids [dict get $context grids] \
        context $context results $results kept $kept scales $scales steps_chosen $steps groups $groups]
}

# The halving test alone at every cell and corner of one netlist, for the plan's step block.
# Returns divisors {CELL {CORNER DIVISOR}}, report rows, failures, transients and CPU time.
proc ::actis::characterise::step_study {plan netlist options} {
    variable simulated
    set simulated 0
    set startCpu $::actis::pool::cpuSeconds
    set context [context $plan $netlist $options]
    set groups {}
    foreach arcId [dict get $context arc_ids] {
        dict lappend groups [GroupKey [dict get $context arcs $arcId]] $arcId
    }
    set capacitance [Capacitances $context $netlist]
    set context [dict get $capacitance context]
    set lattice [Lattice $context $groups]
    set study [StepStudy $context $groups [dict get $lattice scales]]
    return [dict create divisors [dict get $study divisors] rows [dict get $study rows] \
        failures [dict merge [dict get $capacitance failures] [dict get $lattice failures] [dict get $study failures]] \
        transients $simulated cpu [expr {$::actis::pool::cpuSeconds - $startCpu}]]
}

# Output capacitance of every three-state output at every corner with the driver off, as the
# mean charge over swing of a rising and a falling output ramp. Each state of the other inputs
# is measured, and the largest is written, because that is the load a disabled driver puts on
# another driver's net. Where the load index comes from the kit, its values are the kit's
# external loads (its timing index less the kit's own offset) plus the largest capacitance over
# the corners that are not held out. The kit netlist is the kit's own circuit, so on it a capacitance at the nominal
# corner with the other inputs low more than 10% from the kit's offset stops the run.
proc ::actis::characterise::Capacitances {context netlist} {
    set measured [MeasureCapacitances $context [dict get $context corners] "output capacitance"]
    set context [dict get $measured context]
    set failures [dict get $measured failures]
    set nominal [::actis::kit::nominal_corner [dict get [lindex [dict get $context corners] 0] process]]
    dict for {cell offset} [expr {[dict exists $context kit_offsets] ? [dict get $context kit_offsets] : {}}] {
        if {[dict size $failures] > 0 && ![dict exists $context zcap_low $cell $nominal]} {
            continue
        }
        dict set context grids $cell index_2 [ZLoadIndex $context $cell $netlist $nominal $offset]
    }
    return [dict create context $context failures $failures]
}

# Load index of a three-state cell from the kit's: its external loads plus the largest output
# capacitance over the corners, because the capacitance grows with temperature and the smallest
# entry must keep a positive external load at every corner
proc ::actis::characterise::ZLoadIndex {context cell netlist nominal offset} {
    variable zcapLimit
    set scale [dict get $context units load]
    if {![dict exists $context zcap_low $cell $nominal]} {
        error "$cell: netlist $netlist has no corner $nominal, where the output capacitance is held to the kit's load index offset"
    }
    set low [expr {[dict get $context zcap_low $cell $nominal] / $scale}]
    if {$netlist eq "kit" && abs($low - $offset) > $zcapLimit * $offset} {
        error "$cell: output capacitance with the driver off and the other inputs low at $nominal is [format %.5g $low], the kit's load index offset [format %.5g $offset], more than [expr {round($zcapLimit * 100)}]% apart"
    }
    # Held-out corners are left out, so that no grid rests on their runs; a held-out corner whose
    # capacitance is larger fails at its first entry
    set training {}
    dict for {cornerName value} [dict get $context zcap $cell] {
        if {![dict exists $context corner_facts $cornerName role] || [dict get $context corner_facts $cornerName role] ne "heldout"} {
            lappend training $value
        }
    }
    if {[llength $training] == 0} {
        error "$cell: netlist $netlist has no corner outside the held-out ones to set the load index"
    }
    set largest [expr {[::tcl::mathfunc::max {*}$training] / $scale}]
    return [lmap value [dict get $context grids $cell index_2] {
        format %.7g [expr {$value - $offset + $largest}]
    }]
}

# Output capacitance of every three-state cell at the given corners, from each of its disable
# states. Sets in the context zcap (the largest mean over the states), zcap_low (the mean with
# every other input low) and zcap_edges (the largest rising and falling values), and returns it
# with the failures.
proc ::actis::characterise::MeasureCapacitances {context corners {stage ""}} {
    set byCell {}
    foreach arcId [dict get $context arc_ids] {
        set arc [dict get $context arcs $arcId]
        if {[Disable $arc]} {
            dict lappend byCell [dict get $arc cell] $arcId
        }
    }
    if {[dict size $byCell] == 0} {
        return [dict create context $context failures {}]
    }
    set points {}
    dict for {cell arcIds} $byCell {
        foreach arcId $arcIds {
            foreach corner $corners {
                foreach edge {rise fall} {
                    lappend points [CapacitancePoint $context $arcId $corner $edge 0]
                }
            }
        }
    }
    set outcome [RunPoints $context $points $stage]
    set results [dict get $outcome results]
    dict for {cell arcIds} $byCell {
        foreach corner $corners {
            set cornerName [dict get $corner name]
            set vdd [dict get $corner supply]
            set states {}
            foreach arcId $arcIds {
                set rise [list $arcId $cornerName zcap zcap rise]
                set fall [list $arcId $cornerName zcap zcap fall]
                if {![dict exists $results $rise] || ![dict exists $results $fall]} {
                    continue
                }
                set riseCap [expr {-[dict get $results $rise values charge] / $vdd}]
                set fallCap [expr {[dict get $results $fall values charge] / $vdd}]
                if {$riseCap <= 0 || $fallCap <= 0} {
                    error "$cell at $cornerName: output charge over swing with the driver off is not positive (rise $riseCap F, fall $fallCap F)"
                }
                set low [expr {[lsearch -exact [dict values [dict get $context arcs $arcId state]] 1] < 0}]
                lappend states [list $riseCap $fallCap $low]
            }
            if {[llength $states] != [llength $arcIds]} {
                continue
            }
            set context [SetCapacitance $context $cell $cornerName $states]
        }
    }
    return [dict create context $context failures [dict get $outcome failures]]
}

# Capacitance figures of one cell and corner from its states, each {rise fall low}
proc ::actis::characterise::SetCapacitance {context cell cornerName states} {
    set largest ""
    set largestRise ""
    set largestFall ""
    foreach state $states {
        lassign $state riseCap fallCap low
        set mean [expr {($riseCap + $fallCap) / 2.0}]
        if {$largest eq "" || $mean > $largest} {
            set largest $mean
        }
        if {$largestRise eq "" || $riseCap > $largestRise} {
            set largestRise $riseCap
        }
        if {$largestFall eq "" || $fallCap > $largestFall} {
            set largestFall $fallCap
        }
        if {$low} {
            dict set context zcap_low $cell $cornerName $mean
        }
    }
    dict set context zcap $cell $cornerName $largest
    dict set context zcap_edges $cell $cornerName [list $largestRise $largestFall]
    return $context
}

# Runs the first state of each group for each output edge at the 3 x 3 lattice of grid
# positions, with first-guess windows. Returns scales {GROUP {CORNER {OUTPUT_EDGE {SLEW LOAD TAU ...}}}}
# for every group, corner and output edge whose nine runs all passed, and the failures.
proc ::actis::characterise::Lattice {context groups} {
    set points {}
    dict for {groupKey members} $groups {
        set cell [lindex $groupKey 0]
        foreach corner [dict get $context corners] {
            foreach {arcId edge} [Representatives $context $members] {
                foreach {i j} [StepProbes $context $cell] {
                    lappend points [Point $context $arcId $corner $i $j $edge {} 1 0]
                }
            }
        }
    }
    set outcome [RunPoints $context $points "lattice"]
    set gathered {}
    dict for {id entry} [dict get $outcome results] {
        lassign $id arcId cornerName i j edge
        set arc [dict get $context arcs $arcId]
        set grid [dict get $context grids [dict get $arc cell]]
        dict lappend gathered [list [GroupKey $arc] $cornerName [::actis::deck::output_edge $arc $edge]] \
            [lindex [dict get $grid index_1] $i] [lindex [dict get $grid index_2] $j] [Tau [dict get $entry values]]
    }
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

# Points of every kept state and edge at one corner of the plan: each grid entry
# (offset 0) or the centre of each interval (offset 0.5)
proc ::actis::characterise::KeptPoints {context kept scales steps offset} {
    set points {}
    foreach corner [dict get $context corners] {
        set cornerName [dict get $corner name]
        if {![dict exists $kept $cornerName]} {
            continue
        }
        foreach pair [dict get $kept $cornerName] {
            lassign $pair arcId edge
            set cell [dict get $context arcs $arcId cell]
            if {![dict exists $steps $cell $cornerName] || ![dict exists $scales [GroupKey [dict get $context arcs $arcId]] $cornerName]} {
                continue
            }
            set count_i [expr {[llength [dict get $context grids $cell index_1]] - 2 * $offset}]
            set count_j [expr {[llength [dict get $context grids $cell index_2]] - 2 * $offset}]
            # Disable delays are direct at every corner and read in the first load column
            if {[Disable [dict get $context arcs $arcId]]} {
                if {$offset} {
                    continue
                }
                set count_j 1
            }
            for {set i 0} {$i < $count_i} {incr i} {
                for {set j 0} {$j < $count_j} {incr j} {
                    set position_i [expr {$offset ? "$i.5" : $i}]
                    set position_j [expr {$offset ? "$j.5" : $j}]
                    lappend points [ScaledPoint $context $scales $arcId $corner $position_i $position_j $edge \
                        [dict get $steps $cell $cornerName]]
                }
            }
        }
    }
    return $points
}

# Step of each cell and corner from the halving test: the first divisor pair at which
# halving the step moves no delay or slew of the first side state of each group by
# more than a tenth of the arc bound, at the nine lattice positions and both edges. Returns divisors {CELL {CORNER DIVISOR}},
# report rows and failures.
proc ::actis::characterise::StepStudy {context groups scales {skip {}}} {
    variable divisors
    variable edges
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
                        lappend points [ScaledPoint $context $scales $arcId $corner $i $j $edge $divisor]
                    }
                }
            }
            set outcome [RunPoints $context $points "step test at divisor $divisor"]
            dict for {id entry} [dict get $outcome results] {
                lassign $id arcId cornerName
                set cell [dict get $context arcs $arcId cell]
                dict set runs $divisor [list $cell $cornerName] $id [dict get $entry values]
            }
            set failures [dict merge $failures [dict get $outcome failures]]
        }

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
    foreach key $open {
        lassign $key cell cornerName
        set finest [lindex $divisors end]
        dict set failures "$cell@$cornerName step" "halving the step at divisor $finest still moves a delay or slew by more than a tenth of the arc bound"
        lappend rows [list $cornerName $cell $finest "" "not converged"]
    }
    return [dict create divisors $chosen rows $rows failures $failures]
}

# The plan's step divisors, each checked at the centre of the grid: the first state of every
# group, both output edges, at the divisor and at twice it must agree within a tenth of the arc
# bound. A divisor that no longer holds fails its cell and corner, so the step study must be run
# again. Returns divisors {CELL {CORNER DIVISOR}}, report rows and failures.
proc ::actis::characterise::StepCheck {context groups scales planSteps} {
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
    set runs {}
    set failures {}
    foreach factor {1 2} {
        set points {}
        dict for {key pairs} $tests {
            lassign $key cell cornerName
            set divisor [expr {$factor * [dict get $planSteps $cell $cornerName]}]
            foreach {arcId edge} $pairs {
                lappend points [ScaledPoint $context $scales $arcId [dict get $context corner_facts $cornerName] \
                    [dict get $context centre_i $cell] [dict get $context centre_j $cell] $edge $divisor]
            }
        }
        set outcome [RunPoints $context $points "step check at the plan's divisors times $factor"]
        dict for {id entry} [dict get $outcome results] {
            lassign $id arcId cornerName
            dict set runs $factor [list [dict get $context arcs $arcId cell] $cornerName] $id [dict get $entry values]
        }
        set failures [dict merge $failures [dict get $outcome failures]]
    }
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

# Divisors by cell and corner from the plan's check and from the halving test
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

# Worst relative change between two steps over every probe of one cell and corner,
# and whether every change lies within a tenth of the arc bound; "" if a probe is missing
proc ::actis::characterise::HalvingChange {runs coarse fine key} {
    variable halvingFraction
    variable halvingFloor
    if {![dict exists $runs $coarse $key] || ![dict exists $runs $fine $key]} {
        return ""
    }
    set coarseRuns [dict get $runs $coarse $key]
    set fineRuns [dict get $runs $fine $key]
    if {[dict size $coarseRuns] != [dict size $fineRuns]} {
        return ""
    }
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

# Picks the slowest states for one input edge at the probes, on the two tables of
# the output edge it gives, and the margin by which each dropped state missed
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

# Selection among states that give the same output edge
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
            dict set worst $arcId $i,$j [TableValues $context [dict get $context arcs $arcId] $edge [dict get $results $id values]]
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
    set first [dict get $context arcs [lindex $members 0]]
    set tables [ArcTables $first [::actis::deck::output_edge $first $edge]]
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

# Slowest kept state of a group at one corner, entry and table: value and state name;
# "" when a kept state has no result there
proc ::actis::characterise::Slowest {context members kept cornerName i j table results} {
    set slowest ""
    set which ""
    set keptHere [expr {[dict exists $kept $cornerName] ? [dict get $kept $cornerName] : {}}]
    foreach arcId $members {
        set arc [dict get $context arcs $arcId]
        set edge [InputEdge $arc $table]
        if {$edge eq "" || [list $arcId $edge] ni $keptHere} {
            continue
        }
        set id [ResultId $arc $arcId $cornerName $i $j $edge]
        if {![dict exists $results $id]} {
            return ""
        }
        set value [dict get [TableValues $context $arc $edge [dict get $results $id values]] $table]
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

# Table rows of every entry (offset 0) or of every interval centre (offset 0.5, positions i.5 and j.5)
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
                        set slowest [Slowest $context $members $kept $cornerName $position_i $position_j $table $results]
                        if {$slowest eq ""} {
                            continue
                        }
                        lassign $slowest value which
                        lappend rows [list $cornerName $cell $output $pin $sense $table $position_i $position_j \
                            [format %.10g [IndexValue [dict get $grid index_1] $position_i]] [format %.10g [IndexValue [dict get $grid index_2] $position_j]] \
                            [format %.6g [expr {$value / [dict get $units time]}]] $which]
                    }
                }
            }
        }
    }
    return $rows
}

# Pin capacitance, charge over swing at the centre probe, the largest over side states and
# arcs for each input edge (a three-state enable pin has its rise from the disable arcs and
# its fall from the enable arcs), and the output capacitance of three-state cells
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
    foreach key [dict keys $largest] {
        if {![dict exists $largest $key rise] || ![dict exists $largest $key fall]} {
            dict unset largest $key
            continue
        }
        dict set largest $key [list [dict get $largest $key rise] [dict get $largest $key fall]]
    }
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
    if {[dict exists $context zcap_edges]} {
        dict for {cell byCorner} [dict get $context zcap_edges] {
            set output ""
            foreach arcId $arcIds {
                if {[dict get $context arcs $arcId cell] eq $cell} {
                    set output [dict get $context arcs $arcId output]
                    break
                }
            }
            foreach corner $corners {
                set cornerName [dict get $corner name]
                if {![dict exists $byCorner $cornerName]} {
                    continue
                }
                lassign [dict get $byCorner $cornerName] riseCap fallCap
                set scale [dict get $units load]
                lappend rows [list $cornerName $cell $output [format %.6g [expr {$riseCap / $scale}]] \
                    [format %.6g [expr {$fallCap / $scale}]] [format %.6g [expr {[dict get $context zcap $cell $cornerName] / $scale}]]]
            }
        }
    }
    return $rows
}
