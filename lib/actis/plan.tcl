# Corner plans, read in a safe interpreter

namespace eval ::actis::plan {
    namespace export read corner_name parse_corner extrapolation
    # Temperatures of the device models, in C
    variable modelRange {-40 125}
}

# Corner names follow the kit: tt_025C_1v80, tt_n40C_1v20
proc ::actis::plan::corner_name {process temperature supply} {
    set temp [expr {round($temperature)}]
    if {$temp < 0} {
        set tempText [format n%02d [expr {-$temp}]]
    } else {
        set tempText [format %03d $temp]
    }
    set millivolts [expr {round($supply * 100)}]
    set voltText [format %dv%02d [expr {$millivolts / 100}] [expr {$millivolts % 100}]]
    return ${process}_${tempText}C_$voltText
}

proc ::actis::plan::parse_corner {name} {
    if {![regexp {^([a-z]{2})_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})$} $name -> process minus temp volts hundredths]} {
        error "corner '$name' is not of the form tt_025C_1v80"
    }
    set temperature [scan $temp %d]
    if {$minus ne ""} {
        set temperature [expr {-$temperature}]
    }
    set supply [expr {$volts + [scan $hundredths %d] / 100.0}]
    return [dict create name $name process $process temperature $temperature supply $supply]
}

proc ::actis::plan::read {path} {
    if {![file readable $path]} {
        error "plan $path: file not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set interp [interp create -safe]
    variable current [dict create file $path netlists {} grids {} fit {} mapping_base {} allow_extrapolation 0]
    foreach command {process kit model supplies temperatures cells mapping_base netlist grid fit allow_extrapolation} {
        interp alias $interp $command {} ::actis::plan::Command_$command
    }
    # Command by command, so that an error names its line
    set command ""
    set lineNumber 0
    set commandLine 1
    foreach line [split $text \n] {
        incr lineNumber
        if {$command eq ""} {
            set commandLine $lineNumber
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {interp eval $interp $command} message]} {
            interp delete $interp
            error "plan $path:$commandLine: $message"
        }
        set command ""
    }
    interp delete $interp
    if {$command ne ""} {
        error "plan $path:$commandLine: command is not complete"
    }

    set plan $current
    foreach key {process kit model supplies temperatures cells} {
        if {![dict exists $plan $key]} {
            error "plan $path: '$key' is not given"
        }
    }
    if {[dict size [dict get $plan netlists]] == 0} {
        error "plan $path: no netlist is given"
    }
    foreach cell [dict get $plan mapping_base] {
        if {$cell ni [dict get $plan cells]} {
            error "plan $path: mapping base cell $cell is not one of the cells"
        }
    }
    dict for {netlist settings} [dict get $plan netlists] {
        if {![dict exists $settings cells]} {
            dict set plan netlists $netlist cells [dict get $plan cells]
            continue
        }
        foreach cell [dict get $settings cells] {
            if {$cell ni [dict get $plan cells]} {
                error "plan $path: netlist $netlist cell $cell is not one of the cells"
            }
        }
        foreach cell [dict get $plan mapping_base] {
            if {$cell ni [dict get $settings cells]} {
                error "plan $path: netlist $netlist leaves out mapping base cell $cell"
            }
        }
    }
    dict set plan name [file rootname [file tail $path]]
    dict set plan corners [Corners $plan]
    return $plan
}

proc ::actis::plan::Corners {plan} {
    set path [dict get $plan file]
    set corners {}
    dict for {netlist settings} [dict get $plan netlists] {
        foreach role {training heldout direct} {
            foreach name [dict get $settings $role] {
                set corner [parse_corner $name]
                if {[dict get $corner process] ne [dict get $plan process]} {
                    error "plan $path: corner $name is not of process [dict get $plan process]"
                }
                if {[lsearch -exact -real [dict get $plan supplies] [dict get $corner supply]] < 0} {
                    error "plan $path: corner $name has a supply that is not in 'supplies'"
                }
                if {[lsearch -exact -real [dict get $plan temperatures] [dict get $corner temperature]] < 0} {
                    error "plan $path: corner $name has a temperature that is not in 'temperatures'"
                }
                set temperature [dict get $corner temperature]
                lassign $::actis::plan::modelRange coldest hottest
                if {($temperature < $coldest || $temperature > $hottest) && ![dict get $plan allow_extrapolation]} {
                    error "plan $path: corner $name lies outside $coldest to $hottest C, the range of the device models; use allow_extrapolation"
                }
                dict set corner role $role
                dict set corner netlist $netlist
                lappend corners $corner
            }
        }
    }
    return $corners
}

# Cells characterised on one netlist of the plan, all of the plan's unless its netlist line
# names them
proc ::actis::plan::cells_of {plan netlist} {
    if {[dict exists $plan netlists $netlist cells]} {
        return [dict get $plan netlists $netlist cells]
    }
    # A plan dict built directly, as the unit tests do, has no netlist lines and one list of cells
    if {![dict exists $plan netlists]} {
        return [dict get $plan cells]
    }
    error "plan [dict get $plan file]: no netlist '$netlist'"
}

# Plan commands

proc ::actis::plan::Command_process {name} {
    variable current
    if {![regexp {^(tt|ss|ff|sf|fs)$} $name]} {
        error "process '$name' is not one of tt ss ff sf fs"
    }
    dict set current process $name
}

proc ::actis::plan::Command_kit {name} {
    variable current
    dict set current kit $name
}

proc ::actis::plan::Command_model {path} {
    variable current
    dict set current model $path
}

proc ::actis::plan::Numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: no value"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
    }
    return $values
}

proc ::actis::plan::Command_supplies {args} {
    variable current
    dict set current supplies [Numbers supplies $args]
}

proc ::actis::plan::Command_temperatures {args} {
    variable current
    dict set current temperatures [Numbers temperatures $args]
}

proc ::actis::plan::Command_allow_extrapolation {} {
    variable current
    dict set current allow_extrapolation 1
}

proc ::actis::plan::Command_cells {args} {
    variable current
    if {[llength $args] == 0} {
        error "cells: no cell"
    }
    dict set current cells $args
}

# Cells without which a library cannot map a design; a fitted library that would lack one is not written
proc ::actis::plan::Command_mapping_base {args} {
    variable current
    if {[llength $args] == 0} {
        error "mapping_base: no cell"
    }
    dict set current mapping_base $args
}

proc ::actis::plan::Command_netlist {name args} {
    variable current
    if {$name ni {kit extracted}} {
        error "netlist '$name' is not kit or extracted"
    }
    set settings [dict create training {} heldout {} direct {}]
    foreach {option value} $args {
        switch -- $option {
            -training { dict set settings training $value }
            -heldout { dict set settings heldout $value }
            -direct { dict set settings direct $value }
            -cells { dict set settings cells $value }
            default { error "netlist $name: unknown option '$option'" }
        }
    }
    dict set current netlists $name $settings
}

# A refined index grid for one cell, written by the grid study
proc ::actis::plan::Command_grid {cell args} {
    variable current
    set grid {}
    foreach {option value} $args {
        switch -- $option {
            -slew { dict set grid index_1 [Numbers "grid $cell -slew" $value] }
            -load { dict set grid index_2 [Numbers "grid $cell -load" $value] }
            default { error "grid $cell: unknown option '$option'" }
        }
    }
    dict set current grids $cell $grid
}

# Fit variant of each arc class, written by the fit study
proc ::actis::plan::Command_fit {args} {
    variable current
    set choice {}
    foreach {option value} $args {
        switch -- $option {
            -rise - -fall - -transition {
                if {$value ni $::actis::fit::variants} {
                    error "fit $option: '$value' is not one of [join $::actis::fit::variants {, }]"
                }
                dict set choice [string range $option 1 end] $value
            }
            default { error "fit: unknown option '$option'" }
        }
    }
    foreach class {rise fall transition} {
        if {![dict exists $choice $class]} {
            error "fit: no variant for -$class"
        }
    }
    dict set current fit $choice
}

# Replaces the lines between a pair of marker lines, markers included, or appends the block
# when the plan has neither marker
proc ::actis::plan::write_block {path beginMarker endMarker body} {
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set begin [lsearch -exact $lines $beginMarker]
    set end [lsearch -exact $lines $endMarker]
    if {($begin < 0) != ($end < 0) || $end < $begin} {
        error "plan $path: the lines '$beginMarker' and '$endMarker' are not a pair"
    }
    set block [concat [list $beginMarker] $body [list $endMarker]]
    if {$begin < 0} {
        set lines [concat $lines [list ""] $block]
    } else {
        set lines [lreplace $lines $begin $end {*}$block]
    }
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

# Reasons a corner's tables are an extrapolation: a temperature outside the device models' range,
# or for the fit a supply below the netlist's lowest training supply. Empty when there is none.
proc ::actis::plan::extrapolation {plan netlist corner} {
    variable modelRange
    set reasons {}
    set temperature [dict get $corner temperature]
    lassign $modelRange coldest hottest
    if {$temperature < $coldest || $temperature > $hottest} {
        lappend reasons "temperature $temperature C lies outside $coldest to $hottest C, the range of the device models"
    }
    set supplies {}
    foreach other [dict get $plan corners] {
        if {[dict get $other netlist] eq $netlist && [dict get $other role] eq "training"} {
            lappend supplies [dict get $other supply]
        }
    }
    if {[llength $supplies] > 0} {
        set lowest [lindex [lsort -real $supplies] 0]
        if {[dict get $corner supply] < $lowest} {
            lappend reasons [format "supply %.2f V lies below the lowest training supply %.2f V, so the fit extrapolates in supply" \
                [dict get $corner supply] $lowest]
        }
    }
    return $reasons
}
