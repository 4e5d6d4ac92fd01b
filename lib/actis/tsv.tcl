# Tab-separated result files with a header row

namespace eval ::actis::tsv {
    namespace export write read is_number
}

# Finite numbers only; Tcl also reads nan and inf as doubles
proc ::actis::tsv::is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![regexp -nocase {nan|inf} $text]}]
}

proc ::actis::tsv::write {path columns rows} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts $channel [join $columns \t]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            close $channel
            file delete $temporary
            error "$path: row '$row' has [llength $row] fields, the header has [llength $columns]"
        }
        foreach field $row {
            if {[regexp {[\t\n]} $field]} {
                close $channel
                file delete $temporary
                error "$path: field '$field' holds a tab or a newline"
            }
        }
        puts $channel [join $row \t]
    }
    close $channel
    file rename -force $temporary $path
}

# Returns a list of dicts; the header must hold exactly the given columns
proc ::actis::tsv::read {path columns {numeric {}}} {
    if {![file readable $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        error "$path: no header row"
    }
    set header [split [lindex $lines 0] \t]
    foreach name $header {
        if {$name ni $columns} {
            error "$path:1: unknown column '$name'"
        }
    }
    foreach name $columns {
        if {$name ni $header} {
            error "$path:1: column '$name' is missing"
        }
    }
    set rows {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$path:$lineNumber: [llength $fields] fields, the header has [llength $header]"
        }
        set row {}
        foreach name $header field $fields {
            if {$name in $numeric && ![is_number $field]} {
                error "$path:$lineNumber: $name '$field' is not a number"
            }
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}
