# Tests for synth/map.tcl

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth map.tcl]

set cases [file join $root tests cases map]
set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set workdir [file join $tmp actis-map-test-[pid]]
file delete -force $workdir
file mkdir $workdir

proc map_case {name} {
    global cases workdir
    return [::actis::map::map_library [file join $cases $name] [file join $workdir $name]]
}

# Command line run from the scratch folder, returns exit status and output
proc run_cli {args} {
    global root workdir
    set here [pwd]
    cd $workdir
    set code [catch {exec [info nameofexecutable] [file join $root synth map.tcl] {*}$args 2>@1} output options]
    cd $here
    set status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return [list -1 $output]
        }
        set status [lindex $error_code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Library cell names

test map-1.1 {library cells are read in file order} -body {
    ::actis::map::library_cells [file join $cases base.lib]
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1}

test map-1.2 {cell scan ignores timing groups} -body {
    ::actis::map::library_cells [file join $cases complex_only.lib]
} -result {sky130_fd_sc_hd__o2bb2ai_1}

# Netlist cell check

test map-2.1 {internal gates are reported} -body {
    ::actis::map::check_cells {sky130_fd_sc_hd__inv_1 3 $_AND_ 2} {sky130_fd_sc_hd__inv_1}
} -result {cells not in library: $_AND_ 2}

test map-2.2 {empty netlist is reported} -body {
    ::actis::map::check_cells {} {sky130_fd_sc_hd__inv_1}
} -result {mapped netlist has no cells}

test map-2.3 {library cells only} -body {
    ::actis::map::check_cells {sky130_fd_sc_hd__inv_1 3 sky130_fd_sc_hd__nand2_1 5} \
        {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}
} -result {}

# Mapping runs

test map-3.1 {inverter, buffer and nand library maps} -body {
    set result [map_case base.lib]
    list [dict get $result status] [expr {[dict get $result total] > 0}] \
        [file isfile [dict get $result netlist]]
} -result {PASS 1 1}

test map-3.2 {every mapped cell belongs to the library} -body {
    set result [map_case base.lib]
    set library [::actis::map::library_cells [file join $cases base.lib]]
    set foreign {}
    foreach type [dict keys [dict get $result cells]] {
        if {$type ni $library} {
            lappend foreign $type
        }
    }
    set foreign
} -result {}

test map-3.3 {netlist file holds library instances only} -body {
    set result [map_case base.lib]
    set channel [open [dict get $result netlist] r]
    set text [read $channel]
    close $channel
    list [regexp {\msky130_fd_sc_hd__nand2_1\s} $text] [regexp {\$_|\$lut} $text]
} -result {1 0}

test map-3.4 {single complex cell library fails in ABC} -body {
    set result [map_case complex_only.lib]
    list [dict get $result status] [regexp {complex_only\.lib: yosys: .*Error} [dict get $result reason]]
} -result {FAIL 1}

test map-3.5 {missing library fails naming the file} -body {
    set result [::actis::map::map_library [file join $cases absent.lib] [file join $workdir absent]]
    list [dict get $result status] [dict get $result reason]
} -result [list FAIL "library file not found: [file join $cases absent.lib]"]

test map-3.6 {garbled library fails naming file and line} -body {
    set result [map_case garbled.lib]
    list [dict get $result status] \
        [regexp {garbled\.lib: .*line 7} [dict get $result reason]]
} -result {FAIL 1}

test map-3.7 {yosys missing from PATH fails} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) $workdir
    array unset ::auto_execs
} -body {
    set result [map_case base.lib]
    list [dict get $result status] [dict get $result reason]
} -cleanup {
    set ::env(PATH) $saved_path
    array unset ::auto_execs
} -result {FAIL {yosys not found on PATH}}

# Command line

test map-4.1 {no argument is a usage error} -body {
    lindex [run_cli] 0
} -result 2

test map-4.2 {passing library prints cell counts} -body {
    run_cli [file join $cases base.lib]
} -match regexp -result {^0 \{map .*base\.lib: PASS \d+ cells \(sky130_fd_sc_hd__\S+ \d+(, sky130_fd_sc_hd__\S+ \d+)*\)\}$}

test map-4.3 {one failing library sets status 1} -body {
    lassign [run_cli [file join $cases base.lib] [file join $cases complex_only.lib]] status output
    list $status [llength [split $output \n]] [regexp {complex_only\.lib: FAIL } $output]
} -result {1 2 1}

test map-4.4 {missing library file sets status 2} -body {
    lassign [run_cli [file join $cases absent.lib]] status output
    list $status [regexp {absent\.lib: FAIL library file not found: .*absent\.lib} $output]
} -result {2 1}

file delete -force $workdir
cleanupTests
