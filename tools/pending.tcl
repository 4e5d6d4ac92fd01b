#!/usr/bin/env tclsh
# Prints signoff/pending and fails on a row that waives an accuracy gate or records a miss

set ::actis_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::actis_root lib actis pending.tcl]

proc ::actis::pending::main {path {actisPath ""}} {
    if {$actisPath eq ""} {
        set actisPath [file join $::actis_root bin actis]
    }
    set checks [own_checks $actisPath]
    set rows [rows $path]
    set refused 0
    puts "signoff/pending: [llength $rows] rows"
    foreach row $rows {
        lassign $row lineNumber key reason
        puts "  $key  $reason"
        set problem [row_problem $key $reason $checks]
        if {$problem ne ""} {
            puts "pending: $path:$lineNumber: $key $problem"
            incr refused
        }
    }
    return [expr {$refused > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $::argv] ? [lindex $::argv 0] : "signoff/pending"}]
    if {[catch {::actis::pending::main $path} status]} {
        puts stderr "pending: $status"
        exit 1
    }
    exit $status
}
