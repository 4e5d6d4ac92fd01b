# OpenSTA reads each Liberty file given, and each SDF file of a list with its netlist and library,
# one process each, and any warning or error fails the check
# usage: tclsh sta/read_all.tcl ?LIBERTY ...? ?-sdf LIST.tsv ...?

source [file join [file dirname [file dirname [file normalize [info script]]]] lib actis tsv.tcl]

namespace eval ::actis::read_all {
    variable problemPattern {(?i)\m(warning|error)\M}
}

# OpenSTA's output for one library; a file that is not there fails before OpenSTA runs
proc ::actis::read_all::read_library {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    if {[auto_execok sta] eq ""} {
        error "OpenSTA (sta) is not on PATH"
    }
    set script [file join [file dirname [file normalize $path]] .read_all.[pid].tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list [file normalize $path]]"
    puts $channel "puts \"read_all: cells \[llength \[get_lib_cells */*\]\]\""
    puts $channel "puts \"read_all: read [list [file normalize $path]]\""
    close $channel
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    file delete $script
    if {$status} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

# OpenSTA's output for one SDF file, read onto its mapped netlist linked to its library
proc ::actis::read_all::read_sdf {sdf verilog liberty} {
    foreach path [list $sdf $verilog $liberty] {
        if {![file isfile $path]} {
            error "$path: file not found"
        }
    }
    if {![regexp {\mmodule\s+([A-Za-z_][A-Za-z0-9_]*)} [Slurp $verilog] -> top]} {
        error "$verilog: no module"
    }
    set script [file join [file dirname [file normalize $sdf]] .read_all.[pid].tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list [file normalize $liberty]]"
    puts $channel "read_verilog [list [file normalize $verilog]]"
    puts $channel "link_design $top"
    puts $channel "read_sdf [list [file normalize $sdf]]"
    puts $channel "puts \"read_all: cells \[llength \[get_cells *\]\]\""
    puts $channel "puts \"read_all: read [list [file normalize $sdf]]\""
    close $channel
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    file delete $script
    return [list $status $output]
}

proc ::actis::read_all::Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SDF, netlist and library of every row of a list written by actis check-paths
proc ::actis::read_all::sdf_list {path} {
    set rows [lmap row [::actis::tsv::read $path {sdf verilog liberty}] {dict values $row}]
    if {[llength $rows] == 0} {
        error "$path: no SDF file listed"
    }
    return $rows
}

# Empty when OpenSTA read the library cleanly and found a cell in it, else the reason
proc ::actis::read_all::judge {path exitStatus output} {
    variable problemPattern
    if {$exitStatus} {
        return "OpenSTA exited with an error: [string trim $output]"
    }
    set lines {}
    foreach line [split $output \n] {
        if {[regexp $problemPattern $line]} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] > 0} {
        return [join $lines "; "]
    }
    if {![string match "*read_all: read [list [file normalize $path]]*" $output]} {
        return "OpenSTA did not reach the end of its script: [string trim $output]"
    }
    if {![regexp {read_all: cells (\d+)} $output -> cells] || $cells == 0} {
        return "OpenSTA found no cell in the library"
    }
    return ""
}

proc ::actis::read_all::main {arguments} {
    set paths {}
    set sdfRows {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-sdf"} {
            incr index
            if {$index >= [llength $arguments]} {
                error "-sdf needs a list file"
            }
            lappend sdfRows {*}[sdf_list [lindex $arguments $index]]
        } else {
            lappend paths $argument
        }
    }
    if {[llength $paths] == 0 && [llength $sdfRows] == 0} {
        error "no Liberty or SDF file given"
    }
    set failed 0

    # SDF files
    foreach row $sdfRows {
        lassign $row sdf verilog liberty
        if {[catch {read_sdf $sdf $verilog $liberty} result]} {
            puts "read_all: FAIL $sdf: $result"
            incr failed
            continue
        }
        lassign $result exitStatus output
        set reason [judge $sdf $exitStatus $output]
        puts [expr {$reason eq "" ? "read_all: PASS $sdf" : "read_all: FAIL $sdf: $reason"}]
        if {$reason ne ""} {
            incr failed
        }
    }

    # Liberty files
    foreach path $paths {
        if {[catch {read_library $path} result]} {
            puts "read_all: FAIL $path: $result"
            incr failed
            continue
        }
        lassign $result exitStatus output
        set reason [judge $path $exitStatus $output]
        if {$reason ne ""} {
            puts "read_all: FAIL $path: $reason"
            incr failed
        } else {
            puts "read_all: PASS $path"
        }
    }
    set count [expr {[llength $paths] + [llength $sdfRows]}]
    puts "read_all: [expr {$count - $failed}] of $count files ([llength $paths] Liberty, [llength $sdfRows] SDF) read cleanly by OpenSTA"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::actis::read_all::main $::argv} status]} {
        puts stderr "read_all: $status"
        exit 1
    }
    exit $status
}
