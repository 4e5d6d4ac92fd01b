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
    variable current [dict create file $path netlists {} grids {} steps {} fit {} fit_below {} mapping_base {} allow_extrapolation 0]
    foreach command {process kit model supplies temperatures cells mapping_base netlist training grid steps fit fit_below allow_extrapolation} {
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

    # A training candidate must not be a supply that carries a held-out corner, so that the study
    # can never turn a held-out corner into a training one
    dict for {netlist settings} [dict get $plan netlists] {
        foreach supply [dict get $settings candidates] {
            if {[lsearch -exact -real [dict get $plan supplies] $supply] < 0} {
                error "plan $path: netlist $netlist candidate supply $supply is not in 'supplies'"
            }
            foreach corner [dict get $plan corners] {
                if {[dict get $corner netlist] ne $netlist || abs([dict get $corner supply] - $supply) > 1e-9} {
                    continue
                }
                if {[dict get $corner role] eq "heldout"} {
                    error "plan $path: netlist $netlist candidate supply $supply carries the held-out corner [dict get $corner name]"
                }
            }
        }
    }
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
    set settings [dict create training {} heldout {} direct {} candidates {}]
    foreach {option value} $args {
        switch -- $option {
            -training { dict set settings training $value }
            -heldout { dict set settings heldout $value }
            -direct { dict set settings direct $value }
            -cells { dict set settings cells $value }
            -candidates { dict set settings candidates [Numbers "netlist $name -candidates" $value] }
            default { error "netlist $name: unknown option '$option'" }
        }
    }
    dict set current netlists $name $settings
}

# Training corners of a netlist as supplies by temperatures, written by the training study;
# they take the place of the netlist line's -training
proc ::actis::plan::Command_training {name args} {
    variable current
    if {![dict exists $current netlists $name]} {
        error "training $name: no netlist line for $name comes before it"
    }
    set supplies {}
    set temperatures {}
    foreach {option value} $args {
        switch -- $option {
            -supplies { set supplies [Numbers "training $name -supplies" $value] }
            -temperatures { set temperatures [Numbers "training $name -temperatures" $value] }
            default { error "training $name: unknown option '$option'" }
        }
    }
    if {[llength $supplies] == 0 || [llength $temperatures] == 0} {
        error "training $name: both -supplies and -temperatures are needed"
    }
    if {![dict exists $current process]} {
        error "training $name: the process must be given before it"
    }
    set corners {}
    foreach supply $supplies {
        foreach temperature $temperatures {
            lappend corners [corner_name [dict get $current process] $temperature $supply]
        }
    }
    dict set current netlists $name training $corners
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
    dict set current fit [Choice fit $args]
}

# Step divisors of one cell on one netlist, {CORNER DIVISOR ...}, written by the step study
proc ::actis::plan::Command_steps {name cell divisors} {
    variable current
    if {$name ni {kit extracted}} {
        error "steps: netlist '$name' is not kit or extracted"
    }
    if {[llength $divisors] % 2} {
        error "steps $name $cell: the divisors are not pairs of a corner and a divisor"
    }
    foreach {corner divisor} $divisors {
        parse_corner $corner
        if {![string is integer -strict $divisor] || $divisor < 1} {
            error "steps $name $cell $corner: '$divisor' is not a positive whole number"
        }
        dict set current steps $name $cell $corner $divisor
    }
}

# Fit variant of each arc class at corners below the lowest training supply of a netlist,
# written by the training study from the edge fold that leaves that supply out
proc ::actis::plan::Command_fit_below {name args} {
    variable current
    if {![dict exists $current netlists $name]} {
        error "fit_below $name: no netlist line for $name comes before it"
    }
    dict set current fit_below $name [Choice fit_below $args]
}

# Variant of each arc class from -rise, -fall and -transition options
proc ::actis::plan::Choice {command arguments} {
    set choice {}
    foreach {option value} $arguments {
        switch -- $option {
            -rise - -fall - -transition {
                if {$value ni $::actis::fit::variants} {
                    error "$command $option: '$value' is not one of [join $::actis::fit::variants {, }]"
                }
                dict set choice [string range $option 1 end] $value
            }
            default { error "$command: unknown option '$option'" }
        }
    }
    foreach class {rise fall transition} {
        if {![dict exists $choice $class]} {
            error "$command: no variant for -$class"
        }
    }
    return $choice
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
