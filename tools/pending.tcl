#!/usr/bin/env tclsh
# Prints signoff/pending and fails on a row that waives an accuracy gate

namespace eval ::actis::pending {}

# Returns a list of {line key reason}; a row without a reason is an error
proc ::actis::pending::rows {path} {
    if {![file readable $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$lineNumber: row '$line' has no reason"
        }
        lappend rows [list $lineNumber $key $reason]
    }
    return $rows
}

# Accuracy gates: the kit median, a delay or slew of signoff's arcs, and actis validate
proc ::actis::pending::waives_accuracy {key} {
    set parts [split $key :]
    set check [lindex $parts 1]
    set item [join [lrange $parts 2 end] :]
    if {$check eq "reference"} {
        return 1
    }
    if {$check eq "goals" && [string match -nocase *kit_median* $item]} {
        return 1
    }
    if {$check eq "arcs" && ($item eq "" || [regexp {[*]|(^|/)(delay|slew)(/|$)} $item])} {
        return 1
    }
    if {[regexp -nocase {(^|:)validate(:|$)} $key]} {
        return 1
    }
    return 0
}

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
