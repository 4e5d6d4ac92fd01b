# Deck parser, point judging and the cache

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set scratch [file join [temporaryDirectory] actis-deck-[pid]]
file mkdir $scratch

set good {actis p0 temper = 25
actis p0 supply = 1.8
actis p0 delay = 4.5e-11
actis p0 transition = 3.1e-11
actis p0 level = 0.0001
actis p0 charge = -3.6e-15
}
set point [dict create vdd 1.8 temperature 25]

# Rendering: a high side input follows the supply of each point

set arc [dict create cell sky130_fd_sc_hd__nand2_1 netlist kit state_name B.A-1 pin B output Y \
    state {A 1} output_first fall ports {A B VGND VNB VPB VPWR Y} models {.include "models.spice"} process tt \
    netlist_file cell.spice thresholds {input_rise 0.5 input_fall 0.5 output_rise 0.5 output_fall 0.5
        slew_lower_rise 0.2 slew_lower_fall 0.2 slew_upper_rise 0.8 slew_upper_fall 0.8}]
set lowPoint [dict create edge fall vdd 1.1 temperature -40 load_f 2e-15 tfull 1e-10 t1 2e-11 tstop 1e-9 step 1e-12]

test render-side-high {a side input held high is altered to the point's supply, and the ramp falls from it} -body {
    set block [::actis::deck::render_point $arc $lowPoint]
    list [regexp -line {^alter vside1 dc=1.1$} $block] [regexp -line {^alter @vin\[pwl\] = \[ 0 1.1 2e-11 1.1 1.2e-10 0 \]$} $block] \
        [regexp -line {^option temp=-40$} $block] [string match "*\n\n*" $block]
} -result {1 1 1 0}

test render-output-edge {a negative state's falling input gives a rising output, measured to the rising thresholds} -body {
    set block [::actis::deck::render_point $arc $lowPoint]
    list [regexp {fall=1 targ v\(y\) val=0.55 td=2e-11 rise=1} $block] [regexp {val=0.22 td=2e-11 rise=1 targ v\(y\) val=0.88} $block]
} -result {1 1}

test render-sample-time {temperature and supply are read, and the input charge starts, halfway to the ramp} -body {
    set block [::actis::deck::render_point $arc $lowPoint]
    list [regexp -line {^meas tran temper find v\(temper\) at=1e-11$} $block] [regexp -line {^meas tran supply find v\(vpwr\) at=1e-11$} $block] \
        [regexp -line {^meas tran charge integ i\(vin\) from=1e-11 to=} $block]
} -result {1 1 1}

test thresholds-percent {each Liberty threshold percentage becomes a fraction of the supply} -body {
    set header {input_threshold_pct_rise 50 input_threshold_pct_fall 40 output_threshold_pct_rise 60
        output_threshold_pct_fall 45 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 10
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 90}
    ::actis::characterise::Thresholds $header
} -result {input_rise 0.5 input_fall 0.4 output_rise 0.6 output_fall 0.45 slew_lower_rise 0.2 slew_lower_fall 0.1 slew_upper_rise 0.8 slew_upper_fall 0.9}

test render-header-levels {the header holds a high side input at 1.8 V until a point alters it} -body {
    regexp -line {^vside1 a 0 1.8$} [::actis::deck::render_header $arc]
} -result 1

# Parser

test parse-good {every key of a point is read} -body {
    set parsed [::actis::deck::parse_output $good ""]
    list [dict get $parsed errors] [dict size [dict get $parsed points p0]] [dict get $parsed points p0 delay]
} -result {{} 6 4.5e-11}

test parse-measure-error {a failed measure voids only its key} -body {
    set text [string map {"delay = 4.5e-11" "delay = "} $good]
    set parsed [::actis::deck::parse_output $text "\nError: measure  delay  trig(TRIG) : out of interval\nError: &delay: no such variable.\n"]
    list [dict get $parsed errors] [::actis::points::Judge $point [dict get $parsed points p0]]
} -result {{} {retry {no crossing for delay}}}

test parse-ngspice-error {any other ngspice error fails the run} -body {
    set parsed [::actis::deck::parse_output $good "Error: unknown subckt: x1 a y sky130_fd_sc_hd__nokit\n"]
    llength [dict get $parsed errors]
} -result 1

test parse-timestep {a transient that gave up fails the run} -body {
    set parsed [::actis::deck::parse_output "doAnalyses: TRAN:  Timestep too small\n$good" ""]
    llength [dict get $parsed errors]
} -result 1

test parse-unparsed {a garbled result line fails the run} -body {
    set parsed [::actis::deck::parse_output "actis p0 delay 4.5e-11\n" ""]
    dict get $parsed errors
} -match glob -result {*unparsed result line*}

test judge-missing-key {a key that was never printed fails the point} -body {
    set parsed [::actis::deck::parse_output [string map {"actis p0 charge = -3.6e-15\n" ""} $good] ""]
    ::actis::points::Judge $point [dict get $parsed points p0]
} -result {fail {charge not printed}}

test judge-not-number {a value that is not a number fails the point} -body {
    set parsed [::actis::deck::parse_output [string map {"level = 0.0001" "level = nan"} $good] ""]
    ::actis::points::Judge $point [dict get $parsed points p0]
} -result {fail {level = 'nan' is not a number}}

# Corner as printed by the simulator

test mismatch-temperature {a printed temperature off the corner fails} -body {
    ::actis::points::RunMismatch [dict create vdd 1.8 temperature 100] [dict create temper 27 supply 1.8]
} -result {simulator temperature 27 C, corner 100 C}

test mismatch-supply {a measured supply off the corner fails} -body {
    ::actis::points::RunMismatch [dict create vdd 1.2 temperature 25] [dict create temper 25 supply 1.8]
} -result {measured supply 1.8 V, corner 1.2 V}

test mismatch-none {a point on its corner passes} -body {
    ::actis::points::RunMismatch [dict create vdd 1.8 temperature -40] [dict create temper -40.0 supply 1.8]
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

test cache-digests {the batch of digests from sha256sum equals tcllib's sha256 for each text, in order} -body {
    set texts [list "actis p0\nalter cload c=1e-15" [string repeat "tran 1e-12 1e-9\n" 100] ""]
    set expected [lmap text $texts {sha2::sha256 -hex -- $text}]
    list [expr {[::actis::cache::digests $texts] eq $expected}] \
        [expr {[::actis::cache::digests [lreverse $texts]] eq [lreverse $expected]}] \
        [::actis::cache::digests {}] [glob -nocomplain -directory $::actis::cache::root hashing-*]
} -result {1 1 {} {}}

test cache-digests-no-tool {without sha256sum on PATH the digests fail instead of keying points} -setup {
    set savedPath $::env(PATH)
    set ::env(PATH) [file join $scratch empty]
    array unset ::auto_execs
} -body {
    ::actis::cache::digests {text}
} -cleanup {
    set ::env(PATH) $savedPath
    array unset ::auto_execs
} -returnCodes error -result {cache: sha256sum is not on PATH}

test cache-bad-key {a key that is not a digest is refused} -body {
    ::actis::cache::path ../../etc
} -returnCodes error -match glob -result {*not a SHA-256*}

file delete -force $scratch
cleanupTests
