# OpenSTA reads each Liberty file given, one process each, and any warning or error fails the check
# usage: tclsh sta/read_all.tcl LIBERTY...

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

proc ::actis::read_all::main {paths} {
    if {[llength $paths] == 0} {
        error "no Liberty file given"
    }
    set failed 0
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
    puts "read_all: [expr {[llength $paths] - $failed}] of [llength $paths] libraries read cleanly by OpenSTA"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::actis::read_all::main $::argv} status]} {
        puts stderr "read_all: $status"
        exit 1
    }
    exit $status
}
