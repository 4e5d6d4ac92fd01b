# Corner plans, read in a safe interpreter

namespace eval ::actis::plan {
    namespace export read corner_name parse_corner extrapolation cells_of write_block subset

    # Temperatures of the device models, in C
    variable modelRange {-40 125}

    # Lowest supply of each kit, in V, and why. We refuse a supply below the threshold of the
    # kit's pull-ups at -40 C, because the pull-up of a cold cell then conducts only subthreshold
    # current, which the alpha-power model does not describe. A pfet_01v8_hvt of inv_1's size
    # conducts 100 nA x W/L at a gate voltage of 0.957 V in ngspice 45 with the tt models (tools/threshold.sh).
    variable supplyFloors {
        sky130_fd_sc_hd {0.96 "the threshold of its pfet_01v8_hvt pull-ups at -40 C"}
    }

    # Cells of each kit netlist, read once a process
    variable kitCells {}

    # Plan being read and the line of each command
    variable current {}
    variable lines {}
    variable line 0
}

# Corner names as the kit spells them (tt_025C_1v80, tt_n40C_1v20)
proc ::actis::plan::corner_name {process temperature supply} {
    set temp [expr {round($temperature)}]
    if {$temp < 0} {
        set tempText [format n%02d [expr {-$temp}]]
    } else {
        set tempText [format %03d $temp]
    }
    set hundredths [expr {round($supply * 100)}]
    set voltText [format %dv%02d [expr {$hundredths / 100}] [expr {$hundredths % 100}]]
    return ${process}_${tempText}C_$voltText
}

proc ::actis::plan::parse_corner {name} {
    if {![regexp {^([a-z]{2})_(?:(n)([0-9]{2,3})|([0-9]{3}))C_([0-9])v([0-9]{2})$} $name -> process minus cold warm volts hundredths]} {
        Fail [list CORNER FORM $name] "corner '$name' is not of the form tt_025C_1v80"
    }
    if {$minus ne ""} {
        set temperature [expr {-[scan $cold %d]}]
    } else {
        set temperature [scan $warm %d]
    }
    set supply [expr {$volts + [scan $hundredths %d] / 100.0}]

    # One spelling per corner (tt_n40C, never tt_n040C)
    if {[corner_name $process $temperature $supply] ne $name} {
        Fail [list CORNER FORM $name] "corner '$name' is not of the form tt_025C_1v80"
    }
    return [dict create name $name process $process temperature $temperature supply $supply]
}

# Error of a plan command, to which read adds the file and line
proc ::actis::plan::Fail {code message} {
    throw [list ACTIS PLAN {*}$code] $message
}

# Whole-plan error, at the line of the command behind it
proc ::actis::plan::Refuse {code key message} {
    variable current
    variable lines
    if {![dict exists $lines $key]} {
        set key end
    }
    set line [dict get $lines $key]
    throw [list ACTIS PLAN {*}$code] "plan [dict get $current file]:$line: $message"
}

proc ::actis::plan::read {path} {
    variable current
    variable lines
    variable line
    if {![file readable $path]} {
        throw {ACTIS PLAN FILE} "plan $path: file not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set current [dict create file $path netlists {} grids {} steps {} fit {} fit_below {} mapping_base {} allow_extrapolation 0]
    set lines [dict create end [expr {max(1, [llength [split [string trimright $text \n] \n]])}]]

    # Plan commands and nothing else
    set interp [interp create -safe]
    foreach command {process kit model supplies temperatures cells mapping_base netlist training grid steps fit fit_below allow_extrapolation} {
        interp alias $interp $command {} ::actis::plan::Command_$command
    }

    # Command by command, so that an error names its line
    set command ""
    set lineNumber 0
    foreach lineText [split $text \n] {
        incr lineNumber
        if {$command eq ""} {
            set line $lineNumber
        }
        append command $lineText \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {interp eval $interp $command} message options]} {
            interp delete $interp
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] ne {ACTIS PLAN}} {
                set code [list ACTIS PLAN COMMAND {*}$code]
            }
            throw $code "plan $path:$line: $message"
        }
        set command ""
    }
    interp delete $interp
    if {$command ne ""} {
        throw {ACTIS PLAN INCOMPLETE} "plan $path:$line: command is not complete"
    }

    # Whole-plan checks
    foreach key {process kit model supplies temperatures cells} {
        if {![dict exists $current $key]} {
            Refuse [list MISSING $key] end "no '$key' line"
        }
    }
    if {[dict size [dict get $current netlists]] == 0} {
        Refuse {MISSING netlist} end "no 'netlist' line"
    }
    CheckFloor
    CheckCells

    # Cells of each netlist, the mapping base among them
    set plan $current
    foreach cell [dict get $plan mapping_base] {
        if {$cell ni [dict get $plan cells]} {
            Refuse [list BASE $cell] mapping_base "mapping base cell $cell is not one of the cells"
        }
    }
    dict for {netlist settings} [dict get $plan netlists] {
        if {![dict exists $settings cells]} {
            dict set plan netlists $netlist cells [dict get $plan cells]
            continue
        }
        foreach cell [dict get $settings cells] {
            if {$cell ni [dict get $plan cells]} {
                Refuse [list CELL $cell] netlist/$netlist "netlist $netlist cell $cell is not one of the cells"
            }
        }
        foreach cell [dict get $plan mapping_base] {
            if {$cell ni [dict get $settings cells]} {
                Refuse [list BASE $cell] netlist/$netlist "netlist $netlist leaves out mapping base cell $cell"
            }
        }
    }

    # Name and corners
    dict set plan name [file rootname [file tail $path]]
    dict set plan corners [Corners $plan]

    # A candidate must not carry a held-out corner, so that the training study can never turn a
    # held-out corner into a training one
    dict for {netlist settings} [dict get $plan netlists] {
        foreach supply [dict get $settings candidates] {
            if {[lsearch -exact -real [dict get $plan supplies] $supply] < 0} {
                Refuse [list CANDIDATE $netlist $supply] netlist/$netlist "netlist $netlist candidate supply $supply is not in 'supplies'"
            }
            foreach corner [dict get $plan corners] {
                if {[dict get $corner netlist] ne $netlist || abs([dict get $corner supply] - $supply) > 1e-9} {
                    continue
                }
                if {[dict get $corner role] eq "heldout"} {
                    Refuse [list CANDIDATE $netlist $supply] netlist/$netlist \
                        "netlist $netlist candidate supply $supply carries the held-out corner [dict get $corner name]"
                }
            }
        }
    }
    return $plan
}

# Supplies against the kit's floor
proc ::actis::plan::CheckFloor {} {
    variable current
    variable supplyFloors
    set kit [dict get $current kit]
    lassign [dict get $supplyFloors $kit] floor reason
    foreach supply [dict get $current supplies] {
        if {$supply < $floor} {
            Refuse [list SUPPLY FLOOR $supply $floor] supplies \
                "supply $supply V lies below $floor V, the floor of $kit, which is $reason"
        }
    }
}

# Cells in the kit, grids and steps on plan cells
proc ::actis::plan::CheckCells {} {
    variable current
    set known [KitCells [dict get $current kit]]
    foreach cell [dict get $current cells] {
        if {![dict exists $known $cell]} {
            Refuse [list CELL $cell] cells "cell $cell is not in the kit [dict get $current kit]"
        }
    }
    foreach cell [dict keys [dict get $current grids]] {
        if {$cell ni [dict get $current cells]} {
            Refuse [list CELL $cell] grid/$cell "grid $cell: the cell is not one of the cells"
        }
    }
    dict for {netlist byCell} [dict get $current steps] {
        foreach cell [dict keys $byCell] {
            if {$cell ni [dict get $current cells]} {
                Refuse [list CELL $cell] steps/$netlist/$cell "steps $netlist $cell: the cell is not one of the cells"
            }
        }
    }
}

# Subcircuit names of a kit netlist
proc ::actis::plan::KitCells {kit} {
    variable kitCells
    set file [::actis::kit::spice_file $kit]
    if {![dict exists $kitCells $file]} {
        set channel [open $file r]
        set text [::read $channel]
        close $channel
        set names {}
        foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
            dict set names $name 1
        }
        dict set kitCells $file $names
    }
    return [dict get $kitCells $file]
}

# Corners of every netlist, on the plan's process, supplies and temperatures
proc ::actis::plan::Corners {plan} {
    variable lines
    set corners {}
    lassign $::actis::plan::modelRange coldest hottest
    dict for {netlist settings} [dict get $plan netlists] {
        foreach role {training heldout direct} {
            set key netlist/$netlist
            if {$role eq "training" && [dict exists $lines training/$netlist]} {
                set key training/$netlist
            }
            foreach name [dict get $settings $role] {
                set corner [parse_corner $name]
                if {[dict get $corner process] ne [dict get $plan process]} {
                    Refuse [list CORNER PROCESS $name] $key "corner $name is not of process [dict get $plan process]"
                }
                if {[lsearch -exact -real [dict get $plan supplies] [dict get $corner supply]] < 0} {
                    Refuse [list CORNER SUPPLY $name] $key "corner $name has a supply that is not in 'supplies'"
                }
                if {[lsearch -exact -real [dict get $plan temperatures] [dict get $corner temperature]] < 0} {
                    Refuse [list CORNER TEMPERATURE $name] $key "corner $name has a temperature that is not in 'temperatures'"
                }
                set temperature [dict get $corner temperature]
                if {($temperature < $coldest || $temperature > $hottest) && ![dict get $plan allow_extrapolation]} {
                    Refuse [list CORNER MODELS $name] $key \
                        "corner $name lies outside $coldest to $hottest C, the range of the device models; use allow_extrapolation"
                }
                dict set corner role $role
                dict set corner netlist $netlist
                lappend corners $corner
            }
        }
    }
    return $corners
}

# The plan narrowed to some of its cells, for a run of part of a release (ACTIS_CELLS). The
# mapping base stays only as far as the subset holds it, and a netlist left with no cell goes
# with its corners.
proc ::actis::plan::subset {plan cells} {
    if {[llength $cells] == 0} {
        throw {ACTIS PLAN SUBSET {}} "plan [dict get $plan file]: the cell subset is empty"
    }
    foreach cell $cells {
        if {$cell ni [dict get $plan cells]} {
            throw [list ACTIS PLAN SUBSET $cell] "plan [dict get $plan file]: cell $cell of the subset is not one of the plan's cells"
        }
    }
    dict set plan cells [Kept [dict get $plan cells] $cells]
    dict set plan mapping_base [Kept [dict get $plan mapping_base] $cells]
    dict for {netlist settings} [dict get $plan netlists] {
        set kept [Kept [dict get $settings cells] $cells]
        if {[llength $kept] == 0} {
            dict unset plan netlists $netlist
            continue
        }
        dict set plan netlists $netlist cells $kept
    }
    dict set plan corners [lmap corner [dict get $plan corners] {
        expr {[dict exists $plan netlists [dict get $corner netlist]] ? $corner : [continue]}
    }]
    if {[dict size [dict get $plan netlists]] == 0} {
        throw {ACTIS PLAN SUBSET} "plan [dict get $plan file]: no netlist holds a cell of the subset [join $cells {, }]"
    }
    return $plan
}

proc ::actis::plan::Kept {items cells} {
    return [lmap item $items {expr {$item in $cells ? $item : [continue]}}]
}

# Cells of one netlist
proc ::actis::plan::cells_of {plan netlist} {
    if {[dict exists $plan netlists $netlist cells]} {
        return [dict get $plan netlists $netlist cells]
    }
    # A plan dict built directly, as the unit tests do, has no netlist lines and one list of cells
    if {![dict exists $plan netlists]} {
        return [dict get $plan cells]
    }
    throw [list ACTIS PLAN NETLIST $netlist] "plan [dict get $plan file]: no netlist '$netlist'"
}

# Plan commands

proc ::actis::plan::Command_process {name} {
    variable current
    if {![regexp {^(tt|ss|ff|sf|fs)$} $name]} {
        Fail [list PROCESS $name] "process '$name' is not one of tt ss ff sf fs"
    }
    if {[catch {::actis::kit::nominal_corner $name} message]} {
        Fail [list PROCESS $name] $message
    }
    dict set current process $name
}

proc ::actis::plan::Command_kit {name} {
    variable current
    variable supplyFloors
    if {![dict exists $supplyFloors $name]} {
        Fail [list KIT $name] "kit '$name' is not one of [join [dict keys $supplyFloors] {, }]"
    }
    if {[catch {KitCells $name} message]} {
        Fail [list KIT $name] $message
    }
    dict set current kit $name
}

proc ::actis::plan::Command_model {path} {
    variable current
    if {[catch {::actis::kit::model_file $path} message]} {
        Fail [list MODEL $path] $message
    }
    dict set current model $path
}

proc ::actis::plan::Numbers {what values} {
    if {[llength $values] == 0} {
        Fail [list NUMBER $what] "$what: no value"
    }
    foreach value $values {
        if {![::actis::tsv::is_number $value]} {
            Fail [list NUMBER $what $value] "$what: '$value' is not a number"
        }
    }
    return $values
}

# Corner names hold whole degrees and hundredths of a volt, so a finer value would be read as
# another corner.
proc ::actis::plan::Spellable {what kind values} {
    set scale [expr {$kind eq "supply" ? 100 : 1}]
    set unit [expr {$kind eq "supply" ? "a hundredth of a volt" : "a whole degree"}]
    foreach value $values {
        if {abs($value * $scale - round($value * $scale)) > 1e-6} {
            Fail [list NUMBER $what $value] "$what: $value is not $unit, which a corner name needs"
        }
    }
    return $values
}

proc ::actis::plan::Command_supplies {args} {
    variable current
    variable lines
    variable line
    foreach supply [Spellable supplies supply [Numbers supplies $args]] {
        if {$supply <= 0} {
            Fail [list SUPPLY NOT_POSITIVE $supply] "supply $supply V is not positive"
        }
    }
    dict set current supplies $args
    dict set lines supplies $line
}

proc ::actis::plan::Command_temperatures {args} {
    variable current
    dict set current temperatures [Spellable temperatures temperature [Numbers temperatures $args]]
}

proc ::actis::plan::Command_allow_extrapolation {} {
    variable current
    dict set current allow_extrapolation 1
}

proc ::actis::plan::Command_cells {args} {
    variable current
    variable lines
    variable line
    if {[llength $args] == 0} {
        Fail {CELL {}} "cells: no cell"
    }
    dict set current cells $args
    dict set lines cells $line
}

# Cells a library needs to map a design. A fitted library that would lack one is not written.
proc ::actis::plan::Command_mapping_base {args} {
    variable current
    variable lines
    variable line
    if {[llength $args] == 0} {
        Fail {BASE {}} "mapping_base: no cell"
    }
    dict set current mapping_base $args
    dict set lines mapping_base $line
}

proc ::actis::plan::Command_netlist {name args} {
    variable current
    variable lines
    variable line
    if {$name ni {kit extracted}} {
        Fail [list NETLIST $name] "netlist '$name' is not kit or extracted"
    }
    if {[llength $args] % 2} {
        Fail [list OPTION netlist [lindex $args end]] "netlist $name: option '[lindex $args end]' has no value"
    }
    set settings [dict create training {} heldout {} direct {} candidates {}]
    foreach {option value} $args {
        switch -- $option {
            -training - -heldout - -direct {
                foreach corner $value {
                    parse_corner $corner
                }
                dict set settings [string range $option 1 end] $value
            }
            -cells { dict set settings cells $value }
            -candidates { dict set settings candidates [Numbers "netlist $name -candidates" $value] }
            default { Fail [list OPTION netlist $option] "netlist $name: unknown option '$option'" }
        }
    }
    dict set current netlists $name $settings
    dict set lines netlist/$name $line
}

# Training line of the training study
proc ::actis::plan::Command_training {name args} {
    variable current
    variable lines
    variable line

    # Supplies by temperatures, in place of the netlist line's -training
    if {![dict exists $current netlists $name]} {
        Fail [list NETLIST $name] "training $name: no netlist line for $name comes before it"
    }
    set supplies {}
    set temperatures {}
    foreach {option value} $args {
        switch -- $option {
            -supplies { set supplies [Spellable "training $name -supplies" supply [Numbers "training $name -supplies" $value]] }
            -temperatures { set temperatures [Spellable "training $name -temperatures" temperature [Numbers "training $name -temperatures" $value]] }
            default { Fail [list OPTION training $option] "training $name: unknown option '$option'" }
        }
    }
    if {[llength $supplies] == 0 || [llength $temperatures] == 0} {
        Fail {OPTION training} "training $name: both -supplies and -temperatures are needed"
    }
    if {![dict exists $current process]} {
        Fail {MISSING process} "training $name: the process must be given before it"
    }
    set corners {}
    foreach supply $supplies {
        foreach temperature $temperatures {
            lappend corners [corner_name [dict get $current process] $temperature $supply]
        }
    }
    dict set current netlists $name training $corners
    dict set lines training/$name $line
}

# A refined index grid for one cell, written by the grid study
proc ::actis::plan::Command_grid {cell args} {
    variable current
    variable lines
    variable line
    set grid {}
    foreach {option value} $args {
        switch -- $option {
            -slew { dict set grid index_1 [Numbers "grid $cell -slew" $value] }
            -load { dict set grid index_2 [Numbers "grid $cell -load" $value] }
            default { Fail [list OPTION grid $option] "grid $cell: unknown option '$option'" }
        }
    }
    dict set current grids $cell $grid
    dict set lines grid/$cell $line
}

# Fit variant of each arc class, written by the fit study
proc ::actis::plan::Command_fit {args} {
    variable current
    dict set current fit [Choice fit $args]
}

# Step divisors of the step study
proc ::actis::plan::Command_steps {name cell divisors} {
    variable current
    variable lines
    variable line
    if {$name ni {kit extracted}} {
        Fail [list NETLIST $name] "steps: netlist '$name' is not kit or extracted"
    }
    if {[llength $divisors] % 2} {
        Fail [list STEPS $name $cell] "steps $name $cell: the divisors are not pairs of a corner and a divisor"
    }
    foreach {corner divisor} $divisors {
        parse_corner $corner
        if {![string is integer -strict $divisor] || $divisor < 1} {
            Fail [list STEPS $name $cell] "steps $name $cell $corner: '$divisor' is not a positive whole number"
        }
        dict set current steps $name $cell $corner $divisor
    }
    dict set lines steps/$name/$cell $line
}

# Variants below the lowest training supply
proc ::actis::plan::Command_fit_below {name args} {
    variable current
    if {![dict exists $current netlists $name]} {
        Fail [list NETLIST $name] "fit_below $name: no netlist line for $name comes before it"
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
                    Fail [list VARIANT $command $value] "$command $option: '$value' is not one of [join $::actis::fit::variants {, }]"
                }
                dict set choice [string range $option 1 end] $value
            }
            default { Fail [list OPTION $command $option] "$command: unknown option '$option'" }
        }
    }
    foreach class {rise fall transition} {
        if {![dict exists $choice $class]} {
            Fail [list VARIANT $command {}] "$command: no variant for -$class"
        }
    }
    return $choice
}

# Plan block between marker lines
proc ::actis::plan::write_block {path beginMarker endMarker body} {
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set begin [lsearch -exact $lines $beginMarker]
    set end [lsearch -exact $lines $endMarker]
    if {($begin < 0) != ($end < 0) || $end < $begin} {
        set at [expr {max($begin, $end) + 1}]
        throw {ACTIS PLAN MARKERS} "plan $path:$at: the lines '$beginMarker' and '$endMarker' are not a pair"
    }

    # Replace the block, markers included, or append it when the plan has neither marker
    set block [concat [list $beginMarker] $body [list $endMarker]]
    if {$begin < 0} {
        set lines [concat $lines [list ""] $block]
    } else {
        set lines [lreplace $lines $begin $end {*}$block]
    }

    # Write through a temporary file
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
