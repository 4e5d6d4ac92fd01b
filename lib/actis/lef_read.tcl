# Cell area from the kit LEF: width times height of the macro's SIZE

namespace eval ::actis::lef_read {
    namespace export area
}

proc ::actis::lef_read::Line {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

proc ::actis::lef_read::area {path cells} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file not found, so no SIZE for macro [join $cells {, }]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set number {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set tail {[ \t]*(?:#[^\n]*)?$}
    set macros {}
    foreach {macro name} [regexp -all -indices -inline -line "^\[ \t\]*MACRO\[ \t\]+(\\S+)$tail" $text] {
        set name [string range $text {*}$name]
        if {![dict exists $macros $name]} {
            dict set macros $name $macro
        }
    }

    set areas {}
    foreach cell $cells {
        if {![dict exists $macros $cell]} {
            error "$path: no MACRO and so no SIZE for macro $cell"
        }
        set macro [dict get $macros $cell]
        set name [regsub -all {[][\\.*+?(){}|^$]} $cell {\\&}]
        set start [lindex $macro 1]
        if {[regexp -indices -line -start $start "^\[ \t\]*END\[ \t\]+$name$tail" $text end]} {
            set stop [lindex $end 0]
        } elseif {[regexp -indices -line -start $start {^[ \t]*MACRO[ \t]} $text end]} {
            set stop [lindex $end 0]
        } else {
            set stop [string length $text]
        }
        set body [string range $text $start $stop-1]

        set sizes [regexp -all -indices -inline -line {^[ \t]*SIZE\M} $body]
        if {[llength $sizes] == 0} {
            error "$path:[Line $text [lindex $macro 0]]: no SIZE for macro $cell"
        }
        set at [expr {$start + [lindex $sizes 0 0]}]
        if {[llength $sizes] > 1} {
            error "$path:[Line $text [expr {$start + [lindex $sizes 1 0]}]]: SIZE of $cell is given twice"
        }

        # A statement may run over lines, so read up to its semicolon
        set semicolon [string first ";" $body [lindex $sizes 0 0]]
        if {$semicolon < 0} {
            set semicolon [string length $body]
        }
        set statement [string range $body [lindex $sizes 0 0] $semicolon]
        regsub -all {#[^\n]*} $statement "" statement
        set words [regexp -all -inline {\S+} $statement]
        lassign $words keyword width by height last
        if {[llength $words] != 5 || $by ne "BY" || $last ne ";"
                || ![regexp $number $width] || ![regexp $number $height] || $width <= 0 || $height <= 0} {
            error "$path:[Line $text $at]: SIZE of $cell is not 'SIZE width BY height ;' but '[string trim [join $words]]'"
        }
        dict set areas $cell [expr {double($width) * double($height)}]
    }
    return $areas
}
