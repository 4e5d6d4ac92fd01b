# Header facts and cell interfaces of a kit Liberty file, of which no table value is read,
# and the timing tables of the libraries ACTIS writes

namespace eval ::actis::liberty_read {
    namespace export read kit_liberty kit_ships library_defaults ramp_full_swing own_tables cell_tables
    variable numberAttributes {
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable unitAttributes {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit}
    variable nominalAttributes {nom_voltage nom_temperature nom_process}
    variable defaultAttributes {
        default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap
        default_output_pin_cap default_leakage_power_density
    }
    variable timingTables {cell_rise cell_fall rise_transition fall_transition}

    # Text being parsed, its offset in the whole file, and the file
    variable File ""
    variable Whole ""
    variable Text ""
    variable Base 0
}

proc ::actis::liberty_read::kit_liberty {kit corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit $kit: PDK_ROOT is not set, so there is no Liberty for corner $corner"
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    set path [file normalize [file join $::env(PDK_ROOT) $pdk libs.ref $kit lib ${kit}__$corner.lib]]
    if {![file isfile $path] || ![file readable $path]} {
        error "kit $kit: no Liberty for corner $corner at $path"
    }
    return $path
}

proc ::actis::liberty_read::Slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set whole [::read $channel]
    close $channel
    return $whole
}

# Whether the kit ships a Liberty file for the corner
proc ::actis::liberty_read::kit_ships {kit corner} {
    return [expr {![catch {kit_liberty $kit $corner}]}]
}

# Scanner

proc ::actis::liberty_read::LineAt {position} {
    variable Whole
    variable Base
    set offset [expr {$Base + $position}]
    if {$offset <= 0} {
        return 1
    }
    return [expr {[regexp -all {\n} [string range $Whole 0 [expr {$offset - 1}]]] + 1}]
}

proc ::actis::liberty_read::Fail {position message} {
    variable File
    error "$File:[LineAt $position]: $message"
}

# Next significant character at or after position, or -1 at the end
proc ::actis::liberty_read::Skip {position} {
    variable Text
    while {[regexp -start $position -indices {[^ \t\r\n]} $Text match]} {
        set position [lindex $match 0]
        switch -- [string index $Text $position] {
            / {
                if {[string index $Text $position+1] ne "*"} {
                    return $position
                }
                set close [string first */ $Text $position+2]
                if {$close < 0} {
                    Fail $position "comment is not closed"
                }
                set position [expr {$close + 2}]
            }
            \\ {
                if {![regexp -start [expr {$position + 1}] -indices {[^ \t\r]} $Text match]
                        || [string index $Text [lindex $match 0]] ne "\n"} {
                    return $position
                }
                set position [expr {[lindex $match 0] + 1}]
            }
            default {
                return $position
            }
        }
    }
    return -1
}

# Closing quote of the string that opens at position
proc ::actis::liberty_read::StringEnd {position} {
    variable Text
    set at $position
    while {1} {
        set at [string first \" $Text [expr {$at + 1}]]
        if {$at < 0} {
            Fail $position "string is not closed"
        }
        set slashes 0
        while {[string index $Text [expr {$at - 1 - $slashes}]] eq "\\"} {
            incr slashes
        }
        if {$slashes % 2 == 0} {
            return $at
        }
    }
}

# Value of "name : value ;" from just after the colon: {value next}
proc ::actis::liberty_read::Value {position name} {
    variable Text
    set start [Skip $position]
    if {$start < 0} {
        Fail $position "attribute $name has no value"
    }
    if {[string index $Text $start] eq "\""} {
        set end [StringEnd $start]
        set value [string range $Text $start+1 $end-1]
        set next [expr {$end + 1}]
    } else {
        if {[regexp -start $start -indices {[;\n\}]} $Text match]} {
            set next [lindex $match 0]
        } else {
            set next [string length $Text]
        }
        set value [string trim [string range $Text $start $next-1]]
        if {$value eq ""} {
            Fail $start "attribute $name has no value"
        }
    }
    set after [Skip $next]
    if {$after >= 0 && [string index $Text $after] eq ";"} {
        set next [expr {$after + 1}]
    }
    return [list $value $next]
}

# Arguments of "name ( ... )" from just after the opening parenthesis: {arguments next}
proc ::actis::liberty_read::Arguments {position} {
    variable Text
    set at $position
    set depth 0
    while {1} {
        if {![regexp -start $at -indices {[()"]} $Text match]} {
            Fail $position "parenthesis is not closed"
        }
        set at [lindex $match 0]
        switch -- [string index $Text $at] {
            \" { set at [StringEnd $at] }
            ( { incr depth }
            ) {
                if {$depth == 0} {
                    break
                }
                incr depth -1
            }
        }
        incr at
    }
    set inner [string range $Text $position $at-1]
    if {[string first /* $inner] >= 0} {
        regsub -all {/\*.*?\*/} $inner " " inner
    }
    set arguments {}
    foreach {all quoted bare} [regexp -all -inline {"((?:[^"\\]|\\.)*)"|([^,\s"\\]+)} $inner] {
        if {[string index $all 0] eq "\""} {
            lappend arguments $quoted
        } else {
            lappend arguments $bare
        }
    }
    return [list $arguments [expr {$at + 1}]]
}

# One statement at position: {{kind name value position children} next closed}.
# kind is attribute, complex or group; a group cut off by the end of the text has closed 0.
proc ::actis::liberty_read::Statement {position} {
    variable Text
    if {![regexp -start $position -indices {[A-Za-z_][A-Za-z0-9_.]*} $Text match]
            || [lindex $match 0] != $position} {
        Fail $position "unexpected '[string range $Text $position $position+15]'"
    }
    set name [string range $Text {*}$match]
    set at [Skip [expr {[lindex $match 1] + 1}]]
    switch -- [expr {$at < 0 ? "" : [string index $Text $at]}] {
        : {
            lassign [Value [expr {$at + 1}] $name] value next
            return [list [list attribute $name $value $position {}] $next 1]
        }
        ( {
            lassign [Arguments [expr {$at + 1}]] arguments next
            set after [Skip $next]
            if {$after >= 0 && [string index $Text $after] eq "\{"} {
                lassign [Body [expr {$after + 1}]] children next closed
                return [list [list group $name $arguments $position $children] $next $closed]
            }
            if {$after >= 0 && [string index $Text $after] eq ";"} {
                set next [expr {$after + 1}]
            }
            return [list [list complex $name $arguments $position {}] $next 1]
        }
        default {
            Fail $position "':' or '(' expected after $name"
        }
    }
}

# Statements up to the closing brace: {statements next closed}
proc ::actis::liberty_read::Body {position} {
    variable Text
    set statements {}
    while {1} {
        set position [Skip $position]
        if {$position < 0} {
            return [list $statements [string length $Text] 0]
        }
        if {[string index $Text $position] eq "\}"} {
            return [list $statements [expr {$position + 1}] 1]
        }
        lassign [Statement $position] statement position closed
        lappend statements $statement
        if {!$closed} {
            return [list $statements $position 0]
        }
    }
}

# Values

proc ::actis::liberty_read::Number {position name text} {
    set text [string trim $text]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        Fail $position "$name '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Index vector from the arguments of index_N, strictly increasing
proc ::actis::liberty_read::Index {position name arguments} {
    set vector {}
    foreach field [split [join $arguments ,] ,] {
        lappend vector [Number $position $name $field]
    }
    if {[llength $vector] == 0} {
        Fail $position "$name is empty"
    }
    foreach previous [lrange $vector 0 end-1] next [lrange $vector 1 end] {
        if {$next <= $previous} {
            Fail $position "$name '[join $arguments ,]' does not increase"
        }
    }
    return $vector
}

# First statement of each attribute and complex name: name -> statement
proc ::actis::liberty_read::Named {statements} {
    set named {}
    foreach statement $statements {
        lassign $statement kind name
        if {$kind ne "group" && ![dict exists $named $name]} {
            dict set named $name $statement
        }
    }
    return $named
}

# Index vectors of a table group, from the group or else its template: {index_1 {vector position} ...}
proc ::actis::liberty_read::TableIndex {table templates what} {
    lassign $table kind name arguments position children
    set named [Named $children]
    set template [lindex $arguments 0]
    set result {}
    foreach key {index_1 index_2} {
        if {[dict exists $named $key]} {
            set statement [dict get $named $key]
            set at [lindex $statement 3]
            dict set result $key [list [Index $at "$what $key" [lindex $statement 2]] $at]
        } elseif {[dict exists $templates $template $key]} {
            dict set result $key [list [dict get $templates $template $key] $position]
        }
    }
    return $result
}

proc ::actis::liberty_read::Templates {statements} {
    set templates {}
    foreach statement $statements {
        lassign $statement kind name arguments position children
        if {$kind ne "group" || $name ni {lu_table_template power_lut_template}} {
            continue
        }
        set template {}
        dict for {key entry} [Named $children] {
            switch -glob -- $key {
                variable_* { dict set template $key [lindex $entry 2] }
                index_? { dict set template $key [Index [lindex $entry 3] "[lindex $arguments 0] $key" [lindex $entry 2]] }
            }
        }
        dict set templates [lindex $arguments 0] $template
    }
    return $templates
}

proc ::actis::liberty_read::Waveform {group templates} {
    variable File
    lassign $group kind name arguments position children
    set index [TableIndex $group $templates normalized_driver_waveform]
    foreach key {index_1 index_2} {
        if {![dict exists $index $key]} {
            Fail $position "normalized_driver_waveform has no $key"
        }
    }
    set named [Named $children]
    if {![dict exists $named values]} {
        Fail $position "normalized_driver_waveform has no values"
    }
    set at [lindex [dict get $named values] 3]
    set slews [lindex [dict get $index index_1] 0]
    set voltages [lindex [dict get $index index_2] 0]
    set rows {}
    foreach row [lindex [dict get $named values] 2] {
        set times {}
        foreach field [split $row ,] {
            lappend times [Number $at values $field]
        }
        if {[llength $times] != [llength $voltages]} {
            Fail $at "normalized_driver_waveform row [expr {[llength $rows] + 1}] has [llength $times] values for [llength $voltages] voltages"
        }
        lappend rows $times
    }
    if {[llength $rows] != [llength $slews]} {
        Fail $at "normalized_driver_waveform has [llength $rows] rows for [llength $slews] slews"
    }
    return [dict create index_1 $slews index_2 $voltages values $rows file $File line [LineAt $position]]
}

proc ::actis::liberty_read::Header {statements} {
    variable File
    variable numberAttributes
    variable unitAttributes
    variable nominalAttributes
    variable defaultAttributes

    set named [Named $statements]
    set templates [Templates $statements]
    foreach name [concat $numberAttributes $unitAttributes capacitive_load_unit $nominalAttributes default_operating_conditions] {
        if {![dict exists $named $name]} {
            error "$File: attribute $name is missing from the library header"
        }
    }

    set header {}
    foreach name [concat $numberAttributes $nominalAttributes] {
        lassign [dict get $named $name] kind name value position
        if {$kind ne "attribute"} {
            Fail $position "$name is not written as '$name : value ;'"
        }
        dict set header $name [Number $position $name $value]
    }
    foreach name $unitAttributes {
        lassign [dict get $named $name] kind name value position
        if {$kind ne "attribute" || ![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)[A-Za-z]+$} $value]} {
            Fail $position "$name '$value' is not a unit"
        }
        dict set header $name $value
    }
    lassign [dict get $named capacitive_load_unit] kind name arguments position
    if {$kind ne "complex" || [llength $arguments] != 2 || ![regexp {^[A-Za-z]+$} [lindex $arguments 1]]} {
        Fail $position "capacitive_load_unit '[join $arguments {, }]' is not a scale and a unit"
    }
    dict set header capacitive_load_unit [list [Number $position capacitive_load_unit [lindex $arguments 0]] [lindex $arguments 1]]
    lassign [dict get $named default_operating_conditions] kind name value position
    if {$kind ne "attribute" || $value eq ""} {
        Fail $position "default_operating_conditions is empty"
    }
    dict set header default_operating_conditions $value

    # Defaults for our own libraries, which only the writer requires
    dict set header defaults {}
    foreach name $defaultAttributes {
        if {![dict exists $named $name]} {
            continue
        }
        lassign [dict get $named $name] kind name value position
        if {$kind ne "attribute"} {
            Fail $position "$name is not written as '$name : value ;'"
        }
        dict set header defaults $name [Number $position $name $value]
    }

    set waveforms {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq "normalized_driver_waveform"} {
            lappend waveforms $statement
        }
    }
    if {[llength $waveforms] == 0} {
        error "$File: attribute normalized_driver_waveform is missing from the library header"
    }
    # Cells name their waveform only to pick one of several, and we simulate a single ramp
    if {[llength $waveforms] > 1} {
        Fail [lindex $waveforms 1 3] "more than one normalized_driver_waveform"
    }
    dict set header driver_waveform [Waveform [lindex $waveforms 0] $templates]
    return [list $header $templates]
}

proc ::actis::liberty_read::Cell {cell group templates} {
    lassign $group kind name arguments position children
    set pins {}
    foreach statement $children {
        lassign $statement kind name arguments at body
        if {$kind ne "group"} {
            continue
        }
        if {$name in {bus bundle}} {
            Fail $at "cell $cell: $name groups are not read"
        }
        if {$name ne "pin"} {
            continue
        }
        if {[llength $arguments] == 0} {
            Fail $at "cell $cell: pin without a name"
        }
        set facts [Pin $cell [lindex $arguments 0] $statement $templates]
        if {$facts eq ""} {
            continue
        }
        foreach pin $arguments {
            if {[dict exists $pins $pin]} {
                Fail $at "cell $cell: pin $pin is given twice"
            }
            dict set pins $pin $facts
        }
    }
    return [dict create pins $pins]
}

# Direction, function, three_state and timing index of one pin; empty for an internal node
proc ::actis::liberty_read::Pin {cell pin group templates} {
    variable timingTables
    lassign $group kind name arguments position children
    set named [Named $children]
    if {![dict exists $named direction]} {
        Fail $position "$cell/$pin has no direction"
    }
    set direction [lindex [dict get $named direction] 2]
    if {$direction eq "internal"} {
        return ""
    }
    if {$direction ni {input output inout}} {
        Fail [lindex [dict get $named direction] 3] "$cell/$pin direction '$direction' is not input, output or inout"
    }
    set facts [dict create direction $direction]
    foreach key {function three_state} {
        if {[dict exists $named $key]} {
            dict set facts $key [lindex [dict get $named $key] 2]
        }
    }
    if {$direction eq "input"} {
        return $facts
    }

    # Index vectors, which must agree over every timing table of the pin
    set first {}
    foreach timing $children {
        if {[lindex $timing 0] ne "group" || [lindex $timing 1] ne "timing"} {
            continue
        }
        set timingNamed [Named [lindex $timing 4]]
        if {[dict exists $timingNamed timing_type] && ![dict exists $facts three_state]
                && [string match three_state_* [lindex [dict get $timingNamed timing_type] 2]]} {
            Fail [lindex $timing 3] "$cell/$pin has a [lindex [dict get $timingNamed timing_type] 2] arc and no three_state attribute"
        }
        foreach table [lindex $timing 4] {
            lassign $table tableKind tableName tableArguments tablePosition
            if {$tableKind ne "group" || $tableName ni $timingTables} {
                continue
            }
            set template [lindex $tableArguments 0]
            if {[dict exists $templates $template]} {
                set variables {}
                foreach key {variable_1 variable_2} {
                    if {[dict exists $templates $template $key]} {
                        lappend variables [dict get $templates $template $key]
                    }
                }
                if {[lindex $variables 0] ne "input_net_transition"
                        || [lindex $variables 1] ni {"" total_output_net_capacitance}} {
                    Fail $tablePosition "$cell/$pin $tableName template $template has variables '$variables', not input_net_transition and total_output_net_capacitance"
                }
            }
            set index [TableIndex $table $templates "$cell/$pin $tableName"]
            if {![dict exists $index index_1]} {
                if {$template eq "scalar" || [dict exists $templates $template]} {
                    continue
                }
                Fail $tablePosition "$cell/$pin $tableName has no index_1 and no template that gives one"
            }
            foreach key {index_1 index_2} {
                if {![dict exists $index $key]} {
                    continue
                }
                lassign [dict get $index $key] vector at
                if {![dict exists $first $key]} {
                    dict set first $key [list $vector $tableName $at]
                    dict set facts $key $vector
                    continue
                }
                lassign [dict get $first $key] firstVector firstTable firstAt
                if {$vector ne $firstVector} {
                    Fail $at "$cell/$pin $tableName $key differs from the other tables of the pin ($firstTable at line [LineAt $firstAt])"
                }
            }
        }
    }
    if {[dict exists $facts three_state]} {
        dict set facts three_state_offset [ThreeStateOffset $cell $pin $position $children $facts $templates]
    }
    return $facts
}

# Offset between the load index of a three-state pin's timing tables and that of its power
# tables, which is the pin's own capacitance counted in the timing index. It must be the same
# at every index value.
proc ::actis::liberty_read::ThreeStateOffset {cell pin position children facts templates} {
    if {![dict exists $facts index_2]} {
        Fail $position "$cell/$pin is three-state and its timing tables have no index_2"
    }
    set powerIndex ""
    foreach group $children {
        if {[lindex $group 0] ne "group" || [lindex $group 1] ne "internal_power"} {
            continue
        }
        foreach table [lindex $group 4] {
            lassign $table tableKind tableName tableArguments tablePosition
            if {$tableKind ne "group" || $tableName ni {rise_power fall_power}} {
                continue
            }
            set index [TableIndex $table $templates "$cell/$pin $tableName"]
            if {![dict exists $index index_2]} {
                continue
            }
            set vector [lindex [dict get $index index_2] 0]
            if {$powerIndex eq ""} {
                set powerIndex $vector
            } elseif {$vector ne $powerIndex} {
                Fail $tablePosition "$cell/$pin $tableName index_2 differs from the pin's other power tables"
            }
        }
    }
    if {$powerIndex eq ""} {
        Fail $position "$cell/$pin is three-state and has no internal_power table with an index_2"
    }
    set timingIndex [dict get $facts index_2]
    if {[llength $powerIndex] != [llength $timingIndex]} {
        Fail $position "$cell/$pin power index_2 has [llength $powerIndex] values and timing index_2 [llength $timingIndex]"
    }
    # The kit prints seven digits, so offsets agree to about 1e-5 of themselves
    set offsets [lmap timing $timingIndex power $powerIndex {expr {$timing - $power}}]
    set offset [expr {[::tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    if {$offset <= 0} {
        Fail $position "$cell/$pin timing index_2 lies below its power index_2"
    }
    foreach other $offsets {
        if {abs($other - $offset) > 1e-3 * $offset} {
            Fail $position "$cell/$pin timing index_2 is not its power index_2 plus one offset ([join $offsets {, }])"
        }
    }
    return $offset
}

proc ::actis::liberty_read::read {path cells} {
    variable File
    variable Whole
    variable Text
    variable Base

    set whole [Slurp $path]

    try {
        set File $path
        set Whole $whole

        # Cell groups sit only at library level, so a pattern finds them without parsing
        set starts {}
        set offsets {}
        foreach {match name} [regexp -all -indices -inline {\mcell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{} $whole] {
            set cell [string range $whole {*}$name]
            if {![dict exists $starts $cell]} {
                dict set starts $cell [lindex $match 0]
            }
            lappend offsets [lindex $match 0]
        }
        lappend offsets [string length $whole]

        # Library statements before the first cell
        set Base 0
        set Text [string range $whole 0 [lindex $offsets 0]-1]
        set position [Skip 0]
        if {$position < 0} {
            error "$path: no library group"
        }
        set library [lindex [Statement $position] 0]
        lassign $library kind name arguments position statements
        if {$kind ne "group" || $name ne "library"} {
            Fail $position "library group expected"
        }
        lassign [Header $statements] header templates

        set facts {}
        foreach cell $cells {
            if {[dict exists $facts $cell]} {
                continue
            }
            if {![dict exists $starts $cell]} {
                error "$path: cell $cell not found"
            }
            set Base [dict get $starts $cell]
            set end [lindex $offsets [lsearch -sorted -integer -exact $offsets $Base]+1]
            set Text [string range $whole $Base $end-1]
            lassign [Statement 0] group next closed
            if {!$closed} {
                Fail 0 "cell $cell is not closed"
            }
            dict set facts $cell [Cell $cell $group $templates]
        }
    } finally {
        set Whole ""
        set Text ""
    }
    return [dict create file $path library [lindex $arguments 0] header $header cells $facts]
}

# The kit's default_* numbers for the header of a library we write, every one of them required
proc ::actis::liberty_read::library_defaults {facts} {
    variable defaultAttributes
    set defaults {}
    foreach name $defaultAttributes {
        if {![dict exists $facts header defaults $name]} {
            error "[dict get $facts file]: attribute $name is missing from the library header"
        }
        dict set defaults $name [dict get $facts header defaults $name]
    }
    return $defaults
}

# Input ramp time from 0 to 100% per unit of Liberty slew, once the driver waveform is checked
# to be exactly that straight ramp
proc ::actis::liberty_read::ramp_full_swing {header edge} {
    if {$edge ni {rise fall}} {
        error "ramp_full_swing: edge '$edge' is not rise or fall"
    }
    foreach key [list slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge slew_derate_from_library driver_waveform] {
        if {![dict exists $header $key]} {
            error "ramp_full_swing: header has no $key"
        }
    }
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set derate [dict get $header slew_derate_from_library]
    if {$upper <= $lower || $derate <= 0} {
        error "ramp_full_swing: slew thresholds $lower to $upper % with derate $derate give no ramp"
    }
    set factor [expr {$derate / (($upper - $lower) / 100.0)}]

    set waveform [dict get $header driver_waveform]
    set file driver_waveform
    if {[dict exists $waveform file]} {
        set file [dict get $waveform file]
    }
    set voltages [dict get $waveform index_2]
    set slews [dict get $waveform index_1]
    set rows [dict get $waveform values]
    set count [expr {max([llength $slews], [llength $rows])}]
    for {set row 0} {$row < $count} {incr row} {
        set slew [lindex $slews $row]
        set times [lindex $rows $row]
        set straight [expr {[llength $times] == [llength $voltages] && [llength $times] >= 2 && $slew ne ""
            && abs([lindex $voltages 0]) < 1e-9 && abs([lindex $voltages end] - 1.0) < 1e-9}]
        if {$straight} {
            set start [lindex $times 0]
            set full [expr {[lindex $times end] - $start}]
            set expected [expr {$slew * $factor}]
            set straight [expr {$expected > 0 && abs($full - $expected) <= 1e-3 * $expected}]
            foreach voltage $voltages time $times {
                if {abs($time - $start - $voltage * $full) > 1e-3 * $full} {
                    set straight 0
                }
            }
        }
        if {!$straight} {
            error "$file: normalized_driver_waveform is not a straight ramp at row [expr {$row + 1}]"
        }
    }
    return $factor
}

# Timing tables of a library that ACTIS wrote, values included: tables, a dict keyed by
# {cell pin related_pin timing_type timing_sense table} holding index_1, index_2 and values (rows),
# conditional, the same for groups with a when, whose key has the when before the table,
# and the attributes of the library's header and of each pin (pins {CELL {PIN {NAME VALUE}}})
proc ::actis::liberty_read::own_tables {path} {
    variable File
    variable Whole
    variable Text
    variable Base
    variable timingTables
    set whole [Slurp $path]

    try {
        set File $path
        set Whole $whole
        set Text $whole
        set Base 0
        set position [Skip 0]
        if {$position < 0} {
            error "$path: no library group"
        }
        lassign [Statement $position] library next closed
        lassign $library kind name libraryArguments position statements
        if {$kind ne "group" || $name ne "library" || !$closed} {
            Fail $position "a closed library group expected"
        }
        set tables {}
        set conditional {}
        set header [dict map {name statement} [Named $statements] {lindex $statement 2}]
        set pins {}
        foreach cell $statements {
            if {[lindex $cell 0] ne "group" || [lindex $cell 1] ne "cell"} {
                continue
            }
            set cellName [lindex $cell 2 0]
            foreach pin [lindex $cell 4] {
                if {[lindex $pin 0] ne "group" || [lindex $pin 1] ne "pin"} {
                    continue
                }
                set pinName [lindex $pin 2 0]
                dict set pins $cellName $pinName [dict map {name statement} [Named [lindex $pin 4]] {lindex $statement 2}]
                foreach timing [lindex $pin 4] {
                    if {[lindex $timing 0] ne "group" || [lindex $timing 1] ne "timing"} {
                        continue
                    }
                    set named [Named [lindex $timing 4]]
                    foreach attribute {related_pin timing_sense timing_type} {
                        if {![dict exists $named $attribute]} {
                            Fail [lindex $timing 3] "$cellName/$pinName: timing group without $attribute"
                        }
                    }
                    set prefix [list $cellName $pinName [lindex [dict get $named related_pin] 2] \
                        [lindex [dict get $named timing_type] 2] [lindex [dict get $named timing_sense] 2]]

                    # A conditional group's tables go apart, keyed by its when as well
                    set target tables
                    if {[dict exists $named when]} {
                        set target conditional
                        lappend prefix [lindex [dict get $named when] 2]
                    }
                    foreach table [lindex $timing 4] {
                        lassign $table tableKind tableName tableArguments tableAt children
                        if {$tableKind ne "group" || $tableName ni $timingTables} {
                            continue
                        }
                        set key [concat $prefix $tableName]
                        if {[dict exists [set $target] $key]} {
                            Fail $tableAt "[join $key /] is given twice"
                        }
                        # The zero transitions of a disable arc are the only scalar tables written
                        if {[lindex $tableArguments 0] eq "scalar"} {
                            if {[lindex $prefix 3] ne "three_state_disable" || $tableName ni {rise_transition fall_transition}} {
                                Fail $tableAt "[join $key /] is a scalar table"
                            }
                            continue
                        }
                        dict set $target $key [TableValues $tableAt [join $key /] [Named $children]]
                    }
                }
            }
        }
    } finally {
        set Whole ""
        set Text ""
    }
    return [dict create library [lindex $libraryArguments 0] tables $tables conditional $conditional header $header pins $pins]
}

# Timing tables of the named cells of any library, the kit's or another tool's, values
# included: a dict keyed by {cell pin related_pin table} holding index_1, index_2 and values
# (rows). Cells are found without regard to case and keyed as the caller names them. Groups with
# a when and scalar tables are passed over, and a cell that is not there is an error.
proc ::actis::liberty_read::cell_tables {path cells} {
    variable File
    variable Whole
    variable Text
    variable Base
    variable timingTables
    set whole [Slurp $path]

    try {
        set File $path
        set Whole $whole
        set starts {}
        set offsets {}
        foreach {match name} [regexp -all -indices -inline {\mcell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{} $whole] {
            set upper [string toupper [string range $whole {*}$name]]
            if {![dict exists $starts $upper]} {
                dict set starts $upper [lindex $match 0]
            }
            lappend offsets [lindex $match 0]
        }
        lappend offsets [string length $whole]

        set tables {}
        foreach cell $cells {
            if {![dict exists $starts [string toupper $cell]]} {
                error "$path: cell $cell not found"
            }
            set Base [dict get $starts [string toupper $cell]]
            set end [lindex $offsets [lsearch -sorted -integer -exact $offsets $Base]+1]
            set Text [string range $whole $Base $end-1]
            lassign [Statement 0] group next closed
            if {!$closed} {
                Fail 0 "cell $cell is not closed"
            }
            foreach pin [lindex $group 4] {
                if {[lindex $pin 0] ne "group" || [lindex $pin 1] ne "pin"} {
                    continue
                }
                set pinName [lindex $pin 2 0]
                foreach timing [lindex $pin 4] {
                    if {[lindex $timing 0] ne "group" || [lindex $timing 1] ne "timing"} {
                        continue
                    }
                    set named [Named [lindex $timing 4]]
                    if {[dict exists $named when]} {
                        continue
                    }
                    if {![dict exists $named related_pin]} {
                        Fail [lindex $timing 3] "$cell/$pinName: timing group without related_pin"
                    }
                    set related [lindex [dict get $named related_pin] 2]
                    foreach table [lindex $timing 4] {
                        lassign $table tableKind tableName tableArguments tableAt children
                        if {$tableKind ne "group" || $tableName ni $timingTables || [lindex $tableArguments 0] eq "scalar"} {
                            continue
                        }
                        set key [list $cell $pinName $related $tableName]
                        if {[dict exists $tables $key]} {
                            Fail $tableAt "[join $key /] is given twice"
                        }
                        dict set tables $key [TableValues $tableAt [join $key /] [Named $children]]
                    }
                }
            }
        }
    } finally {
        set Whole ""
        set Text ""
    }
    return $tables
}

# Index vectors and rows of one table group, every row as long as index_2
proc ::actis::liberty_read::TableValues {position what named} {
    foreach attribute {index_1 index_2 values} {
        if {![dict exists $named $attribute]} {
            Fail $position "$what has no $attribute"
        }
    }
    set entry {}
    foreach attribute {index_1 index_2} {
        set statement [dict get $named $attribute]
        dict set entry $attribute [Index [lindex $statement 3] "$what $attribute" [lindex $statement 2]]
    }
    set statement [dict get $named values]
    set rows {}
    foreach text [lindex $statement 2] {
        set row {}
        foreach field [split $text ,] {
            lappend row [Number [lindex $statement 3] "$what values" $field]
        }
        if {[llength $row] != [llength [dict get $entry index_2]]} {
            Fail [lindex $statement 3] "$what has a row of [llength $row] values for [llength [dict get $entry index_2]] loads"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength [dict get $entry index_1]]} {
        Fail [lindex $statement 3] "$what has [llength $rows] rows for [llength [dict get $entry index_1]] slews"
    }
    dict set entry values $rows
    return $entry
}
