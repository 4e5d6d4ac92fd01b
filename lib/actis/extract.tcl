# Magic re-extraction of kit cells with junctions and parasitic capacitance

namespace eval ::actis::extract {
    namespace export cell kit_subckt number

    # Template and run count
    variable templateFile [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] templates extract.tcl]
    variable runs 0

    # Fail the run on any of these in Magic's log, because Magic prints most failures instead
    # of raising them. Warnings such as shorted ports are left to the port check.
    variable failures {
        {^Error}
        {error:}
        {fatal}
        {uncorrected errors}
        {couldn't be read}
        {can't open}
        {cannot open}
        {nothing here to extract}
        {no matching extraction type}
        {isn't a valid}
        {invalid command name}
        {cannot find the name of this node}
        {^actis-extract failed}
    }
}

# SPICE number in SI
proc ::actis::extract::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        return {}
    }

    # Scale suffix
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

# Logical lines with first line numbers
proc ::actis::extract::LogicalLines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Model name of an X or M line
proc ::actis::extract::Model {words} {
    set model {}

    # The last word before the first key=value
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set model $word
    }
    return $model
}

# Kit transistor line
proc ::actis::extract::IsTransistor {words} {
    if {![regexp -nocase {^[xm]} [lindex $words 0]]} {
        return 0
    }
    return [regexp {^sky130_fd_pr__\S*fet} [Model $words]]
}

# Subcircuits of a SPICE file
proc ::actis::extract::Subckts {path text} {
    set subckts {}
    set name {}
    foreach entry [LogicalLines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne {}} {
                error "$path line $number: .subckt [lindex $words 1] inside .subckt $name"
            }
            set name [lindex $words 1]
            dict set subckts $name [dict create ports [lrange $words 2 end] body {}]
        } elseif {$first eq ".ends"} {
            set name {}
        } elseif {$name ne {}} {
            set body [dict get $subckts $name body]
            lappend body [list $number $line]
            dict set subckts $name body $body
        }
    }
    if {$name ne {}} {
        error "$path: .subckt $name has no .ends"
    }
    return $subckts
}

# Transistors, nested cells included
proc ::actis::extract::Transistors {path subckts name {depth 0}} {
    if {$depth > 20} {
        error "$path: .subckt $name nests too deep"
    }
    set count 0
    foreach entry [dict get $subckts $name body] {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[IsTransistor $words]} {
            incr count
        } elseif {[regexp -nocase {^x} [lindex $words 0]] && [dict exists $subckts [Model $words]]} {
            incr count [Transistors $path $subckts [Model $words] [expr {$depth + 1}]]
        }
    }
    return $count
}

# File text
proc ::actis::extract::ReadFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Ports, transistor count and text of a kit cell
proc ::actis::extract::kit_subckt {kitSpice cell} {
    if {![file readable $kitSpice]} {
        error "kit netlist $kitSpice: file not found"
    }
    set subckts [Subckts $kitSpice [ReadFile $kitSpice]]
    if {![dict exists $subckts $cell]} {
        error "kit netlist $kitSpice: no .subckt $cell"
    }
    set subckt [dict get $subckts $cell]
    set lines [list ".subckt $cell [dict get $subckt ports]"]
    foreach entry [dict get $subckt body] {
        lappend lines [lindex $entry 1]
    }
    lappend lines .ends
    return [dict create ports [dict get $subckt ports] \
        devices [Transistors $kitSpice $subckts $cell] text [join $lines \n]]
}

# Scratch folder, unique across processes and threads
proc ::actis::extract::Scratch {folder cell} {
    variable runs
    while 1 {
        set path [file join $folder .extract-$cell-[pid]-[incr runs]-[clock microseconds]]
        if {![file exists $path]} {
            file mkdir $path
            return [file normalize $path]
        }
    }
}

# Magic run and its log
proc ::actis::extract::RunMagic {cell rcFile script log} {
    variable failures
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "extract $cell: magic is not on PATH"
    }

    # Point HOME at the scratch folder, because Magic reads a .magicrc from HOME as well.
    set work [file dirname $script]
    set savedHome [expr {[info exists ::env(HOME)] ? $::env(HOME) : {}}]
    set ::env(HOME) $work
    try {
        set status [catch {
            exec {*}$magic -dnull -noconsole -rcfile $rcFile $script < /dev/null > $log 2>@1
        } message options]
    } finally {
        if {$savedHome eq {}} {
            unset ::env(HOME)
        } else {
            set ::env(HOME) $savedHome
        }
    }

    # Exit status
    set text [expr {[file exists $log] ? [ReadFile $log] : {}}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "extract $cell: magic exited with status [lindex $code 2], log $log"
        }
        if {[lindex $code 0] ne "NONE"} {
            error "extract $cell: magic did not run ($message), log $log"
        }
    }

    # Failures printed in the log
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach pattern $failures {
            if {[regexp -nocase $pattern $line]} {
                error "extract $cell: magic log $log line $number: [string trim $line]"
            }
        }
    }
}

# Devices and capacitors of Magic's netlist
proc ::actis::extract::ReadExtracted {cell path} {
    set text [ReadFile $path]

    # One subcircuit, no option lines
    foreach entry [LogicalLines $text] {
        lassign $entry number line
        if {[regexp -nocase {^\s*\.option} $line]} {
            error "extract $cell: $path line $number: unexpected option line, the model library sets the scale"
        }
    }
    set subckts [Subckts $path $text]
    if {[dict size $subckts] != 1 || ![dict exists $subckts $cell]} {
        error "extract $cell: $path holds subcircuits [dict keys $subckts], expected only $cell"
    }

    # Checked devices and summed capacitance
    set devices {}
    set capacitors {}
    set transistors 0
    set capacitance 0.0
    foreach entry [dict get $subckts $cell body] {
        lassign $entry number line

        # Magic marks floating nodes with a $ comment
        regsub {\s+\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [string index $line 0]] {
            c {
                if {[llength $words] != 4 || [set value [number [lindex $words 3]]] eq {}} {
                    error "extract $cell: $path line $number: unparsed capacitor '$line'"
                }
                if {$value == 0.0} {
                    continue
                }
                set capacitance [expr {$capacitance + $value}]
                lappend capacitors $line
            }
            {[xmrd]} {
                if {[IsTransistor $words]} {
                    incr transistors
                    foreach key {w l ad as pd ps} {
                        if {![regexp -nocase "(?:^|\\s)$key=(\\S+)" $line -> value] || [number $value] eq {}} {
                            error "extract $cell: $path line $number: transistor without a number for $key"
                        }
                    }
                }
                lappend devices $line
            }
            default {
                error "extract $cell: $path line $number: unparsed line '$line'"
            }
        }
    }
    return [dict create ports [dict get $subckts $cell ports] devices $devices \
        capacitors $capacitors transistors $transistors capacitance $capacitance]
}

# Magic's netlist against the kit's
proc ::actis::extract::Checked {cell kitCell path} {
    set extracted [ReadExtracted $cell $path]

    # Same ports
    set kitPorts [dict get $kitCell ports]
    set ports [dict get $extracted ports]
    foreach port $kitPorts {
        if {$port ni $ports} {
            error "extract $cell: $path has no port $port of the kit netlist"
        }
    }
    foreach port $ports {
        if {$port ni $kitPorts} {
            error "extract $cell: $path has port $port that the kit netlist lacks"
        }
    }

    # Same transistors, some capacitance
    if {[dict get $extracted transistors] != [dict get $kitCell devices]} {
        error "extract $cell: $path has [dict get $extracted transistors] transistors, the kit netlist [dict get $kitCell devices]"
    }
    if {[dict get $extracted capacitance] <= 0.0} {
        error "extract $cell: $path has no parasitic capacitance"
    }
    return $extracted
}

# Capacitors in a fixed order
proc ::actis::extract::Capacitors {lines} {
    # Sort by nodes and value and number them again, because Magic lists them in a different
    # order from run to run and the netlist text keys the result cache.
    set rest [lmap line $lines {lrange [regexp -all -inline {\S+} $line] 1 end}]
    set sorted {}
    set index 0
    foreach words [lsort -dictionary $rest] {
        lappend sorted "C$index [join $words]"
        incr index
    }
    return $sorted
}

# Extracted netlist of one cell, ports in the kit's order
proc ::actis::extract::cell {cell kit folder} {
    variable templateFile

    # Layout, startup file and template
    set kitRoot [::actis::kit::root]
    set magFile [file join $kitRoot libs.ref $kit mag $cell.mag]
    if {![file readable $magFile]} {
        error "extract $cell: no layout $magFile"
    }
    set rcFile [file join $kitRoot libs.tech magic [file tail $kitRoot].magicrc]
    if {![file readable $rcFile]} {
        error "extract $cell: no Magic startup file $rcFile"
    }
    if {![file readable $templateFile]} {
        error "extract $cell: template $templateFile: file not found"
    }
    set kitCell [kit_subckt [::actis::kit::spice_file $kit] $cell]

    # Magic run
    file mkdir $folder
    set work [Scratch $folder $cell]
    set magicNetlist [file join $work $cell.magic.spice]
    set script [file join $work extract.tcl]
    set channel [open $script w]
    puts -nonewline $channel [string map [list @CELL@ $cell @MAG_FILE@ $magFile \
        @WORK@ $work @NETLIST@ $magicNetlist] [ReadFile $templateFile]]
    close $channel
    set log [file join $work magic.log]
    RunMagic $cell $rcFile $script $log
    if {![file readable $magicNetlist]} {
        error "extract $cell: magic wrote no netlist, log $log"
    }
    set extracted [Checked $cell $kitCell $magicNetlist]

    # Subcircuit for decks that load the models themselves
    set target [file join $folder $cell.spice]
    set kitPorts [dict get $kitCell ports]
    set lines [list "* $cell extracted by Magic from $kit/mag/$cell.mag" ".subckt $cell $kitPorts"]
    lappend lines {*}[dict get $extracted devices] {*}[Capacitors [dict get $extracted capacitors]] .ends
    set written [file join $work $cell.spice]
    set channel [open $written w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $written $target
    file delete -force $work

    return [dict create file [file normalize $target] ports $kitPorts \
        devices [dict get $extracted transistors] \
        capacitance_f [dict get $extracted capacitance] \
        kit_devices [dict get $kitCell devices]]
}
