# CharLib beside ACTIS, with its configuration from our header facts, its runs and the comparison

namespace eval ::actis::peer {
    namespace export subset grid settings function wrapped_netlist config configs run \
        charlib_view compare summary report
    # Supply ports that CharLib drives, and the body ports that the wrapper ties to them
    variable supplies {VPWR VGND}
    variable bodies {VNB VGND VPB VPWR}
}

# First, middle and last value of an index axis
proc ::actis::peer::subset {axis} {
    if {[llength $axis] == 0} {
        error "index axis is empty"
    }
    set picked {}
    foreach position [list 0 [expr {([llength $axis] - 1) / 2}] [expr {[llength $axis] - 1}]] {
        if {$position ni $picked} {
            lappend picked $position
        }
    }
    return [lmap position $picked {lindex $axis $position}]
}

# 3 x 3 grid of one cell, from the plan's grid or else the kit header's
proc ::actis::peer::grid {plan cell cellFacts} {
    set full [::actis::characterise::cell_grid $plan $cell $cellFacts]
    return [dict create index_1 [subset [dict get $full index_1]] index_2 [subset [dict get $full index_2]]]
}

proc ::actis::peer::Fact {header name} {
    if {![dict exists $header $name]} {
        error "header fact $name is missing"
    }
    return [dict get $header $name]
}

# CharLib's thresholds, units and ramp factor from the header facts of the kit's nominal
# Liberty. CharLib takes one delay threshold an edge for input and output alike, and one pair of
# slew thresholds and one ramp for both edges, so the header must agree with that.
proc ::actis::peer::settings {header} {
    foreach edge {rise fall} {
        set input [Fact $header input_threshold_pct_$edge]
        set output [Fact $header output_threshold_pct_$edge]
        if {$input != $output} {
            error "header: input_threshold_pct_$edge $input differs from output_threshold_pct_$edge $output, and CharLib has one delay threshold an edge"
        }
    }
    foreach bound {lower upper} {
        set rise [Fact $header slew_${bound}_threshold_pct_rise]
        set fall [Fact $header slew_${bound}_threshold_pct_fall]
        if {$rise != $fall} {
            error "header: slew_${bound}_threshold_pct_rise $rise differs from slew_${bound}_threshold_pct_fall $fall, and CharLib has one pair of slew thresholds"
        }
    }
    Fact $header slew_derate_from_library
    Fact $header driver_waveform
    set ramp [::actis::liberty_read::ramp_full_swing $header rise]
    if {abs([::actis::liberty_read::ramp_full_swing $header fall] - $ramp) > 1e-9 * $ramp} {
        error "header: the rising and falling ramps differ, and CharLib drives one ramp for both"
    }

    set time [Fact $header time_unit]
    if {![regexp {^1([munpf]?s)$} $time -> timeUnit]} {
        error "header: time_unit '$time' is not 1 and a unit of seconds"
    }
    lassign [Fact $header capacitive_load_unit] scale capacitanceUnit
    if {$scale != 1 || ![regexp -nocase {^[munpf]f$} $capacitanceUnit]} {
        error "header: capacitive_load_unit '$scale $capacitanceUnit' is not 1 and a unit of farads"
    }
    return [dict create \
        low [expr {[dict get $header slew_lower_threshold_pct_rise] / 100.0}] \
        high [expr {[dict get $header slew_upper_threshold_pct_rise] / 100.0}] \
        low_to_high [expr {[dict get $header input_threshold_pct_rise] / 100.0}] \
        high_to_low [expr {[dict get $header input_threshold_pct_fall] / 100.0}] \
        ramp $ramp \
        derate [dict get $header slew_derate_from_library] \
        time $timeUnit \
        capacitance "[string tolower [string index $capacitanceUnit 0]]F"]
}

# Liberty function in CharLib's Verilog syntax
proc ::actis::peer::function {text} {
    set expression [string map {! ~ + | * &} $text]
    if {[regexp {[\w)]\s+[\w(~]} $expression]} {
        error "function '$text' joins terms by a space, which CharLib does not read"
    }
    if {![regexp {^[\w\s~&|^()]+$} $expression]} {
        error "function '$text' holds an operator that CharLib does not read"
    }
    # CharLib evaluates a function as Python with ~ read as "not", which binds looser than & and
    # |, so a negated pin goes in parentheses, and a negated group is refused
    if {[regexp {~\s*\(} $expression]} {
        error "function '$text' negates a group, which CharLib cannot evaluate"
    }
    set expression [regsub -all {~(\w+)} [regsub -all {\s+} $expression ""] {(~\1)}]
    return [regsub -all {\(\((~\w+)\)\)} $expression {(\1)}]
}

# Netlist that CharLib can drive: a wrapper first, which ties the body ports to the supplies,
# then the cell's own subcircuit. CharLib takes the first .subckt line that holds the cell's
# name, and it ties every port that is not an input, output or supply to one floating node.
proc ::actis::peer::wrapped_netlist {kitNetlist cell inputs outputs target} {
    variable supplies
    variable bodies
    set channel [open [dict get $kitNetlist file] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set block [lrange $lines [lsearch -regexp $lines {(?i)^\s*\.subckt\s}] end]

    set outer {}
    set connections {}
    foreach port [dict get $kitNetlist ports] {
        if {$port in $inputs || $port in $outputs || $port in $supplies} {
            lappend outer $port
            lappend connections $port
        } elseif {[dict exists $bodies $port]} {
            lappend connections [dict get $bodies $port]
        } else {
            error "cell $cell: port $port is neither a pin, a supply nor a body"
        }
    }
    foreach port [concat $inputs $outputs $supplies] {
        if {$port ni $outer} {
            error "cell $cell: the kit netlist has no port $port"
        }
    }

    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel "* $cell with its bodies tied to the supplies, for CharLib"
    puts $channel ".subckt ${cell}_tied [join $outer]"
    puts $channel "Xcell [join $connections] $cell"
    puts $channel ".ends"
    puts $channel [join $block \n]
    close $channel
    return $target
}

proc ::actis::peer::Yaml {value} {
    if {[string is double -strict $value]} {
        return $value
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

proc ::actis::peer::YamlList {values} {
    return "\[[join [lmap value $values {Yaml $value}] {, }]\]"
}

# CharLib's configuration of one cell at one corner, as YAML text. Slews go in as the time of
# CharLib's full-swing ramp, loads as they are.
proc ::actis::peer::config {settings cellFacts cell corner grid files} {
    variable supplies
    set inputs {}
    set outputs {}
    set functions {}
    dict for {pin facts} [dict get $cellFacts pins] {
        switch -- [dict get $facts direction] {
            input { lappend inputs $pin }
            output {
                if {[dict exists $facts three_state]} {
                    error "cell $cell: output $pin is three-state, which CharLib does not characterise"
                }
                if {![dict exists $facts function]} {
                    error "cell $cell: output $pin has no function"
                }
                lappend outputs $pin
                lappend functions "$pin=[function [dict get $facts function]]"
            }
            default { error "cell $cell: pin $pin is [dict get $facts direction]" }
        }
    }
    foreach path [concat [dict get $files models] [list [dict get $files netlist]]] {
        if {[regexp {\s} $path]} {
            error "CharLib splits a model line at spaces, so the path '$path' cannot be given"
        }
    }
    set slews [lmap slew [dict get $grid index_1] {format %.9g [expr {$slew * [dict get $settings ramp]}]}]
    set loads [lmap load [dict get $grid index_2] {format %.9g $load}]
    lassign $supplies vdd vss

    set lines {}
    lappend lines "# CharLib run of $cell at [dict get $corner name], written by tools/peer.tcl from the kit's header facts"
    lappend lines settings:
    lappend lines "  lib_name: [Yaml [dict get $files library]]"
    lappend lines "  simulator: ngspice-shared"
    lappend lines "  results_dir: [Yaml [dict get $files results]]"
    lappend lines "  units:"
    lappend lines "    time: [dict get $settings time]"
    lappend lines "    voltage: V"
    lappend lines "    capacitive_load: [dict get $settings capacitance]"
    lappend lines "  named_nodes:"
    lappend lines "    vdd: {name: $vdd, voltage: [dict get $corner supply]}"
    lappend lines "    vss: {name: $vss, voltage: 0}"
    lappend lines "  logic_thresholds:"
    foreach key {low high low_to_high high_to_low} {
        lappend lines "    $key: [dict get $settings $key]"
    }
    lappend lines "  temperature: [dict get $corner temperature]"
    lappend lines cells:
    lappend lines "  $cell:"
    lappend lines "    netlist: [Yaml [dict get $files netlist]]"
    lappend lines "    models: [YamlList [dict get $files models]]"
    lappend lines "    inputs: [YamlList $inputs]"
    lappend lines "    outputs: [YamlList $outputs]"
    lappend lines "    functions: [YamlList $functions]"
    lappend lines "    slews: [YamlList $slews]"
    lappend lines "    loads: [YamlList $loads]"
    return [join $lines \n]\n
}

# Model section, wrapped netlists and one configuration a cell of the kit netlist at one corner,
# each in its own folder below folder/CORNER. Returns {cell folder ...} in the plan's order.
proc ::actis::peer::configs {setup corner folder} {
    set plan [dict get $setup plan]
    set header [dict get $setup facts header]
    set settings [settings $header]
    set corner [::actis::plan::parse_corner $corner]

    set models [file normalize [file join $folder models_[dict get $plan process].spice]]
    file mkdir $folder
    set channel [open $models w]
    puts $channel "* Section [dict get $plan process] of [dict get $plan model], each file named in full"
    puts $channel [::actis::kit::section [dict get $setup model] [dict get $plan process] absolute]
    close $channel

    set kitSpice [::actis::kit::spice_file [dict get $plan kit]]
    set folders {}
    foreach cell [::actis::plan::cells_of $plan kit] {
        set cellFacts [dict get $setup facts cells $cell]
        set cellFolder [file normalize [file join $folder [dict get $corner name] $cell]]
        set kitNetlist [::actis::characterise::kit_netlist $kitSpice $cell [file join $folder netlist kit]]
        set pins [dict get $cellFacts pins]
        set inputs [dict keys [dict filter $pins script {pin facts} {expr {[dict get $facts direction] eq "input"}}]]
        set outputs [dict keys [dict filter $pins script {pin facts} {expr {[dict get $facts direction] eq "output"}}]]
        set netlist [wrapped_netlist $kitNetlist $cell $inputs $outputs [file join $folder netlist $cell.spice]]
        set files [dict create models [list $models] netlist [file normalize $netlist] \
            results $cellFolder library charlib_[dict get $corner name]_$cell]
        set text [config $settings $cellFacts $cell $corner [grid $plan $cell $cellFacts] $files]
        file delete -force $cellFolder
        file mkdir $cellFolder
        set channel [open [file join $cellFolder config.yml] w]
        puts -nonewline $channel $text
        close $channel
        lappend folders $cell $cellFolder
    }
    return $folders
}

# Runs CharLib once a cell, each in its own process, and writes run.tsv beside the folders.
# A run that fails is reported with the last line CharLib wrote to stderr, which is its own error.
# Returns the failures as {corner cell error ...}.
proc ::actis::peer::run {python wrapper corner folders} {
    set rows {}
    set failures {}
    foreach {cell cellFolder} $folders {
        set library [file join $cellFolder charlib_${corner}_$cell.lib]
        file delete $library
        set status [catch {
            exec env PYTHONHASHSEED=0 MPLBACKEND=Agg time -f "%U %S" -o [file join $cellFolder usage.txt] \
                $python $wrapper run $cellFolder >[file join $cellFolder stdout.txt] 2>[file join $cellFolder stderr.txt]
        } execError]
        set error ""
        if {$status} {
            set error [LastLine [file join $cellFolder stderr.txt] $execError]
        } elseif {![file readable $library]} {
            set error "CharLib wrote no $library"
        }
        if {$error ne ""} {
            puts "actis peer: CharLib failed on $cell at $corner: $error"
            lappend failures $corner $cell $error
            continue
        }
        set channel [open [file join $cellFolder usage.txt] r]
        set usage [string trim [lindex [split [string trim [read $channel]] \n] end]]
        close $channel
        lassign $usage user system
        set channel [open [file join $cellFolder stdout.txt] r]
        set transients [regexp -all -line {^Running delay } [read $channel]]
        close $channel
        set cpu [expr {$user + $system}]
        puts [format "actis peer: %s at %s, %d transients, %.1f s CPU" $cell $corner $transients $cpu]
        lappend rows [list $corner $cell $transients [format %.2f $cpu]]
    }
    ::actis::tsv::write [file join [file dirname [lindex $folders 1]] run.tsv] {corner cell transients cpu_s} $rows
    return $failures
}

# Last line of CharLib's stderr, or the error of the command where CharLib wrote none
proc ::actis::peer::LastLine {path otherwise} {
    if {![file readable $path]} {
        return $otherwise
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    for {set index [expr {[llength $lines] - 1}]} {$index >= 0} {incr index -1} {
        if {[string trim [lindex $lines $index]] ne ""} {
            return [string trim [lindex $lines $index]]
        }
    }
    return $otherwise
}

# CharLib's tables in our terms: slews back from its ramp time to Liberty slews, and
# transitions from its time between the slew thresholds to Liberty transitions by the derate
proc ::actis::peer::charlib_view {tables settings} {
    set ramp [dict get $settings ramp]
    set derate [dict get $settings derate]
    return [dict map {key table} $tables {
        dict set table index_1 [lmap slew [dict get $table index_1] {expr {$slew / $ramp}}]
        if {[string match *_transition [lindex $key end]]} {
            dict set table values [lmap row [dict get $table values] {lmap value $row {expr {$value / $derate}}}]
        }
        set table
    }]
}

proc ::actis::peer::Position {axis value} {
    set index 0
    foreach entry $axis {
        if {abs($entry - $value) <= 1e-6 * max(abs($entry), abs($value))} {
            return $index
        }
        incr index
    }
    return -1
}

# Entries of a peer table against a reference table at the index values both hold, as
# {slew load reference peer percent}, percent signed and positive where the peer is the larger.
# A peer entry whose index the reference lacks is passed over.
proc ::actis::peer::compare {reference peer} {
    foreach table [list $reference $peer] what {reference peer} {
        foreach key {index_1 index_2 values} {
            if {![dict exists $table $key]} {
                error "$what table has no $key"
            }
        }
        if {[llength [dict get $table values]] != [llength [dict get $table index_1]]} {
            error "$what table has [llength [dict get $table values]] rows for [llength [dict get $table index_1]] slews"
        }
        foreach row [dict get $table values] {
            if {[llength $row] != [llength [dict get $table index_2]]} {
                error "$what table has a row of [llength $row] values for [llength [dict get $table index_2]] loads"
            }
            foreach value $row {
                if {![::actis::tsv::is_number $value]} {
                    error "$what table value '$value' is not a number"
                }
            }
        }
    }
    set entries {}
    foreach slew [dict get $peer index_1] peerRow [dict get $peer values] {
        set row [Position [dict get $reference index_1] $slew]
        if {$row < 0} {
            continue
        }
        foreach load [dict get $peer index_2] value $peerRow {
            set column [Position [dict get $reference index_2] $load]
            if {$column < 0} {
                continue
            }
            set base [lindex [dict get $reference values] $row $column]
            if {$base == 0} {
                error "reference entry at slew $slew and load $load is zero, so it has no percent difference"
            }
            lappend entries [list $slew $load $base $value [expr {100.0 * ($value - $base) / abs($base)}]]
        }
    }
    return $entries
}

# Median and worst of compared entries: {count median worst worstEntry}, the worst being the
# entry of the largest magnitude, kept with its sign
proc ::actis::peer::summary {entries} {
    if {[llength $entries] == 0} {
        error "no entries to summarise"
    }
    set percents [lsort -real [lmap entry $entries {lindex $entry 4}]]
    set count [llength $percents]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $percents $middle]
    } else {
        set median [expr {([lindex $percents $middle-1] + [lindex $percents $middle]) / 2.0}]
    }
    set worst [lindex $entries 0]
    foreach entry $entries {
        if {abs([lindex $entry 4]) > abs([lindex $worst 4])} {
            set worst $entry
        }
    }
    return [list $count $median [lindex $worst 4] $worst]
}

proc ::actis::peer::Percent {value} {
    return [format %+.2f%% $value]
}

proc ::actis::peer::Worst {summary} {
    lassign [lindex $summary 3] slew load reference peer
    set difference [format %+.1f [expr {($peer - $reference) * 1e3}]]
    return "[Percent [lindex $summary 2]] ($difference ps) at [format %.4g $slew] ns, [format %.4g [expr {$load * 1e3}]] fF"
}

# CPU seconds a transient of the last characterise run, or a note where the cache served it all
proc ::actis::peer::ActisCpu {build} {
    set path [file join $build kit direct progress.tsv]
    set rows [::actis::tsv::read $path {stage points_done points_total transients cpu_s failed final} {transients cpu_s}]
    if {[llength $rows] == 0} {
        error "$path: no stage"
    }
    return [list [dict get [lindex $rows end] transients] [dict get [lindex $rows end] cpu_s]]
}

# The report of make peer, as Markdown text
proc ::actis::peer::report {setup corners folder command} {
    set plan [dict get $setup plan]
    set settings [settings [dict get $setup facts header]]
    if {[dict get $settings time] ne "ns" || [dict get $settings capacitance] ne "pF"} {
        error "the report reads tables in ns and pF, and the header gives [dict get $settings time] and [dict get $settings capacitance]"
    }
    set cells [::actis::plan::cells_of $plan kit]
    set kit [dict get $plan kit]
    set build [dict get $setup build]

    set lines {}
    lappend lines "# CharLib beside ACTIS" ""
    lappend lines "Generated by `$command` after `make peer`, from the CharLib runs in `$folder` and the libraries of `[dict get $plan name]` in `$build/kit/lib`." ""
    lappend lines "CharLib 1.0.0 ran on PySpice 1.5 with the wrapper `peer/charlib_measures.py`, one process a cell and corner, on the kit netlist with its bodies tied to the supplies. Each cell ran on a 3 x 3 grid, the first, middle and last slew and load of its grid in the plan. Slews were given to CharLib as its full-swing ramp time, [format %.4g [dict get $settings ramp]] times the Liberty slew, and its transitions were divided by the derate ([dict get $settings derate]) before they were compared." ""
    lappend lines "Every figure is the signed difference of CharLib from the reference, in percent of the reference's magnitude, so a positive figure means CharLib is the slower. ACTIS is the direct table of the plan's own run. The kit is its shipped table, read for this comparison only, at the entries whose slew and load the kit's 7 x 7 grid holds." ""

    set cpuRows {}
    foreach corner $corners {
        set actisTables [::actis::liberty_read::cell_tables [file join $build kit lib $corner.lib] $cells]
        set ships [::actis::liberty_read::kit_ships $kit $corner]
        if {$ships} {
            set kitTables [::actis::liberty_read::cell_tables [::actis::liberty_read::kit_liberty $kit $corner] $cells]
        }
        lappend lines "## $corner" ""
        if {$ships} {
            lappend lines "| Cell | Arc | Table | ACTIS entries | ACTIS median | ACTIS worst | Kit entries | Kit median | Kit worst |"
            lappend lines "|---|---|---|---|---|---|---|---|---|"
        } else {
            lappend lines "| Cell | Arc | Table | ACTIS entries | ACTIS median | ACTIS worst |"
            lappend lines "|---|---|---|---|---|---|"
        }
        set runs {}
        foreach row [::actis::tsv::read [file join $folder $corner run.tsv] {corner cell transients cpu_s} {transients cpu_s}] {
            dict set runs [dict get $row cell] $row
        }
        set transients 0
        set cpu 0.0
        foreach cell $cells {
            if {![dict exists $runs $cell]} {
                error "[file join $folder $corner run.tsv]: no CharLib run of $cell"
            }
            incr transients [dict get $runs $cell transients]
            set cpu [expr {$cpu + [dict get $runs $cell cpu_s]}]
            set library [file join $folder $corner $cell charlib_${corner}_$cell.lib]
            set peerTables [charlib_view [::actis::liberty_read::cell_tables $library [list $cell]] $settings]
            if {[dict size $peerTables] == 0} {
                error "$library: no timing table of $cell"
            }
            foreach key [lsort -dictionary [dict keys $peerTables]] {
                lassign $key -> pin related table
                set fields [list [string map {sky130_fd_sc_hd__ ""} $cell] "$related to $pin" $table]
                set references [list ACTIS $actisTables]
                if {$ships} {
                    lappend references kit $kitTables
                }
                foreach {name referenceTables} $references {
                    if {![dict exists $referenceTables $key]} {
                        error "$name has no $cell $pin $related $table at $corner"
                    }
                    set summary [summary [compare [dict get $referenceTables $key] [dict get $peerTables $key]]]
                    lappend fields [lindex $summary 0] [Percent [lindex $summary 1]] [Worst $summary]
                }
                lappend lines "| [join $fields { | }] |"
            }
        }
        lappend lines ""
        lappend cpuRows [list CharLib $corner $transients $cpu]
    }

    lassign [ActisCpu $build] actisTransients actisCpu
    lappend lines "## CPU time" ""
    lappend lines "CharLib's figure is the user and system time of its whole Python process, with ngspice inside it, over the transients it ran. ACTIS's is the ngspice time of the last `actis characterise` run of the plan over its transients, lattice, step tests and probes included. The cache serves every point that an earlier run simulated, so that run covers only the points it had to simulate." ""
    lappend lines "| Tool | Corners | Transients | CPU (s) | CPU a transient (s) |"
    lappend lines "|---|---|---|---|---|"
    foreach row $cpuRows {
        lassign $row tool corner transients cpu
        lappend lines "| $tool | $corner | $transients | [format %.1f $cpu] | [format %.3f [expr {$cpu / $transients}]] |"
    }
    if {$actisTransients > 0} {
        lappend lines "| ACTIS | last run of the plan | $actisTransients | [format %.1f $actisCpu] | [format %.3f [expr {$actisCpu / $actisTransients}]] |"
    } else {
        lappend lines "| ACTIS | last run of the plan | 0 | 0.0 | none, every point came from the cache |"
    }
    return [join $lines \n]\n
}
