# OpenSTA reading the libraries that signoff does not read

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis
source [file join $root sta read_all.tcl]

set cases [file join $root tests cases liberty_write]
set scratch [makeDirectory read_all_cases]
set facts [::actis::liberty_read::read [file join $cases header.lib] made_up__inv]
set good [::actis::liberty_write::direct [dict create plan {name sample file plans/sample.tcl process tt cells made_up__inv} \
    netlist kit corner [::actis::plan::parse_corner tt_025C_1v80] facts $facts areas {made_up__inv 1.25} \
    tables_file [file join $cases tables.tsv] pins_file [file join $cases pins.tsv] output [file join $scratch good.lib] \
    ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]]

proc variant {name from to} {
    set channel [open $::good r]
    set text [read $channel]
    close $channel
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test read-good {a library that ACTIS writes reads cleanly} -body {
    lassign [::actis::read_all::read_library $good] status output
    ::actis::read_all::judge $good $status $output
} -result {}

test read-short-row {a table row shorter than its load axis fails the check} -body {
    set path [variant short.lib {values ("0.011, 0.021"} {values ("0.011"}]
    lassign [::actis::read_all::read_library $path] status output
    expr {[::actis::read_all::judge $path $status $output] ne ""}
} -result 1

test read-garbled {a library cut off in the middle fails the check} -body {
    set path [variant garbled.lib "cell_fall (" "cell_fall ("]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    lassign [::actis::read_all::read_library $path] status output
    expr {[::actis::read_all::judge $path $status $output] ne ""}
} -result 1

test read-fitted {a fitted library written from a fixture fit reads cleanly, and one with every cell left out is not written} -body {
    set fittedFile [file join $scratch fitted.tsv]
    set rows {}
    foreach row [::actis::tsv::read [file join $cases tables.tsv] [::actis::liberty_write::table_columns]] {
        lappend rows [list tt_n40C_1v20 {*}[lrange [dict values $row] 1 9] [dict get $row value] [dict get $row value] 0.4]
    }
    ::actis::tsv::write $fittedFile $::actis::validate::fittedColumns $rows
    set options [dict create plan {name sample file plans/sample.tcl process tt cells made_up__inv} netlist extracted \
        corner [::actis::plan::parse_corner tt_n40C_1v20] facts $facts areas {made_up__inv 1.25} fitted_file $fittedFile \
        direct_file [file join $cases tables.tsv] \
        kept_cells made_up__inv left_out {} choice {rise entry fall entry transition smooth+residual} fit_run 0123456789abcdef \
        pins [list [dict create corner tt_n40C_1v20 cell made_up__inv pin A rise_capacitance 0.0021 fall_capacitance 0.0019 capacitance 0.002]] \
        output [file join $scratch fitted.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]
    set path [::actis::liberty_write::fitted $options]
    lassign [::actis::read_all::read_library $path] status output
    list [::actis::read_all::judge $path $status $output] [::actis::liberty_write::fitted [dict replace $options kept_cells {}]]
} -result {{} {}}

test read-fitted-three-state {a fitted library of a three-state cell holds its fitted data and enable tables and the direct disable tables, and reads cleanly} -body {
    set threeState [dict replace $facts cells [dict merge [dict get $facts cells] \
        {made_up__ebuf {pins {A {direction input} TE_B {direction input} Z {direction output function (A) three_state (TE_B)}}}}]]
    set fittedRows {}
    set directRows {}
    foreach {relatedPin sense} {A positive_unate TE_B negative_unate} {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            foreach i {0 1} slew {0.1 1} {
                foreach j {0 1} load {0.011 0.02} {
                    set value [format %.4g [expr {0.05 + 0.1 * $slew + 2 * $load + ($relatedPin eq "A" ? 0 : 0.01)}]]
                    lappend fittedRows [list tt_n40C_1v20 made_up__ebuf Z $relatedPin $sense $table $i $j $slew $load $value $value 0.4]
                }
            }
        }
    }
    foreach table {cell_rise cell_fall} base {0.07 0.03} {
        foreach i {0 1} slew {0.1 1} {
            foreach j {0 1} load {0.011 0.02} {
                lappend directRows [list tt_n40C_1v20 made_up__ebuf Z TE_B positive_unate $table $i $j $slew $load [expr {$base + 0.01 * $i}] TE_B.A-0.disable]
            }
        }
    }
    set fittedFile [file join $scratch fitted_ebuf.tsv]
    set directFile [file join $scratch direct_ebuf.tsv]
    ::actis::tsv::write $fittedFile $::actis::validate::fittedColumns $fittedRows
    ::actis::tsv::write $directFile [::actis::liberty_write::table_columns] $directRows
    set pins {}
    foreach {pin capacitance} {A 0.003 TE_B 0.004 Z 0.01} {
        lappend pins [dict create corner tt_n40C_1v20 cell made_up__ebuf pin $pin rise_capacitance $capacitance fall_capacitance $capacitance capacitance $capacitance]
    }
    set path [::actis::liberty_write::fitted [dict create plan {name sample file plans/sample.tcl process tt cells made_up__ebuf} \
        netlist extracted corner [::actis::plan::parse_corner tt_n40C_1v20] facts $threeState areas {made_up__ebuf 2.5} \
        fitted_file $fittedFile direct_file $directFile kept_cells made_up__ebuf left_out {} \
        choice {rise entry fall entry transition smooth+residual} fit_run 0123456789abcdef pins $pins \
        output [file join $scratch fitted_ebuf.lib] ngspice ngspice-45 model libs.tech/combined/sky130.lib.spice]]
    lassign [::actis::read_all::read_library $path] status output
    set tables [dict get [::actis::liberty_read::own_tables $path] tables]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [::actis::read_all::judge $path $status $output] [llength [dict keys $tables]] \
        [dict get $tables {made_up__ebuf Z TE_B three_state_disable positive_unate cell_rise} values] \
        [dict get $tables {made_up__ebuf Z TE_B three_state_enable negative_unate cell_rise} values] \
        [regexp {three_state : "\(TE_B\)";\s+capacitance : 0.01;} $text] [string match "*disable arcs are the direct runs*" $text]
} -result {{} 10 {{0.07 0.07} {0.08 0.08}} {{0.092 0.11} {0.182 0.2}} 1 1}

test read-missing {a library that is not there fails} -body {
    ::actis::read_all::read_library [file join $scratch nowhere.lib]
} -returnCodes error -match glob -result {*nowhere.lib: file not found}

test judge-warning {a warning line in OpenSTA's output fails, whatever its case} -body {
    list [::actis::read_all::judge x.lib 0 "Warning: x.lib line 3, unknown attribute\nread_all: cells 4\nread_all: read [file normalize x.lib]"] \
        [::actis::read_all::judge x.lib 0 "read_all: cells 4\nread_all: read [file normalize x.lib]"] \
        [::actis::read_all::judge x.lib 0 "nothing"] \
        [::actis::read_all::judge x.lib 0 "read_all: cells 0\nread_all: read [file normalize x.lib]"]
} -result {{Warning: x.lib line 3, unknown attribute} {} {OpenSTA did not reach the end of its script: nothing} {OpenSTA found no cell in the library}}

test sdf-list-empty {an SDF list without a row fails} -body {
    set path [file join $scratch empty_sdf.tsv]
    set channel [open $path w]
    puts $channel "sdf\tverilog\tliberty"
    close $channel
    catch {::actis::read_all::sdf_list $path} message
    string map [list $scratch SCRATCH] $message
} -result {SCRATCH/empty_sdf.tsv: no SDF file listed}

test sdf-missing-file {an SDF that is not there fails before OpenSTA runs} -body {
    ::actis::read_all::read_sdf [file join $scratch none.sdf] [file join $scratch none.v] $good
} -returnCodes error -match glob -result {*none.sdf: file not found}

test sdf-read-back {an SDF that OpenSTA wrote is read back with no warning, and a garbled one fails} -body {
    set verilog [file join $scratch one.v]
    set channel [open $verilog w]
    puts $channel "module one (a, y);\n  input a;\n  output y;\n  made_up__inv u1 (.A(a), .Y(y));\nendmodule"
    close $channel
    set sdf [file join $scratch one.sdf]
    set script [file join $scratch one.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list $good]\nread_verilog [list $verilog]\nlink_design one\nwrite_sdf [list $sdf]"
    close $channel
    exec sta -no_init -no_splash -exit $script 2>@1
    lassign [::actis::read_all::read_sdf $sdf $verilog $good] status output
    set clean [::actis::read_all::judge $sdf $status $output]
    set channel [open $sdf r]
    set text [read $channel]
    close $channel
    set garbled [file join $scratch garbled.sdf]
    set channel [open $garbled w]
    puts $channel [string map {IOPATH IOPAHT} $text]
    close $channel
    lassign [::actis::read_all::read_sdf $garbled $verilog $good] status output
    list $clean [expr {[::actis::read_all::judge $garbled $status $output] ne ""}]
} -result {{} 1}

cleanupTests
