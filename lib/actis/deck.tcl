# Deck rendering from templates and parsing of ngspice output

package require sha256

namespace eval ::actis::deck {
    namespace export template render_header render_point parse_output key_text key_header output_edge assemble

    # Templates, read once
    variable templateDir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] templates]
    variable templates {}
}

# Template text by name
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

# Template with every placeholder filled
proc ::actis::deck::Fill {name text values {later {}}} {
    set mapping {}
    dict for {key value} $values {
        lappend mapping @${key}@ $value
    }
    set filled [string map $mapping $text]

    # Placeholders left for a later fill
    foreach placeholder [regexp -all -inline {@[A-Z_0-9]+@} $filled] {
        if {$placeholder ni $later} {
            error "template $name: $placeholder has no value"
        }
    }
    return $filled
}

# SPICE numbers get nine digits, so that a cache key changes with any real change.
proc ::actis::deck::Number {value} {
    return [format %.9g $value]
}

# Arc deck header
proc ::actis::deck::render_header {arc} {
    # Side sources start at 1.8 V, and every point alters the high ones to its own supply.
    set sides {}
    foreach {name node level} [Sides $arc] {
        lappend sides "$name $node 0 [expr {$level ? 1.8 : 0}]"
    }

    # Subcircuit ports
    set ports {}
    foreach port [dict get $arc ports] {
        lappend ports [Node $port]
    }

    # Output elements of the arc kind
    set elements {}
    set out [Node [dict get $arc output]]
    switch -- [::actis::points::arc_kind $arc] {
        enable {
            # Precharge of the output to the other rail, released before the input moves
            lappend elements "vzpre zpre 0 0" "vzctl zctl 0 pwl(0 1 1p 1 2p 0)" "szpre $out zpre zctl 0 actis_precharge" \
                ".model actis_precharge sw vt=0.5 vh=0.1 ron=1 roff=1e12"
        }
        disable {
            # The driver's current, positive while it holds Z. TE_B's ramp couples a short current
            # of the other sign into Z when it ends, which is not the driver and must not count.
            set sign [expr {[dict get $arc level] ? "" : "-"}]
            lappend elements "vhold $out 0 pwl(0 0 1n 0)" "bdrive drive 0 v=${sign}i(vhold)"
        }
    }

    # Header values
    set values [dict create \
        OUTPUT_ELEMENTS [join $elements \n] \
        CELL [dict get $arc cell] \
        NETLIST [dict get $arc netlist] \
        STATE [dict get $arc state_name] \
        PIN [dict get $arc pin] \
        PIN_NODE [Node [dict get $arc pin]] \
        OUT_NODE [Node [dict get $arc output]] \
        MODELS [dict get $arc models] \
        NETLIST_FILE [dict get $arc netlist_file] \
        SIDE_SOURCES [join $sides \n] \
        PORTS [join $ports " "]]
    set text [template arc.sp]
    if {[llength $elements] == 0} {
        set text [string map [list "@OUTPUT_ELEMENTS@\n" ""] $text]
    }
    return [Fill arc.sp $text $values @POINTS@]
}

# Side sources in pin order
proc ::actis::deck::Sides {arc} {
    set sides {}
    set index 0
    dict for {pin level} [dict get $arc state] {
        incr index
        lappend sides vside$index [Node $pin] $level
    }
    return $sides
}

# Node of a port
proc ::actis::deck::Node {port} {
    # Ports become lower-case nodes, and the supplies keep their kit names.
    return [string tolower $port]
}

# Output edge of an input edge
proc ::actis::deck::output_edge {arc inputEdge} {
    if {[dict exists $arc output_edge]} {
        return [dict get $arc output_edge]
    }
    set first [dict get $arc output_first]
    if {$inputEdge eq "rise"} {
        return $first
    }
    return [expr {$first eq "rise" ? "fall" : "rise"}]
}

# Values every point shares
proc ::actis::deck::PointValues {arc point} {
    set vdd [dict get $point vdd]
    set t1 [dict get $point t1]
    set tstop [dict get $point tstop]

    # Measures end a picosecond or 1% of the window before tstop, whichever is less.
    set guard [expr {min(1e-12, 0.01 * ($tstop - $t1))}]

    # Ramp direction
    if {[dict get $point edge] eq "rise"} {
        lassign [list 0 $vdd] start end
    } else {
        lassign [list $vdd 0] start end
    }

    # High side inputs at this supply
    set alters {}
    foreach {name node level} [Sides $arc] {
        if {$level} {
            lappend alters "alter $name dc=[Number $vdd]"
        }
    }

    # Ramp, window, supply and sides
    return [dict create \
        EDGE [dict get $point edge] \
        VDD [Number $vdd] \
        VSTART [Number $start] \
        VEND [Number $end] \
        T1 [Number $t1] \
        T2 [Number [expr {$t1 + [dict get $point tfull]}]] \
        TSTOP [Number $tstop] \
        STEP [Number [dict get $point step]] \
        TEMP [Number [dict get $point temperature]] \
        T_SAMPLE [Number [expr {$t1 / 2.0}]] \
        T_END [Number [expr {$tstop - $guard}]] \
        SIDE_ALTERS [join $alters \n]]
}

# One transient of a point
proc ::actis::deck::render_point {arc point} {
    if {[dict exists $point kind] && [dict get $point kind] eq "zcap"} {
        return [RenderCapacitance $arc $point]
    }

    # Output thresholds of the slew
    set vdd [dict get $point vdd]
    set thresholds [dict get $arc thresholds]
    set edge [dict get $point edge]
    set outEdge [output_edge $arc $edge]
    set t1 [dict get $point t1]
    set lower [expr {$vdd * [dict get $thresholds slew_lower_$outEdge]}]
    set upper [expr {$vdd * [dict get $thresholds slew_upper_$outEdge]}]
    if {$outEdge eq "rise"} {
        lassign [list $lower $upper] from to
    } else {
        lassign [list $upper $lower] from to
    }

    # Point values
    set values [dict merge [PointValues $arc $point] [dict create \
        OUT_EDGE $outEdge \
        LOAD [Number [dict get $point load_f]] \
        PIN_NODE [Node [dict get $arc pin]] \
        OUT_NODE [Node [dict get $arc output]] \
        VIN [Number [expr {$vdd * [dict get $thresholds input_$edge]}]] \
        VOUT [Number [expr {$vdd * [dict get $thresholds output_$outEdge]}]] \
        TR_FROM [Number $from] \
        TR_TO [Number $to]]]

    # Block of the arc kind
    switch -- [::actis::points::arc_kind $arc] {
        disable {
            # The driven rail less a tenth of the supply holds the output
            set level [dict get $arc level]
            dict set values HOLD [Number [expr {$level ? 0.9 * $vdd : 0.1 * $vdd}]]
            set block [Fill disable_point.sp [template disable_point.sp] $values @ID@]
        }
        enable {
            set release [expr {$t1 / 4.0}]
            dict set values PRECHARGE [join [list \
                "alter vzpre dc=[Number [expr {$outEdge eq "rise" ? 0.0 : $vdd}]]" \
                "alter @vzctl\[pwl\] = \[ 0 1 [Number $release] 1 [Number [expr {1.1 * $release}]] 0 \]"] \n]

            # The output's level once the precharge lets go, which must be the other rail
            dict set values START [join [list \
                "meas tran start find v([Node [dict get $arc output]]) at=[Number [expr {$t1 / 2.0}]]" \
                "echo \"actis @ID@ start = \$&start\""] \n]
            set block [Fill arc_point.sp [template arc_point.sp] $values @ID@]
        }
        default {
            dict set values PRECHARGE ""
            dict set values START ""
            set block [Fill arc_point.sp [template arc_point.sp] $values @ID@]
        }
    }

    # A state with no high side input leaves an empty line, which is dropped.
    return [regsub -all {\n\n+} $block \n]
}

# Z capacitance point
proc ::actis::deck::RenderCapacitance {arc point} {
    # With the driver off, the holding source ramps the output and its charge is read. The
    # input of the disable arc is held at the level that switches the driver off.
    set disabling [lindex [dict get $arc input_edges] 0]
    set values [dict merge [PointValues $arc $point] [dict create \
        VOFF [Number [expr {$disabling eq "rise" ? [dict get $point vdd] : 0.0}]]]]
    set block [Fill zcap_point.sp [template zcap_point.sp] $values @ID@]
    return [regsub -all {\n\n+} $block \n]
}

# Point blocks into the header
proc ::actis::deck::assemble {header blocks} {
    return [string map [list @POINTS@ [join $blocks \n]] $header]
}

# Cache key text of a point
proc ::actis::deck::key_text {headerHash block netlistHash modelsHash version} {
    return [join [list $headerHash $block $netlistHash $modelsHash $version] \n]
}

# Deck preamble as it is hashed
proc ::actis::deck::key_header {header netlistFile} {
    # The netlist is included by its path in the checkout, and its text is keyed already. The
    # path gives way to a fixed name so that a copy of the checkout still hits.
    return [string map [list "\"$netlistFile\"" "\"actis_netlist.spice\""] $header]
}

# Harmless error lines
proc ::actis::deck::Harmless {line} {
    # A measure error stands for a missing key of one point, and any other error voids the run.
    if {[regexp {^\s*Error: measure\s} $line]} {
        return 1
    }
    if {[regexp {^\s*Error: &[A-Za-z0-9_]+: no such variable\.?\s*$} $line]} {
        return 1
    }
    return 0
}

# Fatal output lines
proc ::actis::deck::Fatal {line} {
    if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $line]} {
        return 1
    }
    return [expr {[regexp -nocase {error} $line] && ![Harmless $line]}]
}

# Errors and result points
proc ::actis::deck::parse_output {stdoutText stderrText} {
    set errors {}
    set points {}

    # Result lines of stdout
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

    # Errors of stderr
    set lineNumber 0
    foreach line [split $stderrText \n] {
        incr lineNumber
        if {[Fatal $line]} {
            lappend errors "stderr line $lineNumber: $line"
        }
    }
    return [dict create errors $errors points $points]
}
