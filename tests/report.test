# The report's histograms, medians and percentiles, and the files it reads

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set scratch [makeDirectory report_cases]

test histogram-hand {counts of a small table, edges included in the upper bin and the overflow bin last} -body {
    # errors 0.1 0.25 0.3 0.99 1.0 2.5 7: bins [0,0.25) [0.25,0.5) [0.5,1) [1,2) and >=2
    ::actis::report::histogram {0.1 0.25 0.3 0.99 1.0 2.5 7} {0 0.25 0.5 1 2}
} -result {1 2 1 1 2}

test histogram-order {the counts do not depend on the order of the values} -body {
    ::actis::report::histogram {7 2.5 1.0 0.99 0.3 0.25 0.1} {0 0.25 0.5 1 2}
} -result {1 2 1 1 2}

test histogram-garbled {a value that is not a number, or one below the first edge, fails} -body {
    list [catch {::actis::report::histogram {0.1 x} {0 1}} message] $message \
        [catch {::actis::report::histogram {-0.1} {0 1}} message] $message
} -result {1 {report: 'x' is not a number} 1 {report: -0.1 lies below the first bin, 0}}

test median-hand {the median of an odd and of an even count, unsorted} -body {
    list [::actis::report::median {3 1 2}] [::actis::report::median {4 1 3 2}]
} -result {2 2.5}

test percentile-hand {the nearest-rank 95th percentile of 20 values is the 19th, of 21 the 20th} -body {
    set twenty {}
    for {set k 20} {$k >= 1} {incr k -1} {
        lappend twenty $k
    }
    list [::actis::report::percentile $twenty 95] [::actis::report::percentile [concat $twenty 21] 95] [::actis::report::percentile {5} 95]
} -result {19 20 5}

test summary-hand {count, median, 95th percentile, worst and the points within the limit} -body {
    ::actis::report::summary {0.5 1.5 1.0 0.2} 1.0
} -result {count 4 median 0.75 p95 1.5 worst 1.5 within 3}

test empty {no values is an error, never a zero} -body {
    list [catch {::actis::report::median {}} message] $message
} -result {1 {report: the median of no values}}

proc writeFile {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
set header "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

test kit-errors-hand {relative errors against the kit in percent, in both senses} -body {
    ::actis::report::kit_errors [writeFile good.csv "${header}inv,A-Y,combinational,cell_rise,0 0,110,100\ninv,A-Y,combinational,cell_rise,0 1,45,50\n"]
} -result {10.0 10.0}

test kit-errors-missing {a missing reference file fails, naming it} -body {
    ::actis::report::kit_errors [file join $scratch nowhere.csv]
} -returnCodes error -match glob -result {*nowhere.csv: file not found; run signoff first}

test kit-errors-garbled {a row that is not two numbers fails with its line, and so does another header} -body {
    list [catch {::actis::report::kit_errors [writeFile garbled.csv "${header}inv,A-Y,combinational,cell_rise,0 0,fast,100\n"]} message] \
        [string match {*garbled.csv:2: own 'fast'*} $message] \
        [catch {::actis::report::kit_errors [writeFile header.csv "cell,arc,table\n"]} message] [string match {*header.csv:1:*} $message]
} -result {1 1 1 1}

test same-median {the median read from the reference file must equal signoff's figure to the hundredth} -body {
    set path [writeFile report.json {{"figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 6.234}}}]
    list [::actis::report::same_median $path kit_median_error_tt_025C_1v80_extracted_pct 6.236] \
        [catch {::actis::report::same_median $path kit_median_error_tt_025C_1v80_extracted_pct 6.25} message] \
        [catch {::actis::report::same_median $path kit_median_error_tt_100C_1v80_extracted_pct 6.25} message] $message
} -result [list {} 1 1 "[file join $scratch report.json]: no figure kit_median_error_tt_100C_1v80_extracted_pct"]

test plot-picture {a picture is drawn from two series over the same bins} -constraints {} -body {
    set path [::actis::report::plot [file join $scratch two.png] "title\nsecond line" "x" {0 1 2} {a {1 2 3} b {3 2 1}}]
    list [file exists $path] [file exists $path.dat]
} -result {1 0}

# Cost of the direct runs

proc progressFile {name lines} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "stage\tpoints_done\tpoints_total\ttransients\tcpu_s\tfailed\tfinal"
    foreach line $lines {
        puts $channel [join $line \t]
    }
    close $channel
    return $path
}

test cost-stages {each finished stage gets what it added since the last one, and the total is the last line's} -body {
    set path [progressFile progress.tsv {
        {lattice 10 40 12 3.0 0 0} {lattice 40 40 50 10.5 0 1}
        {probes 20 20 70 15.0 0 1} {tables 100 300 170 20.0 0 0} {tables 300 300 400 61.0 0 1}}]
    lrange [::actis::report::cost_lines $path extracted run] 7 end
} -result {{| lattice | 40 | 50 | 10.5 |} {| probes | 20 | 20 | 4.5 |} {| tables | 300 | 330 | 46.0 |} {| all stages | | 400 | 61.0 |}}

test cost-unfinished {a progress file with no finished stage fails} -body {
    ::actis::report::cost_lines [progressFile unfinished.tsv {{lattice 10 40 12 3.0 0 0}}] kit run
} -returnCodes error -match glob -result {report: */unfinished.tsv holds no finished stage}

test cost-missing {a missing progress file fails} -body {
    ::actis::report::cost_lines [file join $scratch none.tsv] kit run
} -returnCodes error -match glob -result {*none.tsv*}

# Held-out corners without a direct run

test unjudged-corners {a corner is named when every one of its tables is unjudged, not when one was judged, in either order} -body {
    lappend auto_path [file join $root lib]
    set columns $::actis::validate::arcColumns
    set rows {}
    foreach {corner verdict} {tt_n40C_1v00 unjudged tt_n40C_1v00 unjudged tt_000C_1v00 unjudged tt_000C_1v00 miss tt_025C_1v00 pass tt_025C_1v00 unjudged} {
        set row [lrepeat [llength $columns] -]
        lset row 1 $corner
        lset row 8 $verdict
        lappend rows $row
    }
    set path [file join $scratch arcs.tsv]
    ::actis::tsv::write $path $columns $rows
    ::actis::report::unjudged_corners $path
} -result tt_n40C_1v00

test unjudged-corners-missing {a missing arcs file fails} -body {
    ::actis::report::unjudged_corners [file join $scratch none-arcs.tsv]
} -returnCodes error -match glob -result {*none-arcs.tsv*}

# Temperature inversion at the named entries

test inversion-one-supply {with one supply in the plan each named entry's row takes its fit and crossover from that supply's figures} -body {
    set build [file join $scratch inversion]
    set fitFolder [file join $build fit]
    file mkdir $fitFolder
    set arc {made_up__inv Y A negative_unate cell_rise}
    ::actis::tsv::write [file join $fitFolder made_up__inv.tsv] $::actis::fit::entryColumns \
        [list [concat $arc {plain 0 0 0.01 0.001 2.0 0.45 -0.001 1.5 0.1 0.0 0.0 0.02 0.5 100}]]
    ::actis::tsv::write [file join $fitFolder residuals.tsv] $::actis::fit::residualColumns {}
    ::actis::tsv::write [file join $fitFolder figures_named.tsv] [concat entry $::actis::fit::figureColumns] \
        [list [concat centre $arc {0 0 0.01 0.001 0.95 1 hot_slower 1.8 -40 0 - 125 0 -}]]
    ::actis::tsv::write [file join $fitFolder crossover.tsv] $::actis::checks::crossoverColumns \
        [list [concat $arc {0.01 0.001 0.95 0.96 0.01 pass 12}]]
    set corner [dict merge [::actis::plan::parse_corner tt_025C_1v80] {role training netlist extracted}]
    set plan [dict create cells made_up__inv supplies 1.8 corners [list $corner]]
    lindex [::actis::report::inversion_lines $plan extracted $build sample] end
} -result {| made_up__inv Y-A negative_unate | cell_rise | centre | 2.000 | 0.450 | -1.00 | 1.50 | 0.950 V, confirmed | -40, 125 |}

cleanupTests
