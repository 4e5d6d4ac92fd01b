# actis check-paths: the gate, the OpenSTA and ngspice readers and a path added up by hand

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set cases [file join $root tests cases paths]
set scratch [file normalize [file join [temporaryDirectory] actis-paths-[pid]]]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One path of the list, with its side levels
set path [dict create path carry_a0_rise_y4 input a\[0\] input_edge rise output y\[4\] output_edge rise \
    sides [dict create b\[0\] 1 cin 0] slew 0.1 load 0.005]

# A report of report_checks as OpenSTA 3.1 prints it
set report {actis-paths begin carry_a0_rise_y4
Startpoint: a[0] (input port)
Endpoint: y[4] (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.007370    0.100000    0.000000    0.000000 ^ a[0] (in)
               0.100000    0.000000    0.000000 ^ _18_/A (sky130_fd_sc_hd__nand2_1)
   0.005000    0.206630    0.207500    0.207500 ^ _18_/Y (sky130_fd_sc_hd__nand2_1)
               0.206630    0.000000    0.207500 ^ y[4] (out)
                                       0.207500   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

actis-paths end carry_a0_rise_y4
actis-paths done
}

# Measured values of a good path
set good [dict create temper 25 supply 1.8 before 0.001 after 1.799 delay 2.1e-10 second ""]

# The gate and the worst path

test gate-inside {an error just inside 10% passes} -body {
    lindex [::actis::paths::gate 1.0999 1.0] 1
} -result pass

test gate-past {an error just past 10% misses, fast or slow} -body {
    list [lindex [::actis::paths::gate 1.1001 1.0] 1] [lindex [::actis::paths::gate 0.8999 1.0] 1]
} -result {miss miss}

test gate-sense {the error is STA less ngspice over ngspice, in percent} -body {
    format %.3f [lindex [::actis::paths::gate 0.95 1.0] 0]
} -result -5.000

test gate-garbled {a delay that is no number fails} -body {
    ::actis::paths::gate 0.2 abc
} -returnCodes error -result {path delay 'abc' is not a number}

test worst-orders {the worst path is the largest error by size, in both orders} -body {
    set rows [list [dict create name p1 error_pct 3.0] [dict create name p2 error_pct -7.5] [dict create name p3 error_pct 6.0]]
    list [dict get [::actis::paths::worst $rows] name] [dict get [::actis::paths::worst [lreverse $rows]] name]
} -result {p2 p2}

test worst-tie-free {unequal errors of the same sign in both orders} -body {
    set rows [list [dict create name p1 error_pct 9.9] [dict create name p2 error_pct 10.1]]
    list [dict get [::actis::paths::worst $rows] name] [dict get [::actis::paths::worst [lreverse $rows]] name]
} -result {p2 p2}

# ngspice measurements

test judge-good {a full edge with one crossing gives the delay in ns} -body {
    format %.4f [::actis::paths::judge_path $path $good 1.8 25]
} -result 0.2100

test judge-missing {a path without a delay fails and names the path} -body {
    ::actis::paths::judge_path $path [dict replace $good delay ""] 1.8 25
} -returnCodes error -result {path carry_a0_rise_y4: ngspice gives no delay, so the output does not cross its threshold within 4 of OpenSTA's arrivals}

test judge-absent-key {a path without its supply measurement fails} -body {
    ::actis::paths::judge_path $path [dict remove $good supply] 1.8 25
} -returnCodes error -result {path carry_a0_rise_y4: ngspice gives no supply}

test judge-glitch {a second crossing is a glitch and fails} -body {
    ::actis::paths::judge_path $path [dict replace $good second 3.1e-10] 1.8 25
} -returnCodes error -result {path carry_a0_rise_y4: the output glitches, crossing its threshold again at 3.1e-10 s}

test judge-no-edge {an output that ends low on a rising path fails} -body {
    ::actis::paths::judge_path $path [dict replace $good after 0.2] 1.8 25
} -returnCodes error -result {path carry_a0_rise_y4: the output goes from 0.001 V to 0.200 V, which is no full rise}

test judge-temperature {a run at another temperature fails} -body {
    ::actis::paths::judge_path $path [dict replace $good temper 27] 1.8 25
} -returnCodes error -result {path carry_a0_rise_y4: ngspice ran at 27 C, not 25 C}

test judge-garbled {a value that is no number fails} -body {
    ::actis::paths::judge_path $path [dict replace $good delay 2.1e-10x] 1.8 25
} -returnCodes error -result {path carry_a0_rise_y4: ngspice's delay '2.1e-10x' is not a number}

# OpenSTA reports

test sta-parse {the arrival and the stages of a report} -body {
    set reports [::actis::paths::parse_sta $report [list $path]]
    set stages [::actis::paths::stage_rows [dict get $reports carry_a0_rise_y4]]
    list [dict get $reports carry_a0_rise_y4 arrival] [llength $stages] \
        [dict get [lindex $stages 0] cell] [dict get [lindex $stages 0] slew] [dict get [lindex $stages 0] load]
} -result {0.207500 1 sky130_fd_sc_hd__nand2_1 0.100000 0.005000}

test sta-garbled {a garbled report line fails and names the path} -body {
    ::actis::paths::parse_sta [string map {{0.005000    0.206630} {0.005000    0.2x6630}} $report] [list $path]
} -returnCodes error -match glob -result {path carry_a0_rise_y4: unparsed OpenSTA line '*0.2x6630*'}

test sta-no-path {a path that OpenSTA does not find fails} -body {
    set text "actis-paths begin carry_a0_rise_y4\nNo paths found.\nactis-paths end carry_a0_rise_y4\nactis-paths done\n"
    ::actis::paths::parse_sta $text [list $path]
} -returnCodes error -result {path carry_a0_rise_y4: OpenSTA finds no path}

test sta-missing {a path that has no report fails} -body {
    ::actis::paths::parse_sta "actis-paths done\n" [list $path]
} -returnCodes error -result {path carry_a0_rise_y4: OpenSTA gives no report}

test sta-warning {a warning of OpenSTA fails} -body {
    ::actis::paths::parse_sta "Warning: chain.v line 3, module inv not found.\n$report" [list $path]
} -returnCodes error -result {OpenSTA line 1: Warning: chain.v line 3, module inv not found.}

test sta-edge {a report whose output edge is not the listed one fails} -body {
    ::actis::paths::parse_sta $report [list [dict replace $path output_edge fall]]
} -returnCodes error -result {path carry_a0_rise_y4: OpenSTA's path does not run from a[0] rise to y[4] fall}

test sta-unfinished {a script that stops early fails} -body {
    ::actis::paths::parse_sta [string map {"actis-paths done\n" ""} $report] [list $path]
} -returnCodes error -result {OpenSTA did not reach the end of its script}

# A path added up by hand

# Three stages of the fixture library, timed by OpenSTA, then looked up again stage by stage in
# the same tables at the slew and load that OpenSTA reports. Two stages read the last slew
# interval and the last stage the last load interval, all off the grid.
test hand-sum {OpenSTA's arrival is the sum of bilinear lookups of its stages} -body {
    set chainPath [dict create path chain input in input_edge rise output out output_edge fall \
        sides [dict create side 1] slew 0.12 load 0.0045]
    set script [::actis::paths::sta_script [file join $cases chain.lib] [file join $cases chain.v] [list $chainPath] \
        [file join $::scratch chain.sdf]]
    set script [string map {"link_design adder_mux" "link_design chain"} $script]
    set output [exec sta -no_init -no_splash -exit [write chain.tcl $script] 2>@1]
    set reports [::actis::paths::parse_sta $output [list $chainPath]]
    set tables [dict get [::actis::liberty_read::own_tables [file join $cases chain.lib]] tables]
    set sum 0.0
    set seen {}
    foreach stage [::actis::paths::stage_rows [dict get $reports chain]] {
        set table [expr {[dict get $stage output_edge] eq "rise" ? "cell_rise" : "cell_fall"}]
        set entry [dict get $tables [list [dict get $stage cell] [dict get $stage pin] [dict get $stage related_pin] \
            combinational negative_unate $table]]
        set value [::actis::grid::bilinear [dict get $entry index_1] [dict get $entry index_2] [dict get $entry values] \
            [dict get $stage slew] [dict get $stage load]]
        set sum [expr {$sum + $value}]
        lappend seen [dict get $stage cell] $table
    }
    set arrival [dict get $reports chain arrival]
    list $seen [expr {abs($sum - $arrival) <= 0.005 * $arrival}] [format %.4f $sum]
} -result {{inv cell_fall nand2 cell_rise inv cell_fall} 1 0.2083}

# Hand figures of the first stage (inv fall at 0.12 ns and 0.0021 pF, between slews 0.05 and 0.2
# and loads 0.001 and 0.003). Its corners are 0.03275 and 0.04625 ns at 0.05 ns and 0.0665 and
# 0.0815 ns at 0.2 ns. Along the slew (0.4667 of the interval) that gives 0.0485 ns at 0.001 pF
# and 0.0627 ns at 0.003 pF, and along the load (0.55 of it) 0.05631 ns, which is also the delay
# that OpenSTA prints for u1/Y.
test hand-first-stage {the first stage's lookup agrees with the figures worked by hand} -body {
    set tables [dict get [::actis::liberty_read::own_tables [file join $cases chain.lib]] tables]
    set entry [dict get $tables {inv Y A combinational negative_unate cell_fall}]
    format %.5f [::actis::grid::bilinear [dict get $entry index_1] [dict get $entry index_2] [dict get $entry values] 0.12 0.0021]
} -result 0.05631

# SDF order

set sdfBlock {  (CELLTYPE "o2bb2ai")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A1_N (0.0::0.0))
    (COND A2_N == 1'b1 && B1 == 1'b1
     (IOPATH A1_N Y (0.13::0.13) (0.14::0.14)))
    (COND A2_N == 1'b1 && B1 == 1'b0
     (IOPATH A1_N Y (0.15::0.15) (0.16::0.16)))
    (IOPATH A1_N Y (0.15::0.15) (0.16::0.16))
   )
  )}

test sdf-order {each IOPATH without COND goes ahead of the conditional entries, which keep their order} -body {
    set lines [lmap line [split [::actis::paths::reorder_sdf $sdfBlock] \n] {string trim $line}]
    lrange $lines 4 9
} -result {{(INTERCONNECT a u1/A1_N (0.0::0.0))} {(IOPATH A1_N Y (0.15::0.15) (0.16::0.16))} {(COND A2_N == 1'b1 && B1 == 1'b1} {(IOPATH A1_N Y (0.13::0.13) (0.14::0.14)))} {(COND A2_N == 1'b1 && B1 == 1'b0} {(IOPATH A1_N Y (0.15::0.15) (0.16::0.16)))}}

test sdf-order-garbled {an unknown line in a block fails with its number} -body {
    ::actis::paths::reorder_sdf [string map {"(INTERCONNECT" "(PORT"} $sdfBlock]
} -returnCodes error -result {SDF line 5: unparsed line in an ABSOLUTE block '(PORT a u1/A1_N (0.0::0.0))'}

test sdf-order-cond-alone {a COND entry without its IOPATH fails} -body {
    ::actis::paths::reorder_sdf [string map {"(COND A2_N == 1'b1 && B1 == 1'b0\n     (IOPATH A1_N Y (0.15::0.15) (0.16::0.16)))" "(COND A2_N == 1'b1 && B1 == 1'b0"} $sdfBlock]
} -returnCodes error -result {SDF line 9: a COND entry has no IOPATH}

# The path list and the mapped netlist

test list-garbled-side {a side level that is not 0 or 1 fails with its line} -body {
    set text "path\tinput\tinput_edge\toutput\toutput_edge\tsides\tslew\tload\n"
    append text "p1\ta\[0\]\trise\ty\[4\]\trise\tb\[0\]=2 cin=0\t0.1\t0.005\n"
    catch {::actis::paths::read_list [write list.tsv $text]} message
    string map [list $::scratch SCRATCH] $message
} -result {SCRATCH/list.tsv:2: side level 'b[0]=2' is not PORT=0 or PORT=1}

test list-committed {the committed path list is what its generator writes} -body {
    exec [info nameofexecutable] [file join $root tools path_list.tcl] [file join $::scratch generated.tsv]
    expr {[slurp [file join $::scratch generated.tsv]] eq [slurp [file join $root synth adder_mux_paths.tsv]]}
} -result 1

test list-sensitised {every listed path switches its output for the listed edges} -body {
    source [file join $root tools path_list.tcl]
    set wrong {}
    foreach row [::actis::paths::read_list [file join $root synth adder_mux_paths.tsv]] {
        set levels [dict get $row sides]
        set input [dict get $row input]
        set before [dict get [::actis::path_list::evaluate [dict replace $levels $input [expr {[dict get $row input_edge] eq "fall"}]]] [dict get $row output]]
        set after [dict get [::actis::path_list::evaluate [dict replace $levels $input [expr {[dict get $row input_edge] eq "rise"}]]] [dict get $row output]]
        if {$before == $after || ($after ? "rise" : "fall") ne [dict get $row output_edge]} {
            lappend wrong [dict get $row path]
        }
    }
    list [llength [::actis::paths::read_list [file join $root synth adder_mux_paths.tsv]]] $wrong
} -result {52 {}}

test netlist-order {instances follow the subcircuit's port order, with rails and constants} -body {
    set json {{"modules": {"adder_mux": {
        "ports": {"a": {"direction": "input", "bits": [2, 3]}, "y": {"direction": "output", "bits": [5]}},
        "cells": {"_1_": {"type": "nand2", "connections": {"A": [2], "B": ["1"], "Y": [4]}},
                  "_2_": {"type": "inv", "connections": {"A": [4], "Y": [5]}}}}}}}
    set netlists [dict create nand2 {file n.spice ports {A B VGND VNB VPB VPWR Y}} inv {file i.spice ports {A VGND VNB VPB VPWR Y}}]
    set design [::actis::paths::spice_netlist [write design.json $json] $netlists]
    list [dict get $design instances] [dict get $design inputs] [dict get $design outputs]
} -result {{{x1 a_0 vpwr vgnd vgnd vpwr vpwr n4 nand2} {x2 n4 vgnd vgnd vpwr vpwr y inv}} {{a[0]} a_0 {a[1]} a_1} {y y}}

test netlist-unknown-cell {a cell without a netlist fails} -body {
    set json {{"modules": {"adder_mux": {"ports": {}, "cells": {"_1_": {"type": "nor2", "connections": {}}}}}}}
    ::actis::paths::spice_netlist [write unknown.json $json] {}
} -returnCodes error -match glob -result {*unknown.json: cell _1_ is a nor2, which has no netlist}

test library-facts-missing {a library without nom_voltage fails} -body {
    ::actis::paths::library_facts [write bare.lib "library (bare) {\n    nom_temperature : 25;\n}\n"]
} -returnCodes error -match glob -result {*bare.lib: no supply in the library header}

test library-role {netlist, role and corner come from the library's folder} -body {
    ::actis::paths::library_role build/ci build/ci/extracted/fitted/tt_100C_1v80.lib
} -result {netlist extracted role fitted corner tt_100C_1v80}

file delete -force $scratch
cleanupTests
