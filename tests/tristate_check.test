# check-tristate on ebufn_8's Z tables

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set cases [file join $root tests cases tristate]
set fixture [file join $cases tt_025C_1v80.lib]
set scratch [file normalize [file join [temporaryDirectory] actis-tristate-[pid]]]
file mkdir $scratch
set here [pwd]
set cell sky130_fd_sc_hd__ebufn_8
set library [::actis::tristate_check::read_library $fixture]
set combinational {A combinational}
set enable {TE_B three_state_enable}
set disable {TE_B three_state_disable}

proc variant {name from to} {
    set channel [open $::fixture r]
    set text [read $channel]
    close $channel
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "variant $name: '$from' is not in the fixture"
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Setup of the one-corner plan with its build folder in the scratch area
proc scratchSetup {folder} {
    set setup [::actis::setup [file join $::cases ebufn_kit.tcl]]
    dict set setup build [file join $::scratch $folder]
    return $setup
}

# Library

test library-read {Z's capacitance, groups and centre entries of the fixture} -body {
    set points [::actis::tristate_check::centre_points $library]
    list [dict get $library cz] [lsort [dict keys [dict get $library groups]]] [llength $points] \
        [lsort -unique [lmap point $points {list [dict get $point i] [dict get $point j] [dict get $point slew] [dict get $point load]}]]
} -result {0.0096 {{A combinational} {TE_B three_state_disable} {TE_B three_state_enable}} 10 {{2 2 0.4 0.0804}}}

test library-missing {a library that is not there fails} -body {
    ::actis::tristate_check::read_library [file join $scratch nowhere.lib]
} -returnCodes error -match glob -result {*nowhere.lib: no library}

test library-missing-attribute {a Z pin without three_state or capacitance, or a group without a table, fails} -body {
    list [catch {::actis::tristate_check::read_library [variant no_three_state.lib {three_state : "TE_B";} {}]} message] $message \
        [catch {::actis::tristate_check::read_library [variant no_capacitance.lib {capacitance : 0.0096;} {}]} message] $message \
        [catch {::actis::tristate_check::read_library [variant no_table.lib {fall_transition (delay_template_4x4)} {fall_power (delay_template_4x4)}]} message] $message
} -match glob -result {1 {*sky130_fd_sc_hd__ebufn_8/Z has no three_state} 1 {*sky130_fd_sc_hd__ebufn_8/Z has no capacitance} 1 {*Z from A combinational has 0 fall_transition tables}}

test library-disable-load {a disable table that changes along index_2 fails} -body {
    ::actis::tristate_check::read_library [variant disable_load.lib {values ("0.0398, 0.0398, 0.0398, 0.0398"} {values ("0.0398, 0.0399, 0.0398, 0.0398"}]
} -returnCodes error -match glob -result {*three_state_disable cell_rise: the row at 0.02 ns changes along index_2*}

test group-names {the group column of a check row names Z, the related pin, the timing type and the sense} -body {
    lmap key [list $combinational $enable $disable] {::actis::tristate_check::GroupName $key}
} -result {Z-A/combinational/positive_unate Z-TE_B/three_state_enable/negative_unate Z-TE_B/three_state_disable/positive_unate}

test run-missing-library {the check fails on a corner without its library, before any simulation} -body {
    ::actis::tristate_check::run [scratchSetup empty] kit 2
} -returnCodes error -match glob -result {*empty/kit/lib/tt_025C_1v80.lib: no library}

test run-wrong-corner {a library whose operating conditions are not its corner's fails} -body {
    set setup [scratchSetup moved]
    dict set setup plan corners [list [dict create name tt_100C_1v80 process tt temperature 100 supply 1.8 role direct netlist kit]]
    file mkdir [file join $scratch moved kit lib]
    file copy -force $fixture [file join $scratch moved kit lib tt_100C_1v80.lib]
    ::actis::tristate_check::run $setup kit 2
} -returnCodes error -match glob -result {*at 1.800000 V and 25.000000 C, not at corner tt_100C_1v80}

test run-no-cell {a netlist without ebufn_8 is named and left out, and with none left the check fails} -body {
    set plan [dict get [::actis::setup [file join $cases ebufn_kit.tcl]] plan]
    dict set plan netlists extracted {cells sky130_fd_sc_hd__inv_1}
    list [::actis::tristate_check::netlists $plan {kit extracted}] \
        [catch {::actis::tristate_check::netlists $plan extracted} message] $message \
        [catch {::actis::tristate_check::run [::actis::setup [file join $root tests cases plans inv_two_temperatures.tcl]] kit 2} message] $message
} -output {actis check-tristate ebufn_kit/extracted: the netlist does not characterise sky130_fd_sc_hd__ebufn_8
actis check-tristate ebufn_kit/extracted: the netlist does not characterise sky130_fd_sc_hd__ebufn_8
} -result {kit 1 {check-tristate ebufn_kit: no netlist of extracted characterises sky130_fd_sc_hd__ebufn_8} 1 {check-tristate inv_two_temperatures/kit: the plan has no sky130_fd_sc_hd__ebufn_8 on this netlist}}

# OpenSTA

test sta-off-grid {OpenSTA interpolates bilinearly off the grid in both axes, in the last interval} -body {
    # Last interval of A to Z cell_rise: slews 0.4 and 1.2 ns, total loads 0.09 and 0.27 pF
    set corners {0.367 0.7879 0.5419 0.9796}
    lassign $corners v00 v01 v10 v11
    set slew 0.9
    set total 0.2
    set u [expr {($slew - 0.4) / (1.2 - 0.4)}]
    set w [expr {($total - 0.09) / (0.27 - 0.09)}]
    set expected [expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}]
    set load [expr {$total - [dict get $library cz]}]
    set sections [::actis::tristate_check::opensta $fixture $library [list [list off A $slew $load]] [file join $scratch sta] off]
    set found [::actis::tristate_check::sta_value $sections off $library $combinational cell_rise $slew $load]
    list [llength [lsort -unique -real $corners]] [expr {abs([dict get $found value] - $expected) < 2e-6}]
} -result {4 1}

test sta-total-load {OpenSTA's total load on Z is the port load L plus Z's capacitance, and a load it did not use fails} -body {
    set load 0.0804
    set sections [::actis::tristate_check::opensta $fixture $library [list [list centre A 0.4 $load]] [file join $scratch sta] total]
    set net [dict get $sections centre net]
    set found [::actis::tristate_check::sta_value $sections centre $library $combinational rise_transition 0.4 $load]
    list [dict get $net total] [dict get $net driver] [dict get $net driver_kind] [dict get $found value] \
        [catch {::actis::tristate_check::sta_value $sections centre $library $combinational rise_transition 0.4 0.09} message] $message
} -match glob -result {0.090000 0.009600 {tristate (sky130_fd_sc_hd__ebufn_8)} 0.3242 1 {*OpenSTA's total load in report_net is 0.09, not 0.0996}}

test sta-three-state-arcs {the enable arcs read cell_rise for Z to 1, and a disable arc from 0 to Z reads cell_rise} -body {
    set sections [::actis::tristate_check::opensta $fixture $library [list [list te TE_B 0.4 0.0804]] [file join $scratch sta] arcs]
    set values {}
    foreach {key table} [list $enable cell_rise $enable cell_fall $disable cell_rise $disable cell_fall] {
        lappend values [dict get [::actis::tristate_check::sta_value $sections te $library $key $table 0.4 0.0804] value]
    }
    list $values [lsort [dict keys [dict get $sections te arcs]]]
} -result {{0.3577 0.3076 0.017 0.015} {{{tristate disable} {TE_B ^ -> Z 0Z}} {{tristate disable} {TE_B ^ -> Z 1Z}} {{tristate enable} {TE_B v -> Z Z0}} {{tristate enable} {TE_B v -> Z Z1}}}}

test sta-warning {a disable group without transition tables makes OpenSTA warn, and the warning fails the check} -body {
    set path [variant no_disable_transitions.lib "                rise_transition (scalar) \{\n                    values (\"0\");\n                \}\n" {}]
    ::actis::tristate_check::opensta $path [::actis::tristate_check::read_library $path] {{q A 0.4 0.0804}} [file join $scratch sta] warning
} -returnCodes error -match glob -result {OpenSTA output line 1 is not understood: 'Warning * missing rise_transition.'}

test sta-garbled {OpenSTA output with a line out of place, a value that is not a number, or no end fails} -body {
    ::actis::tristate_check::opensta $fixture $library {{q A 0.4 0.0804}} [file join $scratch sta] garbled
    set text [slurp [file join $scratch sta garbled.log]]
    list [catch {::actis::tristate_check::parse_sta [string map {"Arc type: combinational" "Arc type: combinational\nSegmentation fault"} $text]} message] $message \
        [catch {::actis::tristate_check::parse_sta [regsub {Delay = [0-9.]+} $text {Delay = 0.36x}]} message] $message \
        [catch {::actis::tristate_check::parse_sta [string map {"tristate: done" ""} $text]} message] $message
} -match glob -result {1 {*not understood: 'Segmentation fault'} 1 {*not understood: 'Delay = 0.36x'} 1 {OpenSTA did not reach the end of its script}}

# Judge

test judge-percent {at 100 ps, 4.99% passes and 5.01% misses, on both sides} -body {
    lmap sta {0.10499 0.10501 0.09501 0.09499} {lindex [::actis::tristate_check::judge 0.1 $sta] 2}
} -result {pass miss pass miss}

test judge-floor {at 10 ps the bound is 2 ps: 1.99 ps passes and 2.01 ps misses, on both sides} -body {
    lmap sta {0.01199 0.01201 0.00801 0.00799} {lindex [::actis::tristate_check::judge 0.01 $sta] 2}
} -result {pass miss pass miss}

test judge-garbled {a value that is not a number fails} -body {
    ::actis::tristate_check::judge 0.1 -
} -returnCodes error -result {check-tristate: '-' is not a number}

# Crossings

test crossing-negative-delay {the driver's current falls to a tenth before TE_B reaches its threshold, either sign of current} -body {
    # TE_B reaches 0.9 V at 2.5 ns. The current falls from 100 to 4 between 1 and 2 ns, crossing 10 at
    # 1 + 90 / 96 ns, and stays below.
    set times {0 1 2 3 4 5}
    set ramp {0 0 0.6 1.2 1.8 1.8}
    set current {100 100 4 3 1 0}
    set negative [lmap value $current {expr {-$value}}]
    list [format %.4f [::actis::tristate_check::disable_delay $times $ramp $current 0.9 1]] \
        [format %.4f [::actis::tristate_check::disable_delay $times $ramp $negative 0.9 1]] \
        [format %.4f [expr {1 + 90.0 / 96 - 2.5}]]
} -result {-0.5625 -0.5625 -0.5625}

test crossing-rebound {a current that dips under a tenth and comes back ends the delay at its last fall through it} -body {
    # The current falls through 10 at 1 + 90 / 96 ns, comes back to 30 at 3 ns and falls through 10
    # again at 3 + 20 / 29 ns, which is the one that counts.
    set times {0 1 2 3 4 5}
    set ramp {0 0 0.6 1.2 1.8 1.8}
    set current {100 100 4 30 1 0}
    list [format %.4f [::actis::tristate_check::disable_delay $times $ramp $current 0.9 1]] \
        [format %.4f [expr {3 + 20.0 / 29 - 2.5}]]
} -result {1.1897 1.1897}

test crossing-none {a waveform that never crosses gives no time, and no current before the edge fails} -body {
    list [::actis::tristate_check::crossing {0 1 2} {0 0.5 0.8} 0.9 rise 0] \
        [::actis::tristate_check::disable_delay {0 1 2} {0 1 1.8} {1 1 0.5} 0.9 0.5] \
        [catch {::actis::tristate_check::disable_delay {0 1 2} {0 1 1.8} {0 0 0} 0.9 0.5} message] $message
} -result {{} {} 1 {the driver's current before the edge is 0 A}}

# Decks

set setup [::actis::setup [file join $cases ebufn_kit.tcl]]
set netlist [::actis::characterise::kit_netlist [::actis::kit::spice_file sky130_fd_sc_hd] $cell [file join $scratch netlist]]
set context [dict create cell $cell netlist kit model [dict get $setup model] process tt \
    netlist_file [dict get $netlist file] ports [dict get $netlist ports] header [dict get $setup facts header] \
    wave_folder [file join $scratch run waves]]
set warm [dict create name tt_025C_1v80 supply 1.8 temperature 25]

test deck-enable-start {the enable deck starts Z at the other rail with .ic and has no switch, the disable deck has no meas on the hold source} -body {
    set enableDeck [::actis::tristate_check::deck $context [dict create id e corner $warm group $enable edge rise slew 0.4 load 0.0804 tau 0.3] 0]
    set disableDeck [::actis::tristate_check::deck $context [dict create id d corner $warm group $disable edge fall slew 0.4 load 0.0804 tau 0.3] 0]
    list [regexp -line {^\.ic v\(z\)=0$} $enableDeck] [regexp -line -nocase {^[sw][^ \t]*([ \t]+[^ \t]+){4}} $enableDeck] \
        [regexp -line {^va a 0 dc 1.8$} $enableDeck] [regexp -line {^vteb te_b 0 pwl\(0 1.8 } $enableDeck] \
        [regexp -line {^vhold zhold 0 1.62$} $disableDeck] [regexp -line {^va a 0 dc 1.8$} $disableDeck] \
        [regexp -nocase {meas[^\n]*when} $disableDeck] [regexp -line {^\.temp 25$} $disableDeck]
} -result {1 0 1 1 1 1 0 1}

test kit-convention {A to Z rise at the centre entry, 1.80 V and 25 C: the external load and the index value differ beyond the bound} -body {
    # Z's capacitance with the driver off as the kit gives it
    set cz 0.00975
    set slew [lindex [dict get $setup facts cells $cell pins Z index_1] 3]
    set index [lindex [dict get $setup facts cells $cell pins Z index_2] 3]
    set runs [list [dict create id external corner $warm group $combinational edge rise slew $slew load [expr {$index - $cz}] tau 0.2] \
        [dict create id index corner $warm group $combinational edge rise slew $slew load $index tau 0.2]]
    set outcome [::actis::tristate_check::simulate $context $runs 2 [file join $scratch run]]
    set external [dict get $outcome results external delay]
    set atIndex [dict get $outcome results index delay]
    list [dict size [dict get $outcome failures]] [lindex [::actis::tristate_check::judge $external $atIndex] 2] \
        [expr {$atIndex > $external}]
} -result {0 miss 1}

test run-fixture {the whole check on the made-up fixture runs six transients, writes every row and fails on its misses} -setup {
    set setup [scratchSetup whole]
    file mkdir [file join $scratch whole kit lib]
    file copy -force $fixture [file join $scratch whole kit lib tt_025C_1v80.lib]
    cd $scratch
} -body {
    set status [catch {::actis::tristate_check::run $setup kit 2} message]
    set rows [::actis::tsv::read [file join $scratch whole kit tristate check.tsv] $::actis::tristate_check::columns]
    list $status [string match "check-tristate ebufn_kit/kit: * problems*" $message] [llength $rows] \
        [lsort -unique [lmap row $rows {dict get $row opensta}]] [lsort -unique [lmap row $rows {expr {[dict get $row verdict] in {pass miss}}}]]
} -cleanup {
    cd $here
} -match glob -output {actis check-tristate ebufn_kit/kit tt_025C_1v80: 6 transients, * s ngspice CPU time, * of 10 tables within the bound, worst error *
} -result {1 1 10 {0.015 0.017 0.2524 0.2751 0.3076 0.3242 0.3252 0.3489 0.3577 0.367} 1}

test run-miss-message {a miss names the second deck's value and OpenSTA's in ps} -setup {
    set setup [scratchSetup message]
    file mkdir [file join $scratch message kit lib]
    file copy -force $fixture [file join $scratch message kit lib tt_025C_1v80.lib]
    cd $scratch
    # Every second deck gives a 432.1 ps delay and a 123.4 ps slew, far from each OpenSTA value
    rename ::actis::tristate_check::simulate ::actis::tristate_check::simulate_kept
    proc ::actis::tristate_check::simulate {context runs jobs folder} {
        set outcome [dict create results {} failures {} cpu {} transients {}]
        foreach run $runs {
            dict set outcome results [dict get $run id] {delay 0.4321 transition 0.1234}
            dict set outcome transients [dict get $run id] 1
        }
        return $outcome
    }
} -body {
    catch {::actis::tristate_check::run $setup kit 2} message
    set lines [lrange [split $message \n] 1 end]
    set read [lmap line $lines {
        expr {[regexp {^tt_025C_1v80 .* (\S+): deck (\S+) ps, OpenSTA \S+ ps, } $line -> table deck]
            ? [list [string match cell_* $table] $deck] : [list unread $line]}
    }]
    list [llength $lines] [lsort -unique $read] [lindex $lines 0]
} -cleanup {
    rename ::actis::tristate_check::simulate {}
    rename ::actis::tristate_check::simulate_kept ::actis::tristate_check::simulate
    cd $here
} -match glob -output {actis check-tristate ebufn_kit/kit tt_025C_1v80: * 0 of 10 tables within the bound*} \
    -result {10 {{0 123.40} {1 432.10}} {tt_025C_1v80 * deck * ps, OpenSTA * ps, * bounds apart}}

file delete -force $scratch
cleanupTests
