# The pending list: a row each, key then reason

namespace eval ::actis::pending {
    namespace export rows waives_accuracy own_checks row_problem reconcile write_rows owns
}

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

# Check commands and validate of bin/actis
# Both the command table (define check-trend ...) and the older usage lines are read.
proc ::actis::pending::own_checks {actisPath} {
    if {![file readable $actisPath]} {
        error "$actisPath: file not found"
    }
    set channel [open $actisPath r]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line {^\s*(?:puts stderr "\s*(?:usage: )?actis|define) (check-[a-z-]+|validate) } $text]
    set names [lsort -unique [lmap {match name} $matches {set name}]]
    if {[llength $names] == 0} {
        error "$actisPath: no check command in its usage lines"
    }
    return $names
}

# Problems of one row, "" for none. A miss in a written library is fixed or its part left
# out of the library, so a row saying miss: is refused. A tool: row on signoff's arcs items
# stands only when it names the own check (actis COMMAND) that judges those items instead.
proc ::actis::pending::row_problem {key reason checks} {
    set parts [split $key :]
    set check [lindex $parts 1]
    set item [join [lrange $parts 2 end] :]
    if {[string match miss:* $reason]} {
        return "records a miss in a written library, which must be fixed or its part left out of the library and listed by name"
    }
    if {[string match tool:* $reason] && $check eq "arcs"} {
        if {$item eq "" || $item eq "*"} {
            return "puts every arcs item under a tool: row"
        }
        set named [lmap {match command} [regexp -all -inline {\mactis ([a-z-]+)} $reason] {set command}]
        foreach command $named {
            if {$command in $checks} {
                return ""
            }
        }
        return "is a tool: row on signoff's arcs items that names no own check standing in for them (one of: [join [lmap name $checks {string cat "actis " $name}] {, }])"
    }
    if {[waives_accuracy $key]} {
        return "waives an accuracy gate, which can never be pending"
    }
    return ""
}

# Misses found by a check against the rows that list them. expected maps each key to {figure reason},
# with figure a number or "" for a miss that has none, and owns selects the rows of this check
# (a regular expression on the key). A row's own figure is the first number before figureUnit in its
# reason. Returns the problems: a miss without a row, a row whose miss is gone, a figure that has
# grown or fallen from the row's by more than half its last printed digit, and a row with a figure
# for a miss without one or the other way round. A row states the miss as it is measured now.
# Pattern of the rows that one run of a check owns: its prefixes, its netlist and cells, and
# where given its corners as the key's last part. Rows of other cells or corners belong to other
# plans, such as the release's cells beside the ci plan's.
proc ::actis::pending::owns {prefixes netlist cells {corners {}}} {
    set quote {text {regsub -all {[][{}()*+?.\\^$|]} $text {\\&}}}
    set pattern "^([join $prefixes |]):[apply $quote $netlist]/([join [lmap cell $cells {apply $quote $cell}] |])/"
    if {[llength $corners] > 0} {
        append pattern ".*/([join [lmap corner $corners {apply $quote $corner}] |])\$"
    }
    return $pattern
}

proc ::actis::pending::reconcile {expected owns figureUnit pendingRows pendingPath} {
    set problems {}
    set listed {}
    foreach row $pendingRows {
        lassign $row lineNumber key reason
        if {![regexp $owns $key]} {
            continue
        }
        dict set listed $key $lineNumber
        if {![dict exists $expected $key]} {
            lappend problems "$pendingPath:$lineNumber: $key is listed, but no such miss is found now"
            continue
        }
        lassign [dict get $expected $key] figure text
        set hasFigure [regexp "(\\d+(\\.(\\d+))?) $figureUnit" $reason -> listedFigure -> decimals]
        if {$figure eq "" && !$hasFigure} {
            continue
        }
        if {$figure eq "" || !$hasFigure} {
            lappend problems "$pendingPath:$lineNumber: $key has changed; the row would now read: $key  $text"
            continue
        }
        set slack [expr {0.5 * 10.0 ** -[string length $decimals]}]
        if {$figure > $listedFigure + $slack} {
            lappend problems "$pendingPath:$lineNumber: $key has grown from $listedFigure to $figure $figureUnit"
        } elseif {$figure < $listedFigure - $slack} {
            lappend problems "$pendingPath:$lineNumber: $key has fallen from $listedFigure to $figure $figureUnit; the row would now read: $key  $text"
        }
    }
    dict for {key pair} $expected {
        if {![dict exists $listed $key]} {
            lappend problems "$key: a miss without a row in $pendingPath; the row would read: $key  [lindex $pair 1]"
        }
    }
    return $problems
}

# Writes the rows a check expects, one "KEY  REASON" line each, from the same {figure reason} pairs
# that reconcile reads
proc ::actis::pending::write_rows {path expected} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    dict for {key pair} $expected {
        puts $channel "$key  [lindex $pair 1]"
    }
    close $channel
}
