# Writes synth/adder_mux_paths.tsv, the timed paths of actis check-paths
# usage: tclsh tools/path_list.tcl ?OUTPUT?
#
# The side inputs of every path are drawn with a fixed seed from the assignments under which the
# named output follows the named input, so the list is the same on every run. A carry path also
# needs every bit above its own to propagate, so that the carry runs the whole chain to y[4].

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib actis tsv.tcl]

namespace eval ::actis::path_list {
    variable seed 2812
    variable slew 0.1
    variable load 0.005
    variable inputs {a[0] a[1] a[2] a[3] b[0] b[1] b[2] b[3] cin c[0] c[1] c[2] c[3] sel}
    variable columns {path input input_edge output output_edge sides slew load}
}

# Outputs of adder_mux for one assignment of its inputs (a dict of port bit to 0 or 1)
proc ::actis::path_list::evaluate {levels} {
    set a 0
    set b 0
    set c 0
    for {set bit 0} {$bit < 4} {incr bit} {
        incr a [expr {[dict get $levels a\[$bit\]] << $bit}]
        incr b [expr {[dict get $levels b\[$bit\]] << $bit}]
        incr c [expr {[dict get $levels c\[$bit\]] << $bit}]
    }
    set y [expr {[dict get $levels sel] ? $a + $b + [dict get $levels cin] : $c}]
    set outputs {}
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set outputs y\[$bit\] [expr {($y >> $bit) & 1}]
    }
    return $outputs
}

# Random side levels of one path
proc ::actis::path_list::Draw {input} {
    variable inputs
    set levels {}
    foreach port $inputs {
        dict set levels $port [expr {$port eq $input ? 0 : int(rand() * 2)}]
    }
    return $levels
}

# Whether the side levels sensitise the path as its kind needs
proc ::actis::path_list::Sensitised {kind input output levels} {
    set low [evaluate [dict replace $levels $input 0]]
    set high [evaluate [dict replace $levels $input 1]]
    if {[dict get $low $output] == [dict get $high $output]} {
        return 0
    }
    switch -- $kind {
        carry {
            # Every bit above the input's own propagates
            set from [expr {$input eq "cin" ? 0 : [string index $input 2] + 1}]
            if {![dict get $levels sel]} {
                return 0
            }
            for {set bit $from} {$bit < 4} {incr bit} {
                if {[dict get $levels a\[$bit\]] == [dict get $levels b\[$bit\]]} {
                    return 0
                }
            }
        }
    }
    return 1
}

# Every path of the list, each drawn until its side levels sensitise it
proc ::actis::path_list::paths {} {
    variable seed
    variable slew
    variable load
    expr {srand($seed)}

    # Path kinds
    set specs {}
    foreach input {a[0] b[0] a[1] b[1] a[2] b[2] a[3] b[3] cin} {
        lappend specs carry $input y\[4\]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend specs sum a\[$bit\] y\[$bit\] sum b\[$bit\] y\[$bit\]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend specs data c\[$bit\] y\[$bit\]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend specs select sel y\[$bit\]
    }

    # Both edges of each, 1,000 draws at most
    set rows {}
    foreach {kind input output} $specs {
        foreach edge {rise fall} {
            set found 0
            for {set draw 0} {$draw < 1000} {incr draw} {
                set levels [Draw $input]
                if {[Sensitised $kind $input $output $levels]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                error "path_list: no side levels sensitise $kind path $input to $output in 1000 draws"
            }
            set before [dict get [evaluate [dict replace $levels $input [expr {$edge eq "rise" ? 0 : 1}]]] $output]
            set outputEdge [expr {$before ? "fall" : "rise"}]
            set sides {}
            dict for {port level} $levels {
                if {$port ne $input} {
                    lappend sides $port=$level
                }
            }
            set name [string map {[ {} ] {}} "${kind}_${input}_${edge}_$output"]
            lappend rows [list $name $input $edge $output $outputEdge [join $sides " "] $slew $load]
        }
    }
    return $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set output [expr {$argc ? [lindex $argv 0] : [file join $here .. synth adder_mux_paths.tsv]}]
    set rows [::actis::path_list::paths]
    ::actis::tsv::write $output $::actis::path_list::columns $rows
    puts "path_list: [llength $rows] paths written to $output"
}
