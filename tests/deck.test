# Deck parser, point judging and the result cache

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set scratch [file join [temporaryDirectory] actis-deck-[pid]]
file mkdir $scratch

set good {actis p0 temper = 25
actis p0 supply = 1.8
actis p0 delay_1 = 4.5e-11
actis p0 transition_1 = 3.1e-11
actis p0 level_1 = 0.0001
actis p0 charge_1 = -3.6e-15
actis p0 delay_2 = 8.0e-11
actis p0 transition_2 = 7.0e-11
actis p0 level_2 = 1.7999
actis p0 charge_2 = 3.5e-15
actis p0 temper_2 = 25
actis p0 supply_2 = 1.8
}
set point [dict create vdd 1.8 temperature 25]

# Parser

test parse-good {every key of a point is read} -body {
    set parsed [::actis::deck::parse_output $good ""]
    list [dict get $parsed errors] [dict size [dict get $parsed points p0]] [dict get $parsed points p0 delay_1]
} -result {{} 12 4.5e-11}

test parse-measure-error {a failed measure voids only its key} -body {
    set text [string map {"delay_1 = 4.5e-11" "delay_1 = "} $good]
    set parsed [::actis::deck::parse_output $text "\nError: measure  delay_1  trig(TRIG) : out of interval\nError: &delay_1: no such variable.\n"]
    list [dict get $parsed errors] [::actis::characterise::Judge $point [dict get $parsed points p0]]
} -result {{} {retry {no crossing for delay_1}}}

test parse-ngspice-error {any other ngspice error fails the run} -body {
    set parsed [::actis::deck::parse_output $good "Error: unknown subckt: x1 a y sky130_fd_sc_hd__nokit\n"]
    llength [dict get $parsed errors]
} -result 1

test parse-timestep {a transient that gave up fails the run} -body {
    set parsed [::actis::deck::parse_output "doAnalyses: TRAN:  Timestep too small\n$good" ""]
    llength [dict get $parsed errors]
} -result 1

test parse-unparsed {a garbled result line fails the run} -body {
    set parsed [::actis::deck::parse_output "actis p0 delay_1 4.5e-11\n" ""]
    dict get $parsed errors
} -match glob -result {*unparsed result line*}

test judge-missing-key {a key that was never printed fails the point} -body {
    set parsed [::actis::deck::parse_output [string map {"actis p0 charge_2 = 3.5e-15\n" ""} $good] ""]
    ::actis::characterise::Judge $point [dict get $parsed points p0]
} -result {fail {charge_2 not printed}}

test judge-not-number {a value that is not a number fails the point} -body {
    set parsed [::actis::deck::parse_output [string map {"level_1 = 0.0001" "level_1 = nan"} $good] ""]
    ::actis::characterise::Judge $point [dict get $parsed points p0]
} -result {fail {level_1 = 'nan' is not a number}}

# Corner as printed by the simulator (design review R3)

test mismatch-temperature {a printed temperature off the corner fails} -body {
    ::actis::characterise::RunMismatch [dict create vdd 1.8 temperature 100] [dict create temper 27 supply 1.8 temper_2 27 supply_2 1.8]
} -result {simulator temperature 27 C, corner 100 C}

test mismatch-supply {a measured supply off the corner fails} -body {
    ::actis::characterise::RunMismatch [dict create vdd 1.2 temperature 25] [dict create temper 25 supply 1.8 temper_2 25 supply_2 1.8]
} -result {measured supply 1.8 V, corner 1.2 V}

test mismatch-none {a point on its corner passes} -body {
    ::actis::characterise::RunMismatch [dict create vdd 1.8 temperature -40] [dict create temper -40.0 supply 1.8 temper_2 -40.0 supply_2 1.8]
} -result {}

# Cache

set ::actis::cache::root [file join $scratch cache]
set key [string repeat ab 32]
set values [dict create delay_1 4.5e-11 charge_1 -3.6e-15]

test cache-hit {a stored point is read back} -body {
    ::actis::cache::store $key $values
    ::actis::cache::lookup $key
} -result {charge_1 -3.6e-15 delay_1 4.5e-11}

test cache-corrupt {a corrupt entry is reported and counts as a miss} -body {
    set path [::actis::cache::path $key]
    set channel [open $path a]
    puts $channel "delay_2 1e-10"
    close $channel
    list [::actis::cache::lookup $key] [file exists $path] [llength $::actis::cache::corrupt]
} -result {{} 0 1} -errorOutput {*corrupt*} -match glob

test cache-failed-point {a point with a value that is not a number is not stored} -body {
    set other [string repeat cd 32]
    catch {::actis::cache::store $other [dict create delay_1 {}]} message
    list [file exists [::actis::cache::path $other]] $message
} -match glob -result {0 {*is not a number*}}

test cache-bad-key {a key that is not a digest is refused} -body {
    ::actis::cache::path ../../etc
} -returnCodes error -match glob -result {*not a SHA-256*}

file delete -force $scratch
cleanupTests
