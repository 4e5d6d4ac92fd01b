# Header facts of the kit's shipped Liberty: thresholds, units, driver waveform, and per cell
# its pins and index vectors; no table value is ever read

namespace eval ::actis::liberty_read {
    namespace export kit_liberty read ramp_full_swing
    variable numberAttributes {
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
    }
    variable stringAttributes {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit default_operating_conditions
    }
    variable timingTables {cell_rise cell_fall rise_transition fall_transition}
}

proc ::actis::liberty_read::kit_liberty {kit corner} {
    set path [file join [::actis::kit::root] libs.ref $kit lib ${kit}__$corner.lib]
    if {![file readable $path]} {
        error "kit $kit: no Liberty for corner $corner at $path"
    }
    return $path
}

# Tokens of a piece of Liberty text: {kind text line}
proc ::actis::liberty_read::Tokens {text firstLine file} {
    set tokens {}
    set line $firstLine
    set position 0
    set length [string length $text]
    set pattern {\A(?:(\s+)|(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([(){}:;,])|([^\s(){}:;,"\\]+))}
    while {$position < $length} {
        if {![regexp -start $position -indices -- $pattern $text all space comment string continuation punctuation word]} {
            error "$file:$line: unreadable text '[string range $text $position [expr {$position + 20}]]'"
        }
        set piece [string range $text {*}$all]
        if {[lindex $string 0] >= 0} {
            lappend tokens [list string [string range $piece 1 end-1] $line]
        } elseif {[lindex $punctuation 0] >= 0} {
            lappend tokens [list $piece $piece $line]
        } elseif {[lindex $word 0] >= 0} {
            lappend tokens [list word $piece $line]
        }
        incr line [regexp -all {\n} $piece]
        set position [expr {[lindex $all 1] + 1}]
    }
    return $tokens
}

# Groups: {type T args A line L attributes {{name value line} ...} groups {...}}
proc ::actis::liberty_read::Parse {tokens file} {
    variable Tokens $tokens
    variable Index 0
    variable File $file
    set groups {}
    while {$Index < [llength $Tokens]} {
        lappend groups [Statement]
    }
    return $groups
}

proc ::actis::liberty_read::Next {{expected ""}} {
    variable Tokens
    variable Index
    variable File
    if {$Index >= [llength $Tokens]} {
        set last [lindex $Tokens end]
        error "$File:[lindex $last 2]: text ends inside a group"
    }
    set token [lindex $Tokens $Index]
    incr Index
    if {$expected ne "" && [lindex $token 0] ne $expected} {
        error "$File:[lindex $token 2]: '$expected' expected, found '[lindex $token 1]'"
    }
    return $token
}

proc ::actis::liberty_read::Peek {} {
    variable Tokens
    variable Index
    return [lindex $Tokens $Index 0]
}

# name : value ;  |  name (args) ;  |  name (args) { ... }
proc ::actis::liberty_read::Statement {} {
    variable File
    set head [Next word]
    set name [lindex $head 1]
    set line [lindex $head 2]
    if {[Peek] eq ":"} {
        Next :
        set value {}
        while {[Peek] ni {; \} ""}} {
            lappend value [lindex [Next] 1]
        }
        if {[Peek] eq ";"} {
            Next ;
        }
        return [list attribute $name [join $value " "] $line]
    }
    Next (
    set arguments {}
    while {[Peek] ne ")"} {
        set token [Next]
        if {[lindex $token 0] ne ","} {
            lappend arguments [lindex $token 1]
        }
    }
    Next )
    if {[Peek] eq "\{"} {
        Next "\{"
        set children {}
        while {[Peek] ne "\}"} {
            if {[Peek] eq ""} {
                error "$File:$line: group $name is not closed"
            }
            lappend children [Statement]
        }
        Next "\}"
        return [list group $name $arguments $line $children]
    }
    if {[Peek] eq ";"} {
        Next ;
    }
    return [list complex $name $arguments $line]
}

proc ::actis::liberty_read::Number {file line name text} {
    set text [string trim $text]
    if {![string is double -strict $text]} {
        error "$file:$line: $name '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc ::actis::liberty_read::Vector {file line name text} {
    set values {}
    foreach field [split $text ,] {
        lappend values [Number $file $line $name $field]
    }
    return $values
}

# Where each wanted cell's group starts, and where the first cell starts
proc ::actis::liberty_read::Locate {text file cells} {
    set first [regexp -indices -- {\n\s*cell\s*\(} $text match]
    if {!$first} {
        error "$file: no cell group"
    }
    set result [dict create header_end [lindex $match 0]]
    foreach cell $cells {
        set pattern "\\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)"
        if {![regexp -indices -- $pattern $text match]} {
            error "$file: cell $cell not found"
        }
        dict set result $cell [expr {[lindex $match 0] + 1}]
    }
    return $result
}

# Text of the group that starts at offset, by brace matching outside strings and comments
proc ::actis::liberty_read::GroupText {text start file} {
    set open [string first "\{" $text $start]
    set depth 0
    set position $open
    set length [string length $text]
    while {$position < $length} {
        set character [string index $text $position]
        switch -- $character {
            "\"" {
                set position [string first "\"" $text [expr {$position + 1}]]
                if {$position < 0} {
                    break
                }
            }
            "/" {
                if {[string index $text [expr {$position + 1}]] eq "*"} {
                    set position [expr {[string first "*/" $text $position] + 1}]
                    if {$position <= 0} {
                        break
                    }
                }
            }
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start $position]
                }
            }
        }
        incr position
    }
    set line [expr {[regexp -all {\n} [string range $text 0 $start]] + 1}]
    error "$file:$line: group is not closed"
}

proc ::actis::liberty_read::read {path cells} {
    variable numberAttributes
    variable stringAttributes
    if {![file readable $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set places [Locate $text $path $cells]
    set headerText [string range $text 0 [dict get $places header_end]]
    set headerTokens [Tokens $headerText 1 $path]
    # The library group is still open here, so close it for the parser
    set lastLine [lindex $headerTokens end 2]
    lappend headerTokens [list "\}" "\}" $lastLine]
    set library [lindex [Parse $headerTokens $path] 0]
    if {[lindex $library 0] ne "group" || [lindex $library 1] ne "library"} {
        error "$path:1: no library group"
    }

    # Header facts
    set header [dict create file $path]
    set seen {}
    foreach statement [lindex $library 4] {
        lassign $statement kind name value line
        switch -- $kind {
            attribute {
                if {$name in $numberAttributes} {
                    dict set header $name [Number $path $line $name $value]
                } elseif {$name in $stringAttributes} {
                    dict set header $name $value
                }
                dict set seen $name $line
            }
            complex {
                if {$name eq "capacitive_load_unit"} {
                    if {[llength $value] != 2} {
                        error "$path:$line: capacitive_load_unit '$value' is not a scale and a unit"
                    }
                    dict set header capacitive_load_unit [list [Number $path $line $name [lindex $value 0]] [lindex $value 1]]
                }
            }
            group {
                if {$name eq "normalized_driver_waveform"} {
                    dict set header driver_waveform [Waveform $path $statement]
                }
            }
        }
    }
    foreach name [concat $numberAttributes $stringAttributes capacitive_load_unit driver_waveform] {
        if {![dict exists $header $name]} {
            error "$path: attribute $name is missing from the library header"
        }
    }

    # Cells
    set cellFacts {}
    foreach cell $cells {
        set start [dict get $places $cell]
        set firstLine [expr {[regexp -all {\n} [string range $text 0 $start-1]] + 1}]
        set group [lindex [Parse [Tokens [GroupText $text $start $path] $firstLine $path] $path] 0]
        dict set cellFacts $cell [Cell $path $cell $group]
    }
    return [dict create file $path library [lindex $library 2 0] header $header cells $cellFacts]
}

proc ::actis::liberty_read::Waveform {path group} {
    set result {}
    foreach statement [lindex $group 4] {
        lassign $statement kind name value line
        if {$kind eq "complex" && $name in {index_1 index_2}} {
            dict set result $name [Vector $path $line $name [join $value ,]]
        } elseif {$kind eq "complex" && $name eq "values"} {
            set rows {}
            foreach row $value {
                lappend rows [Vector $path $line values $row]
            }
            dict set result values $rows
        }
    }
    foreach name {index_1 index_2 values} {
        if {![dict exists $result $name]} {
            error "$path:[lindex $group 3]: normalized_driver_waveform has no $name"
        }
    }
    return $result
}

proc ::actis::liberty_read::Cell {path cell group} {
    variable timingTables
    set pins {}
    foreach statement [lindex $group 4] {
        lassign $statement kind name arguments line children
        if {$kind ne "group" || $name ne "pin"} {
            continue
        }
        set pin [lindex $arguments 0]
        set facts {}
        foreach child $children {
            lassign $child childKind childName childValue childLine grandchildren
            if {$childKind eq "attribute" && $childName in {direction function three_state}} {
                dict set facts $childName $childValue
            }
            if {$childKind eq "group" && $childName eq "timing"} {
                foreach table $grandchildren {
                    lassign $table tableKind tableName tableArguments tableLine tableChildren
                    if {$tableKind ne "group" || $tableName ni $timingTables} {
                        continue
                    }
                    foreach entry $tableChildren {
                        lassign $entry entryKind entryName entryValue entryLine
                        if {$entryKind ne "complex" || $entryName ni {index_1 index_2}} {
                            continue
                        }
                        set vector [Vector $path $entryLine "$cell/$pin $tableName $entryName" [join $entryValue ,]]
                        if {[dict exists $facts $entryName]} {
                            if {![Same [dict get $facts $entryName] $vector]} {
                                error "$path:$entryLine: $cell/$pin $tableName $entryName differs from the other tables of the pin"
                            }
                        } else {
                            dict set facts $entryName $vector
                        }
                    }
                }
            }
        }
        if {![dict exists $facts direction]} {
            error "$path:$line: $cell/$pin has no direction"
        }
        dict set pins $pin $facts
    }
    if {[dict size $pins] == 0} {
        error "$path:[lindex $group 3]: cell $cell has no pin"
    }
    return [dict create pins $pins]
}

# Index vectors of one pin agree to 1e-5 relative; the kit rounds some of them differently
proc ::actis::liberty_read::Same {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-5 * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

# Full 0 to 100% ramp time per unit of slew, after checking the kit's driver waveform is that ramp
proc ::actis::liberty_read::ramp_full_swing {header edge} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set factor [expr {[dict get $header slew_derate_from_library] / (($upper - $lower) / 100.0)}]
    set waveform [dict get $header driver_waveform]
    set row 0
    foreach slew [dict get $waveform index_1] times [dict get $waveform values] {
        incr row
        set full [expr {$slew * $factor}]
        foreach voltage [dict get $waveform index_2] time $times {
            if {abs($time - $voltage * $full) > 1e-3 * $full} {
                error "[dict get $header file]: normalized_driver_waveform is not a straight ramp at row $row"
            }
        }
    }
    return $factor
}
