# Point engine of the characteriser

namespace eval ::actis::points {
    namespace export register kind arc_kind point scaled_point first_settle run id name \
        index_value group_key reset counts watch tables result_id table_values judge_transient \
        chunk_sizes longest_first

    # Hooks of each arc kind
    variable kinds {}

    # First guess of an output time constant
    variable firstTau 0.25e-9
    variable settleFactor 3.0
    variable retryFactor 4.0
    variable retries 3

    # A first guess starts at 0.75 ns. The slow tail of an hvt pull-up at 1.10 V, -40 C and
    # the largest load was still 5% short of the rail after 48 ns, so it gets two more.
    variable firstRetries 5
    variable settleTolerance 0.02

    # Points of one deck at most. An arc's points go into as few decks as this allows, of
    # equal size, so that no deck of a few points pays a model load of its own.
    variable sessionPoints 600

    # Transients longer than this many steps are refused, not run
    variable maxSteps 200000

    # Counts of a run
    variable simulated 0
    variable cellTransients {}
    variable cornerTransients {}

    # A resolved point costs its short windows too, whether it ran now or came from the cache.
    variable cornerCost {}

    # A progress line is printed at each tenth of a stage's points, and no closer than this.
    variable progressSeconds 30
    variable progress {}
}

# Arc kinds

proc ::actis::points::register {name table} {
    variable kinds
    dict set kinds $name $table
}

proc ::actis::points::kind {name} {
    variable kinds
    if {![dict exists $kinds $name]} {
        error "arc kind '$name' has no table"
    }
    return [dict get $kinds $name]
}

proc ::actis::points::arc_kind {arc} {
    variable kinds
    set type [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : "combinational"}]
    dict for {name table} $kinds {
        if {[dict exists $table timing_type] && [dict get $table timing_type] eq $type} {
            return $name
        }
    }
    error "timing_type '$type' has no arc kind"
}

proc ::actis::points::Hook {name field} {
    set table [kind $name]
    if {![dict exists $table $field]} {
        error "arc kind '$name' has no $field"
    }
    return [dict get $table $field]
}

proc ::actis::points::OptionalHook {name field} {
    set table [kind $name]
    return [expr {[dict exists $table $field] ? [dict get $table $field] : ""}]
}

proc ::actis::points::PointKind {point} {
    return [expr {[dict exists $point kind] ? [dict get $point kind] : "combinational"}]
}

# Tables that one transient of an arc gives
proc ::actis::points::tables {arc outputEdge} {
    return [{*}[Hook [arc_kind $arc] tables] $arc $outputEdge]
}

# Result key of a table entry
proc ::actis::points::result_id {arc arcId cornerName i j edge} {
    return [{*}[Hook [arc_kind $arc] result_id] $arcId $cornerName $i $j $edge]
}

# Table values of one transient in SI, by Liberty table name
proc ::actis::points::table_values {context arc edge values} {
    return [{*}[Hook [arc_kind $arc] table_values] $context $arc $edge $values]
}

# Combinational arcs

proc ::actis::points::EdgeTables {arc outputEdge} {
    return [list cell_$outputEdge ${outputEdge}_transition]
}

proc ::actis::points::EntryId {arcId cornerName i j edge} {
    return [list $arcId $cornerName $i $j $edge]
}

proc ::actis::points::DelayAndTransition {context arc edge values} {
    lassign [EdgeTables $arc [::actis::deck::output_edge $arc $edge]] delayTable transitionTable
    return [dict create $delayTable [dict get $values delay] \
        $transitionTable [expr {[dict get $values transition] / [dict get $context derate]}]]
}

proc ::actis::points::OutputSettled {context point values} {
    variable settleTolerance
    set arc [dict get $context arcs [dict get $point arc]]
    set vdd [dict get $point vdd]
    set rail [expr {[::actis::deck::output_edge $arc [dict get $point edge]] eq "rise" ? $vdd : 0.0}]
    if {abs([dict get $values level] - $rail) > $settleTolerance * $vdd} {
        return "output [dict get $values level] V is not within [expr {$settleTolerance * 100}]% of the $rail V rail"
    }
    return ""
}

::actis::points::register combinational {
    timing_type combinational
    tables ::actis::points::EdgeTables
    result_id ::actis::points::EntryId
    table_values ::actis::points::DelayAndTransition
    columns all
    judge ::actis::points::judge_transient
    settled ::actis::points::OutputSettled
}

# Points

# Index value at a grid position, where a half position is the midpoint of its interval
proc ::actis::points::index_value {index position} {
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

proc ::actis::points::group_key {arc} {
    return [list [dict get $arc cell] [dict get $arc output] [dict get $arc pin] [dict get $arc sense]]
}

# Window after the input ramp of a first guess
proc ::actis::points::first_settle {retry} {
    variable settleFactor
    variable retryFactor
    variable firstTau
    return [expr {$settleFactor * $firstTau * pow($retryFactor, $retry)}]
}

# The window is a few of the point's own time constants (scale, "" for a first guess), and
# the step is scale / divisor.
proc ::actis::points::point {context arcId corner i j edge scale divisor retry} {
    variable settleFactor
    variable retryFactor
    set arc [dict get $context arcs $arcId]
    set grid [dict get $context grids [dict get $arc cell]]
    set units [dict get $context units]
    set slew [expr {[index_value [dict get $grid index_1] $i] * [dict get $units time]}]
    set load [::actis::three_state::external_load $context $arc [dict get $corner name] $j \
        [expr {[index_value [dict get $grid index_2] $j] * [dict get $units load]}]]
    set tfull [expr {$slew * [dict get $context full_swing $edge]}]

    if {$scale eq ""} {
        set settle [first_settle $retry]
        set step [expr {$settle / 400.0}]
    } else {
        set settle [expr {$settleFactor * $scale * pow($retryFactor, $retry)}]
        set step [expr {$scale / $divisor}]
    }
    set t1 20e-12
    return [dict create arc $arcId corner [dict get $corner name] i $i j $j edge $edge \
        kind [arc_kind $arc] output_edge [::actis::deck::output_edge $arc $edge] scale $scale divisor $divisor retry $retry \
        vdd [dict get $corner supply] temperature [dict get $corner temperature] \
        load_f $load tfull $tfull t1 $t1 tstop [expr {$t1 + $tfull + $settle}] step $step]
}

# Point whose time constant is read off its group's lattice of first runs
proc ::actis::points::scaled_point {context scales arcId corner i j edge divisor} {
    set arc [dict get $context arcs $arcId]
    set lattice [dict get $scales [group_key $arc] [dict get $corner name] [::actis::deck::output_edge $arc $edge]]
    set grid [dict get $context grids [dict get $arc cell]]
    set scale [TimeScale $lattice [index_value [dict get $grid index_1] $i] [index_value [dict get $grid index_2] $j]]
    return [point $context $arcId $corner $i $j $edge $scale $divisor 0]
}

# Time constant at a slew and load, interpolated in the logarithms of all three
# between the 3 x 3 lattice {slew load value ...} around it
proc ::actis::points::TimeScale {lattice slew load} {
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

proc ::actis::points::id {point} {
    return [list [dict get $point arc] [dict get $point corner] [dict get $point i] [dict get $point j] [dict get $point edge]]
}

proc ::actis::points::name {context point} {
    set named [OptionalHook [PointKind $point] name]
    if {$named ne ""} {
        return [{*}$named $context $point]
    }
    set arc [dict get $context arcs [dict get $point arc]]
    return "[dict get $arc cell]/[dict get $arc output]/[dict get $arc state_name]@[dict get $point corner]\[[dict get $point i],[dict get $point j]\] input [dict get $point edge]"
}

# Judging

# Verdict (ok, retry or fail) and reason
proc ::actis::points::Judge {point values} {
    foreach key {temper supply} {
        if {![dict exists $values $key] || ![::actis::tsv::is_number [dict get $values $key]]} {
            return [list fail "$key not printed"]
        }
    }
    return [{*}[Hook [PointKind $point] judge] $point $values]
}

# Crossings and numbers
proc ::actis::points::judge_transient {point values} {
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

# Temperature and supply of the corner
proc ::actis::points::RunMismatch {point values} {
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

proc ::actis::points::Settled {context point values} {
    return [{*}[Hook [PointKind $point] settled] $context $point $values]
}

# Running

# Points through the cache and the pool, retried at four times the window
proc ::actis::points::run {context points {stage ""}} {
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

        # Decks and cache keys
        foreach point $pending {
            set arcId [dict get $point arc]
            if {[dict get $point tstop] / [dict get $point step] > $maxSteps} {
                dict set failures [name $context $point] \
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

        # Cache lookups
        set pending {}
        foreach point $accepted block $blocks key [::actis::cache::digests $keyTexts] {
            set arcId [dict get $point arc]
            dict set point key $key
            set cached [::actis::cache::lookup $key]

            # A window known to be too short goes straight to the longer one. The last attempt
            # is never recorded, so a point that fails is simulated again.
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
                dict set results [id $point] [dict create point $point values $cached]
                ProgressAdd $context 1 0
                continue
            }
            dict lappend byArc $arcId [list $point $block]
        }

        # Jobs of one arc each, in equal chunks
        set costs {}
        dict for {arcId entries} $byArc {
            set first 0
            foreach size [chunk_sizes [llength $entries] $sessionPoints] {
                set chunk [lrange $entries $first [expr {$first + $size - 1}]]
                set jobId "$arcId.r$round.$first"
                set blocks {}
                set members {}
                set index 0
                set steps 0.0
                foreach entry $chunk {
                    lassign $entry point block
                    set pointId p$index
                    incr index
                    lappend blocks [string map [list @ID@ $pointId] $block]
                    lappend members $pointId $point
                    set steps [expr {$steps + [dict get $point tstop] / [dict get $point step]}]
                }
                lappend costs [list $steps [llength $jobs]]
                lappend jobs [list $jobId [::actis::deck::assemble [dict get $context headers $arcId] $blocks]]
                dict set jobPoints $jobId $members
                incr first $size
            }
        }
        if {[llength $jobs] == 0} {
            continue
        }

        # Longest first by time steps, so that a round ends on short runs. Every result is
        # merged in job order below, so the order of runs changes no value.
        set jobs [lmap position [longest_first $costs] {lindex $jobs $position}]

        # Each job is judged as it ends, for the progress lines, and merged in job order
        # afterwards, so that results and retries come out the same whatever finished first.
        variable jobOutcomes {}
        ::actis::pool::run $jobs [dict get $context jobs] [dict get $context run_folder] \
            [list ::actis::points::JobDone $context $jobPoints] [dict get $context links]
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

# Sizes of the fewest decks of at most limit points, as equal as whole points allow
proc ::actis::points::chunk_sizes {count limit} {
    if {$count <= 0} {
        return {}
    }
    set chunks [expr {($count + $limit - 1) / $limit}]
    set small [expr {$count / $chunks}]
    set sizes {}
    for {set chunk 0} {$chunk < $chunks} {incr chunk} {
        lappend sizes [expr {$small + ($chunk < $count % $chunks)}]
    }
    return $sizes
}

# Positions of costs {{STEPS POSITION} ...}, most steps first and ties in their given order
proc ::actis::points::longest_first {costs} {
    return [lmap cost [lsort -real -decreasing -index 0 $costs] {lindex $cost 1}]
}

# Results, failures and retries of one finished job
proc ::actis::points::JobDone {context jobPoints jobId output} {
    variable simulated
    variable jobOutcomes
    variable cellTransients
    variable cornerTransients
    set members [dict get $jobPoints $jobId]
    set results {}
    set failures {}
    set again {}
    set parsed [::actis::deck::parse_output [dict get $output stdout] [dict get $output stderr]]
    set runErrors [dict get $parsed errors]
    if {[dict get $output exit] ne "0"} {
        lappend runErrors "ngspice exit status [dict get $output exit]"
    }

    # Derived values of each kind
    dict for {pointId point} $members {
        set derive [OptionalHook [PointKind $point] values]
        if {$derive ne "" && [dict exists $parsed points $pointId]} {
            dict set parsed points $pointId [{*}$derive [dict get $parsed points $pointId]]
        }
    }

    # Counts and whole-run checks
    dict for {pointId point} $members {
        incr simulated
        dict incr cellTransients [dict get $context arcs [dict get $point arc] cell]
        dict incr cornerTransients [list [dict get $point corner] [expr {[string match *.5 [dict get $point i]] ? "centres" : "tables"}]]
        if {[dict exists $parsed points $pointId]} {
            set values [dict get $parsed points $pointId]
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

    # Verdict of each point
    dict for {pointId point} $members {
        set pointName [name $context $point]
        if {[llength $runErrors] > 0} {
            dict set failures $pointName "run failed: [join $runErrors {; }]"
            continue
        }
        if {![dict exists $parsed points $pointId]} {
            dict set failures $pointName "no result printed"
            continue
        }
        set values [dict get $parsed points $pointId]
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
                dict set results [id $point] [dict create point $point values $values]
            }
            retry {
                set next [NextAttempt $context $point]
                if {$next ne ""} {
                    ::actis::cache::store_short [dict get $point key]
                    lappend again $next
                } else {
                    dict set failures $pointName "$reason after [RetryLimit $point] retries (stop time [format %.3g [dict get $point tstop]] s)"
                }
            }
            fail {
                dict set failures $pointName $reason
            }
        }
    }
    dict set jobOutcomes $jobId [dict create results $results failures $failures retries $again]
    ProgressAdd $context [expr {[dict size $results] + [dict size $failures]}] [dict size $failures]
}

# Retries

# A first guess gets more, because its window has further to grow
proc ::actis::points::RetryLimit {point} {
    variable retries
    variable firstRetries
    return [expr {[dict get $point scale] eq "" ? $firstRetries : $retries}]
}

# The same point with a window four times as long, or "" when its retries are used up
proc ::actis::points::NextAttempt {context point} {
    set retry [dict get $point retry]
    if {$retry >= [RetryLimit $point]} {
        return ""
    }
    set corner [dict get $context corner_facts [dict get $point corner]]
    set again [OptionalHook [PointKind $point] next]
    if {$again ne ""} {
        return [{*}$again $context $point $corner [expr {$retry + 1}]]
    }
    return [point $context [dict get $point arc] $corner [dict get $point i] [dict get $point j] [dict get $point edge] \
        [dict get $point scale] [dict get $point divisor] [expr {$retry + 1}]]
}

# Costs and counts

proc ::actis::points::reset {} {
    variable simulated 0
    variable cellTransients {}
    variable cornerTransients {}
    variable cornerCost {}
}

# Transients in all, by cell and by corner, and point costs
proc ::actis::points::counts {} {
    variable simulated
    variable cellTransients
    variable cornerTransients
    return [dict create transients $simulated cell_transients $cellTransients \
        corner_transients $cornerTransients corner_cost [CornerCosts]]
}

# A point is costed once a cache key, because stages share points (a probe is also a step-test
# point). An entry stored before costs were recorded counts as unknown.
proc ::actis::points::AddCost {point transients} {
    variable cornerCost
    set costKind [expr {$transients eq "" ? "unknown" : [string match *.5 [dict get $point i]] ? "centres" : "tables"}]
    dict set cornerCost [dict get $point key] [list [dict get $point corner] $costKind [expr {$transients eq "" ? 1 : $transients}]]
}

# Transients by {CORNER tables|centres|unknown}
proc ::actis::points::CornerCosts {} {
    variable cornerCost
    set totals {}
    foreach {key record} $cornerCost {
        lassign $record corner costKind transients
        dict incr totals [list $corner $costKind] $transients
    }
    return $totals
}

# Progress

# Progress file of a run, with its header line
proc ::actis::points::watch {context label path cpuStart} {
    dict set context progress [dict create label $label file $path cpu_start $cpuStart]
    set channel [open $path w]
    puts $channel [join {stage points_done points_total transients cpu_s failed final} \t]
    close $channel
    return $context
}

# Progress is quiet unless the context names a progress file.
proc ::actis::points::ProgressStart {stage total} {
    variable progress
    if {$stage eq "" || $total == 0} {
        set progress {}
        return
    }
    set progress [dict create stage $stage total $total done 0 failed 0 mark 0.1 last [clock milliseconds]]
}

proc ::actis::points::ProgressAdd {context done failed} {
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

proc ::actis::points::ProgressEnd {context} {
    variable progress
    if {$progress ne "" && [dict exists $context progress]} {
        ProgressLine $context done
    }
    set progress {}
}

proc ::actis::points::ProgressLine {context state} {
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
