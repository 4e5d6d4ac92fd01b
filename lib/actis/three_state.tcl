# Three-state outputs

namespace eval ::actis::three_state {
    namespace export states kit_offsets external_load capacitances measure pin_rows

    # Largest gap between the output capacitance on the kit netlist, other inputs low, and the
    # kit's own load index offset
    variable zcapLimit 0.10
}

# Data arcs keep the states in which the output is driven. A pin of the three_state function
# gets an enable and a disable state for every assignment of the other inputs under which it
# switches the driver, and the output's value there decides the table (Z to 1 is cell_rise for
# an enable, 1 to Z is cell_fall for a disable).
proc ::actis::three_state::states {function threeState inputs} {
    if {[string trim $threeState] eq ""} {
        return -code error -errorcode {ACTIS ARCS THREE_STATE} "three_state is empty"
    }
    set tree [::actis::arcs::parse $function]
    set control [::actis::arcs::parse $threeState]
    foreach pin [::actis::arcs::variables $control] {
        if {$pin ni $inputs} {
            return -code error -errorcode {ACTIS ARCS INPUTS} \
                "three_state '$threeState': pin '$pin' is not in the input list {$inputs}"
        }
    }

    # Data arcs
    set states {}
    foreach record [::actis::arcs::side_states $function $inputs] {
        set assignment [dict get $record state]
        if {[::actis::arcs::evaluate $control [dict replace $assignment [dict get $record pin] 0]]
                || [::actis::arcs::evaluate $control [dict replace $assignment [dict get $record pin] 1]]} {
            continue
        }
        dict set record timing_type combinational
        lappend states $record
    }

    # Enable and disable arcs of each control pin
    foreach pin [::actis::arcs::variables $control] {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set count [llength $others]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set state {}
            for {set bit 0} {$bit < $count} {incr bit} {
                dict set state [lindex $others $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
            }
            set offAtHigh [::actis::arcs::evaluate $control [dict replace $state $pin 1]]
            set offAtLow [::actis::arcs::evaluate $control [dict replace $state $pin 0]]
            if {$offAtHigh == $offAtLow} {
                continue
            }
            set driving [expr {$offAtHigh ? 0 : 1}]
            set level [::actis::arcs::evaluate $tree [dict replace $state $pin $driving]]
            set enableEdge [expr {$driving ? "rise" : "fall"}]
            set disableEdge [expr {$driving ? "fall" : "rise"}]
            lappend states [dict create pin $pin state $state timing_type three_state_enable \
                sense [expr {$driving ? "positive_unate" : "negative_unate"}] \
                input_edges [list $enableEdge] output_edge [expr {$level ? "rise" : "fall"}] level $level]
            lappend states [dict create pin $pin state $state timing_type three_state_disable \
                sense [expr {$driving ? "negative_unate" : "positive_unate"}] \
                input_edges [list $disableEdge] output_edge [expr {$level ? "fall" : "rise"}] level $level]
        }
    }
    return $states
}

# Kit offsets of kit load indexes
proc ::actis::three_state::kit_offsets {context plan cell cellFacts} {
    dict for {pin pinFacts} [dict get $cellFacts pins] {
        if {[dict exists $pinFacts three_state_offset] && ![dict exists $plan grids $cell index_2]} {
            dict set context kit_offsets $cell [dict get $pinFacts three_state_offset]
        }
    }
    return $context
}

proc ::actis::three_state::Disable {arc} {
    return [expr {[::actis::points::arc_kind $arc] eq "disable"}]
}

# A three-state output's load index counts its own capacitance, as OpenSTA adds the driver
# pin's capacitance to the net, so the deck gets the index less that capacitance.
proc ::actis::three_state::external_load {context arc cornerName j load} {
    if {![dict exists $arc three_state] || ![dict get $arc three_state] || [Disable $arc]} {
        return $load
    }
    set own [ZCapacitance $context [dict get $arc cell] $cornerName]
    set external [expr {$load - $own}]
    if {$external <= 0} {
        set units [dict get $context units]
        set index [dict get $context grids [dict get $arc cell] index_2]
        error "[dict get $arc cell]/[dict get $arc output] at $cornerName: load index [::actis::points::index_value $index $j] lies below the output's own capacitance [format %.6g [expr {$own / [dict get $units load]}]]"
    }
    return $external
}

proc ::actis::three_state::ZCapacitance {context cell cornerName} {
    if {![dict exists $context zcap $cell $cornerName]} {
        error "$cell: output capacitance with the driver off was not measured at $cornerName"
    }
    return [dict get $context zcap $cell $cornerName]
}

# Enable arcs

# The output must start at the other rail once the precharge lets go
proc ::actis::three_state::JudgeEnable {point values} {
    if {![dict exists $values start] || ![::actis::tsv::is_number [dict get $values start]]} {
        return [list fail "start not printed"]
    }
    set rail [expr {[dict get $point output_edge] eq "rise" ? 0.0 : [dict get $point vdd]}]
    if {abs([dict get $values start] - $rail) > $::actis::points::settleTolerance * [dict get $point vdd]} {
        return [list fail "output started at [dict get $values start] V, not at the other rail $rail V"]
    }
    return [::actis::points::judge_transient $point $values]
}

::actis::points::register enable [dict merge [::actis::points::kind combinational] {
    timing_type three_state_enable
    judge ::actis::three_state::JudgeEnable
}]

# Disable arcs

# A disable arc has a delay only, because its output goes to high impedance
proc ::actis::three_state::DisableTables {arc outputEdge} {
    return [list cell_$outputEdge]
}

# A disable delay does not depend on the load, so it is simulated in the first load column
# and read there for every column.
proc ::actis::three_state::FirstColumnId {arcId cornerName i j edge} {
    return [list $arcId $cornerName $i 0 $edge]
}

proc ::actis::three_state::DelayOnly {context arc edge values} {
    return [dict create cell_[::actis::deck::output_edge $arc $edge] [dict get $values delay]]
}

# Delay, fall time and remaining current from the printed crossings. The delay ends at the
# current's last fall through a tenth, because it can dip under and come back. A crossing that
# was not found leaves its figure empty, so the point is run again with a longer window.
proc ::actis::three_state::DisableValues {values} {
    foreach key {current cross off ninety remaining} {
        if {![dict exists $values $key]} {
            return $values
        }
    }
    set numbers 1
    foreach key {current cross off ninety remaining} {
        if {![::actis::tsv::is_number [dict get $values $key]]} {
            set numbers 0
        }
    }
    if {!$numbers || [dict get $values current] <= 0} {
        return [dict merge $values {delay "" transition "" level ""}]
    }
    set off [dict get $values off]
    dict set values delay [expr {$off - [dict get $values cross]}]
    dict set values transition [expr {$off - [dict get $values ninety]}]
    dict set values level [expr {[dict get $values remaining] / [dict get $values current]}]
    return $values
}

proc ::actis::three_state::JudgeDisable {point values} {
    if {![dict exists $values current]} {
        return [list fail "current not printed"]
    }
    if {![::actis::tsv::is_number [dict get $values current]] || [dict get $values current] <= 0} {
        return [list fail "no driver current before the disabling edge ([dict get $values current])"]
    }
    return [::actis::points::judge_transient $point $values]
}

proc ::actis::three_state::DisableSettled {context point values} {
    if {abs([dict get $values level]) > $::actis::points::settleTolerance} {
        return "driver current at the end is [format %.3g [dict get $values level]] of its value before the edge"
    }
    return ""
}

::actis::points::register disable {
    timing_type three_state_disable
    tables ::actis::three_state::DisableTables
    result_id ::actis::three_state::FirstColumnId
    table_values ::actis::three_state::DelayOnly
    columns first
    values ::actis::three_state::DisableValues
    judge ::actis::three_state::JudgeDisable
    settled ::actis::three_state::DisableSettled
}

# Output capacitance points

# One output ramp with the driver off and the other inputs as the disable arc holds them
proc ::actis::three_state::CapacitancePoint {context arcId corner edge retry} {
    set settle [::actis::points::first_settle $retry]
    set t1 20e-12
    set tfull 100e-12
    return [dict create arc $arcId corner [dict get $corner name] i zcap j zcap edge $edge \
        kind zcap scale "" divisor 1 retry $retry \
        vdd [dict get $corner supply] temperature [dict get $corner temperature] \
        load_f 0 tfull $tfull t1 $t1 tstop [expr {$t1 + $tfull + $settle}] step [expr {$settle / 400.0}]]
}

proc ::actis::three_state::CapacitanceName {context point} {
    set arc [dict get $context arcs [dict get $point arc]]
    return "[dict get $arc cell]/[dict get $arc output]/[dict get $arc state_name]@[dict get $point corner] capacitance [dict get $point edge]"
}

proc ::actis::three_state::NextCapacitance {context point corner retry} {
    return [CapacitancePoint $context [dict get $point arc] $corner [dict get $point edge] $retry]
}

proc ::actis::three_state::JudgeCharge {point values} {
    if {![dict exists $values charge] || ![::actis::tsv::is_number [dict get $values charge]]} {
        return [list fail "charge not printed"]
    }
    return [list ok ""]
}

# The charge is read over a fixed ramp, so there is no level to settle
proc ::actis::three_state::NothingToSettle {context point values} {
    return ""
}

::actis::points::register zcap {
    judge ::actis::three_state::JudgeCharge
    settled ::actis::three_state::NothingToSettle
    name ::actis::three_state::CapacitanceName
    next ::actis::three_state::NextCapacitance
}

# Output capacitance

# The largest state is written, because that is the load a disabled driver puts on another
# driver's net. A load index from the kit is rebuilt from these capacitances.
proc ::actis::three_state::capacitances {context netlist} {
    set measured [measure $context [dict get $context corners] "output capacitance"]
    set context [dict get $measured context]
    set failures [dict get $measured failures]
    set nominal [::actis::kit::nominal_corner [dict get [lindex [dict get $context corners] 0] process]]
    dict for {cell offset} [expr {[dict exists $context kit_offsets] ? [dict get $context kit_offsets] : {}}] {
        if {[dict size $failures] > 0 && ![dict exists $context zcap_low $cell $nominal]} {
            continue
        }
        dict set context grids $cell index_2 [ZLoadIndex $context $cell $netlist $nominal $offset]
    }
    return [dict create context $context failures $failures]
}

# The kit's external loads (its index less its own offset) plus the largest capacitance over
# the corners. The capacitance grows with temperature, and the smallest entry must keep a
# positive external load at every corner.
proc ::actis::three_state::ZLoadIndex {context cell netlist nominal offset} {
    variable zcapLimit
    set scale [dict get $context units load]
    if {![dict exists $context zcap_low $cell $nominal]} {
        error "$cell: netlist $netlist has no corner $nominal, where the output capacitance is held to the kit's load index offset"
    }
    set low [expr {[dict get $context zcap_low $cell $nominal] / $scale}]
    if {$netlist eq "kit" && abs($low - $offset) > $zcapLimit * $offset} {
        error "$cell: output capacitance with the driver off and the other inputs low at $nominal is [format %.5g $low], the kit's load index offset [format %.5g $offset], more than [expr {round($zcapLimit * 100)}]% apart"
    }

    # Held-out corners are left out, so that no grid rests on their runs. A held-out corner whose
    # capacitance is larger fails at its first entry.
    set training {}
    dict for {cornerName value} [dict get $context zcap $cell] {
        if {![dict exists $context corner_facts $cornerName role] || [dict get $context corner_facts $cornerName role] ne "heldout"} {
            lappend training $value
        }
    }
    if {[llength $training] == 0} {
        error "$cell: netlist $netlist has no corner outside the held-out ones to set the load index"
    }
    set largest [expr {[::tcl::mathfunc::max {*}$training] / $scale}]
    return [lmap value [dict get $context grids $cell index_2] {
        format %.7g [expr {$value - $offset + $largest}]
    }]
}

# Sets zcap (the largest mean over the disable states), zcap_low (the mean with every other
# input low) and zcap_edges (the largest rise and fall) in the context
proc ::actis::three_state::measure {context corners {stage ""}} {
    set byCell {}
    foreach arcId [dict get $context arc_ids] {
        set arc [dict get $context arcs $arcId]
        if {[Disable $arc]} {
            dict lappend byCell [dict get $arc cell] $arcId
        }
    }
    if {[dict size $byCell] == 0} {
        return [dict create context $context failures {}]
    }

    # Both ramps of every disable state
    set points {}
    dict for {cell arcIds} $byCell {
        foreach arcId $arcIds {
            foreach corner $corners {
                foreach edge {rise fall} {
                    lappend points [CapacitancePoint $context $arcId $corner $edge 0]
                }
            }
        }
    }
    set outcome [::actis::points::run $context $points $stage]
    set results [dict get $outcome results]

    # Charge over swing
    dict for {cell arcIds} $byCell {
        foreach corner $corners {
            set cornerName [dict get $corner name]
            set vdd [dict get $corner supply]
            set states {}
            foreach arcId $arcIds {
                set rise [list $arcId $cornerName zcap zcap rise]
                set fall [list $arcId $cornerName zcap zcap fall]
                if {![dict exists $results $rise] || ![dict exists $results $fall]} {
                    continue
                }
                set riseCap [expr {-[dict get $results $rise values charge] / $vdd}]
                set fallCap [expr {[dict get $results $fall values charge] / $vdd}]
                if {$riseCap <= 0 || $fallCap <= 0} {
                    error "$cell at $cornerName: output charge over swing with the driver off is not positive (rise $riseCap F, fall $fallCap F)"
                }
                set low [expr {[lsearch -exact [dict values [dict get $context arcs $arcId state]] 1] < 0}]
                lappend states [list $riseCap $fallCap $low]
            }
            if {[llength $states] != [llength $arcIds]} {
                continue
            }
            set context [SetCapacitance $context $cell $cornerName $states]
        }
    }
    return [dict create context $context failures [dict get $outcome failures]]
}

# Figures of one cell and corner from its states, each {rise fall low}
proc ::actis::three_state::SetCapacitance {context cell cornerName states} {
    set largest ""
    set largestRise ""
    set largestFall ""
    foreach state $states {
        lassign $state riseCap fallCap low
        set mean [expr {($riseCap + $fallCap) / 2.0}]
        if {$largest eq "" || $mean > $largest} {
            set largest $mean
        }
        if {$largestRise eq "" || $riseCap > $largestRise} {
            set largestRise $riseCap
        }
        if {$largestFall eq "" || $fallCap > $largestFall} {
            set largestFall $fallCap
        }
        if {$low} {
            dict set context zcap_low $cell $cornerName $mean
        }
    }
    dict set context zcap $cell $cornerName $largest
    dict set context zcap_edges $cell $cornerName [list $largestRise $largestFall]
    return $context
}

# Pin rows with the driver off
proc ::actis::three_state::pin_rows {context arcIds corners} {
    set rows {}
    if {![dict exists $context zcap_edges]} {
        return $rows
    }
    set scale [dict get $context units load]
    dict for {cell byCorner} [dict get $context zcap_edges] {
        set output ""
        foreach arcId $arcIds {
            if {[dict get $context arcs $arcId cell] eq $cell} {
                set output [dict get $context arcs $arcId output]
                break
            }
        }
        foreach corner $corners {
            set cornerName [dict get $corner name]
            if {![dict exists $byCorner $cornerName]} {
                continue
            }
            lassign [dict get $byCorner $cornerName] riseCap fallCap
            lappend rows [list $cornerName $cell $output [format %.6g [expr {$riseCap / $scale}]] \
                [format %.6g [expr {$fallCap / $scale}]] [format %.6g [expr {[dict get $context zcap $cell $cornerName] / $scale}]]]
        }
    }
    return $rows
}
