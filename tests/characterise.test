# ngspice runs of inv_1

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set scratch [file join [temporaryDirectory] actis-characterise-[pid]]
file mkdir $scratch
set ::actis::cache::root [file join $scratch cache]

set setup [::actis::setup [file join $root tests cases plans inv_two_temperatures.tcl]]
set plan [dict get $setup plan]
set cell sky130_fd_sc_hd__inv_1
set netlists [dict create $cell [::actis::characterise::kit_netlist \
    [::actis::kit::spice_file sky130_fd_sc_hd] $cell [file join $scratch netlist]]]
set context [::actis::characterise::context $plan kit [dict create \
    facts [dict get $setup facts] model [dict get $setup model] netlists $netlists \
    version [::actis::pool::ngspice_version] jobs 2 run_folder [file join $scratch run]]]
set arcId [lindex [dict get $context arc_ids] 0]
set warm [dict get $context corner_facts tt_025C_1v80]
set hot [dict get $context corner_facts tt_100C_1v80]

# Both edges of the centre entry; the scale sets window and step as in a full run
proc centre {corner {scale 200e-12}} {
    global context arcId
    return [list [::actis::points::point $context $arcId $corner 3 3 rise $scale 100 0] \
        [::actis::points::point $context $arcId $corner 3 3 fall $scale 100 0]]
}

proc tablesAt {outcome corner} {
    global context arcId
    set tables {}
    foreach edge {rise fall} {
        set entry [dict get $outcome results [list $arcId [dict get $corner name] 3 3 $edge]]
        set tables [dict merge $tables [::actis::points::table_values $context [dict get $context arcs $arcId] $edge [dict get $entry values]]]
    }
    return $tables
}

# Each point at its own corner

test corner-two-temperatures {the same point at 25 C and 100 C gives different delays} -body {
    set outcome [::actis::points::run $context [concat [centre $warm] [centre $hot]]]
    set fallWarm [dict get [tablesAt $outcome $warm] cell_fall]
    set fallHot [dict get [tablesAt $outcome $hot] cell_fall]
    list [dict size [dict get $outcome failures]] [expr {abs($fallHot - $fallWarm) / $fallWarm > 0.02}]
} -result {0 1}

test deck-has-no-reset {no point block calls reset, which would drop option temp and alter} -body {
    set block [::actis::deck::render_point [dict get $context arcs $arcId] [lindex [centre $hot] 0]]
    list [regexp -line {^\s*reset} $block] [regexp -line {^option temp=100$} $block] [regexp -line {^alter vvpwr dc=1.8$} $block]
} -result {0 1 1}

test corner-temperature-lost {a reset after option temp runs at 27 C, and the run fails} -setup {
    rename ::actis::deck::render_point ::actis::deck::render_point_kept
    proc ::actis::deck::render_point {arc point} {
        set block [::actis::deck::render_point_kept $arc $point]
        return [regsub -line {^(option temp=.*)$} $block "\\1\nreset"]
    }
} -body {
    set outcome [::actis::points::run $context [centre $hot 201e-12]]
    lsort -unique [dict values [dict get $outcome failures]]
} -cleanup {
    rename ::actis::deck::render_point {}
    rename ::actis::deck::render_point_kept ::actis::deck::render_point
} -match glob -result {{run failed: simulator temperature 27* C, corner 100 C*}}

# Points that never cross
# A scale of 1 fs and a step of 1 ps leave a window that ends before the output moves.

test point-never-crosses {a window far too short fails after three retries, the other point keeps its result} -body {
    set short [::actis::points::point $context $arcId $warm 3 3 rise 1e-15 0.001 0]
    set outcome [::actis::points::run $context [list $short [lindex [centre $warm 202e-12] 0]]]
    list [dict size [dict get $outcome results]] [dict values [dict get $outcome failures]]
} -match glob -result {1 {{*after 3 retries*}}}

# Retries as the README gives them: the count in words, each at four times the window
proc readmeRetries {} {
    global root
    set channel [open [file join $root README.md] r]
    set text [read $channel]
    close $channel
    set words {two 2 three 3 four 4 five 5 six 6 seven 7 eight 8}
    if {![regexp {is rerun with (\w+) times the window, at most (\w+) times\. A point whose window is a first guess \([^)]*\) is rerun at most (\w+) times} \
        $text -> factor scaled first]} {
        error "README: no sentence on the retries of a point"
    }
    return [lmap word [list $factor $scaled $first] {dict get $words $word}]
}

test retry-counts {a point is rerun as often as the README says, a first guess more often, each time with four times the window} -body {
    set counts {}
    foreach scale {200e-12 {}} {
        set point [::actis::points::point $context $arcId $warm 3 3 rise $scale 100 0]
        set reruns 0
        set factors {}
        while {[set next [::actis::points::NextAttempt $context $point]] ne ""} {
            set window [expr {[dict get $point tstop] - [dict get $point t1] - [dict get $point tfull]}]
            set longer [expr {[dict get $next tstop] - [dict get $next t1] - [dict get $next tfull]}]
            lappend factors [format %.6g [expr {$longer / $window}]]
            incr reruns
            set point $next
        }
        lappend counts $reruns [lsort -unique $factors]
    }
    lassign [readmeRetries] factor scaled first
    list $counts [list $scaled $factor $first $factor]
} -match exact -result {{3 4 5 4} {3 4 5 4}}

test after-failed-transient {a point that follows a transient with no crossing gives the values it gives alone} -setup {
    set saved $::actis::cache::root
    set ::actis::cache::root [file join $scratch cache-alone]
} -body {
    set short [::actis::points::point $context $arcId $hot 3 3 rise 1e-15 0.001 0]
    set good [lindex [centre $hot 203e-12] 1]
    set together [::actis::points::run $context [list $short $good]]
    set ::actis::cache::root [file join $scratch cache-after]
    set alone [::actis::points::run $context [list $good]]
    set id [list $arcId tt_100C_1v80 3 3 fall]
    list [dict size [dict get $together failures]] \
        [expr {[dict get $together results $id values] eq [dict get $alone results $id values]}]
} -cleanup {
    set ::actis::cache::root $saved
} -result {1 1}

# Progress lines: a line at each tenth of a stage's points, then a final one

test progress-lines {points done of the total, transients, and failed points, on standard output and in the file} -setup {
    set saved $::actis::cache::root
    set ::actis::cache::root [file join $scratch cache-progress]
    set ::actis::points::simulated 0
    set ::actis::points::progressSeconds 0
    set path [file join $scratch progress.tsv]
    set channel [open $path w]
    close $channel
    set watched $context
    dict set watched progress [dict create label test/kit file $path cpu_start $::actis::pool::cpuSeconds]
} -body {
    set short [::actis::points::point $context $arcId $warm 3 3 rise 1e-15 0.001 0]
    ::actis::points::run $watched [list $short [lindex [centre $warm 204e-12] 0]] probes
    set channel [open $path r]
    set rows [lmap line [split [string trim [read $channel]] \n] {lreplace [split $line \t] 4 4 CPU}]
    close $channel
    set rows
} -cleanup {
    set ::actis::cache::root $saved
    set ::actis::points::progressSeconds 30
} -match regexp -output {^actis characterise test/kit probes: 1 of 2 points \(50%\), 2 transients and [0-9.]+ s ngspice CPU time so far, 0 failed
actis characterise test/kit probes: 2 of 2 points \(100%\), 5 transients and [0-9.]+ s ngspice CPU time so far, 1 failed, done
$} -result {{probes 1 2 2 CPU 0 0} {probes 2 2 5 CPU 1 1}}

test progress-seconds {no line closer than the set seconds to the last, except the final one} -setup {
    set ::actis::points::simulated 0
    set ::actis::points::progressSeconds 1000
    set path [file join $scratch progress-seconds.tsv]
    set watched $context
    dict set watched progress [dict create label test/kit file $path cpu_start $::actis::pool::cpuSeconds]
} -body {
    set short [::actis::points::point $context $arcId $warm 3 3 rise 1e-15 0.001 0]
    ::actis::points::run $watched [list $short [lindex [centre $warm 204e-12] 0]] probes
} -cleanup {
    set ::actis::points::progressSeconds 30
} -match glob -output {actis characterise test/kit probes: 2 of 2 points (100%), * 1 failed, done
} -result *

test progress-quiet {without a progress file no line is printed} -body {
    ::actis::points::run $context [list [lindex [centre $warm 204e-12] 0]] probes
} -output {} -match glob -result *

test pool-handler-error {an error in the handler of a finished job fails the pool run, naming the job} -body {
    proc failingHandler {id result} {
        error "handler failed"
    }
    ::actis::pool::run [list [list only "* empty deck\n.end\n"]] 1 [file join $scratch pool] failingHandler
} -returnCodes error -result {pool: handling job only: handler failed}

# Second deck: the test fills in supply and temperature, and returns its four measures
proc secondDeck {netlistFile vdd temperature half} {
    global root setup scratch
    set channel [open [file join $root tests cases decks inv_1_second.sp] r]
    set text [string map [list @MODEL@ [dict get $setup model] @NETLIST@ $netlistFile \
        @VDD@ $vdd @MID@ [expr {$vdd / 2.0}] @TEMP@ $temperature @HALF@ $half] [read $channel]]
    close $channel
    set deck [file join $scratch second.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set measures {}
    foreach name {fall_delay rise_delay rise_charge fall_charge} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
            error "second deck: no $name"
        }
        dict set measures $name $value
    }
    return $measures
}

proc close_to {first second bound} {
    expr {abs($first - $second) / abs($second) < $bound}
}

test second-deck {inv_1 cell_fall, cell_rise and rise capacitance at 0.122 ns and 9.5 fF agree with a deck written apart} -body {
    set outcome [::actis::points::run $context [centre $warm]]
    set tables [tablesAt $outcome $warm]
    set values [dict get $outcome results [list $arcId tt_025C_1v80 3 3 rise] values]
    set capacitance [expr {-[dict get $values charge] / 1.8}]
    set second [secondDeck [dict get $netlists $cell file] 1.8 25 3n]

    # Rise and fall differ by more than the bound here, so a swapped edge fails too
    list [close_to [dict get $tables cell_fall] [dict get $second fall_delay] 0.01] \
        [close_to [dict get $tables cell_rise] [dict get $second rise_delay] 0.01] \
        [close_to [dict get $second rise_delay] [dict get $second fall_delay] 0.1] \
        [close_to $capacitance [expr {[dict get $second rise_charge] / 1.8}] 0.05]
} -result {1 1 0 1}

# Extracted inv_1 at tt_n40C_1v10, where the hvt pull-up is near threshold

set lowSetup [::actis::setup [file join $root tests cases plans inv_low_supply.tcl]]
set extracted [::actis::extract::cell $cell sky130_fd_sc_hd [file join $scratch extracted]]
set lowContext [::actis::characterise::context [dict get $lowSetup plan] extracted [dict create \
    facts [dict get $lowSetup facts] model [dict get $lowSetup model] netlists [dict create $cell $extracted] \
    version [::actis::pool::ngspice_version] jobs 2 run_folder [file join $scratch run]]]

test second-deck-low-supply {extracted inv_1 at 1.10 V and -40 C agrees with the second deck, and differs from 25 C} -body {
    set lowArc [lindex [dict get $lowContext arc_ids] 0]
    set cold [dict get $lowContext corner_facts tt_n40C_1v10]
    set mild [dict get $lowContext corner_facts tt_025C_1v10]
    set points {}
    foreach corner [list $cold $mild] {
        foreach edge {rise fall} {
            lappend points [::actis::points::point $lowContext $lowArc $corner 3 3 $edge {} 1 0]
        }
    }
    set outcome [::actis::points::run $lowContext $points]
    foreach name {tt_n40C_1v10 tt_025C_1v10} variable {coldTables mildTables} {
        set $variable {}
        foreach edge {rise fall} {
            set $variable [dict merge [set $variable] [::actis::points::table_values $lowContext \
                [dict get $lowContext arcs $lowArc] $edge [dict get $outcome results [list $lowArc $name 3 3 $edge] values]]]
        }
    }
    set second [secondDeck [dict get $extracted file] 1.1 -40 20n]
    list [close_to [dict get $coldTables cell_rise] [dict get $second rise_delay] 0.01] \
        [close_to [dict get $coldTables cell_fall] [dict get $second fall_delay] 0.01] \
        [close_to [dict get $coldTables cell_rise] [dict get $mildTables cell_rise] 0.05] \
        [close_to [dict get $second rise_delay] [dict get $second fall_delay] 0.1]
} -result {1 1 0 0}

file delete -force $scratch
cleanupTests
