# actis check-paths: OpenSTA on a written library against ngspice of the whole mapped design

package require json


namespace eval ::actis::paths {
    namespace export read_list library_facts library_role spice_netlist sta_script parse_sta stage_rows \
        render_deck judge_path worst gate run
    variable columns {path input input_edge output output_edge sides slew load}
    variable resultColumns {library netlist role corner path input input_edge output output_edge sta_ns spice_ns error_pct sdf_ns sdf_error_pct verdict reason}
    variable top adder_mux
    variable here [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable listFile [file join $here synth adder_mux_paths.tsv]

    # The gate
    variable bound 0.10

    # Deck timing. The window is the input ramp plus four of OpenSTA's arrivals, so a path that
    # finds no crossing in it is at least four times slower than the library says. Against a step
    # of a 400th of the arrival in a window of eight, a step of a 100th moved no path delay of
    # the kit netlist at tt_025C_1v80 by more than 0.15%, and against a 1000th none of the
    # extracted netlist at tt_n40C_1v10 by more than 0.38%.
    variable start 0.05
    variable windowArrivals 4
    variable divisor 100
    variable pathsPerDeck 13

    # Levels before and after the edge, as a fraction of the supply away from the rail
    variable railMargin 0.1
}

# Path list

proc ::actis::paths::read_list {path} {
    variable columns
    set rows [::actis::tsv::read $path $columns {slew load}]
    if {[llength $rows] == 0} {
        error "$path: no paths"
    }
    set lineNumber 1
    set names {}
    set paths {}
    foreach row $rows {
        incr lineNumber
        set name [dict get $row path]
        if {$name in $names} {
            error "$path:$lineNumber: path $name is listed twice"
        }
        lappend names $name
        foreach key {input_edge output_edge} {
            if {[dict get $row $key] ni {rise fall}} {
                error "$path:$lineNumber: $key '[dict get $row $key]' is not rise or fall"
            }
        }
        if {[dict get $row slew] <= 0 || [dict get $row load] <= 0} {
            error "$path:$lineNumber: slew and load must be positive"
        }
        set levels {}
        foreach side [dict get $row sides] {
            if {![regexp {^([A-Za-z_][A-Za-z_0-9]*(?:\[[0-9]+\])?)=([01])$} $side -> port level]} {
                error "$path:$lineNumber: side level '$side' is not PORT=0 or PORT=1"
            }
            if {$port eq [dict get $row input] || [dict exists $levels $port]} {
                error "$path:$lineNumber: port $port is given twice"
            }
            dict set levels $port $level
        }
        dict set row sides $levels
        lappend paths $row
    }
    return $paths
}

# Library facts

# Supply, temperature and name of a written library, from its own header
proc ::actis::paths::library_facts {path} {
    if {![file readable $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set facts {}
    foreach {key pattern} {
        name {\mlibrary\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)}
        supply {\mnom_voltage\s*:\s*([-+0-9.eE]+)\s*;}
        temperature {\mnom_temperature\s*:\s*([-+0-9.eE]+)\s*;}
    } {
        if {![regexp $pattern $text -> value]} {
            error "$path: no $key in the library header"
        }
        dict set facts $key $value
    }
    foreach key {supply temperature} {
        if {![string is double -strict [dict get $facts $key]]} {
            error "$path: $key '[dict get $facts $key]' is not a number"
        }
    }
    return $facts
}

# Netlist, role and corner of a library below build/PLAN/NETLIST/ROLE/CORNER.lib
proc ::actis::paths::library_role {build path} {
    set parts [file split [file normalize $path]]
    set buildParts [file split [file normalize $build]]
    set count [llength $buildParts]
    if {[lrange $parts 0 $count-1] ne $buildParts || [llength $parts] != $count + 3} {
        error "$path: not a library of $build/NETLIST/ROLE/CORNER.lib"
    }
    lassign [lrange $parts $count end] netlist role file
    if {$role ni {lib fitted flat}} {
        error "$path: folder '$role' is not lib, fitted or flat"
    }
    if {[file extension $file] ne ".lib"} {
        error "$path: not a .lib file"
    }
    return [dict create netlist $netlist role [expr {$role eq "lib" ? "direct" : $role}] corner [file rootname $file]]
}

# SPICE netlist of the mapped design

# Node of a Yosys bit: port bits by port name, constants by rail, the rest by number
proc ::actis::paths::Node {bit portNodes} {
    switch -- $bit {
        0 - "0" { return vgnd }
        1 - "1" { return vpwr }
        x - z { error "the mapped design drives a cell pin with '$bit'" }
    }
    if {[dict exists $portNodes $bit]} {
        return [dict get $portNodes $bit]
    }
    return n$bit
}

# Node name of a port bit, as OpenSTA names it (a[0]) and as SPICE can take it (a_0)
proc ::actis::paths::port_node {port} {
    return [string map {[ _ ] {}} $port]
}

# Instances, input nodes and output nodes of the top module of a Yosys JSON netlist
proc ::actis::paths::spice_netlist {jsonFile netlists} {
    variable top
    if {![file readable $jsonFile]} {
        error "$jsonFile: file not found"
    }
    set channel [open $jsonFile r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} design]} {
        error "$jsonFile: not JSON: $design"
    }
    if {![dict exists $design modules $top]} {
        error "$jsonFile: module $top not found"
    }
    set module [dict get $design modules $top]

    # Port bits
    set portNodes {}
    set inputs {}
    set outputs {}
    dict for {name port} [dict get $module ports] {
        set bits [dict get $port bits]
        set index 0
        foreach bit $bits {
            set portName [expr {[llength $bits] > 1 ? "$name\[$index\]" : $name}]
            if {[dict get $port direction] eq "input"} {
                dict set portNodes $bit [port_node $portName]
                dict set inputs $portName [port_node $portName]
            } else {
                dict set outputs $portName $bit
            }
            incr index
        }
    }
    dict for {portName bit} $outputs {
        if {$bit in {0 1}} {
            error "$jsonFile: output $portName is tied to $bit"
        }
        if {![dict exists $portNodes $bit]} {
            dict set portNodes $bit [port_node $portName]
        }
        dict set outputs $portName [Node $bit $portNodes]
    }

    # Instances in the subcircuits' own port order
    set lines {}
    set cells {}
    set number 0
    if {[dict exists $module cells]} {
        foreach {name cell} [dict get $module cells] {
            set type [dict get $cell type]
            if {![dict exists $netlists $type]} {
                error "$jsonFile: cell $name is a $type, which has no netlist"
            }
            set nodes {}
            foreach port [dict get $netlists $type ports] {
                switch -- $port {
                    VPWR - VPB { lappend nodes vpwr }
                    VGND - VNB { lappend nodes vgnd }
                    default {
                        if {![dict exists $cell connections $port]} {
                            error "$jsonFile: cell $name ($type) leaves pin $port unconnected"
                        }
                        set bits [dict get $cell connections $port]
                        if {[llength $bits] != 1} {
                            error "$jsonFile: pin $port of cell $name holds [llength $bits] bits"
                        }
                        lappend nodes [Node [lindex $bits 0] $portNodes]
                    }
                }
            }
            incr number
            lappend lines "x$number [join $nodes { }] $type"
            dict set cells $type 1
        }
    }
    if {[llength $lines] == 0} {
        error "$jsonFile: the mapped design has no cells"
    }
    return [dict create instances $lines inputs $inputs outputs $outputs cells [dict keys $cells]]
}

# OpenSTA

proc ::actis::paths::Port {port} {
    return "\[get_ports {$port}\]"
}

# OpenSTA script that times every path of the list and writes the design's SDF
# With sdf_mode write, the script writes the SDF after the paths; with read, it reads the SDF
# back before them, so the paths are timed on its delays.
proc ::actis::paths::sta_script {library verilog paths sdf {sdfMode write}} {
    variable top
    set lines [list \
        "set_cmd_units -time ns -capacitance pF" \
        "read_liberty [list [file normalize $library]]" \
        "read_verilog [list [file normalize $verilog]]" \
        "link_design $top"]
    if {$sdfMode eq "read"} {
        lappend lines "read_sdf [list [file normalize $sdf]]"
    }
    foreach path $paths {
        set id [dict get $path path]
        lappend lines "puts {actis-paths begin $id}" \
            "set_input_transition [dict get $path slew] \[all_inputs\]" \
            "set_load [dict get $path load] \[all_outputs\]"
        dict for {port level} [dict get $path sides] {
            lappend lines "set_case_analysis $level [Port $port]"
        }
        lappend lines "report_checks -unconstrained -[dict get $path input_edge]_from [Port [dict get $path input]]\
            -[dict get $path output_edge]_to [Port [dict get $path output]] -fields {slew cap input_pins} -digits 6"
        dict for {port level} [dict get $path sides] {
            lappend lines "unset_case_analysis [Port $port]"
        }
        lappend lines "puts {actis-paths end $id}"
    }

    # SDF at the path list's slew and load, all cases released
    if {$sdfMode eq "write"} {
        lappend lines "write_sdf -digits 6 [list [file normalize $sdf]]"
    }
    lappend lines "puts {actis-paths done}"
    return [join $lines \n]
}

# SDF with each unconditional IOPATH ahead of the COND entries of the same pins. OpenSTA writes it
# after them, and its reader lets a later IOPATH without COND replace every conditional delay of
# those pins, which put the slowest side state back on o2bb2ai_1's paths (12.5 to 17.5% slow).
proc ::actis::paths::reorder_sdf {text} {
    set output {}
    set block {}
    set inBlock 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^\s*\(ABSOLUTE\s*$} $line]} {
            lappend output $line
            set inBlock 1
            set block {}
            continue
        }
        if {!$inBlock} {
            lappend output $line
            continue
        }

        # Entries of the block: a COND line with its IOPATH line, or an IOPATH or INTERCONNECT
        # line alone
        if {[regexp {^\s*\(COND } $line]} {
            lappend block [list cond $line]
            continue
        }
        if {[regexp {^\s*\(INTERCONNECT } $line]} {
            lappend block [list plain $line]
            continue
        }
        if {[regexp {^\s*\(IOPATH } $line]} {
            # The IOPATH of a COND closes the COND as well
            set open [expr {[llength $block] && [lindex $block end 0] eq "cond" && [llength [lindex $block end]] == 2}]
            set balance [expr {[regexp -all {\(} $line] - [regexp -all {\)} $line]}]
            if {$open != ($balance == -1) || $balance ni {0 -1}} {
                error "SDF line $lineNumber: [expr {$open ? "a COND entry has no IOPATH" : "an IOPATH closes a COND that is not open"}]"
            }
            if {$open} {
                lset block end [list cond [lindex $block end 1] $line]
            } else {
                lappend block [list plain $line]
            }
            continue
        }
        if {![regexp {^\s*\)\s*$} $line]} {
            error "SDF line $lineNumber: unparsed line in an ABSOLUTE block '[string trim $line]'"
        }

        # Plain entries first, then the conditional ones
        foreach entry $block {
            if {[lindex $entry 0] eq "cond" && [llength $entry] != 3} {
                error "SDF line $lineNumber: a COND entry of this block has no IOPATH"
            }
        }
        foreach kind {plain cond} {
            foreach entry $block {
                if {[lindex $entry 0] eq $kind} {
                    lappend output {*}[lrange $entry 1 end]
                }
            }
        }
        lappend output $line
        set inBlock 0
    }
    return [join $output \n]
}

# One report of report_checks: arrival and stages, or an error that names the path
proc ::actis::paths::ParseReport {id lines} {
    set number {-?[0-9]+\.[0-9]+}
    set rows {}
    set arrival ""
    set start ""
    set end ""
    set inTable 0
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "No paths found.*" [string trim $line]]} {
            error "path $id: OpenSTA finds no path"
        }
        if {[regexp {^Startpoint: (\S+)} $line -> start]} {
            continue
        }
        if {[regexp {^Endpoint: (\S+)} $line -> end]} {
            continue
        }
        if {[regexp {^(Path Group|Path Type):} $line]} {
            continue
        }
        if {[regexp {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $line]} {
            continue
        }
        if {[regexp {^-+$} [string trim $line]]} {
            set inTable [expr {!$inTable}]
            continue
        }
        if {[regexp {^\(Path is unconstrained\)$} [string trim $line]]} {
            continue
        }
        if {!$inTable} {
            error "path $id: unparsed OpenSTA line '$line'"
        }
        if {[regexp "^\\s*($number)\\s+data arrival time\\s*\$" $line -> arrival]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set edgeAt [lsearch -regexp $words {^(\^|v)$}]
        set numbers [lrange $words 0 $edgeAt-1]
        if {$edgeAt < 2 || $edgeAt > 4 || $edgeAt == [llength $words] - 1} {
            error "path $id: unparsed OpenSTA line '$line'"
        }
        foreach word $numbers {
            if {![regexp "^$number\$" $word]} {
                error "path $id: unparsed OpenSTA line '$line'"
            }
        }
        set description [join [lrange $words $edgeAt+1 end]]
        set row [dict create edge [expr {[lindex $words $edgeAt] eq "^" ? "rise" : "fall"}] description $description \
            cap "" slew "" delay "" time ""]
        foreach key [lrange {cap slew delay time} end-[expr {$edgeAt - 1}] end] value $numbers {
            dict set row $key $value
        }
        lappend rows $row
    }
    if {$arrival eq ""} {
        error "path $id: OpenSTA gives no data arrival time"
    }
    return [dict create arrival $arrival start $start end $end rows $rows]
}

# Reports of every path in OpenSTA's output
proc ::actis::paths::parse_sta {text paths} {
    set reports {}
    set id ""
    set lines {}
    set done 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {(?i)\m(warning|error)\M} $line]} {
            error "OpenSTA line $lineNumber: [string trim $line]"
        }
        if {[regexp {^actis-paths begin (\S+)$} $line -> id]} {
            set lines {}
            continue
        }
        if {[regexp {^actis-paths end (\S+)$} $line -> ended]} {
            if {$ended ne $id} {
                error "OpenSTA line $lineNumber: report of $ended ends inside that of $id"
            }
            dict set reports $id [ParseReport $id $lines]
            set id ""
            continue
        }
        if {$line eq "actis-paths done"} {
            set done 1
            continue
        }
        if {$id ne ""} {
            lappend lines $line
        } elseif {[string trim $line] ne ""} {
            error "OpenSTA line $lineNumber: unparsed line '$line'"
        }
    }
    if {$id ne ""} {
        error "OpenSTA's report of path $id has no end"
    }
    if {!$done} {
        error "OpenSTA did not reach the end of its script"
    }

    # Every path, timed from its input to its output on the named edges
    foreach path $paths {
        set id [dict get $path path]
        if {![dict exists $reports $id]} {
            error "path $id: OpenSTA gives no report"
        }
        set report [dict get $reports $id]
        set first [lindex [lmap row [dict get $report rows] {expr {[string match "* (in)" [dict get $row description]] ? $row : [continue]}}] 0]
        set last [lindex [dict get $report rows] end]
        if {[dict get $report start] ne [dict get $path input] || [dict get $report end] ne [dict get $path output]} {
            error "path $id: OpenSTA times [dict get $report start] to [dict get $report end]"
        }
        if {$first eq "" || [dict get $first edge] ne [dict get $path input_edge]
                || [dict get $last edge] ne [dict get $path output_edge]
                || [dict get $last description] ne "[dict get $path output] (out)"} {
            error "path $id: OpenSTA's path does not run from [dict get $path input] [dict get $path input_edge]\
                to [dict get $path output] [dict get $path output_edge]"
        }
    }
    return $reports
}

# Stages of a report: cell, input pin, output pin, edges, input slew, load and delay
proc ::actis::paths::stage_rows {report} {
    set stages {}
    set input ""
    foreach row [dict get $report rows] {
        if {![regexp {^(\S+)/(\S+) \((\S+)\)$} [dict get $row description] -> instance pin cell]} {
            continue
        }
        if {[dict get $row cap] eq ""} {
            set input [dict create instance $instance pin $pin edge [dict get $row edge] slew [dict get $row slew]]
            continue
        }
        if {$input eq "" || [dict get $input instance] ne $instance} {
            error "stage $instance/$pin has no input pin before it"
        }
        lappend stages [dict create cell $cell instance $instance related_pin [dict get $input pin] pin $pin \
            input_edge [dict get $input edge] output_edge [dict get $row edge] slew [dict get $input slew] \
            load [dict get $row cap] delay [dict get $row delay]]
        set input ""
    }
    return $stages
}

# ngspice

# Deck of some paths of one library
proc ::actis::paths::render_deck {context paths} {
    variable start
    variable windowArrivals
    variable divisor
    set vdd [dict get $context supply]
    set header [dict get $context header]

    # Input sources start low
    set sources {}
    dict for {port node} [dict get $context inputs] {
        lappend sources "v$node $node 0 pwl(0 0 1 0)"
    }
    set loads {}
    set loadNames {}
    set index 0
    dict for {port node} [dict get $context outputs] {
        lappend loads "cload[incr index] $node 0 [Number [expr {[dict get [lindex $paths 0] load] * 1e-12}]]"
        lappend loadNames cload$index
    }

    # Blocks of the paths
    set blocks {}
    foreach path $paths {
        set id [dict get $path path]
        set edge [dict get $path input_edge]
        set outEdge [dict get $path output_edge]
        set arrival [expr {[dict get $context arrivals $id] * 1e-9}]
        if {$arrival <= 0} {
            error "path $id: OpenSTA's arrival [dict get $context arrivals $id] ns is not positive"
        }
        set ramp [expr {[dict get $path slew] * 1e-9 * [::actis::liberty_read::ramp_full_swing $header $edge]}]
        set t1 [expr {$start * 1e-9}]
        set stop [expr {$t1 + $ramp + $windowArrivals * $arrival}]
        set step [expr {$arrival / $divisor}]
        set alters [lmap name $loadNames {string cat "alter $name c=" [Number [expr {[dict get $path load] * 1e-12}]]}]
        dict for {port node} [dict get $context inputs] {
            if {$port eq [dict get $path input]} {
                lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
                lappend alters "alter @v$node\[pwl\] = \[ 0 [Number $from] [Number $t1] [Number $from] [Number [expr {$t1 + $ramp}]] [Number $to] \]"
            } elseif {[dict exists $path sides $port]} {
                set level [expr {[dict get $path sides $port] ? $vdd : 0.0}]
                lappend alters "alter @v$node\[pwl\] = \[ 0 [Number $level] 1 [Number $level] \]"
            } else {
                error "path $id: input $port of the mapped design has no level"
            }
        }
        set values [dict create \
            ID $id \
            ALTERS [join $alters \n] \
            VDD [Number $vdd] \
            TEMP [Number [dict get $context temperature]] \
            STEP [Number $step] \
            TSTOP [Number $stop] \
            T_END [Number [expr {$stop - $step}]] \
            T1 [Number $t1] \
            T_SAMPLE [Number [expr {$t1 / 2.0}]] \
            IN_NODE [port_node [dict get $path input]] \
            OUT_NODE [dict get $context outputs [dict get $path output]] \
            EDGE $edge \
            VIN [Number [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]] \
            VOUT [Number [expr {$vdd * [dict get $header output_threshold_pct_$outEdge] / 100.0}]]]
        lappend blocks [::actis::deck::Fill path_point.sp [::actis::deck::template path_point.sp] $values]
    }

    set values [dict create \
        LIBRARY [dict get $context library_name] \
        NETLIST [dict get $context netlist] \
        MODELS [dict get $context models] \
        INCLUDES [join [lmap file [dict get $context includes] {string cat ".include \"$file\""}] \n] \
        VDD [Number $vdd] \
        INPUT_SOURCES [join $sources \n] \
        INSTANCES [join [dict get $context instances] \n] \
        LOADS [join $loads \n] \
        PATHS [join $blocks \n]]
    return [::actis::deck::Fill path.sp [::actis::deck::template path.sp] $values]
}

proc ::actis::paths::Number {value} {
    return [format %.9g $value]
}

# Measured delay of one path in ns, or an error naming what is wrong
proc ::actis::paths::judge_path {path values supply temperature} {
    variable railMargin
    variable windowArrivals
    set id [dict get $path path]
    foreach key {temper supply before after delay} {
        if {![dict exists $values $key] || [dict get $values $key] eq ""} {
            error "path $id: ngspice gives no $key[expr {$key eq "delay" ? ", so the output does not cross its threshold within $windowArrivals of OpenSTA's arrivals" : ""}]"
        }
        if {![::actis::tsv::is_number [dict get $values $key]]} {
            error "path $id: ngspice's $key '[dict get $values $key]' is not a number"
        }
    }
    if {abs([dict get $values temper] - $temperature) > 0.01} {
        error "path $id: ngspice ran at [dict get $values temper] C, not $temperature C"
    }
    if {abs([dict get $values supply] - $supply) > 1e-3} {
        error "path $id: ngspice's supply is [dict get $values supply] V, not $supply V"
    }

    # Levels before and after, and a second crossing
    set rise [expr {[dict get $path output_edge] eq "rise"}]
    set margin [expr {$railMargin * $supply}]
    set before [dict get $values before]
    set after [dict get $values after]
    if {($rise && ($before > $margin || $after < $supply - $margin))
            || (!$rise && ($before < $supply - $margin || $after > $margin))} {
        error "path $id: the output goes from [format %.3f $before] V to [format %.3f $after] V, which is no full\
            [dict get $path output_edge]"
    }
    if {[dict exists $values second] && [dict get $values second] ne ""} {
        error "path $id: the output glitches, crossing its threshold again at [dict get $values second] s"
    }
    set delay [expr {[dict get $values delay] * 1e9}]
    if {$delay <= 0} {
        error "path $id: ngspice's delay [format %.6g $delay] ns is not positive"
    }
    return $delay
}

# The gate

# Worst row by the size of its error; rows are dicts with error_pct
proc ::actis::paths::worst {rows} {
    set worst ""
    foreach row $rows {
        if {$worst eq "" || abs([dict get $row error_pct]) > abs([dict get $worst error_pct])} {
            set worst $row
        }
    }
    return $worst
}

# Verdict of one path: pass when |STA - ngspice| / ngspice is at most the bound
proc ::actis::paths::gate {sta spice} {
    variable bound
    foreach value [list $sta $spice] {
        if {![::actis::tsv::is_number $value]} {
            error "path delay '$value' is not a number"
        }
    }
    if {$spice <= 0} {
        error "ngspice's path delay $spice is not positive"
    }
    set error [expr {($sta - $spice) / $spice}]
    return [list [expr {100.0 * $error}] [expr {abs($error) <= $bound ? "pass" : "miss"}]]
}

# One library: mapping, OpenSTA and the decks of its paths
proc ::actis::paths::prepare {setup library paths folder} {
    set role [library_role [dict get $setup build] $library]
    set facts [library_facts $library]
    set name [dict get $role netlist]_[dict get $role role]_[dict get $role corner]
    set work [file join $folder $name]
    file mkdir $work

    # Mapping
    if {[info commands ::actis::map::map_library] eq ""} {
        variable here
        source [file join $here synth map.tcl]
    }
    set mapped [::actis::map::map_library $library $work]
    if {[dict get $mapped status] ne "PASS"} {
        error "$library: Yosys does not map the design: [dict get $mapped reason]"
    }
    set netlists [::actis::netlists $setup [dict get $role netlist]]
    set design [spice_netlist [file rootname [dict get $mapped netlist]].json $netlists]

    # OpenSTA on the Liberty, writing the SDF
    set sdf [file join $work adder_mux.sdf]
    set reports [RunSta [file join $work sta] [sta_script $library [dict get $mapped netlist] $paths $sdf] $paths $library]
    if {![file exists $sdf]} {
        error "$library: OpenSTA wrote no SDF"
    }

    # The SDF read back and timed again
    set channel [open $sdf r]
    set text [read $channel]
    close $channel
    if {[catch {reorder_sdf $text} reordered]} {
        error "$sdf: $reordered"
    }
    set channel [open $sdf w]
    puts -nonewline $channel $reordered
    close $channel
    set sdfReports [RunSta [file join $work sta_sdf] [sta_script $library [dict get $mapped netlist] $paths $sdf read] $paths $sdf]

    set plan [dict get $setup plan]
    return [dict create name $name library [file normalize $library] library_name [dict get $facts name] \
        netlist [dict get $role netlist] role [dict get $role role] corner [dict get $role corner] \
        supply [dict get $facts supply] temperature [dict get $facts temperature] \
        header [dict get $setup facts header] \
        models [::actis::kit::section [dict get $setup model] [dict get $plan process] absolute] \
        includes [lsort -unique [lmap cell [dict get $design cells] {dict get $netlists $cell file}]] \
        instances [dict get $design instances] inputs [dict get $design inputs] outputs [dict get $design outputs] \
        arrivals [dict map {id report} $reports {dict get $report arrival}] reports $reports \
        sdf_arrivals [dict map {id report} $sdfReports {dict get $report arrival}] \
        verilog [file normalize [dict get $mapped netlist]] sdf [file normalize $sdf] cells [dict get $mapped total]]
}

# Reports of one OpenSTA script, kept beside its log
proc ::actis::paths::RunSta {stem script paths what} {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA (sta) is not on PATH"
    }
    set channel [open $stem.tcl w]
    puts $channel $script
    close $channel
    set status [catch {exec sta -no_init -no_splash -exit $stem.tcl 2>@1} output]
    set channel [open $stem.log w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "$what: OpenSTA failed: [string trim $output]"
    }
    if {[catch {parse_sta $output $paths} reports]} {
        error "$what: $reports"
    }
    return $reports
}

# Share of the mapped instances that lie on a timed path
proc ::actis::paths::Covered {context} {
    set instances {}
    dict for {id report} [dict get $context reports] {
        foreach stage [stage_rows $report] {
            dict set instances [dict get $stage instance] 1
        }
    }
    return [dict size $instances]
}

proc ::actis::paths::run {setup libraries jobs} {
    variable listFile
    variable resultColumns
    variable pathsPerDeck
    if {[llength $libraries] == 0} {
        error "check-paths: no library given"
    }
    set paths [read_list $listFile]
    set folder [file join [dict get $setup build] paths]
    file mkdir $folder

    # OpenSTA on every library, then its decks
    set contexts {}
    set jobsList {}
    set chunks {}
    foreach library $libraries {
        set context [prepare $setup $library $paths $folder]
        if {[dict exists $contexts [dict get $context name]]} {
            error "check-paths: library $library is given twice"
        }
        dict set contexts [dict get $context name] $context
        for {set first 0} {$first < [llength $paths]} {incr first $pathsPerDeck} {
            set chunk [lrange $paths $first [expr {$first + $pathsPerDeck - 1}]]
            set jobId [dict get $context name]/$first
            lappend jobsList [list $jobId [render_deck $context $chunk]]
            dict set chunks $jobId [list [dict get $context name] $chunk]
        }
    }
    set cpuBefore $::actis::pool::cpuSeconds
    set started [clock milliseconds]
    set results [::actis::pool::run $jobsList $jobs [file join $folder run]]

    # Judge every path
    set rows {}
    set failures {}
    set judged {}
    dict for {jobId chunk} $chunks {
        lassign $chunk name chunkPaths
        set context [dict get $contexts $name]
        set result [dict get $results $jobId]
        set parsed [::actis::deck::parse_output [dict get $result stdout] [dict get $result stderr]]
        set runError ""
        if {[dict get $result exit] ne "0"} {
            set runError "ngspice exited with [dict get $result exit]"
        } elseif {[llength [dict get $parsed errors]]} {
            set runError "ngspice: [lindex [dict get $parsed errors] 0]"
        }
        foreach path $chunkPaths {
            set id [dict get $path path]
            set sta [dict get $context arrivals $id]
            set fields [list [dict get $context library_name] [dict get $context netlist] [dict get $context role] \
                [dict get $context corner] $id [dict get $path input] [dict get $path input_edge] \
                [dict get $path output] [dict get $path output_edge] $sta]
            set values [expr {[dict exists $parsed points $id] ? [dict get $parsed points $id] : {}}]
            if {$runError ne "" || [catch {judge_path $path $values [dict get $context supply] [dict get $context temperature]} spice]} {
                set reason [expr {$runError ne "" ? "$runError" : $spice}]
                lappend failures "[dict get $context corner] ([dict get $context netlist] [dict get $context role]): $reason"
                lappend rows [concat $fields [list - - [dict get $context sdf_arrivals $id] - failed $reason]]
                continue
            }
            # The Liberty and the SDF read back are held to the same bound
            set sdfArrival [dict get $context sdf_arrivals $id]
            lassign [gate $sta $spice] errorPct verdict
            lassign [gate $sdfArrival $spice] sdfErrorPct sdfVerdict
            if {$sdfVerdict eq "miss"} {
                set verdict miss
            }
            lappend rows [concat $fields [list [format %.6g $spice] [format %.3f $errorPct] $sdfArrival [format %.3f $sdfErrorPct] $verdict -]]
            lappend judged [dict create library $name \
                name "[dict get $context netlist] [dict get $context role] [dict get $context corner] $id" \
                error_pct [expr {abs($sdfErrorPct) > abs($errorPct) ? $sdfErrorPct : $errorPct}] verdict $verdict]
        }
    }
    ::actis::tsv::write [file join $folder paths.tsv] $resultColumns $rows

    # SDF list for the reading check
    set sdfRows {}
    dict for {name context} $contexts {
        lappend sdfRows [list [dict get $context sdf] [dict get $context verilog] [dict get $context library]]
    }
    ::actis::tsv::write [file join $folder sdf.tsv] {sdf verilog liberty} $sdfRows

    # Summary per library
    dict for {name context} $contexts {
        set own [lmap row $judged {expr {[dict get $row library] eq $name ? $row : [continue]}}]
        set worstRow [worst $own]
        puts "actis check-paths [dict get $context netlist] [dict get $context role] [dict get $context corner]:\
            [llength $own] of [llength $paths] paths judged on [dict get $context cells] cells\
            ([Covered $context] on a timed path)[expr {$worstRow eq "" ? "" : [format {, worst %+.2f%% (%s)} [dict get $worstRow error_pct] [lindex [dict get $worstRow name] end]]}]"
    }
    set worstRow [worst $judged]
    puts "actis check-paths: [llength $judged] path runs judged, [llength $jobsList] decks,\
        [format %.1f [expr {$::actis::pool::cpuSeconds - $cpuBefore}]] s of ngspice CPU time\
        ([format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall on $jobs processes)"

    # Verdict
    set misses [lmap row $judged {expr {[dict get $row verdict] eq "miss" ? "[dict get $row name] [format %+.2f%% [dict get $row error_pct]]" : [continue]}}]
    if {[llength $failures] || [llength $misses]} {
        error "check-paths: [llength $failures] path runs failed and [llength $misses] missed the bound of 10%:\n  [join [concat $failures $misses] "\n  "]"
    }
    if {$worstRow eq ""} {
        error "check-paths: no path was judged"
    }
    puts "actis check-paths: pass, worst [format %+.2f%% [dict get $worstRow error_pct]] ([dict get $worstRow name]), bound 10%"
    return [dict create rows $rows worst $worstRow]
}
