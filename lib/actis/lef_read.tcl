# Cell area from the kit LEF: width times height of the macro's SIZE

namespace eval ::actis::lef_read {
    namespace export area
}

proc ::actis::lef_read::area {path cells} {
    if {![file readable $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set sizes {}
    set macro ""
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
            }
            END {
                if {[lindex $words 1] eq $macro} {
                    set macro ""
                }
            }
            SIZE {
                if {$macro eq "" || $macro ni $cells} {
                    continue
                }
                lassign $words keyword width by height semicolon
                if {[llength $words] != 5 || $by ne "BY" || $semicolon ne ";" \
                        || ![string is double -strict $width] || ![string is double -strict $height]} {
                    error "$path:$lineNumber: SIZE of $macro is not 'SIZE width BY height ;'"
                }
                dict set sizes $macro [expr {$width * $height}]
            }
        }
    }
    foreach cell $cells {
        if {![dict exists $sizes $cell]} {
            error "$path: no SIZE for macro $cell"
        }
    }
    return $sizes
}
