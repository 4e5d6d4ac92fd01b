# Direction of temperature in the fit against the direct runs, and the pending rows of a check

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

test trend-both-orders {the fitted sign is judged against the direct sign, whichever end is slower} -body {
    list [::actis::checks::trend_verdict 0.106 0.100 0.104 0.100] [::actis::checks::trend_verdict 0.106 0.100 0.099 0.100] \
        [::actis::checks::trend_verdict 0.100 0.106 0.099 0.100] [::actis::checks::trend_verdict 0.100 0.106 0.104 0.100]
} -result {match mismatch match mismatch}

test trend-dead-band {a direct difference within the bound at the larger value is not judged, one just past it is} -body {
    # 5% of 105 ps is 5.25 ps: a 5.24 ps difference is inside the band, 5.27 ps outside it
    list [::actis::checks::trend_verdict 0.10524 0.1 0.09 0.1] [::actis::checks::trend_verdict 0.10527 0.1 0.09 0.1] \
        [::actis::checks::trend_verdict 0.0119 0.0100 0.0 0.01] [::actis::checks::trend_verdict 0.0121 0.0100 0.0 0.01]
} -result {dead mismatch dead mismatch}

test trend-flat-fit {a fit with no difference at all where the direct runs have one is a mismatch} -body {
    ::actis::checks::trend_verdict 0.2 0.1 0.15 0.15
} -result mismatch

test trend-garbled {a value that is not a number fails} -body {
    ::actis::checks::trend_verdict 0.2 0.1 nan 0.15
} -returnCodes error -result {check-trend: 'nan' is not a number}

test trend-key {a trend row names the netlist, the table and the supply} -body {
    ::actis::checks::trend_key extracted sky130_fd_sc_hd__inv_1 Y A negative_unate rise_transition 1.4
} -result {trend:extracted/sky130_fd_sc_hd__inv_1/Y-A/combinational/negative_unate/rise_transition/1v40}

test reconcile-counts {a count that grows or falls from its row fails, one that holds passes, and rows of other checks are left alone} -body {
    set expected [dict create trend:extracted/a {4 {4 entries}} trend:extracted/b {2 {2 entries}} trend:extracted/c {1 {1 entries}}]
    ::actis::pending::reconcile $expected {^trend:extracted/} entries \
        [list {3 trend:extracted/a {3 entries of 10}} {4 trend:extracted/b {2 entries of 10}} {5 trend:extracted/c {2 entries of 10}} \
            {6 trend:kit/c {1 entries}} {7 fit:extracted/d {1.50 bounds}}] pending
} -result {{pending:3: trend:extracted/a has grown from 3 to 4 entries} {pending:5: trend:extracted/c has fallen from 2 to 1 entries; the row would now read: trend:extracted/c  1 entries}}

test reconcile-rounding {a figure within half the row's last digit holds, in either direction} -body {
    ::actis::pending::reconcile [dict create fit:extracted/a {1.204 x} fit:extracted/b {1.196 x} fit:extracted/c {1.206 x}] {^fit:} bounds \
        [list {1 fit:extracted/a {1.20 bounds}} {2 fit:extracted/b {1.20 bounds}} {3 fit:extracted/c {1.20 bounds}}] pending
} -result {{pending:3: fit:extracted/c has grown from 1.20 to 1.206 bounds}}

test reconcile-figure-appears {a row without a figure for a miss that now has one, or the other way round, fails} -body {
    ::actis::pending::reconcile [dict create crossover:extracted/a {60 {60 mV apart}} crossover:extracted/b {{} {no crossing}}] {^crossover:} {mV apart} \
        [list {1 crossover:extracted/a {no crossing}} {2 crossover:extracted/b {40 mV apart}}] pending
} -result {{pending:1: crossover:extracted/a has changed; the row would now read: crossover:extracted/a  60 mV apart} {pending:2: crossover:extracted/b has changed; the row would now read: crossover:extracted/b  no crossing}}

test times-words {counts of sign changes in words} -body {
    lmap count {0 1 2 3} {::actis::checks::Times $count}
} -result {{not at all} once twice {3 times}}

test sign-changes {sign changes along a scan, zeros taking the sign before them} -body {
    list [::actis::checks::sign_changes {1 0 -1 -2 3}] [::actis::checks::sign_changes {1 2 3}] [::actis::checks::sign_changes {0 0 -1}]
} -result {2 0 0}

test reconcile-unlisted-stale {a miss without a row and a row without a miss both fail} -body {
    ::actis::pending::reconcile [dict create trend:extracted/a {1 {1 entries}}] {^trend:extracted/} entries \
        [list {9 trend:extracted/z {2 entries}}] pending
} -result {{pending:9: trend:extracted/z is listed, but no such miss is found now} {trend:extracted/a: a miss without a row in pending; the row would read: trend:extracted/a  1 entries}}

test scan-supplies {the scan runs 0.4 V either side of the fitted crossover at 25 mV, clipped at 1.95 V} -body {
    set supplies [::actis::checks::scan_supplies 1.861]
    list [llength $supplies] [lindex $supplies 0] [lindex $supplies end] [llength [::actis::checks::scan_supplies 1.2]]
} -result {20 1.4610 1.9360 33}

test scan-in-domain {a scan keeps the supplies 0.1 V or more above the higher threshold of the two temperatures, and a smooth fit keeps them all} -body {
    # V_T 0.6 V at 25 C and -2 mV/C gives 0.73 V at -40 C, so the scan starts at 0.83 V
    set supplies {0.78 0.805 0.83 0.855 1.2}
    set item [dict create parameters {1.3 0.6 -0.002 1.0} smooth 0]
    list [::actis::checks::in_domain $item $supplies -40 125] \
        [::actis::checks::in_domain [dict replace $item smooth 1] $supplies -40 125]
} -result {{0.83 0.855 1.2} {0.78 0.805 0.83 0.855 1.2}}

test bracket-nearest {of two sign changes the one nearer the fitted crossover is taken, whichever comes first} -body {
    set supplies {1.0 1.1 1.2 1.3 1.4 1.5}
    list [::actis::checks::bracket $supplies {1 -1 -2 -3 2 3} 1.42] [::actis::checks::bracket $supplies {1 -1 -2 -3 2 3} 1.08] \
        [::actis::checks::bracket $supplies {1 2 3 4 5 6} 1.2]
} -result {{1.3 1.4 -3 2} {1.0 1.1 1 -1} {}}

proc line {supply} { expr {2.0 * ($supply - 1.2345)} }
proc curve {supply} { expr {($supply - 1.1) * ($supply + 0.5)} }

test bisect-roots {bisection of a bracket ends on the root of a line, and within a millivolt of a curved one} -body {
    list [format %.6f [::actis::checks::bisect line 1.2 1.25 [line 1.2] [line 1.25] 3]] \
        [expr {abs([::actis::checks::bisect curve 1.075 1.1125 [curve 1.075] [curve 1.1125] 3] - 1.1) < 0.001}]
} -result {1.234500 1}

test write-rows {the expected rows are written one "KEY  REASON" line each, in the order given} -body {
    set path [file join [makeDirectory rows_cases] rows.txt]
    ::actis::pending::write_rows $path [dict create trend:extracted/b {2 {2 entries of 9}} trend:extracted/a {{} {no figure}}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "trend:extracted/b  2 entries of 9\ntrend:extracted/a  no figure\n"

# check-trend end to end on inv_1 cell_rise, 2 x 2, at 1.10 V between -40 C and 25 C. The fit is
# slower hot at every entry. The direct runs are slower hot at [0,0] and [1,1], faster hot at [0,1]
# and within the bound at [1,0].
proc trendSetup {} {
    global root
    set setup [::actis::setup [file join $root tests cases plans inv_low_supply.tcl]]
    set build [makeDirectory trend_cases]
    dict set setup build $build
    set folder [file join $build extracted]
    set cell sky130_fd_sc_hd__inv_1
    foreach corner {tt_n40C_1v10 tt_025C_1v10} values {{0.100 0.200 0.300 0.400} {0.110 0.180 0.305 0.440}} {
        set rows [lmap {i j} {0 0 0 1 1 0 1 1} value $values {
            list $corner $cell Y A negative_unate cell_rise $i $j [lindex {0.01 0.1} $i] [lindex {0.001 0.01} $j] $value A
        }]
        ::actis::tsv::write [file join $folder direct $corner.tsv] [::actis::liberty_write::table_columns] $rows
    }
    set rows [lmap {i j} {0 0 0 1 1 0 1 1} {
        list $cell Y A negative_unate cell_rise plain $i $j [lindex {0.01 0.1} $i] [lindex {0.001 0.01} $j] 1.5 0.4 -0.001 1.0 0.05 0.0 0.0 0.5 0.01 100
    }]
    ::actis::tsv::write [file join $folder fit $cell.tsv] $::actis::fit::entryColumns $rows
    ::actis::tsv::write [file join $folder fit residuals.tsv] $::actis::fit::residualColumns {}
    return $setup
}

set trendKey trend:extracted/sky130_fd_sc_hd__inv_1/Y-A/combinational/negative_unate/cell_rise/1v10
set trendReason "1 entries of 3 beyond the bound have the other sign in the alpha-power part between -40 C and 25 C, the largest at \[0,1\] (direct -20.0 ps, fit +88.0 ps)"
set emptyPending [file join [temporaryDirectory] trend_empty]

test trend-run {check-trend counts the entries beyond the bound and the mismatch among them, and fails without its pending row} -setup {
    set setup [trendSetup]
    set listed [makeFile "$trendKey  $trendReason" trend_listed]
    makeFile "" trend_empty
} -body {
    list [::actis::checks::trend $setup extracted $listed] [catch {::actis::checks::trend $setup extracted $emptyPending} message] $message \
        [lrange [lindex [::actis::tsv::read [file join [dict get $setup build] extracted fit trend.tsv] $::actis::checks::trendColumns] 0] 10 end]
} -cleanup {
    removeFile trend_listed
    removeFile trend_empty
    removeDirectory trend_cases
} -output [string repeat "actis check-trend inv_low_supply/extracted: 3 entries at 1 training supplies differ beyond the bound between -40 C and 25 C; 1 of them have the other sign in the alpha-power part\n" 2] \
    -result [list [dict create $trendKey [list 1 $trendReason]] 1 \
        "check-trend: 1 problems\n$trendKey: a miss without a row in $emptyPending; the row would read: $trendKey  $trendReason" \
        {supply 1.1 entries 4 checked 3 mismatches 1 worst_entry {[0,1]} direct_difference -0.02 fitted_difference 0.08796}]

cleanupTests
