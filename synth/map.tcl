# Yosys/ABC mapping check of the adder_mux design against Liberty libraries

package require Tcl 8.6
package require json

namespace eval ::actis::map {
    variable here [file dirname [file normalize [info script]]]
    variable design [file join $here adder_mux.v]
    variable timeout 120

    # Log lines that mean yosys or ABC did not finish the mapping
    variable error_patterns {
        {ERROR:}
        {^ABC: Error}
        {Could not match}
        {cmd error}
        {Assertion .* failed}
        {cannot be used}
        {failed with status}
    }

    namespace export library_cells netlist_cells check_cells map_library format_result main
}

# Cell names of a Liberty file, in file order
proc ::actis::map::library_cells {lib} {
    set channel [open $lib r]
    set text [read $channel]
    close $channel

    regsub -all {/\*.*?\*/} $text { } text
    set cells {}
    foreach {match name} [regexp -all -inline {\mcell\s*\(\s*"?([A-Za-z0-9_$]+)} $text] {
        lappend cells $name
    }
    return $cells
}

# Cell type counts of the top module in a Yosys JSON netlist
proc ::actis::map::netlist_cells {json_file {top adder_mux}} {
    set channel [open $json_file r]
    set text [read $channel]
    close $channel

    set netlist [::json::json2dict $text]
    if {![dict exists $netlist modules $top]} {
        error "$json_file: module $top not found"
    }
    set counts [dict create]
    if {[dict exists $netlist modules $top cells]} {
        dict for {name cell} [dict get $netlist modules $top cells] {
            dict incr counts [dict get $cell type]
        }
    }
    return $counts
}

# Empty string when every cell in counts is a library cell, else the reason
proc ::actis::map::check_cells {counts library} {
    if {[dict size $counts] == 0} {
        return "mapped netlist has no cells"
    }
    set foreign {}
    dict for {type count} $counts {
        if {$type ni $library} {
            lappend foreign "$type $count"
        }
    }
    if {[llength $foreign]} {
        return "cells not in library: [join $foreign {, }]"
    }
    return ""
}

proc ::actis::map::fail {result reason} {
    dict set result status FAIL
    dict set result reason $reason
    return $result
}

# Map the design with one library. Returns a dict with keys
# status (PASS or FAIL), cells (type -> count), total, reason, netlist, log.
proc ::actis::map::map_library {lib {outdir build/synth}} {
    variable design
    variable timeout
    variable error_patterns

    set result [dict create status FAIL cells {} total 0 reason "" netlist "" log ""]

    if {![file isfile $lib]} {
        return [fail $result "library file not found: $lib"]
    }
    if {![file readable $lib]} {
        return [fail $result "library file not readable: $lib"]
    }
    if {![file isfile $design]} {
        return [fail $result "design file not found: $design"]
    }
    set yosys [auto_execok yosys]
    if {$yosys eq ""} {
        return [fail $result "yosys not found on PATH"]
    }

    if {[catch {library_cells $lib} library]} {
        return [fail $result "$lib: $library"]
    }
    if {[llength $library] == 0} {
        return [fail $result "$lib: no cell groups found"]
    }

    # Script and outputs
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set libpath [file normalize $lib]
    set name [file rootname [file tail $lib]]
    set script [file join $outdir $name.ys]
    set log [file join $outdir $name.log]
    set messages [file join $outdir $name.out]
    set netlist [file join $outdir $name.v]
    set json_file [file join $outdir $name.json]
    file delete -force $log $messages $netlist $json_file
    dict set result netlist $netlist
    dict set result log $log

    # We read the library with Yosys first because its parser gives the line
    # of a syntax error, where ABC only stops on an assertion.
    set channel [open $script w]
    puts $channel "read_liberty -lib \"$libpath\""
    puts $channel "design -reset"
    puts $channel "read_verilog \"$design\""
    puts $channel "synth -top adder_mux -flatten"
    puts $channel "abc -liberty \"$libpath\""
    puts $channel "opt_clean"
    puts $channel "stat -liberty \"$libpath\""
    puts $channel "write_verilog -noattr \"$netlist\""
    puts $channel "write_json \"$json_file\""
    close $channel

    # ABC hangs when TMPDIR is a long path and TERM is unset or dumb, so
    # TMPDIR is forced to /tmp for the run.
    set command [list {*}$yosys -q -l $log -s $script]
    set limiter [auto_execok timeout]
    if {$limiter ne ""} {
        set command [list {*}$limiter $timeout {*}$command]
    }
    set saved_tmpdir [expr {[info exists ::env(TMPDIR)] ? [list $::env(TMPDIR)] : {}}]
    set ::env(TMPDIR) /tmp
    set code [catch {exec {*}$command >& $messages} output options]
    if {[llength $saved_tmpdir]} {
        set ::env(TMPDIR) [lindex $saved_tmpdir 0]
    } else {
        unset ::env(TMPDIR)
    }

    set exit_status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set exit_status [lindex $error_code 2]
        } elseif {[lindex $error_code 0] eq "CHILDKILLED"} {
            return [fail $result "yosys killed by [lindex $error_code 2]"]
        } else {
            return [fail $result "yosys did not run: $output"]
        }
    }

    # Scan log and terminal output
    set text ""
    foreach file [list $log $messages] {
        if {[file isfile $file]} {
            set channel [open $file r]
            append text [read $channel] \n
            close $channel
        }
    }
    set lines [split $text \n]
    set index 0
    foreach line $lines {
        incr index
        foreach pattern $error_patterns {
            if {[regexp -- $pattern $line]} {
                set reason [string trim $line]
                set next [lindex $lines $index]
                if {[regexp {^\s+\S} $next]} {
                    append reason " " [string trim $next]
                }
                return [fail $result "$lib: yosys: $reason"]
            }
        }
    }
    if {$exit_status == 124 && $limiter ne ""} {
        return [fail $result "yosys timed out after $timeout s"]
    }
    if {$exit_status != 0} {
        return [fail $result "yosys exited with status $exit_status"]
    }
    if {![file isfile $json_file] || ![file isfile $netlist]} {
        return [fail $result "yosys wrote no netlist"]
    }

    # Cells of the mapped netlist
    if {[catch {netlist_cells $json_file} counts]} {
        return [fail $result "netlist not read: $counts"]
    }
    set total 0
    foreach count [dict values $counts] {
        incr total $count
    }
    dict set result cells $counts
    dict set result total $total
    set reason [check_cells $counts $library]
    if {$reason ne ""} {
        return [fail $result $reason]
    }
    dict set result status PASS
    return $result
}

proc ::actis::map::format_result {lib result} {
    if {[dict get $result status] eq "PASS"} {
        set counts {}
        foreach type [lsort [dict keys [dict get $result cells]]] {
            lappend counts "$type [dict get $result cells $type]"
        }
        return "map $lib: PASS [dict get $result total] cells ([join $counts {, }])"
    }
    return "map $lib: FAIL [dict get $result reason]"
}

# Exit status 0 when every library maps, 1 when one fails, 2 on a usage error
proc ::actis::map::main {arguments} {
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh synth/map.tcl LIB \[LIB ...\]"
        return 2
    }
    set status 0
    foreach lib $arguments {
        set result [map_library $lib]
        puts [format_result $lib $result]
        if {![file isfile $lib]} {
            set status 2
        } elseif {[dict get $result status] ne "PASS" && $status == 0} {
            set status 1
        }
    }
    return $status
}

if {[info script] eq $::argv0} {
    exit [::actis::map::main $::argv]
}
