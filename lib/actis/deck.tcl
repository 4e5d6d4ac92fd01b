# Deck rendering from templates and parsing of ngspice output

package require sha256

namespace eval ::actis::deck {
    namespace export template render_header render_point parse_output
    variable templateDir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] templates]
    variable templates {}
}

proc ::actis::deck::template {name} {
    variable templateDir
    variable templates
    if {![dict exists $templates $name]} {
        set path [file join $templateDir $name]
        if {![file readable $path]} {
            error "template $path: file not found"
        }
        set channel [open $path r]
        dict set templates $name [read $channel]
        close $channel
    }
    return [dict get $templates $name]
}

proc ::actis::deck::Fill {name text values {later {}}} {
    set mapping {}
    dict for {key value} $values {
        lappend mapping @${key}@ $value
    }
    set filled [string map $mapping $text]
    foreach placeholder [regexp -all -inline {@[A-Z_0-9]+@} $filled] {
        if {$placeholder ni $later} {
            error "template $name: $placeholder has no value"
        }
    }
    return $filled
}

# SPICE numbers with enough digits that a cache key changes with any real change
proc ::actis::deck::Number {value} {
    return [format %.9g $value]
}

# Header of an arc deck for one cell, netlist and side state
proc ::actis::deck::render_header {arc} {
    set sides {}
    set index 0
    dict for {pin level} [dict get $arc state] {
        incr index
        if {$level} {
            lappend sides "vside$index [Node $pin] 0 {vdd}"
        } else {
            lappend sides "vside$index [Node $pin] 0 0"
        }
    }
    set ports {}
    foreach port [dict get $arc ports] {
        lappend ports [Node $port]
    }
    set values [dict create \
        CELL [dict get $arc cell] \
        NETLIST [dict get $arc netlist] \
        STATE [dict get $arc state_name] \
        PIN [dict get $arc pin] \
        PIN_NODE [Node [dict get $arc pin]] \
        OUT_NODE [Node [dict get $arc output]] \
        MODEL [dict get $arc model] \
        PROCESS [dict get $arc process] \
        NETLIST_FILE [dict get $arc netlist_file] \
        SIDE_SOURCES [join $sides \n] \
        PORTS [join $ports " "]]
    return [Fill arc.sp [template arc.sp] $values @POINTS@]
}

# Port names become lower-case nodes; supplies keep their kit names
proc ::actis::deck::Node {port} {
    return [string tolower $port]
}

# One point: corner, input slew and load, with its time window
#   point: vdd temperature load_f tfull_rise tfull_fall t1 tstop_1 tstop_2 step
#   thresholds: fractions of the supply for the measures
proc ::actis::deck::render_point {arc point} {
    set vdd [dict get $point vdd]
    set thresholds [dict get $arc thresholds]
    set outputFirst [dict get $arc output_first]
    if {$outputFirst eq "rise"} {
        set edge1 rise
        set edge2 fall
    } else {
        set edge1 fall
        set edge2 rise
    }
    set t1 [dict get $point t1]
    set tstop1 [dict get $point tstop_1]
    set tstop2 [dict get $point tstop_2]
    set guard [expr {min(1e-12, 0.01 * ($tstop1 - $t1))}]

    set values [dict create \
        VDD [Number $vdd] \
        LOAD [Number [dict get $point load_f]] \
        TFULL_RISE [Number [dict get $point tfull_rise]] \
        TFULL_FALL [Number [dict get $point tfull_fall]] \
        T1 [Number $t1] \
        TSTOP_1 [Number $tstop1] \
        TSTOP_2 [Number $tstop2] \
        STEP [Number [dict get $point step]] \
        TEMP [Number [dict get $point temperature]] \
        T_SAMPLE [Number [expr {$t1 / 2.0}]] \
        T_END_1 [Number [expr {$tstop1 - $guard}]] \
        T_END_2 [Number [expr {$tstop2 - $guard}]] \
        PIN_NODE [Node [dict get $arc pin]] \
        OUT_NODE [Node [dict get $arc output]] \
        VIN_RISE [Number [expr {$vdd * [dict get $thresholds input_rise]}]] \
        VIN_FALL [Number [expr {$vdd * [dict get $thresholds input_fall]}]] \
        EDGE_1 $edge1 \
        EDGE_2 $edge2 \
        VOUT_1 [Number [expr {$vdd * [dict get $thresholds output_$edge1]}]] \
        VOUT_2 [Number [expr {$vdd * [dict get $thresholds output_$edge2]}]]]
    foreach number {1 2} edge [list $edge1 $edge2] {
        set lower [expr {$vdd * [dict get $thresholds slew_lower_$edge]}]
        set upper [expr {$vdd * [dict get $thresholds slew_upper_$edge]}]
        if {$edge eq "rise"} {
            dict set values TR_FROM_$number [Number $lower]
            dict set values TR_TO_$number [Number $upper]
        } else {
            dict set values TR_FROM_$number [Number $upper]
            dict set values TR_TO_$number [Number $lower]
        }
    }
    return [Fill arc_point.sp [template arc_point.sp] $values @ID@]
}

proc ::actis::deck::assemble {header blocks} {
    return [string map [list @POINTS@ [join $blocks \n]] $header]
}

proc ::actis::deck::point_key {headerHash block netlistHash model version} {
    return [sha2::sha256 -hex -- [join [list $headerHash $block $netlistHash $model $version] \n]]
}

# Measure errors stand for a missing key of one point; any other error voids the run
proc ::actis::deck::Harmless {line} {
    if {[regexp {^\s*Error: measure\s} $line]} {
        return 1
    }
    if {[regexp {^\s*Error: &[A-Za-z0-9_]+: no such variable\.?\s*$} $line]} {
        return 1
    }
    return 0
}

proc ::actis::deck::Fatal {line} {
    if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $line]} {
        return 1
    }
    return [expr {[regexp -nocase {error} $line] && ![Harmless $line]}]
}

# Returns dict: errors LIST, points {ID {KEY VALUE ...}}
proc ::actis::deck::parse_output {stdoutText stderrText} {
    set errors {}
    set points {}
    set lineNumber 0
    foreach line [split $stdoutText \n] {
        incr lineNumber
        if {[string match "actis *" $line]} {
            if {![regexp {^actis (\S+) ([a-z_0-9]+) =\s*(.*?)\s*$} $line -> id key value]} {
                lappend errors "stdout line $lineNumber: unparsed result line '$line'"
                continue
            }
            if {[dict exists $points $id $key]} {
                lappend errors "stdout line $lineNumber: $id $key printed twice"
                continue
            }
            dict set points $id $key $value
        } elseif {[Fatal $line]} {
            lappend errors "stdout line $lineNumber: $line"
        }
    }
    set lineNumber 0
    foreach line [split $stderrText \n] {
        incr lineNumber
        if {[Fatal $line]} {
            lappend errors "stderr line $lineNumber: $line"
        }
    }
    return [dict create errors $errors points $points]
}
