# Verdict against the number of training corners

namespace eval ::actis::verdict {
    namespace export order sets run study_corners

    # Methods and their names in the report
    variable methods {fitted "fit (chosen variants)" alpha "alpha-power part" interpolation "model-free interpolation" flat "flat derate"}
}

# Order of the nested sets
proc ::actis::verdict::order {training candidates} {
    # The highest and lowest training supplies come first, then the other training supplies
    # from the middle of the range outward, then the candidates in the plan's order.
    set sorted [lsort -real -unique $training]
    set order [list [lindex $sorted end] [lindex $sorted 0]]
    set middle [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
    set inner [lsort -real -index 0 [lmap supply [lrange $sorted 1 end-1] {list [expr {abs($supply - $middle)}] $supply}]]
    foreach item $inner {
        lappend order [lindex $item 1]
    }
    foreach candidate $candidates {
        if {[lsearch -exact -real $order $candidate] < 0} {
            lappend order $candidate
        }
    }
    return $order
}

# Nested sets of supplies
proc ::actis::verdict::sets {order} {
    if {[llength $order] < 2} {
        error "verdict: [llength $order] supplies, at least two are needed for a fit"
    }
    set result {}
    for {set count 2} {$count <= [llength $order]} {incr count} {
        lappend result [lsort -real [lrange $order 0 $count-1]]
    }
    return $result
}

# Verdict of a netlist
proc ::actis::verdict::run {setup netlist jobs supplyOrder} {
    variable methods
    set plan [dict get $setup plan]
    set training [::actis::fit::corners_of $plan $netlist training]
    set heldOut [::actis::fit::corners_of $plan $netlist heldout]
    if {[llength $heldOut] == 0} {
        error "plan [dict get $plan file]: netlist $netlist has no held-out corner to judge"
    }

    # Temperatures and supply order
    set temperatures [::actis::training_study::temperatures $training]
    set candidates [dict get $plan netlists $netlist candidates]
    if {$supplyOrder eq ""} {
        set supplyOrder [order [::actis::training_study::supplies $training] $candidates]
    }

    # Transient cost of each study corner
    set folder [file join [dict get $setup build] $netlist]
    set studyFolder [file join $folder study]
    set costFile [file join $studyFolder transients.tsv]
    if {![file exists $costFile]} {
        error "verdict: no $costFile; run actis training-study on this plan first"
    }
    set cost {}
    foreach row [::actis::tsv::read $costFile {corner tables centres} {tables centres}] {
        dict set cost [dict get $row corner] [dict get $row tables]
    }

    # Study corners of every supply of the order
    set all [study_corners $plan $studyFolder $supplyOrder $temperatures]

    # Study tables and validation folders
    set tables [::actis::training_study::tables $setup $netlist $all]
    set directFolders {}
    foreach corner $heldOut {
        dict set directFolders [dict get $corner name] [file join $folder validation]
    }

    # Fit of each nested set
    set rows {}
    set started [clock milliseconds]
    set fitCpu 0.0
    foreach set [sets $supplyOrder] {
        set corners [::actis::training_study::corners_at $all $set]
        set label [join [lmap supply $set {format %.2f $supply}] { }]
        set outcome [::actis::training_study::fit_and_judge $tables $corners [dict get $plan fit] [dict get $plan supplies] $heldOut \
            [file join $folder verdict set-[llength $set]] $directFolders $jobs]
        set fitCpu [expr {$fitCpu + [dict get $outcome cpu]}]

        # Transients of the set
        set transients 0
        foreach corner $corners {
            if {![dict exists $cost [dict get $corner name]]} {
                error "verdict: $costFile has no transient count of [dict get $corner name]"
            }
            incr transients [dict get $cost [dict get $corner name]]
        }

        # The same training corners without a model, and the flat derate built from them
        set derived $plan
        dict set derived corners [concat [lmap corner $corners {dict merge $corner [dict create role training netlist $netlist]}] $heldOut]
        set flat [::actis::flat::coefficients $derived $netlist $studyFolder]

        # Every method at each held-out corner
        foreach corner $heldOut {
            set name [dict get $corner name]
            set direct [::actis::validate::read_direct [file join $folder validation $name.tsv] $name 0]
            set centres [::actis::validate::read_direct [file join $folder validation $name.centres.tsv] $name 0.5]
            set results [dict get $outcome results $name]
            set modelFree [::actis::interpolate::tables_at [Subset $tables $corners] $corners $corner]
            lappend results {*}[::actis::validate::judge_corner $name $modelFree $direct $centres "interpolated tables" {interpolation value}]
            set flatRows [lmap row [::actis::flat::rows $flat $studyFolder $corner] {
                expr {[dict exists $tables [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] [dict get $row table]]] ? $row : [continue]}
            }]
            lappend results {*}[::actis::validate::judge_corner $name $flatRows $direct $centres "flat library" {flat value}]

            # Rows of each method and class
            set figures [::actis::training_study::tally $results]
            dict for {key figure} $figures {
                lassign $key method class
                lappend rows [list [llength $set] $label [llength $corners] $transients $name $method $class \
                    [dict get $figure passing] [dict get $figure tables] [dict get $figure within] [dict get $figure entries] \
                    [if {[dict get $figure worst] eq ""} {string cat -} {format %.2f [dict get $figure worst]}]]
            }
        }
        puts "actis verdict: supplies $label ([llength $corners] training corners, $transients transients) judged at [llength $heldOut] held-out corners"
    }

    # Verdict file and report
    set columns {supplies set corners transients corner method class tables_passing tables entries_within entries worst}
    ::actis::tsv::write [file join $folder verdict verdict.tsv] $columns $rows
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set path [file join reports verdict_$netlist.md]
    file mkdir reports
    set channel [open $path w]
    puts $channel [join [report $plan $netlist $supplyOrder $temperatures $heldOut $rows $training $fitCpu $wall $jobs] \n]
    close $channel
    puts "actis verdict: wrote $path"
}

# Study corners of the given supplies, each with its direct run
# The fit writes each target's role into its overdrive figures, so the corners carry the role
# that the training study gives them.
proc ::actis::verdict::study_corners {plan studyFolder supplies temperatures} {
    set all {}
    foreach supply [lsort -real $supplies] {
        foreach temperature $temperatures {
            set corner [::actis::plan::parse_corner [::actis::plan::corner_name [dict get $plan process] $temperature $supply]]
            if {![file exists [file join $studyFolder [dict get $corner name].tsv]]} {
                error "verdict: no direct run of [dict get $corner name] in $studyFolder; add its supply to the training study's candidates"
            }
            dict set corner role study
            lappend all $corner
        }
    }
    return $all
}

# Tables restricted to the given corners, in their order
proc ::actis::verdict::Subset {tables corners} {
    set names [lmap corner $corners {dict get $corner name}]
    return [dict map {key table} $tables {
        set values {}
        foreach name $names {
            lappend values [lindex [dict get $table values] [lsearch -exact [dict get $table names] $name]]
        }
        dict create index_1 [dict get $table index_1] index_2 [dict get $table index_2] values $values names $names
    }]
}

# Verdict report
proc ::actis::verdict::report {plan netlist supplyOrder temperatures heldOut rows training fitCpu wall jobs} {
    variable methods
    set note "actis verdict -plan [dict get $plan file] -netlist $netlist -supplies {[join $supplyOrder { }]}"
    set trainingSupplies [::actis::training_study::supplies $training]
    set lines {}

    # Method
    lappend lines "# Verdict against the number of training corners, $netlist netlist" ""
    lappend lines "Generated by `$note` (lib/actis/verdict.tcl) from the direct runs of the training study and the validation\
        runs of the held-out corners. Nested training sets take the supplies in the order [join $supplyOrder {, }] V, each at\
        [join $temperatures {, }] C, each set containing the one before. Every set is fitted with the chosen variants and judged at every\
        held-out corner ([join [lmap corner $heldOut {dict get $corner name}] {, }]) by the interval rule of \`actis validate\`, beside its\
        alpha-power part, the model-free interpolation of the same corners and the flat derate built from them. The fitted\
        libraries of the plan use the set [join [lmap supply $trainingSupplies {format %.2f $supply}] {, }] V."
    lappend lines "" "A cell gives the tables within the bound at every interval, out of all, then the entries within the bound, and the worst\
        interval in bounds. Transients count the table points of the set's corners and the runs before them, from the training\
        study's run; points that were already in the cache then count as none."
    lappend lines "" "The fits took [format %.0f $fitCpu] s of CPU time, [format %.0f $wall] s wall on $jobs processes."

    # Table of each class
    foreach class {rise fall transition} {
        lappend lines "" "## [string totitle $class] tables" ""
        set header "| Training supplies | Corners | Transients | Corner |"
        set rule "|---|---|---|---|"
        foreach {method label} $methods {
            append header " $label |"
            append rule "---|"
        }
        lappend lines $header $rule
        set byKey {}
        foreach row $rows {
            lassign $row count label corners transients corner method rowClass passing tables within entries worst
            if {$rowClass ne $class} {
                continue
            }
            dict set byKey [list $count $label $corners $transients $corner] $method "$passing of $tables, $within of $entries, $worst"
        }
        dict for {key cells} $byKey {
            lassign $key count label corners transients corner
            set line "| $label | $corners | $transients | $corner |"
            foreach {method text} $methods {
                append line " [expr {[dict exists $cells $method] ? [dict get $cells $method] : "-"}] |"
            }
            lappend lines $line
        }
    }
    return $lines
}
