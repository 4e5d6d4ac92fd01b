#!/usr/bin/env tclsh
# Prints signoff/pending and fails on a row that waives an accuracy gate

source [file join [file dirname [file dirname [file normalize [info script]]]] lib actis pending.tcl]

proc ::actis::pending::main {path} {
    set rows [rows $path]
    set waivers 0
    puts "signoff/pending: [llength $rows] rows"
    foreach row $rows {
        lassign $row lineNumber key reason
        puts "  $key  $reason"
        if {[waives_accuracy $key]} {
            puts "pending: $path:$lineNumber: $key waives an accuracy gate, which can never be pending"
            incr waivers
        }
    }
    return [expr {$waivers > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $::argv] ? [lindex $::argv 0] : "signoff/pending"}]
    if {[catch {::actis::pending::main $path} status]} {
        puts stderr "pending: $status"
        exit 1
    }
    exit $status
}
