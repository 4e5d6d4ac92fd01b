# actis check-tristate on ebufn_8's Z tables

namespace eval ::actis::tristate_check {
    namespace export run netlists library_corners read_library centre_points opensta parse_sta sta_value judge \
        crossing last_crossing disable_delay read_wave deck simulate outcome
    variable cell sky130_fd_sc_hd__ebufn_8
    variable ports {A TE_B VGND VNB VPB VPWR Z}
    variable columns {corner group table slew external_load cz deck opensta error bound verdict}

    # Z's timing groups and the tables each must hold
    variable groups {
        {A combinational positive_unate {cell_rise cell_fall rise_transition fall_transition}}
        {TE_B three_state_enable negative_unate {cell_rise cell_fall rise_transition fall_transition}}
        {TE_B three_state_disable positive_unate {cell_rise cell_fall}}
    }

    # OpenSTA's arc type, arc and value for each table. OpenSTA reads a disable arc from 0 to Z in
    # cell_rise and one from 1 to Z in cell_fall.
    variable staArcs {
        combinational {
            cell_rise {combinational {A ^ -> Z ^} delay}
            rise_transition {combinational {A ^ -> Z ^} slew}
            cell_fall {combinational {A v -> Z v} delay}
            fall_transition {combinational {A v -> Z v} slew}
        }
        three_state_enable {
            cell_rise {{tristate enable} {TE_B v -> Z Z1} delay}
            rise_transition {{tristate enable} {TE_B v -> Z Z1} slew}
            cell_fall {{tristate enable} {TE_B v -> Z Z0} delay}
            fall_transition {{tristate enable} {TE_B v -> Z Z0} slew}
        }
        three_state_disable {
            cell_rise {{tristate disable} {TE_B ^ -> Z 0Z} delay}
            cell_fall {{tristate disable} {TE_B ^ -> Z 1Z} delay}
        }
    }

    # Deck timing in ns. Halving the step from a 200th to an 800th of a 0.2 ns time constant moved
    # no delay or transition of the kit netlist's centre entry by more than 0.011 ps.
    variable start 0.02
    variable tauFloor 0.01
    variable divisor 400
    variable windowTaus 4
    variable retries 2
    variable maximumSteps 200000
    variable settle 0.02
    # Disable delay
    variable currentFraction 0.1
    variable holdFraction 0.1
    # Largest change of a disable row along index_2, in ns
    variable flatness 1e-6

    variable templateDir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] templates]

}

proc ::actis::tristate_check::Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Library reader

# Scale of a time_unit ("1ns") to ns and of a capacitive_load_unit to pF
proc ::actis::tristate_check::TimeScale {text} {
    if {![regexp {^([0-9.eE+-]+)\s*(ps|ns|us)$} [string trim $text] -> number unit] || ![::actis::tsv::is_number $number]} {
        error "time_unit '$text' is not a number of ps, ns or us"
    }
    return [expr {$number * [dict get {ps 0.001 ns 1.0 us 1000.0} $unit]}]
}

proc ::actis::tristate_check::CapacitanceScale {number unit} {
    set unit [string tolower $unit]
    if {![::actis::tsv::is_number $number] || $unit ni {ff pf nf}} {
        error "capacitive_load_unit '$number, $unit' is not a number of ff, pf or nf"
    }
    return [expr {$number * [dict get {ff 0.001 pf 1.0 nf 1000.0} $unit]}]
}

# Units, attributes and timing tables of Z in ns and pF
proc ::actis::tristate_check::read_library {path} {
    variable cell
    variable groups
    variable flatness
    if {![file isfile $path]} {
        error "$path: no library"
    }
    set library [::actis::liberty_read::own_tables $path]
    set header [dict get $library header]
    foreach attribute {time_unit capacitive_load_unit} {
        if {![dict exists $header $attribute]} {
            error "$path: the header has no $attribute"
        }
    }
    set timeScale [TimeScale [dict get $header time_unit]]
    set capacitanceScale [CapacitanceScale {*}[lrange [concat [dict get $header capacitive_load_unit] {{} {}}] 0 1]]

    # Z's attributes
    if {![dict exists $library pins $cell]} {
        error "$path: no cell $cell"
    }
    if {![dict exists $library pins $cell Z]} {
        error "$path: $cell has no pin Z"
    }
    set named [dict get $library pins $cell Z]
    foreach attribute {direction function three_state capacitance} {
        if {![dict exists $named $attribute]} {
            error "$path: $cell/Z has no $attribute"
        }
    }
    dict for {attribute value} {direction output function A three_state TE_B} {
        if {[string map {( "" ) "" " " ""} [dict get $named $attribute]] ne $value} {
            error "$path: $cell/Z $attribute is '[dict get $named $attribute]', not '$value'"
        }
    }
    if {![::actis::tsv::is_number [dict get $named capacitance]]} {
        error "$path: $cell/Z capacitance '[dict get $named capacitance]' is not a number"
    }
    set cz [expr {[dict get $named capacitance] * $capacitanceScale}]
    if {$cz <= 0} {
        error "$path: $cell/Z capacitance $cz pF is not positive"
    }

    # Timing groups, each with the senses and tables check-tristate knows
    set known {}
    foreach group $groups {
        lassign $group relatedPin timingType sense tables
        dict set known [list $relatedPin $timingType] [list $sense $tables]
    }
    set byGroup {}
    dict for {key table} [dict get $library tables] {
        lassign $key tableCell pin relatedPin timingType sense tableName
        if {$tableCell ne $cell || $pin ne "Z"} {
            continue
        }
        set group [list $relatedPin $timingType]
        set label "$cell/Z from [join $group { }]"
        if {![dict exists $known $group]} {
            error "$path: $label is a timing group check-tristate does not know"
        }
        lassign [dict get $known $group] expectedSense
        if {$sense ne $expectedSense} {
            error "$path: $label is $sense, not $expectedSense"
        }
        dict set byGroup $group $tableName $table
    }
    set found {}
    dict for {group entry} $known {
        lassign $entry sense tables
        set label "$cell/Z from [join $group { }]"
        if {![dict exists $byGroup $group]} {
            error "$path: $cell/Z has no timing group from [join $group { }]"
        }
        foreach tableName $tables {
            if {![dict exists $byGroup $group $tableName]} {
                error "$path: $label has 0 $tableName tables"
            }
            set table [dict get $byGroup $group $tableName]
            set slews [lmap value [dict get $table index_1] {expr {$value * $timeScale}}]
            set loads [lmap value [dict get $table index_2] {expr {$value * $capacitanceScale}}]
            set rows [lmap row [dict get $table values] {lmap value $row {expr {$value * $timeScale}}}]
            if {[lindex $group 1] eq "three_state_disable"} {
                foreach row $rows slew $slews {
                    if {[tcl::mathfunc::max {*}$row] - [tcl::mathfunc::min {*}$row] > $flatness} {
                        error "$path: $label $tableName: the row at $slew ns changes along index_2, so it is not load-independent"
                    }
                }
            }
            dict set found $group $tableName [dict create index_1 $slews index_2 $loads values $rows]
        }
    }
    return [dict create time_scale $timeScale capacitance_scale $capacitanceScale cz $cz groups $found]
}

# Name of a timing group in the project's keys
proc ::actis::tristate_check::GroupName {key} {
    variable groups
    foreach group $groups {
        if {[lrange $group 0 1] eq $key} {
            return "Z-[lindex $key 0]/[lindex $key 1]/[lindex $group 2]"
        }
    }
    error "no timing group [join $key { }]"
}

# Centre entry of every table, whose external load is the index less Z's own capacitance
proc ::actis::tristate_check::centre_points {library} {
    set points {}
    dict for {key tables} [dict get $library groups] {
        dict for {table entry} $tables {
            set i [expr {[llength [dict get $entry index_1]] / 2}]
            set j [expr {[llength [dict get $entry index_2]] / 2}]
            set index [lindex [dict get $entry index_2] $j]
            set load [expr {$index - [dict get $library cz]}]
            if {$load <= 0} {
                error "[GroupName $key] $table: index_2 $index pF at the centre is below Z's capacitance [dict get $library cz] pF"
            }
            lappend points [dict create group $key table $table i $i j $j slew [lindex [dict get $entry index_1] $i] \
                index $index load $load value [lindex [dict get $entry values] $i $j]]
        }
    }
    return $points
}

# OpenSTA

# OpenSTA's lookups in one library. A query is {id related_pin slew load} in ns and pF, the load
# going on the Z port. OpenSTA's numbers stay in library units.
proc ::actis::tristate_check::opensta {libraryPath library queries folder name} {
    variable cell
    if {[auto_execok sta] eq ""} {
        error "OpenSTA (sta) is not on PATH"
    }
    file mkdir $folder
    set verilog [file normalize [file join $folder tristate_top.v]]
    set channel [open $verilog w]
    puts $channel "module tristate_top (a, te_b, z);"
    puts $channel "  input a;"
    puts $channel "  input te_b;"
    puts $channel "  output z;"
    puts $channel "  $cell u0 (.A(a), .TE_B(te_b), .Z(z));"
    puts $channel "endmodule"
    close $channel

    set timeScale [dict get $library time_scale]
    set capacitanceScale [dict get $library capacitance_scale]
    set lines [list "read_liberty [list [file normalize $libraryPath]]" "read_verilog [list $verilog]" "link_design tristate_top"]
    foreach query $queries {
        lassign $query id relatedPin slew load
        lappend lines "puts {tristate: query $id}" \
            "set_input_transition [format %.9g [expr {$slew / $timeScale}]] \[get_ports {a te_b}\]" \
            "set_load [format %.9g [expr {$load / $capacitanceScale}]] \[get_ports z\]" \
            "report_net -digits 6 z" \
            "report_dcalc -from \[get_pins u0/$relatedPin\] -to \[get_pins u0/Z\] -digits 6"
    }
    lappend lines "puts {tristate: done}"
    set script [file join $folder $name.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "OpenSTA failed on $libraryPath: [string trim $output]"
    }
    return [parse_sta $output]
}

# Net and arcs of each query
proc ::actis::tristate_check::parse_sta {text} {
    # A line that report_net and report_dcalc do not print, a warning included, fails.
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set sections {}
    set id ""
    set done 0
    set arcType ""
    set arc ""
    set pins ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trimright $line]
        set fail "OpenSTA output line $lineNumber is not understood: '$line'"
        if {$done && $line ne ""} {
            error $fail
        }
        if {[regexp {^tristate: query (\S+)$} $line -> id]} {
            if {[dict exists $sections $id]} {
                error "OpenSTA output line $lineNumber: query $id is printed twice"
            }
            dict set sections $id {net {} arcs {}}
            set arcType ""
            set arc ""
            set pins ""
            continue
        }
        if {$line eq "tristate: done"} {
            set done 1
            continue
        }
        if {$line eq "" || [regexp {^\.+$} $line]} {
            continue
        }
        if {$id eq ""} {
            error $fail
        }

        # report_net
        if {[regexp {^Net \S+$} $line] || [regexp "^ (Pin|Wire) capacitance: $number\$" $line]
                || [regexp {^ Number of (drivers|loads|pins): [0-9]+$} $line]} {
            continue
        }
        if {[regexp "^ Total capacitance: ($number)\$" $line -> value]} {
            dict set sections $id net total $value
            continue
        }
        if {$line in {{Driver pins} {Load pins}}} {
            set pins [lindex $line 0]
            continue
        }
        if {$pins ne "" && [regexp "^ (\\S+) (.+) ($number)\$" $line -> pin description value]} {
            if {$pins eq "Driver"} {
                if {[dict exists $sections $id net driver]} {
                    error "OpenSTA output line $lineNumber: a second driver of Z"
                }
                dict set sections $id net driver $value
                dict set sections $id net driver_kind $description
            }
            continue
        }

        # report_dcalc
        if {[regexp {^(Library|Cell|Arc sense): \S+$} $line]} {
            set pins ""
            continue
        }
        if {[regexp {^Arc type: (.+)$} $line -> arcType]} {
            set pins ""
            continue
        }
        if {[regexp {^\S+ [v^] -> \S+ \S+$} $line]} {
            if {$arcType eq ""} {
                error "OpenSTA output line $lineNumber: an arc before its type"
            }
            set arc [list $arcType $line]
            if {[dict exists $sections $id arcs $arc]} {
                error "OpenSTA output line $lineNumber: arc '$line' is printed twice"
            }
            dict set sections $id arcs $arc {}
            continue
        }
        if {$arc eq ""} {
            error $fail
        }
        if {[regexp "^P = ($number) V = ($number) T = ($number)\$" $line -> process voltage temperature]} {
            dict set sections $id arcs $arc voltage $voltage
            dict set sections $id arcs $arc temperature $temperature
            continue
        }
        if {[regexp "^-+ input_net_transition = ($number)\$" $line -> value]} {
            if {![dict exists $sections $id arcs $arc input]} {
                dict set sections $id arcs $arc input $value
            }
            continue
        }
        if {[regexp "^\\|\\s+total_output_net_capacitance = ($number)\$" $line -> value]} {
            if {![dict exists $sections $id arcs $arc load]} {
                dict set sections $id arcs $arc load $value
            }
            continue
        }
        if {[regexp "^\\|(\\s+$number)+\$" $line] || [regexp {^v\s+-+$} $line] || [regexp "^$number \\|(\\s+$number)+\$" $line]
                || [regexp "^(Table value|Table value constant|PVT scale factor|Driver waveform slew) = $number\$" $line]} {
            continue
        }
        if {[regexp "^(Delay|Slew) = ($number)\$" $line -> quantity value]} {
            set quantity [string tolower $quantity]
            if {[dict exists $sections $id arcs $arc $quantity]} {
                error "OpenSTA output line $lineNumber: a second $quantity for '[lindex $arc 1]'"
            }
            dict set sections $id arcs $arc $quantity $value
            continue
        }
        error $fail
    }
    if {!$done} {
        error "OpenSTA did not reach the end of its script"
    }
    return $sections
}

# OpenSTA's value of one table in ns, once its input slew, Z's capacitance CZ and its total load
# L + CZ are shown to be the query's
proc ::actis::tristate_check::sta_value {sections id library key table slew load} {
    variable staArcs
    set timeScale [dict get $library time_scale]
    set capacitanceScale [dict get $library capacitance_scale]
    set cz [dict get $library cz]
    set what "OpenSTA query $id ([GroupName $key] $table)"
    if {![dict exists $sections $id]} {
        error "$what: not in OpenSTA's output"
    }
    set section [dict get $sections $id]
    lassign [dict get $staArcs [lindex $key 1] $table] arcType arc quantity
    if {![dict exists $section arcs [list $arcType $arc]]} {
        error "$what: OpenSTA printed no $arcType arc '$arc'"
    }
    set found [dict get $section arcs [list $arcType $arc]]
    foreach item [list input load $quantity voltage temperature] {
        if {![dict exists $found $item]} {
            error "$what: OpenSTA printed no $item for '$arc'"
        }
    }
    foreach item {total driver driver_kind} {
        if {![dict exists $section net $item]} {
            error "$what: report_net printed no $item"
        }
    }

    set total [expr {$load + $cz}]
    set checks [list \
        "input slew" [expr {[dict get $found input] * $timeScale}] $slew \
        "driver capacitance of Z" [expr {[dict get $section net driver] * $capacitanceScale}] $cz \
        "total load in report_net" [expr {[dict get $section net total] * $capacitanceScale}] $total \
        "total load of the lookup" [expr {[dict get $found load] * $capacitanceScale}] $total]
    foreach {name value expected} $checks {
        # OpenSTA keeps single-precision floats and prints six decimals in library units
        set tolerance [expr {1e-5 * abs($expected) + 1e-6 * ($name eq "input slew" ? $timeScale : $capacitanceScale)}]
        if {abs($value - $expected) > $tolerance} {
            error "$what: OpenSTA's $name is [format %.6g $value], not [format %.6g $expected]"
        }
    }
    if {![string match *tristate* [dict get $section net driver_kind]]} {
        error "$what: OpenSTA does not take Z for a three-state driver ('[dict get $section net driver_kind]')"
    }
    return [dict create value [expr {[dict get $found $quantity] * $timeScale}] \
        voltage [dict get $found voltage] temperature [dict get $found temperature]]
}

# Error, bound and verdict
proc ::actis::tristate_check::judge {deck sta} {
    foreach value [list $deck $sta] {
        if {![::actis::tsv::is_number $value]} {
            error "check-tristate: '$value' is not a number"
        }
    }
    set difference [expr {$sta - $deck}]
    set bound [::actis::fit::bound $deck]
    return [list $difference $bound [expr {abs($difference) <= $bound ? "pass" : "miss"}]]
}

# Waveforms

proc ::actis::tristate_check::Interpolate {times values at} {
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 >= $at} {
            set t0 [lindex $times $k-1]
            set v0 [lindex $values $k-1]
            set v1 [lindex $values $k]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    error "no sample at or after $at"
}

# First crossing at or after a time, interpolated linearly, or nothing
proc ::actis::tristate_check::crossing {times values level direction after} {
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times $k-1]
        set t1 [lindex $times $k]
        if {$t1 < $after} {
            continue
        }
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$crossed} {
            continue
        }
        set at [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$at >= $after} {
            return $at
        }
    }
    return ""
}

# Last crossing at or after a time, interpolated linearly, or nothing
proc ::actis::tristate_check::last_crossing {times values level direction after} {
    set last ""
    set from $after
    while {[set at [crossing $times $values $level $direction $from]] ne ""} {
        set last $at
        # The next search starts past this sample, so a crossing is never found twice
        set next [lsearch -sorted -real -bisect $times $at]
        if {$next + 1 >= [llength $times]} {
            break
        }
        set from [lindex $times [expr {$next + 1}]]
    }
    return $last
}

# Disable delay of a run
proc ::actis::tristate_check::disable_delay {times enable current threshold start} {
    variable currentFraction

    # The delay runs from TE_B crossing its threshold to the current into the hold source falling
    # for the last time through a tenth of its value at the ramp's start, because the current can
    # dip under and come back. Nothing is returned when either never crosses.
    set before [Interpolate $times $current $start]
    if {abs($before) < 1e-12} {
        error "the driver's current before the edge is [format %.3g $before] A"
    }
    set enableAt [crossing $times $enable $threshold rise $start]
    set level [expr {$currentFraction * $before}]
    set currentAt [last_crossing $times $current $level [expr {$before > 0 ? "fall" : "rise"}] $start]
    if {$enableAt eq "" || $currentAt eq ""} {
        return ""
    }
    return [expr {$currentAt - $enableAt}]
}

# Columns of a wrdata file by vector name
proc ::actis::tristate_check::read_wave {path} {
    if {![file isfile $path]} {
        error "$path: no waveform file"
    }
    set lines [split [string trim [Slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "$path: no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$lineNumber: [llength $fields] fields for [llength $names] vectors"
        }
        for {set k 0} {$k < [llength $fields]} {incr k} {
            set value [lindex $fields $k]
            if {![::actis::tsv::is_number $value]} {
                error "$path:$lineNumber: '$value' is not a number"
            }
            lset columns $k end+1 $value
        }
    }
    set wave {}
    foreach name $names column $columns {
        dict set wave $name $column
    }
    return $wave
}

# Decks

proc ::actis::tristate_check::Template {name} {
    variable templateDir
    set path [file join $templateDir $name]
    if {![file readable $path]} {
        error "template $path: file not found"
    }
    return [Slurp $path]
}

proc ::actis::tristate_check::Fill {name values} {
    set mapping {}
    dict for {key value} $values {
        lappend mapping @${key}@ $value
    }
    set text [string map $mapping [Template $name]]
    if {[regexp {@[A-Z_0-9]+@} $text placeholder]} {
        error "template $name: $placeholder has no value"
    }
    return $text
}

proc ::actis::tristate_check::Seconds {nanoseconds} {
    return [format %.9g [expr {$nanoseconds * 1e-9}]]
}

# Deck of one run. The edge of a disable run is rise for 0 to Z and fall for 1 to Z. Its tau, the
# expected delay plus transition in ns, sets window and step.
proc ::actis::tristate_check::deck {context run attempt} {
    variable start
    variable divisor
    variable windowTaus
    variable maximumSteps
    variable holdFraction
    set header [dict get $context header]
    set corner [dict get $run corner]
    set vdd [dict get $corner supply]
    set edge [dict get $run edge]
    set timingType [lindex [dict get $run group] 1]
    set inEdge [expr {$timingType eq "combinational" ? $edge : $timingType eq "three_state_enable" ? "fall" : "rise"}]
    set ramp [expr {[dict get $run slew] * [::actis::liberty_read::ramp_full_swing $header $inEdge]}]
    set tau [dict get $run tau]
    set stop [expr {$start + $ramp + $windowTaus * $tau * pow(4, $attempt)}]
    set step [expr {$tau / $divisor}]
    if {$stop / $step > $maximumSteps} {
        error "[dict get $run id]: [format %.0f [expr {$stop / $step}]] steps are more than $maximumSteps"
    }
    set ramps [dict create rise "pwl(0 0 [Seconds $start] 0 [Seconds [expr {$start + $ramp}]] $vdd)" \
        fall "pwl(0 $vdd [Seconds $start] $vdd [Seconds [expr {$start + $ramp}]] 0)"]
    set level [expr {$edge eq "rise" ? 0 : $vdd}]
    set values [dict create CELL [dict get $context cell] NETLIST [dict get $context netlist] \
        ARC "[GroupName [dict get $run group]] [dict get $run edge] at [dict get $corner name]" \
        MODELS [::actis::kit::section [dict get $context model] [dict get $context process] absolute] \
        NETLIST_FILE [dict get $context netlist_file] \
        TEMP [dict get $corner temperature] VDD $vdd PORTS [string tolower [join [dict get $context ports] " "]] \
        STEP [Seconds $step] TSTOP [Seconds $stop] T_SAMPLE [Seconds [expr {$start / 2}]] T_END [Seconds [expr {$stop - $step}]]]

    if {$timingType eq "three_state_disable"} {
        set wave [file join [dict get $context wave_folder] [dict get $run id].$attempt.txt]
        file delete $wave
        dict set values A_SOURCE "dc $level"
        dict set values TE_B_SOURCE [dict get $ramps rise]
        dict set values HOLD [format %.9g [expr {$edge eq "rise" ? $holdFraction * $vdd : (1 - $holdFraction) * $vdd}]]
        dict set values WAVE_FILE $wave
        return [Fill tristate_disable.sp $values]
    }

    set final [expr {$edge eq "rise" ? $vdd : 0}]
    if {$timingType eq "combinational"} {
        dict set values A_SOURCE [dict get $ramps $edge]
        dict set values TE_B_SOURCE "dc 0"
        dict set values IN_NODE a
        dict set values Z_START "* Z starts where the operating point puts it"
    } else {
        dict set values A_SOURCE "dc $final"
        dict set values TE_B_SOURCE [dict get $ramps fall]
        dict set values IN_NODE te_b
        dict set values Z_START ".ic v(z)=$level"
    }
    set lower [expr {$vdd * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {$vdd * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    dict set values LOAD [format %.9g [expr {[dict get $run load] * 1e-12}]]
    dict set values IN_EDGE $inEdge
    dict set values OUT_EDGE $edge
    dict set values T1 [Seconds $start]
    dict set values VIN [format %.9g [expr {$vdd * [dict get $header input_threshold_pct_$inEdge] / 100.0}]]
    dict set values VOUT [format %.9g [expr {$vdd * [dict get $header output_threshold_pct_$edge] / 100.0}]]
    dict set values TR_FROM [format %.9g [expr {$edge eq "rise" ? $lower : $upper}]]
    dict set values TR_TO [format %.9g [expr {$edge eq "rise" ? $upper : $lower}]]
    return [Fill tristate_second.sp $values]
}

# A finished run is ok with its values in ns, retry when the window missed a crossing or Z had
# not settled, or failed.
proc ::actis::tristate_check::outcome {context run attempt result} {
    variable settle
    set corner [dict get $run corner]
    if {[dict get $result exit] ne "0"} {
        return [dict create status failed reason "ngspice exit [dict get $result exit]: [string trim [dict get $result stderr]]"]
    }
    set printed {}
    foreach line [split "[dict get $result stdout]\n[dict get $result stderr]" \n] {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $line]
                || ([regexp -nocase {error} $line] && ![regexp {^\s*Error: (measure\s|&[A-Za-z0-9_]+: no such variable)} $line])} {
            return [dict create status failed reason "ngspice: [string trim $line]"]
        }
        if {[regexp {^tristate ([a-z]+) =\s*(\S*)\s*$} $line -> key value]} {
            dict set printed $key $value
        }
    }
    foreach key {temper supply} {
        if {![dict exists $printed $key] || ![::actis::tsv::is_number [dict get $printed $key]]} {
            return [dict create status failed reason "ngspice printed no $key"]
        }
    }
    if {abs([dict get $printed temper] - [dict get $corner temperature]) > 1e-3} {
        return [dict create status failed reason "simulator temperature [dict get $printed temper] C, corner [dict get $corner temperature] C"]
    }
    if {abs([dict get $printed supply] - [dict get $corner supply]) > 1e-6} {
        return [dict create status failed reason "supply [dict get $printed supply] V, corner [dict get $corner supply] V"]
    }

    set header [dict get $context header]
    if {[lindex [dict get $run group] 1] eq "three_state_disable"} {
        set wave [read_wave [file join [dict get $context wave_folder] [dict get $run id].$attempt.txt]]
        foreach name {time v(te_b) i(vammeter)} {
            if {![dict exists $wave $name]} {
                return [dict create status failed reason "the waveform file has no $name"]
            }
        }
        set threshold [expr {[dict get $corner supply] * [dict get $header input_threshold_pct_rise] / 100.0}]
        if {[catch {disable_delay [dict get $wave time] [dict get $wave v(te_b)] [dict get $wave i(vammeter)] \
                $threshold [expr {$::actis::tristate_check::start * 1e-9}]} delay]} {
            return [dict create status failed reason $delay]
        }
        if {$delay eq ""} {
            return [dict create status retry reason "TE_B or the driver's current did not cross in the window"]
        }
        return [dict create status ok values [dict create delay [expr {$delay * 1e9}]]]
    }

    foreach key {delay transition level} {
        if {![dict exists $printed $key] || ![::actis::tsv::is_number [dict get $printed $key]]} {
            return [dict create status retry reason "no $key in the window"]
        }
    }
    set final [expr {[dict get $run edge] eq "rise" ? [dict get $corner supply] : 0.0}]
    if {abs([dict get $printed level] - $final) > $settle * [dict get $corner supply]} {
        return [dict create status retry reason "Z ends at [dict get $printed level] V, not within [expr {100 * $settle}]% of $final V"]
    }
    return [dict create status ok values [dict create delay [expr {[dict get $printed delay] * 1e9}] \
        transition [expr {[dict get $printed transition] * 1e9 / [dict get $header slew_derate_from_library]}]]]
}

# Runs through the pool. A run to retry gets four times the window, at most twice.
proc ::actis::tristate_check::simulate {context runs jobs folder} {
    variable retries
    file mkdir [dict get $context wave_folder]
    set byId {}
    foreach run $runs {
        dict set byId [dict get $run id] $run
    }
    set results {}
    set failures {}
    set cpu {}
    set transients {}
    set pending [dict keys $byId]
    for {set attempt 0} {$attempt <= $retries && [llength $pending] > 0} {incr attempt} {
        set jobList {}
        foreach id $pending {
            lappend jobList [list $id [deck $context [dict get $byId $id] $attempt]]
        }
        set finished [::actis::pool::run $jobList $jobs $folder]
        set pending {}
        foreach id [lsort [dict keys $finished]] {
            set result [dict get $finished $id]
            dict incr transients $id
            if {[::actis::tsv::is_number [dict get $result cpu]]} {
                dict set cpu $id [expr {([dict exists $cpu $id] ? [dict get $cpu $id] : 0.0) + [dict get $result cpu]}]
            }
            set outcome [outcome $context [dict get $byId $id] $attempt $result]
            switch -- [dict get $outcome status] {
                ok { dict set results $id [dict get $outcome values] }
                failed { dict set failures $id [dict get $outcome reason] }
                retry {
                    if {$attempt == $retries} {
                        dict set failures $id "[dict get $outcome reason] after $retries retries"
                    } else {
                        lappend pending $id
                    }
                }
            }
        }
    }
    return [dict create results $results failures $failures cpu $cpu transients $transients]
}

# The check

# Netlists that characterise ebufn_8, naming each one left out
proc ::actis::tristate_check::netlists {plan names} {
    variable cell
    set kept {}
    foreach netlist $names {
        if {$cell in [::actis::plan::cells_of $plan $netlist]} {
            lappend kept $netlist
        } else {
            puts "actis check-tristate [dict get $plan name]/$netlist: the netlist does not characterise $cell"
        }
    }
    if {[llength $kept] == 0} {
        error "check-tristate [dict get $plan name]: no netlist of [join $names {, }] characterises $cell"
    }
    return $kept
}

# Corners with a direct library, as actis liberty writes them
proc ::actis::tristate_check::library_corners {plan netlist} {
    set corners {}
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] ne $netlist} {
            continue
        }
        if {[dict get $corner role] ne "heldout" || [::actis::liberty_read::kit_ships [dict get $plan kit] [dict get $corner name]]} {
            lappend corners $corner
        }
    }
    return $corners
}

# Centre entry of every Z table at every corner, second deck against OpenSTA
proc ::actis::tristate_check::run {setup netlist jobs} {
    variable cell
    variable columns
    variable ports
    set plan [dict get $setup plan]
    set title "[dict get $plan name]/$netlist"
    if {$cell ni [::actis::plan::cells_of $plan $netlist]} {
        error "check-tristate $title: the plan has no $cell on this netlist"
    }
    set corners [library_corners $plan $netlist]
    if {[llength $corners] == 0} {
        error "check-tristate $title: no corner has a direct library"
    }
    set folder [file join [dict get $setup build] $netlist tristate]
    file mkdir $folder

    # Libraries and OpenSTA first, so that a missing library fails before any simulation
    set runs {}
    set checks {}
    foreach corner $corners {
        set name [dict get $corner name]
        set path [file join [dict get $setup build] $netlist lib $name.lib]
        set library [read_library $path]
        set points [centre_points $library]
        set queries {}
        set count 0
        foreach point $points {
            lappend queries [list q[incr count] [lindex [dict get $point group] 0] [dict get $point slew] [dict get $point load]]
        }
        set sections [opensta $path $library $queries [file join $folder sta] $name]
        foreach point $points query $queries {
            set found [sta_value $sections [lindex $query 0] $library [dict get $point group] [dict get $point table] \
                [dict get $point slew] [dict get $point load]]
            if {abs([dict get $found voltage] - [dict get $corner supply]) > 1e-4
                    || abs([dict get $found temperature] - [dict get $corner temperature]) > 1e-3} {
                error "check-tristate: OpenSTA reads $path at [dict get $found voltage] V and [dict get $found temperature] C, not at corner $name"
            }
            dict set point opensta [dict get $found value]
            dict set point corner $corner
            dict set point cz [dict get $library cz]
            dict set point edge [expr {[string match *rise* [dict get $point table]] ? "rise" : "fall"}]
            lappend checks $point
        }
    }

    # One run per group, edge, slew and load, its window set by the library's values
    foreach point $checks {
        set key [list [dict get $point corner name] [dict get $point group] [dict get $point edge] [dict get $point slew] [dict get $point load]]
        if {![dict exists $runs $key]} {
            dict set runs $key [dict create id run[expr {[dict size $runs] + 1}] corner [dict get $point corner] \
                group [dict get $point group] edge [dict get $point edge] slew [dict get $point slew] load [dict get $point load] tau 0.0]
        }
        dict set runs $key tau [expr {[dict get $runs $key tau] + abs([dict get $point opensta])}]
    }
    dict for {key run} $runs {
        dict set runs $key tau [expr {max([dict get $run tau], $::actis::tristate_check::tauFloor)}]
    }
    set netlists [::actis::netlists $setup $netlist]
    if {![dict exists $netlists $cell]} {
        error "check-tristate $title: no netlist of $cell"
    }
    if {[dict get $netlists $cell ports] ne $ports} {
        error "check-tristate $title: $cell has ports '[dict get $netlists $cell ports]', not '$ports'"
    }
    set runFolder [file normalize [file join $folder run]]
    if {[regexp {\s} $runFolder]} {
        error "check-tristate: ngspice cannot write its waveforms under '$runFolder', which holds a space"
    }
    set context [dict create cell $cell netlist $netlist model [dict get $setup model] process [dict get $plan process] \
        netlist_file [dict get $netlists $cell file] ports $ports header [dict get $setup facts header] \
        wave_folder [file join $runFolder waves]]
    set simulated [simulate $context [dict values $runs] $jobs $runFolder]

    # Judge each table against its run
    set rows {}
    set problems {}
    set counts {}
    set worst {}
    foreach point $checks {
        set cornerName [dict get $point corner name]
        set run [dict get $runs [list $cornerName [dict get $point group] [dict get $point edge] [dict get $point slew] [dict get $point load]]]
        set id [dict get $run id]
        set groupName [GroupName [dict get $point group]]
        set table [dict get $point table]
        set quantity [expr {[string match cell_* $table] ? "delay" : "transition"}]
        set fields [list $cornerName $groupName $table [format %.7g [dict get $point slew]] [format %.7g [dict get $point load]] \
            [format %.7g [dict get $point cz]]]
        dict incr counts [list $cornerName tables]
        if {[dict exists $simulated failures $id]} {
            lappend rows [concat $fields [list - [format %.6g [dict get $point opensta]] - - failed]]
            lappend problems "$cornerName $groupName $table: the second deck failed: [dict get $simulated failures $id]"
            dict incr counts [list $cornerName failed]
            continue
        }
        set deckValue [dict get $simulated results $id $quantity]
        lassign [judge $deckValue [dict get $point opensta]] difference bound verdict
        lappend rows [concat $fields [list [format %.6g $deckValue] [format %.6g [dict get $point opensta]] \
            [format %.6g $difference] [format %.6g $bound] $verdict]]
        set size [expr {abs($difference) / $bound}]
        if {$verdict ne "pass"} {
            lappend problems [format "%s %s %s: deck %.2f ps, OpenSTA %.2f ps, %.2f bounds apart" $cornerName $groupName $table \
                [expr {$deckValue * 1000}] [expr {[dict get $point opensta] * 1000}] $size]
            dict incr counts [list $cornerName missed]
        }
        if {![dict exists $worst $cornerName] || $size > [lindex [dict get $worst $cornerName] 0]} {
            dict set worst $cornerName [list $size "$groupName $table"]
        }
    }
    ::actis::tsv::write [file join $folder check.tsv] $columns $rows

    # One line a corner
    foreach corner $corners {
        set name [dict get $corner name]
        set transients 0
        set seconds 0.0
        dict for {key run} $runs {
            if {[lindex $key 0] ne $name} {
                continue
            }
            set id [dict get $run id]
            incr transients [dict get $simulated transients $id]
            if {[dict exists $simulated cpu $id]} {
                set seconds [expr {$seconds + [dict get $simulated cpu $id]}]
            }
        }
        foreach kind {tables failed missed} {
            set $kind [expr {[dict exists $counts [list $name $kind]] ? [dict get $counts [list $name $kind]] : 0}]
        }
        set text [format "%d of %d tables within the bound" [expr {$tables - $failed - $missed}] $tables]
        if {[dict exists $worst $name]} {
            append text [format ", worst error %.2f of the bound (%s)" {*}[dict get $worst $name]]
        }
        if {$failed > 0} {
            append text ", $failed without a second deck value"
        }
        puts [format "actis check-tristate %s %s: %d transients, %.1f s ngspice CPU time, %s" $title $name $transients $seconds $text]
    }
    if {[llength $problems] > 0} {
        error "check-tristate $title: [llength $problems] problems\n[join $problems \n]"
    }
    return $rows
}
