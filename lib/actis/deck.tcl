# Deck rendering from templates and parsing of ngspice output

package require sha256

namespace eval ::actis::deck {
    namespace export template render_header render_point parse_output key_text output_edge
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
    foreach {name node level} [Sides $arc] {
        lappend sides "$name $node 0 [expr {$level ? 1.8 : 0}]"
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

# Side sources of a state: name, node and level, in the state's pin order
proc ::actis::deck::Sides {arc} {
    set sides {}
    set index 0
    dict for {pin level} [dict get $arc state] {
        incr index
        lappend sides vside$index [Node $pin] $level
    }
    return $sides
}

# Port names become lower-case nodes; supplies keep their kit names
proc ::actis::deck::Node {port} {
    return [string tolower $port]
}

# Output edge that an input edge gives in this side state
proc ::actis::deck::output_edge {arc inputEdge} {
    set first [dict get $arc output_first]
    if {$inputEdge eq "rise"} {
        return $first
    }
    return [expr {$first eq "rise" ? "fall" : "rise"}]
}

# One transient: corner, input edge, slew and load, with its time window
#   point: edge vdd temperature load_f tfull t1 tstop step
proc ::actis::deck::render_point {arc point} {
    set vdd [dict get $point vdd]
    set thresholds [dict get $arc thresholds]
    set edge [dict get $point edge]
    set outEdge [output_edge $arc $edge]
    set t1 [dict get $point t1]
    set tstop [dict get $point tstop]
    set guard [expr {min(1e-12, 0.01 * ($tstop - $t1))}]
    if {$edge eq "rise"} {
        lassign [list 0 $vdd] start end
    } else {
        lassign [list $vdd 0] start end
    }
    set alters {}
    foreach {name node level} [Sides $arc] {
        if {$level} {
            lappend alters "alter $name dc=[Number $vdd]"
        }
    }
    set lower [expr {$vdd * [dict get $thresholds slew_lower_$outEdge]}]
    set upper [expr {$vdd * [dict get $thresholds slew_upper_$outEdge]}]
    if {$outEdge eq "rise"} {
        lassign [list $lower $upper] from to
    } else {
        lassign [list $upper $lower] from to
    }

    set values [dict create \
        EDGE $edge \
        OUT_EDGE $outEdge \
        VDD [Number $vdd] \
        VSTART [Number $start] \
        VEND [Number $end] \
        LOAD [Number [dict get $point load_f]] \
        T1 [Number $t1] \
        T2 [Number [expr {$t1 + [dict get $point tfull]}]] \
        TSTOP [Number $tstop] \
        STEP [Number [dict get $point step]] \
        TEMP [Number [dict get $point temperature]] \
        T_SAMPLE [Number [expr {$t1 / 2.0}]] \
        T_END [Number [expr {$tstop - $guard}]] \
        SIDE_ALTERS [join $alters \n] \
        PIN_NODE [Node [dict get $arc pin]] \
        OUT_NODE [Node [dict get $arc output]] \
        VIN [Number [expr {$vdd * [dict get $thresholds input_$edge]}]] \
        VOUT [Number [expr {$vdd * [dict get $thresholds output_$outEdge]}]] \
        TR_FROM [Number $from] \
        TR_TO [Number $to]]
    set block [Fill arc_point.sp [template arc_point.sp] $values @ID@]
    # A state with no high side input leaves an empty line
    return [regsub -all {\n\n+} $block \n]
}

proc ::actis::deck::assemble {header blocks} {
    return [string map [list @POINTS@ [join $blocks \n]] $header]
}

# Text whose SHA-256 keys a point in the cache
proc ::actis::deck::key_text {headerHash block netlistHash model version} {
    return [join [list $headerHash $block $netlistHash $model $version] \n]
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
