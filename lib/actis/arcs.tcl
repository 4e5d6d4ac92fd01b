# Timing arcs and side states from Liberty function strings

namespace eval ::actis::arcs {
    namespace export parse variables evaluate side_states unused_inputs \
        groups state_name timing_type

    # Parser state
    variable Text ""
    variable Tokens {}
    variable Index 0
}

# Tokens

# Tokens of a function
proc ::actis::arcs::Tokenize {text} {
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {[string is space $char]} {
            incr i
            continue
        }

        # Pin names and constants
        if {[string match {[A-Za-z0-9_]} $char]} {
            set end $i
            while {$end + 1 < $length
                    && [string match {[A-Za-z0-9_]} [string index $text [expr {$end + 1}]]]} {
                incr end
            }
            set word [string range $text $i $end]
            if {$word in {0 1}} {
                lappend tokens [list const $word $i]
            } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                lappend tokens [list pin $word $i]
            } else {
                Fail "bad pin name '$word' at character [expr {$i + 1}]"
            }
            set i [expr {$end + 1}]
            continue
        }

        # Operators
        if {$char in {! ' & * | + ^ ( )}} {
            lappend tokens [list $char $char $i]
            incr i
            continue
        }
        Fail "unknown character '$char' at character [expr {$i + 1}]"
    }
    lappend tokens [list end "" $length]
    return $tokens
}

# Error naming the function
proc ::actis::arcs::Fail {message} {
    variable Text
    return -code error -errorcode {ACTIS ARCS FUNCTION} \
        "function '$Text': $message"
}

# Next token
proc ::actis::arcs::Peek {} {
    variable Tokens
    variable Index
    return [lindex $Tokens $Index]
}

proc ::actis::arcs::Advance {} {
    variable Tokens
    variable Index
    set token [lindex $Tokens $Index]
    incr Index
    return $token
}

proc ::actis::arcs::Describe {token} {
    lassign $token type text position
    if {$type eq "end"} {
        return "end of text"
    }
    return "'$text' at character [expr {$position + 1}]"
}

# Grammar, loosest first: | and +, & * and juxtaposition, ^, then ! and '

# Expression tree of a function
proc ::actis::arcs::parse {function} {
    variable Text $function
    variable Tokens [Tokenize $function]
    variable Index 0

    if {[lindex [Peek] 0] eq "end"} {
        Fail "empty function"
    }
    set tree [ParseOr]

    # Whole text read
    set token [Peek]
    switch -- [lindex $token 0] {
        end {}
        ) {
            Fail "unbalanced parenthesis, [Describe $token] has no matching '('"
        }
        default {
            Fail "unexpected [Describe $token]"
        }
    }
    return $tree
}

# Or terms
proc ::actis::arcs::ParseOr {} {
    set tree [ParseAnd]
    while {[lindex [Peek] 0] in {| +}} {
        Advance
        set tree [list or $tree [ParseAnd]]
    }
    return $tree
}

# And terms, juxtaposition included
proc ::actis::arcs::ParseAnd {} {
    set tree [ParseXor]
    while 1 {
        set type [lindex [Peek] 0]
        if {$type in {& *}} {
            Advance
        } elseif {$type ni {pin const ( !}} {
            break
        }
        set tree [list and $tree [ParseXor]]
    }
    return $tree
}

# Xor terms
proc ::actis::arcs::ParseXor {} {
    set tree [ParseUnary]
    while {[lindex [Peek] 0] eq "^"} {
        Advance
        set tree [list xor $tree [ParseUnary]]
    }
    return $tree
}

# Prefix ! and postfix '
proc ::actis::arcs::ParseUnary {} {
    if {[lindex [Peek] 0] eq "!"} {
        Advance
        return [list not [ParseUnary]]
    }
    set tree [ParsePrimary]
    while {[lindex [Peek] 0] eq "'"} {
        Advance
        set tree [list not $tree]
    }
    return $tree
}

# Pin, constant or parenthesis
proc ::actis::arcs::ParsePrimary {} {
    variable Tokens
    variable Index

    set token [Peek]
    lassign $token type text position
    switch -- $type {
        pin - const {
            Advance
            return [list $type $text]
        }
        ( {
            Advance
            set tree [ParseOr]
            set closing [Peek]
            switch -- [lindex $closing 0] {
                ) {
                    Advance
                    return $tree
                }
                end {
                    Fail "unbalanced parenthesis, '(' at character\
                        [expr {$position + 1}] is not closed"
                }
                default {
                    Fail "expected ')' for '(' at character\
                        [expr {$position + 1}], found [Describe $closing]"
                }
            }
        }
    }

    # No operand
    if {$Index > 0} {
        set previous [lindex $Tokens [expr {$Index - 1}]]
        Fail "operand expected after [Describe $previous], found [Describe $token]"
    }
    Fail "operand expected, found [Describe $token]"
}

# Trees

# Pins of a tree
proc ::actis::arcs::variables {tree} {
    return [lsort -unique [CollectPins $tree]]
}

proc ::actis::arcs::CollectPins {tree} {
    switch -- [lindex $tree 0] {
        pin {
            return [list [lindex $tree 1]]
        }
        const {
            return {}
        }
        default {
            set pins {}
            foreach operand [lrange $tree 1 end] {
                lappend pins {*}[CollectPins $operand]
            }
            return $pins
        }
    }
}

# Value of a tree
proc ::actis::arcs::evaluate {tree assignment} {
    lassign $tree node left right
    switch -- $node {
        pin {
            if {![dict exists $assignment $left]} {
                return -code error -errorcode {ACTIS ARCS ASSIGNMENT} \
                    "pin '$left' has no value in the assignment"
            }
            set value [dict get $assignment $left]
            if {$value ni {0 1}} {
                return -code error -errorcode {ACTIS ARCS ASSIGNMENT} \
                    "pin '$left' has value '$value', expected 0 or 1"
            }
            return $value
        }
        const {
            return $left
        }
        not {
            return [expr {![evaluate $left $assignment]}]
        }
        and {
            return [expr {[evaluate $left $assignment] & [evaluate $right $assignment]}]
        }
        or {
            return [expr {[evaluate $left $assignment] | [evaluate $right $assignment]}]
        }
        xor {
            return [expr {[evaluate $left $assignment] ^ [evaluate $right $assignment]}]
        }
        default {
            return -code error -errorcode {ACTIS ARCS TREE} \
                "malformed expression tree node '$node'"
        }
    }
}

# Side states

# Side states of each input
proc ::actis::arcs::side_states {function inputs} {
    set tree [parse $function]

    # Inputs listed once, covering the function
    foreach input $inputs {
        if {[llength [lsearch -all -exact $inputs $input]] > 1} {
            return -code error -errorcode {ACTIS ARCS INPUTS} \
                "function '$function': input '$input' appears more than once in the input list {$inputs}"
        }
    }
    foreach pin [variables $tree] {
        if {$pin ni $inputs} {
            return -code error -errorcode {ACTIS ARCS INPUTS} \
                "function '$function': pin '$pin' is not in the input list {$inputs}"
        }
    }

    # States where the input switches the output
    set states {}
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set count [llength $others]

        # First other input is the most significant bit
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set state {}
            for {set bit 0} {$bit < $count} {incr bit} {
                dict set state [lindex $others $bit] \
                    [expr {($code >> ($count - 1 - $bit)) & 1}]
            }
            set low [evaluate $tree [dict replace $state $pin 0]]
            set high [evaluate $tree [dict replace $state $pin 1]]
            if {$low == $high} {
                continue
            }
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend states [dict create pin $pin state $state sense $sense \
                output_at_low $low output_at_high $high]
        }
    }
    return $states
}

# Liberty timing_type of a group (combinational, or the enable or disable of a three-state output)
proc ::actis::arcs::timing_type {pinFacts relatedPin sense} {
    if {![dict exists $pinFacts three_state]} {
        return combinational
    }
    set control [parse [dict get $pinFacts three_state]]
    if {$relatedPin ni [variables $control]} {
        return combinational
    }
    set inputs [variables $control]
    set others [lsearch -all -inline -not -exact $inputs $relatedPin]

    # Related pin level that turns the driver off
    set offAtHigh 0
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set state {}
        foreach other $others bit [lrange [split [format %0*b [llength $others] $code] ""] 0 end] {
            if {$other ne ""} {
                dict set state $other $bit
            }
        }
        if {[evaluate $control [dict replace $state $relatedPin 1]] && ![evaluate $control [dict replace $state $relatedPin 0]]} {
            set offAtHigh 1
        }
    }

    # An enable arc has the sense that turns the driver on
    set enableSense [expr {$offAtHigh ? "negative_unate" : "positive_unate"}]
    return [expr {$sense eq $enableSense ? "three_state_enable" : "three_state_disable"}]
}

# Inputs the output ignores
proc ::actis::arcs::unused_inputs {function inputs} {
    set used {}
    foreach state [side_states $function $inputs] {
        dict set used [dict get $state pin] 1
    }
    set unused {}
    foreach input $inputs {
        if {![dict exists $used $input]} {
            lappend unused $input
        }
    }
    return $unused
}

# Side states by pin and sense
proc ::actis::arcs::groups {states} {
    set byKey {}
    foreach state $states {
        dict lappend byKey [list [dict get $state pin] [dict get $state sense]] $state
    }
    set result {}
    dict for {key members} $byKey {
        lassign $key pin sense
        lappend result [dict create pin $pin sense $sense states $members]
    }
    return $result
}

# State name (A1_N.A2_N-1.B1-0.B2-1)
proc ::actis::arcs::state_name {state} {
    set parts [list [dict get $state pin]]
    dict for {other value} [dict get $state state] {
        lappend parts $other-$value
    }
    set name [join $parts .]
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        return -code error -errorcode {ACTIS ARCS NAME} \
            "state name '$name' holds characters that are unsafe in a file name"
    }
    return $name
}
