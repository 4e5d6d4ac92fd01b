# ebufn_8 transients

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set scratch [file join [temporaryDirectory] actis-three-state-[pid]]
file mkdir $scratch
set ::actis::cache::root [file join $scratch cache]

set setup [::actis::setup [file join $root tests cases plans ebufn_two_corners.tcl]]
set plan [dict get $setup plan]
set cell sky130_fd_sc_hd__ebufn_8
set netlists [dict create $cell [::actis::characterise::kit_netlist \
    [::actis::kit::spice_file sky130_fd_sc_hd] $cell [file join $scratch netlist]]]
set context [::actis::characterise::context $plan kit [dict create \
    facts [dict get $setup facts] model [dict get $setup model] netlists $netlists \
    version [::actis::pool::ngspice_version] jobs 2 run_folder [file join $scratch run]]]
set warm [dict get $context corner_facts tt_025C_1v80]
set cold [dict get $context corner_facts tt_n40C_1v10]
set context [dict get [::actis::three_state::measure $context [list $warm $cold]] context]

# One transient at the centre slew; a scale of 0.1 ns and a 200th of it as the step
proc centrePoint {state corner edge} {
    global context cell
    ::actis::points::point $context $cell.Z.$state $corner 3 3 $edge 100e-12 200 0
}

# Z's capacitance from a constant current, between the 20% and 80% levels
proc currentCapacitance {corner edge} {
    global root setup netlists cell scratch
    set vdd [dict get $corner supply]
    lassign [expr {$edge eq "rise" ? [list 0 20e-6] : [list $vdd -20e-6]}] start current
    set channel [open [file join $root tests cases decks ebufn_zcap_current.sp] r]
    set text [string map [list @MODEL@ [dict get $setup model] @NETLIST@ [dict get $netlists $cell file] \
        @VDD@ $vdd @TEMP@ [dict get $corner temperature] @START@ $start @CURRENT@ $current \
        @LOW@ [expr {0.2 * $vdd}] @HIGH@ [expr {0.8 * $vdd}] @EDGE@ $edge] [read $channel]]
    close $channel
    set deck [file join $scratch zcap_$edge.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {![regexp -line {^capacitance\s*=\s*(\S+)} [exec ngspice -b $deck 2>@1] -> value]} {
        error "the current deck printed no capacitance"
    }
    return $value
}

test zcap-second-deck {Z's capacitance with A low at 1.80 V and 25 C from charge over swing agrees within 5% with a constant-current deck} -body {
    set measured [dict get $context zcap_low $cell tt_025C_1v80]
    set second [expr {([currentCapacitance $warm rise] + [currentCapacitance $warm fall]) / 2.0}]
    list [expr {abs($measured - $second) / $second < 0.05}] [expr {$measured > 5e-15 && $measured < 20e-15}]
} -result {1 1}

test zcap-written {the written capacitance is the larger state's, here A high} -body {
    expr {[dict get $context zcap $cell tt_025C_1v80] > 1.05 * [dict get $context zcap_low $cell tt_025C_1v80]}
} -result 1

test zcap-index-below {a Z load index below the output's own capacitance fails, naming the cell and corner} -body {
    set low $context
    dict set low grids $cell index_2 [lreplace [dict get $low grids $cell index_2] 3 3 0.005]
    ::actis::points::point $low $cell.Z.A.TE_B-0 $warm 3 3 rise 100e-12 200 0
} -returnCodes error -match glob -result {sky130_fd_sc_hd__ebufn_8/Z at tt_025C_1v80: load index 0.005 lies below the output's own capacitance *}

test zcap-corners {Z's capacitance is measured at each corner and differs between them} -body {
    set values [dict values [dict get $context zcap $cell]]
    list [llength $values] [expr {[lindex $values 0] != [lindex $values 1]}]
} -result {2 1}

test enable-start {an enable transient starts Z at the other rail and gives a delay} -body {
    set outcome [::actis::points::run $context [list [centrePoint TE_B.A-0.enable $warm fall] \
        [centrePoint TE_B.A-1.enable $warm fall]]]
    set starts [lmap id [lsort [dict keys [dict get $outcome results]]] {
        format %.2f [dict get $outcome results $id values start]
    }]
    list [dict size [dict get $outcome failures]] $starts
} -result {0 {1.80 0.00}}

test enable-start-lost {an enable transient whose precharge is dropped starts Z at the wrong rail, and the point fails} -setup {
    rename ::actis::deck::render_point ::actis::deck::render_point_kept
    proc ::actis::deck::render_point {arc point} {
        return [regsub -line {^alter vzpre dc=.*$} [::actis::deck::render_point_kept $arc $point] "* precharge dropped"]
    }
} -body {
    set outcome [::actis::points::run $context [list [centrePoint TE_B.A-0.enable $warm fall]]]
    list [dict size [dict get $outcome results]] [dict values [dict get $outcome failures]]
} -cleanup {
    rename ::actis::deck::render_point {}
    rename ::actis::deck::render_point_kept ::actis::deck::render_point
} -match glob -result {0 {{output started at * V, not at the other rail 1.8 V}}}

test disable-cold {a disable delay at -40 C and 1.10 V is measured} -body {
    set outcome [::actis::points::run $context [list [centrePoint TE_B.A-1.disable $cold rise] \
        [centrePoint TE_B.A-0.disable $cold rise]]]
    list [dict size [dict get $outcome failures]] [lmap id [lsort [dict keys [dict get $outcome results]]] {
        ::actis::tsv::is_number [dict get $outcome results $id values delay]
    }]
} -result {0 {1 1}}

test disable-second-deck {disable delays at 1.80 V and 25 C agree with check-tristate's second deck within the arc bound} -body {
    set outcome [::actis::points::run $context [list [centrePoint TE_B.A-1.disable $warm rise] \
        [centrePoint TE_B.A-0.disable $warm rise]]]
    set tristate [dict create cell $cell netlist kit model [dict get $setup model] process tt \
        netlist_file [dict get $netlists $cell file] ports [dict get $netlists $cell ports] \
        header [dict get $setup facts header] wave_folder [file join $scratch waves]]
    set slew [lindex [dict get $context grids $cell index_1] 3]
    set runs {}
    foreach {id edge} {off_high fall off_low rise} {
        lappend runs [dict create id $id corner $warm group {TE_B three_state_disable} edge $edge slew $slew load 0.01 tau 0.1]
    }
    set second [::actis::tristate_check::simulate $tristate $runs 2 [file join $scratch second]]
    set verdicts {}
    foreach {state id} {TE_B.A-1.disable off_high TE_B.A-0.disable off_low} {
        set ours [expr {[dict get $outcome results [list $cell.Z.$state tt_025C_1v80 3 3 rise] values delay] * 1e9}]
        set theirs [dict get $second results $id delay]
        lappend verdicts [expr {abs($ours - $theirs) <= max(0.05 * abs($theirs), 0.002)}]
    }
    set verdicts
} -result {1 1}

file delete -force $scratch
cleanupTests
