# Held-out validation: the point bound, the interval rule, the pending rows and the written library

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set slews {0.01 0.03}
set loads {0.001 0.003}

# A 2 x 2 table of one direct value everywhere, the model off at entry [1,0] only
proc flat {value} { list [list $value $value] [list $value $value] }
proc oneOff {value off} { list [list $value $value] [list $off $value] }
proc worst {model direct centre} {
    format %.4f [dict get [::actis::validate::judge_table $::slews $::loads $model $direct [list [list $centre]]] worst]
}

test relative-bound {5.01% misses and 4.99% passes at a 100 ps entry, high and low} -body {
    list [worst [oneOff 0.1 0.10501] [flat 0.1] 0.1] [worst [oneOff 0.1 0.10499] [flat 0.1] 0.1] \
        [worst [oneOff 0.1 0.09499] [flat 0.1] 0.1] [worst [oneOff 0.1 0.09501] [flat 0.1] 0.1]
} -result {1.0020 0.9980 1.0020 0.9980}

test absolute-bound {2.01 ps misses and 1.99 ps passes at a 10 ps entry} -body {
    list [worst [oneOff 0.010 0.01201] [flat 0.010] 0.010] [worst [oneOff 0.010 0.01199] [flat 0.010] 0.010] \
        [worst [oneOff 0.010 0.00799] [flat 0.010] 0.010]
} -result {1.0050 0.9950 1.0050}

test negative-direct {a negative direct value takes its magnitude for the bound, and a sign flip misses} -body {
    list [worst [oneOff -0.1 -0.10501] [flat -0.1] -0.1] [worst [oneOff -0.1 -0.10499] [flat -0.1] -0.1] \
        [worst [oneOff -0.1 0.1] [flat -0.1] -0.1]
} -result {1.0020 0.9980 40.0000}

test interval-rule {entries at +4.9% and 0% beside a centre that interpolation reads 2% high pass point by point, and the interval misses} -body {
    # Direct centre 98.04 ps, so the direct table's own bilinear reading (100 ps) is 2% high there:
    # (4.9 ps + 1.96 ps) over 5% of 98.04 ps is 1.399 bounds
    set result [::actis::validate::judge_table $slews $loads [oneOff 0.1 0.1049] [flat 0.1] {{0.09804}}]
    list [dict get $result entries_within] [dict get $result centres_within] [dict get $result intervals_within] \
        [format %.3f [dict get $result worst]]
} -result {4 1 0 1.399}

test interval-smallest {the interval's bound is taken at its smallest direct value} -body {
    # Entries 100, 100, 40 and 100 ps, the model 2.1 ps high at a 100 ps entry: 2.1 ps against 2 ps at 40 ps
    set direct {{0.1 0.1} {0.04 0.1}}
    set model {{0.1021 0.1} {0.04 0.1}}
    set centre [expr {(0.1 + 0.1 + 0.04 + 0.1) / 4}]
    list [worst $model $direct $centre] [dict get [::actis::validate::judge_table $slews $loads $model $direct [list [list $centre]]] entries_within]
} -result {1.0500 4}

test worst-interval-both-orders {the worse interval is found whichever comes first} -body {
    set three {0.01 0.03 0.05}
    set direct {{0.1 0.1 0.1} {0.1 0.1 0.1}}
    set centres {{0.1 0.1}}
    set first [::actis::validate::judge_table {0.01 0.03} $three {{0.1 0.1 0.1} {0.103 0.1 0.106}} $direct $centres]
    set second [::actis::validate::judge_table {0.01 0.03} $three {{0.1 0.1 0.1} {0.106 0.1 0.103}} $direct $centres]
    list [dict get $first interval] [format %.2f [dict get $first worst]] [lrange [dict get $first entry] 1 2] \
        [dict get $second interval] [format %.2f [dict get $second worst]] [lrange [dict get $second entry] 1 2]
} -result {{0 1} 1.20 {1 2} {0 0} 1.20 {1 0}}

test centre-value-last-interval {the model is read at the centre of the last interval by bilinear interpolation, on a table whose entries all differ} -body {
    # f = 1 + 2x + 3y + 5xy (ps), exact under bilinear interpolation
    set index1 {0.0 1.0 3.0}
    set index2 {0.0 2.0 4.0}
    set model {}
    foreach x $index1 {
        set row {}
        foreach y $index2 {
            lappend row [expr {(1 + 2 * $x + 3 * $y + 5 * $x * $y) * 1e-3}]
        }
        lappend model $row
    }
    set centres {{0 0} {0 0}}
    set result [::actis::validate::judge_table $index1 $index2 $model $model $centres]
    set last [lindex [dict get $result points] end]
    list [lrange $last 0 4] [format %.6f [lindex $last 5]] [format %.6f [expr {(1 + 2 * 2.0 + 3 * 3.0 + 5 * 2.0 * 3.0) * 1e-3}]]
} -result {{centre 1.5 1.5 2.0 3.0} 0.044000 0.044000}

test interval-counts {a 2 x 3 table has six entries, two interval centres and two intervals} -body {
    set result [::actis::validate::judge_table {0.01 0.03} {0.001 0.002 0.004} {{0.1 0.1 0.1} {0.1 0.1 0.1}} \
        {{0.1 0.1 0.1} {0.1 0.1 0.1}} {{0.1 0.1}}]
    lmap name {entries entries_within centres centres_within intervals intervals_within} {dict get $result $name}
} -result {6 6 2 2 2 2}

test garbled-model {a value that is not a number fails, nan included} -body {
    list [catch {::actis::validate::judge_table $slews $loads {{0.1 0.1} {0.1 x}} [flat 0.1] {{0.1}}} message] $message \
        [catch {::actis::validate::judge_table $slews $loads [flat 0.1] [flat 0.1] {{nan}}} message] $message
} -result {1 {validate: model value 'x' is not a number} 1 {validate: centres value 'nan' is not a number}}

test short-centres {a centre matrix of the wrong size fails} -body {
    ::actis::validate::judge_table $slews $loads [flat 0.1] [flat 0.1] {}
} -returnCodes error -result {validate: centres has 0 rows, not 1}

# Validation files
set folder [makeDirectory validate_cases]
proc writeFile {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
set header "corner\tcell\tpin\trelated_pin\tsense\ttable\tindex_1\tindex_2\tslew\tload\tvalue\tstate\n"

test direct-missing {a missing validation file fails, naming it} -body {
    ::actis::validate::read_direct [file join $folder tt_n40C_1v20.tsv] tt_n40C_1v20 0
} -returnCodes error -match glob -result {*tt_n40C_1v20.tsv: file not found}

test direct-garbled {a garbled row fails with its file and line} -body {
    set path [writeFile garbled.tsv "${header}tt_n40C_1v20\tinv\tY\tA\tnegative_unate\tcell_rise\t0\t0\t0.01\t0.0005\t0.1\tA\ntt_n40C_1v20\tinv\tY\tA\tnegative_unate\tcell_rise\t0\t1\t0.01\t0.0013\tfast\tA\n"]
    ::actis::validate::read_direct $path tt_n40C_1v20 0
} -returnCodes error -match glob -result {*garbled.tsv:3: value 'fast' is not a number}

test direct-centre-position {an entry row in a centre file fails} -body {
    set path [writeFile centres.tsv "${header}tt_n40C_1v20\tinv\tY\tA\tnegative_unate\tcell_rise\t1\t0.5\t0.02\t0.0009\t0.1\tA\n"]
    ::actis::validate::read_direct $path tt_n40C_1v20 0.5
} -returnCodes error -match glob -result {*centres.tsv: inv/Y/A/negative_unate/cell_rise at \[1,0.5\] is not an interval centre}

test direct-other-corner {a row of another corner fails} -body {
    set path [writeFile other.tsv "${header}tt_125C_1v20\tinv\tY\tA\tnegative_unate\tcell_rise\t0\t0\t0.01\t0.0005\t0.1\tA\n"]
    ::actis::validate::read_direct $path tt_n40C_1v20 0
} -returnCodes error -match glob -result {*other.tsv: a row of corner tt_125C_1v20, not tt_n40C_1v20}

# Fitted rows of two groups on one pin, of opposite sense, both 2 x 2 at 100 ps direct
proc fittedRows {offPositive offNegative {alphaOff ""} {overdrive 0.5}} {
    set rows {}
    foreach sense {positive_unate negative_unate} off [list $offPositive $offNegative] {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            foreach i {0 1} slew $::slews {
                foreach j {0 1} load $::loads {
                    set value [expr {$i == 1 && $j == 0 && $table eq "cell_rise" ? $off : 0.1}]
                    set alpha [expr {$alphaOff ne "" && $table eq "rise_transition" && $i == 0 && $j == 0 ? $alphaOff : $value}]
                    lappend rows [dict create corner tt_n40C_1v20 cell xor pin X related_pin A sense $sense table $table \
                        index_1 $i index_2 $j slew $slew load $load value $value alpha $alpha overdrive $overdrive]
                }
            }
        }
    }
    return $rows
}
proc directTables {} {
    set direct {}
    set centres {}
    foreach sense {positive_unate negative_unate} {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            set key [list xor X A $sense $table]
            foreach position {{0 0} {0 1} {1 0} {1 1}} {
                dict set direct $key $position 0.1
            }
            dict set centres $key {0 0} 0.1
        }
    }
    return [list $direct $centres]
}
proc judged {args} {
    lassign [directTables] direct centres
    ::actis::validate::judge_corner tt_n40C_1v20 [fittedRows {*}$args] $direct $centres
}
proc writtenAll {{except ""}} {
    set present {}
    foreach sense {positive_unate negative_unate} {
        if {$sense eq $except} {
            continue
        }
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            dict set present [list xor X A combinational $sense $table] 1
        }
    }
    return [dict create tt_n40C_1v20 $present]
}
set missKey fit:extracted/xor/X-A/combinational/negative_unate/cell_rise/tt_n40C_1v20

test key-format {a row key names the netlist, cell, pins, timing type, sense, table and corner} -body {
    ::actis::validate::key fit extracted sky130_fd_sc_hd__inv_1 Y A combinational negative_unate cell_rise tt_n40C_1v20
} -result {fit:extracted/sky130_fd_sc_hd__inv_1/Y-A/combinational/negative_unate/cell_rise/tt_n40C_1v20}

test opposite-senses {of two groups of opposite sense on one pin, only the one that misses is left out} -body {
    set results [judged 0.1 0.106]
    list [::actis::validate::left_out_groups $results] \
        [lmap result $results {expr {[dict get $result verdict] eq "miss" ? "[dict get $result method] [lindex [dict get $result key] 3] [lindex [dict get $result key] 4]" : [continue]}}]
} -result {{{xor X A negative_unate}} {{fitted negative_unate cell_rise} {alpha negative_unate cell_rise}}}

test listed-miss {a miss left out of the library and listed passes} -body {
    ::actis::validate::compare extracted [dict create tt_n40C_1v20 [judged 0.1 0.106]] [writtenAll negative_unate] \
        [list [list 7 $missKey {left out: 1.20 bounds}] [list 8 [string map {fit: alpha:} $missKey] {misses: 1.20 bounds}]] signoff/pending
} -result {}

test unlisted-miss {a miss without a row fails and prints the row it needs} -body {
    ::actis::validate::compare extracted [dict create tt_n40C_1v20 [judged 0.1 0.106]] [writtenAll negative_unate] \
        [list [list 8 [string map {fit: alpha:} $missKey] {misses: 1.20 bounds}]] signoff/pending
} -match glob -result {{fit:extracted/xor/X-A/combinational/negative_unate/cell_rise/tt_n40C_1v20: a miss without a row in signoff/pending; the row would read: * left out: 1.20 bounds in the interval \[0,0\]*worst entry \[1,0\]*106.0 ps against 100.0 ps direct (+6.0%)}}

test stale-row {a listed row whose table now passes fails} -body {
    ::actis::validate::compare extracted [dict create tt_n40C_1v20 [judged 0.1 0.1]] [writtenAll] \
        [list [list 7 $missKey {left out}]] signoff/pending
} -result [list "signoff/pending:7: $missKey is listed, but no such miss is found now"]

test miss-in-library {a miss inside the written library fails, listed or not} -body {
    llength [::actis::validate::compare extracted [dict create tt_n40C_1v20 [judged 0.1 0.106]] [writtenAll] \
        [list [list 7 $missKey {left out: 1.20 bounds}] [list 8 [string map {fit: alpha:} $missKey] {misses: 1.20 bounds}]] signoff/pending]
} -result 1

test other-netlist-rows {rows of another netlist are left to that netlist's validation} -body {
    ::actis::validate::compare extracted [dict create tt_n40C_1v20 [judged 0.1 0.1]] [writtenAll] \
        [list [list 7 [string map {extracted kit} $missKey] {left out}]] signoff/pending
} -result {}

test alpha-only {an alpha-power part that misses under a passing residual variant needs an alpha row and cuts nothing} -body {
    set results [judged 0.1 0.1 0.2]
    list [::actis::validate::left_out_groups $results] \
        [::actis::validate::compare extracted [dict create tt_n40C_1v20 $results] [writtenAll] {} signoff/pending]
} -match glob -result {{} {{alpha:extracted/xor/X-A/combinational/positive_unate/rise_transition/tt_n40C_1v20: a miss without a row*} {alpha:extracted/xor/X-A/combinational/negative_unate/rise_transition/tt_n40C_1v20: a miss without a row*}}}

test outside-domain {a table below the least overdrive is outside the domain, judged where it has values, and its group is left out} -body {
    set results [judged 0.1 0.1 "" 0.05]
    list [lsort -unique [lmap result $results {dict get $result verdict}]] [llength [::actis::validate::left_out_groups $results]] \
        [::actis::validate::reason [lindex $results 0]]
} -result {outside 2 {left out (outside the model's domain, least V - V_T(T) 0.050 V): 0.00 bounds in the interval [0,0] (slew 0.01 to 0.03 ns, load 0.001 to 0.003 pF); worst entry [0,0] (0.01 ns, 0.001 pF) 100.0 ps against 100.0 ps direct (+0.0%)}}

test outside-no-value {a table outside the domain without model values is left out with its overdrive alone} -body {
    set rows [lmap row [fittedRows 0.1 0.1 "" 0.05] {dict replace $row value - alpha -}]
    lassign [directTables] direct centres
    set result [lindex [::actis::validate::judge_corner tt_n40C_1v20 $rows $direct $centres] 0]
    list [dict get $result verdict] [::actis::validate::reason $result]
} -result {outside {left out: outside the model's domain, least V - V_T(T) 0.050 V}}

test kept-cells-unfitted {a cell with conditional groups is left out of a fitted library, and a mapping base cell among them leaves nothing} -body {
    set results [judged 0.1 0.1]
    list [::actis::validate::kept_cells $results {xor inv} {} {xor}] [::actis::validate::kept_cells $results {xor inv} {inv} {xor}] \
        [::actis::validate::kept_cells $results {xor inv} {inv} {inv}]
} -result {inv inv {}}

test conditional-cells {o2bb2ai_1 has groups whose side states share a table, inv_1 and nand2_1 have none} -body {
    set path [::actis::liberty_read::kit_liberty sky130_fd_sc_hd tt_025C_1v80]
    set cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__o2bb2ai_1}
    ::actis::characterise::conditional_cells [::actis::liberty_read::read $path $cells] $cells
} -result sky130_fd_sc_hd__o2bb2ai_1

test kept-cells {a cell with one group left out is left out whole, and without a mapping base cell nothing is kept} -body {
    set results [judged 0.1 0.106]
    list [::actis::validate::kept_cells $results {xor inv} {}] [::actis::validate::kept_cells $results {inv xor} {inv}] \
        [::actis::validate::kept_cells $results {xor inv} {xor}] [::actis::validate::kept_cells [judged 0.1 0.1] {xor inv} {xor}]
} -result {inv inv {} {xor inv}}

test sign-change {an interval whose direct values change sign is held to the 2 ps floor} -body {
    # +200 ps and -50 ps entries with a 75 ps centre, the model 2.4 ps high everywhere: 2.4 ps against 2 ps
    set direct {{0.2 -0.05} {0.2 -0.05}}
    set model {{0.2024 -0.0476} {0.2024 -0.0476}}
    worst $model $direct 0.075
} -result 1.2000

test grown-row {a listed miss whose figure grows past its row fails, and one that holds passes} -body {
    set results [dict create tt_n40C_1v20 [judged 0.1 0.106]]
    set alphaRow [list 8 [string map {fit: alpha:} $missKey] {alpha-power part misses: 1.20 bounds}]
    list [::actis::validate::compare extracted $results [writtenAll negative_unate] \
            [list [list 7 $missKey {left out: 1.10 bounds in the interval [0,0]}] $alphaRow] signoff/pending] \
        [::actis::validate::compare extracted $results [writtenAll negative_unate] \
            [list [list 7 $missKey {left out: 1.20 bounds in the interval [0,0]}] $alphaRow] signoff/pending]
} -result [list [list "signoff/pending:7: $missKey has grown from 1.10 to 1.20 bounds"] {}]

test missing-direct-table {a fitted table without a direct validation table is never a pass: it is left out, and an empty pending list fails} -body {
    set results [::actis::validate::judge_corner tt_n40C_1v20 [fittedRows 0.1 0.1] {} {}]
    list [lsort -unique [lmap result $results {dict get $result verdict}]] \
        [llength [::actis::validate::compare extracted [dict create tt_n40C_1v20 $results] {tt_n40C_1v20 {}} {} signoff/pending]]
} -result {unjudged 16}

test pin-differences {an interpolated capacitance against the measured one, in percent, and a pin missing on either side fails} -body {
    set interpolated [list [dict create cell inv pin A capacitance 0.00210] [dict create cell nand pin B capacitance 0.00190]]
    set direct [list [dict create cell nand pin B capacitance 0.00200] [dict create cell inv pin A capacitance 0.00200]]
    list [::actis::validate::pin_differences $interpolated $direct pins.tsv] \
        [catch {::actis::validate::pin_differences [lrange $interpolated 0 0] $direct pins.tsv} message] $message \
        [catch {::actis::validate::pin_differences $interpolated [lrange $direct 0 0] pins.tsv} message] $message
} -result {{{inv A 0.00210 0.00200 5.00} {nand B 0.00190 0.00200 -5.00}} 1 {pins.tsv: nand/B measured but not interpolated} 1 {pins.tsv: no measured capacitance of inv/A}}

# Held-out files of xor3_1 A to X, both senses at 100 ps direct, with the fit of one sense 6 ps
# high at cell_rise [1,0]. The alpha-power column holds the direct values, so only fit rows are
# expected.
set xor3 sky130_fd_sc_hd__xor3_1
proc xor3Files {missing} {
    global folder xor3 slews loads
    set corner tt_n40C_1v20
    set fitted {}
    set direct {}
    set centres {}
    foreach sense {positive_unate negative_unate} state {A.B-0.C-0 A.B-0.C-1} {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            foreach i {0 1} slew $slews {
                foreach j {0 1} load $loads {
                    set value [expr {$sense eq $missing && $table eq "cell_rise" && $i == 1 && $j == 0 ? 0.106 : 0.1}]
                    lappend fitted [list $corner $xor3 X A $sense $table $i $j $slew $load $value 0.1 0.5]
                    lappend direct [list $corner $xor3 X A $sense $table $i $j $slew $load 0.1 $state]
                }
            }
            lappend centres [list $corner $xor3 X A $sense $table 0.5 0.5 0.02 0.002 0.1 $state]
        }
    }
    set path [file join $folder xor3-$missing]
    ::actis::tsv::write [file join $path fitted $corner.tsv] $::actis::validate::fittedColumns $fitted
    ::actis::tsv::write [file join $path validation $corner.tsv] [::actis::liberty_write::table_columns] $direct
    ::actis::tsv::write [file join $path validation $corner.centres.tsv] [::actis::liberty_write::table_columns] $centres
    return $path
}
proc xor3Judged {path} {
    set corner tt_n40C_1v20
    set fitted [::actis::tsv::read [file join $path fitted $corner.tsv] $::actis::validate::fittedColumns $::actis::validate::fittedNumeric]
    set direct [::actis::validate::read_direct [file join $path validation $corner.tsv] $corner 0]
    set centres [::actis::validate::read_direct [file join $path validation $corner.centres.tsv] $corner 0.5]
    ::actis::validate::judge_corner $corner $fitted $direct $centres
}

# Timing types come from the kit facts of xor3_1
proc xor3Facts {} {
    set ::actis::validate::facts [::actis::liberty_read::read \
        [::actis::liberty_read::kit_liberty sky130_fd_sc_hd tt_025C_1v80] $::xor3]
}
set xor3Miss fit:extracted/$xor3/X-A/combinational/negative_unate/cell_rise/tt_n40C_1v20
set xor3Pass fit:extracted/$xor3/X-A/combinational/positive_unate/cell_rise/tt_n40C_1v20
set xor3Reason {left out: 1.20 bounds in the interval [0,0] (slew 0.01 to 0.03 ns, load 0.001 to 0.003 pF); worst entry [1,0] (0.03 ns, 0.001 pF) 106.0 ps against 100.0 ps direct (+6.0%)}

test heldout-xor3-keys {xor3_1 A to X: whichever sense misses, the expected rows name that sense alone, and the cell is left out whole} -setup xor3Facts -body {
    set outcome {}
    foreach missing {negative_unate positive_unate} {
        set results [xor3Judged [xor3Files $missing]]
        ::actis::validate::compare extracted [dict create tt_n40C_1v20 $results] {tt_n40C_1v20 {}} {} signoff/pending
        lappend outcome [dict keys $::actis::validate::expectedRows] [::actis::validate::left_out_groups $results] \
            [::actis::validate::kept_cells $results [list $xor3] {}]
    }
    set outcome
} -cleanup {
    set ::actis::validate::facts {}
} -result [list [list $xor3Miss] [list [list $xor3 X A negative_unate]] {} \
    [list $xor3Pass] [list [list $xor3 X A positive_unate]] {}]

test heldout-xor3-pending {a pending list naming the xor3_1 miss alone passes, and one naming neither group or only the passing one fails} -setup xor3Facts -body {
    set results [dict create tt_n40C_1v20 [xor3Judged [xor3Files negative_unate]]]
    set outcome {}
    foreach {name text} [list \
            alone.pending "# validate rows of extracted\n$xor3Miss  $xor3Reason\n" \
            neither.pending "actis:cell:$xor3  not characterised yet\n" \
            passing.pending "$xor3Pass  $xor3Reason\n"] {
        set path [writeFile $name $text]
        lappend outcome [::actis::validate::compare extracted $results {tt_n40C_1v20 {}} [::actis::pending::rows $path] $path]
    }
    set outcome
} -cleanup {
    set ::actis::validate::facts {}
} -result [list {} \
    [list "$xor3Miss: a miss without a row in [file join $folder neither.pending]; the row would read: $xor3Miss  $xor3Reason"] \
    [list "[file join $folder passing.pending]:1: $xor3Pass is listed, but no such miss is found now" \
        "$xor3Miss: a miss without a row in [file join $folder passing.pending]; the row would read: $xor3Miss  $xor3Reason"]]

test heldout-unjudged {a table whose direct run failed is left out unjudged, with a row that says so and no figure; its centres missing alone does the same} -setup xor3Facts -body {
    set path [xor3Files none]
    set corner tt_n40C_1v20
    set fitted [::actis::tsv::read [file join $path fitted $corner.tsv] $::actis::validate::fittedColumns $::actis::validate::fittedNumeric]
    set direct [::actis::validate::read_direct [file join $path validation $corner.tsv] $corner 0]
    set centres [::actis::validate::read_direct [file join $path validation $corner.centres.tsv] $corner 0.5]
    set key [list $xor3 X A positive_unate cell_rise]
    set results [::actis::validate::judge_corner $corner $fitted [dict remove $direct $key] $centres]
    set unjudged [lsearch -all -inline -glob [lmap result $results {list [dict get $result verdict] [dict get $result method] [dict get $result key]}] unjudged*]
    ::actis::validate::compare extracted [dict create $corner $results] [list $corner {}] {} signoff/pending
    set rows $::actis::validate::expectedRows
    set noCentres [::actis::validate::judge_corner $corner $fitted $direct [dict remove $centres $key]]
    list $unjudged [dict keys $rows] [lindex [dict get $rows $xor3Pass] 1] [::actis::validate::left_out_groups $results] \
        [lsearch -all -inline [lmap result $noCentres {dict get $result verdict}] unjudged]
} -cleanup {
    set ::actis::validate::facts {}
} -result [list [list [list unjudged fitted [list $xor3 X A positive_unate cell_rise]] [list unjudged alpha [list $xor3 X A positive_unate cell_rise]]] \
    [list $xor3Pass alpha:extracted/$xor3/X-A/combinational/positive_unate/cell_rise/tt_n40C_1v20] \
    "left out: no direct validation table at tt_n40C_1v20, because its direct run failed" [list [list $xor3 X A positive_unate]] {unjudged unjudged}]

test arc-row-fields {an arcs.tsv row has as many fields as the header, for a judged table, one outside the domain and one without a direct run} -body {
    set prefix {fitted tt_n40C_1v00 xor X A combinational positive_unate cell_rise}
    set judged [dict create verdict miss worst 1.2 interval {0 1} entry {1.2 1 0 0.106 0.1} entries 4 entries_within 3 \
        centres 1 centres_within 1 intervals 1 intervals_within 0 least_overdrive 0.3]
    lmap result [list $judged [dict create verdict outside least_overdrive 0.05] [dict create verdict unjudged least_overdrive 0.3]] {
        expr {[llength [::actis::validate::arc_row $prefix $result supply]] == [llength $::actis::validate::arcColumns]}
    }
} -result {1 1 1}

# A fitted library written from the fixture rows of one made-up inverter, read back
test written-library-values {a fitted library as written holds the fit's values, and one changed value is found} -body {
    set cases [file join $root tests cases liberty_write]
    set rows {}
    foreach row [::actis::tsv::read [file join $cases tables.tsv] [::actis::liberty_write::table_columns]] {
        lappend rows [list tt_n40C_1v20 {*}[lrange [dict values $row] 1 9] [dict get $row value] [dict get $row value] 0.4]
    }
    set fittedFile [file join $folder fitted.tsv]
    ::actis::tsv::write $fittedFile $::actis::validate::fittedColumns $rows
    set path [::actis::liberty_write::fitted [dict create plan {name sample file plans/sample.tcl process tt cells made_up__inv} \
        netlist extracted corner [::actis::plan::parse_corner tt_n40C_1v20] \
        facts [::actis::liberty_read::read [file join $cases header.lib] made_up__inv] areas {made_up__inv 1.25} \
        fitted_file $fittedFile direct_file [file join $cases tables.tsv] kept_cells made_up__inv left_out {} \
        choice {rise entry fall entry transition smooth+residual} fit_run 0123456789abcdef \
        pins [list [dict create corner tt_n40C_1v20 cell made_up__inv pin A rise_capacitance 0.0021 fall_capacitance 0.0019 capacitance 0.002]] \
        output [file join $folder fitted.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]]
    set fittedRows [::actis::tsv::read $fittedFile $::actis::validate::fittedColumns $::actis::validate::fittedNumeric]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set changed [writeFile changed.lib [string map {{"0.051, 0.061"} {"0.051, 0.0612"}} $text]]
    lassign [::actis::validate::WrittenTables $path tt_n40C_1v20 $fittedRows] present problems
    lassign [::actis::validate::WrittenTables $changed tt_n40C_1v20 $fittedRows] changedPresent changedProblems
    list [llength [dict keys $present]] $problems [expr {$changedPresent eq $present}] $changedProblems
} -result [list 4 {} 1 [list "[file join $folder changed.lib]: made_up__inv/Y/A/combinational/negative_unate/cell_fall \[0,1\] holds 0.0612, the fit gives 0.061"]]

# Trial cases
# Each case is one entry fitted cold with the plan's chosen variant from the plan's training corners
# and judged at tt_n40C_1v20. A case that misses stays in as a listed miss.
set plan [::actis::plan::read [file join $root plans ci.tcl]]
set training [::actis::fit::corners_of $plan extracted training]
set pendingKeys [lmap row [::actis::pending::rows [file join $root signoff pending]] {lindex $row 1}]
proc trialCase {name table} {
    global root plan training pendingKeys
    set folder [file join $root tests cases heldout $name]
    set columns [::actis::liberty_write::table_columns]
    set ys [lmap corner $training {dict get [lindex [::actis::tsv::read [file join $folder [dict get $corner name].tsv] $columns {value}] 0] value}]
    set fit [::actis::fit::entry $training [list $ys] [dict get $plan fit [::actis::fit_study::class_of $table]]]
    set item [dict create parameters [dict get $fit parameters] coefficients [lindex [dict get $fit coefficients] 0] smooth [dict get $fit smooth]]
    if {[dict exists $fit residuals]} {
        dict set item residuals [lindex [dict get $fit residuals] 0]
    }
    set direct [dict get [lindex [::actis::tsv::read [file join $folder tt_n40C_1v20.tsv] $columns {value}] 0] value]
    set error [expr {abs([::actis::fit::predict $item $training 1.20 -40] - $direct) / [::actis::fit::bound $direct]}]
    set listed [expr {"actis:case:heldout/$name/tt_n40C_1v20" in $pendingKeys}]
    if {$error <= 1.0} {
        return [expr {$listed ? "passes, but is listed as a miss" : "consistent"}]
    }
    return [expr {$listed ? "consistent" : [format "misses by %.2f bounds without a row" $error]}]
}

test trial-inv_1-fastest {inv_1 cell_rise at the fastest entry at tt_n40C_1v20 passes or is a listed miss} -body {
    trialCase inv_1_cell_rise_fastest cell_rise
} -result consistent

test trial-o2bb2ai_1-slowest {o2bb2ai_1 cell_fall at 1.5 ns and 0.076 pF at tt_n40C_1v20 passes or is a listed miss} -body {
    trialCase o2bb2ai_1_cell_fall_slowest cell_fall
} -result consistent

cleanupTests
