# Liberty writer for direct libraries

package require sha256

namespace eval ::actis::liberty_write {
    namespace export direct table_columns pin_columns library fitted interpolated_pins files_digest

    # Tables and result columns
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable tableColumns {corner cell pin related_pin sense table index_1 index_2 slew load value state}
    variable tableNumeric {index_1 index_2 slew load value}
    variable pinColumns {corner cell pin rise_capacitance fall_capacitance capacitance}
    variable pinNumeric {rise_capacitance fall_capacitance capacitance}
}

# Column lists
proc ::actis::liberty_write::table_columns {} {
    variable tableColumns
    return $tableColumns
}

proc ::actis::liberty_write::pin_columns {} {
    variable pinColumns
    return $pinColumns
}

# Quoted strings and vectors
proc ::actis::liberty_write::Quote {text} {
    return "\"$text\""
}

proc ::actis::liberty_write::Vector {values} {
    set formatted {}
    foreach value $values {
        lappend formatted [format %.7g $value]
    }
    return "\"[join $formatted {, }]\""
}

# Direct library of one corner
proc ::actis::liberty_write::direct {options} {
    variable tableColumns
    variable tableNumeric
    variable pinColumns
    variable pinNumeric
    set plan [dict get $options plan]
    set netlist [dict get $options netlist]
    set corner [dict get $options corner]
    set cornerName [dict get $corner name]
    set tablesFile [dict get $options tables_file]
    set pinsFile [dict get $options pins_file]

    # Results and the run they name
    set tableRows [::actis::tsv::read $tablesFile $tableColumns $tableNumeric]
    set pinRows [::actis::tsv::read $pinsFile $pinColumns $pinNumeric]
    set run [sha2::sha256 -hex -- "[Slurp $tablesFile]\n[Slurp $pinsFile]"]

    # Tables of each side state, where several states share a table
    if {[dict exists $options states_file]} {
        set statesFile [dict get $options states_file]
        dict set options state_groups [state_groups $statesFile \
            [::actis::tsv::read $statesFile $tableColumns $tableNumeric] $cornerName]
    }

    # Header comment
    set libraryName "actis_${netlist}_$cornerName"
    set comment [list \
        "Written by actis liberty. Method: direct ngspice characterisation of every table." \
        "Plan [dict get $plan name] ([dict get $plan file]), netlist $netlist, corner $cornerName ([format %.2f [dict get $corner supply]] V, [dict get $corner temperature] C)." \
        "Run [string range $run 0 15] ([dict get $options ngspice], models [dict get $options model] [dict get $plan process])."]
    return [library $options $libraryName $comment $tableRows $pinRows $tablesFile]
}

# Fitted library of one held-out corner
proc ::actis::liberty_write::fitted {options} {
    set plan [dict get $options plan]
    set netlist [dict get $options netlist]
    set corner [dict get $options corner]
    set cornerName [dict get $corner name]
    set fittedFile [dict get $options fitted_file]
    set kept [dict get $options kept_cells]

    # With no cell kept there is no library, and an older one must not stand in for it.
    if {[llength $kept] == 0} {
        file delete -- [dict get $options output]
        return ""
    }

    # Fitted rows of the kept cells
    set tableRows {}
    foreach row [::actis::tsv::read $fittedFile $::actis::validate::fittedColumns $::actis::validate::fittedNumeric] {
        if {[dict get $row cell] ni $kept} {
            continue
        }
        if {![::actis::tsv::is_number [dict get $row value]]} {
            error "$fittedFile: [dict get $row cell]/[dict get $row pin] [dict get $row table] \[[dict get $row index_1],[dict get $row index_2]\] has no value, and its cell is kept"
        }
        dict set row state fitted
        lappend tableRows $row
    }

    # Disable arcs are never fitted, so they come from the direct run at this corner.
    set directArcs 0
    foreach row [::actis::tsv::read [dict get $options direct_file] [table_columns] $::actis::liberty_write::tableNumeric] {
        if {[dict get $row cell] ni $kept || [::actis::timing_type [dict get $options facts] [dict get $row cell] \
                [dict get $row pin] [dict get $row related_pin] [dict get $row sense]] ne "three_state_disable"} {
            continue
        }
        lappend tableRows $row
        set directArcs 1
    }

    # Cells left out
    dict set options skip_cells [lmap cell [::actis::plan::cells_of $plan $netlist] {expr {$cell in $kept ? [continue] : $cell}}]

    # Header comment
    set choice [dict get $options choice]
    set libraryName "actis_${netlist}_fitted_$cornerName"
    set comment [list \
        "Written by actis liberty. Method: the alpha-power model fitted to the direct runs at the training corners," \
        "variant [dict get $choice rise] for cell_rise, [dict get $choice fall] for cell_fall and [dict get $choice transition] for the transitions." \
        "Plan [dict get $plan name] ([dict get $plan file]), netlist $netlist, held-out corner $cornerName ([format %.2f [dict get $corner supply]] V, [dict get $corner temperature] C)." \
        "Fit run [string range [dict get $options fit_run] 0 15] ([dict get $options ngspice], models [dict get $options model] [dict get $plan process])." \
        "Pin capacitances are interpolated between the training corners."]
    if {$directArcs} {
        lappend comment "Three-state disable arcs are the direct runs at this corner ([file tail [dict get $options direct_file]]), because they are never fitted."
    }
    if {[llength [dict get $options left_out]] == 0} {
        lappend comment "Every timing group met the direct validation run within 5% or 2 ps at every entry and interval."
    } else {
        lappend comment "Timing groups that missed the direct validation run or left the model's domain, whose cells are left out whole:"
        foreach group [dict get $options left_out] {
            lassign $group cell pin relatedPin sense
            lappend comment "  $cell $pin from $relatedPin ($sense)"
        }
    }
    return [library $options $libraryName $comment $tableRows [dict get $options pins] $fittedFile]
}

# Library text from table and pin rows
proc ::actis::liberty_write::library {options libraryName comment tableRows pinRows tablesFile} {
    variable tables
    set plan [dict get $options plan]
    set corner [dict get $options corner]
    set cornerName [dict get $corner name]
    set header [dict get $options facts header]
    set defaults [::actis::liberty_read::library_defaults [dict get $options facts]]

    # Entries of each timing group
    set groups {}
    foreach row $tableRows {
        if {[dict get $row corner] ne $cornerName} {
            continue
        }
        set key [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense]]
        set entry [list [dict get $row table] [dict get $row index_1] [dict get $row index_2]]
        if {[dict exists $groups $key $entry]} {
            error "$tablesFile: $key [dict get $row table] \[[dict get $row index_1],[dict get $row index_2]\] is given twice"
        }
        dict set groups $key $entry [dict get $row value]
        dict set groups $key index_1 [dict get $row index_1] [dict get $row slew]
        dict set groups $key index_2 [dict get $row index_2] [dict get $row load]
    }

    # Pin capacitances of the corner
    set capacitances {}
    foreach row $pinRows {
        if {[dict get $row corner] eq $cornerName} {
            dict set capacitances [dict get $row cell] [dict get $row pin] $row
        }
    }

    # Largest slew index of each cell
    set slewLimits {}
    dict for {key group} $groups {
        set cell [lindex $key 0]
        set largest [::tcl::mathfunc::max {*}[dict values [dict get $group index_1]]]
        if {![dict exists $slewLimits $cell] || $largest > [dict get $slewLimits $cell]} {
            dict set slewLimits $cell $largest
        }
    }

    # Cells
    set cellLines {}
    set written {}
    foreach cell [::actis::plan::cells_of $plan [dict get $options netlist]] {
        if {[dict exists $options skip_cells] && $cell in [dict get $options skip_cells]} {
            continue
        }
        if {![dict exists $slewLimits $cell]} {
            error "$tablesFile: $cell has no timing group at $cornerName"
        }
        lappend cellLines {*}[Cell $options $cell $groups $capacitances $slewLimits]
        lappend written $cell
    }

    # The default stands for a pin without a limit of its own, so it takes the tightest cell's
    # limit, and no cell's tables are read past their largest slew.
    if {[llength $written] == 0} {
        error "$tablesFile: no cell to write at $cornerName"
    }
    dict set defaults default_max_transition [::tcl::mathfunc::min {*}[lmap cell $written {dict get $slewLimits $cell}]]

    # Header comment
    set lines {}
    lappend lines "/* $libraryName"
    foreach line $comment {
        lappend lines "   $line"
    }
    if {[dict exists $options extrapolation]} {
        foreach reason [dict get $options extrapolation] {
            lappend lines "   Extrapolation: $reason."
        }
    }
    lappend lines "   Thresholds, units and index grids are read from the kit Liberty of [dict get $options facts library]. */"

    # Library attributes
    lappend lines "library ($libraryName) {"
    lappend lines "    technology (cmos);"
    lappend lines "    delay_model : table_lookup;"
    foreach attribute {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        lappend lines "    $attribute : [Quote [dict get $header $attribute]];"
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    lappend lines "    capacitive_load_unit ([format %g $scale], $unit);"
    foreach attribute {
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        lappend lines "    $attribute : [format %g [dict get $header $attribute]];"
    }
    dict for {attribute value} $defaults {
        lappend lines "    $attribute : [format %.7g $value];"
    }

    # Operating conditions and voltages
    set supply [format %.4g [dict get $corner supply]]
    set temperature [format %g [dict get $corner temperature]]
    lappend lines "    nom_process : 1;"
    lappend lines "    nom_voltage : $supply;"
    lappend lines "    nom_temperature : $temperature;"
    lappend lines "    operating_conditions ($cornerName) {"
    lappend lines "        process : 1;"
    lappend lines "        voltage : $supply;"
    lappend lines "        temperature : $temperature;"
    lappend lines "    }"
    lappend lines "    default_operating_conditions : $cornerName;"
    foreach {name value} [list VPWR $supply VPB $supply VGND 0 VNB 0] {
        lappend lines "    voltage_map ($name, $value);"
    }

    # One template for each grid size
    set templates {}
    dict for {key group} $groups {
        set size "[dict size [dict get $group index_1]]x[dict size [dict get $group index_2]]"
        dict set templates $size 1
    }
    foreach size [lsort [dict keys $templates]] {
        lassign [split $size x] rows columns
        lappend lines "    lu_table_template (delay_template_$size) {"
        lappend lines "        variable_1 : input_net_transition;"
        lappend lines "        variable_2 : total_output_net_capacitance;"
        lappend lines "        index_1 ([Vector [Count $rows]]);"
        lappend lines "        index_2 ([Vector [Count $columns]]);"
        lappend lines "    }"
    }
    lappend lines {*}$cellLines "}"

    # Write through a temporary file
    set output [dict get $options output]
    file mkdir [file dirname $output]
    set temporary $output.[pid].tmp
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $output
    return $output
}

# Entries of each side state of each timing group, keyed {cell pin related_pin sense} and state
proc ::actis::liberty_write::state_groups {path rows cornerName} {
    set groups {}
    set lineNumber 1
    foreach row $rows {
        incr lineNumber
        if {[dict get $row corner] ne $cornerName} {
            continue
        }
        set key [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense]]
        set state [dict get $row state]
        set entry [list [dict get $row table] [dict get $row index_1] [dict get $row index_2]]
        if {[dict exists $groups $key $state $entry]} {
            error "$path:$lineNumber: state $state of $key [dict get $row table] \[[dict get $row index_1],[dict get $row index_2]\] is given twice"
        }
        dict set groups $key $state $entry [dict get $row value]
        dict set groups $key $state index_1 [dict get $row index_1] [dict get $row slew]
        dict set groups $key $state index_2 [dict get $row index_2] [dict get $row load]
    }
    return $groups
}

# Liberty when and sdf_cond of a side state named PIN.OTHER-LEVEL.OTHER-LEVEL
proc ::actis::liberty_write::condition {stateName} {
    set parts [split $stateName .]
    if {[llength $parts] < 2} {
        error "state '$stateName' names no side input"
    }
    set terms {}
    set sdf {}
    foreach part [lrange $parts 1 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)-([01])$} $part -> pin level]} {
            error "state '$stateName': '$part' is not PIN-0 or PIN-1"
        }
        lappend terms [expr {$level ? $pin : "!$pin"}]
        lappend sdf "$pin == 1'b$level"
    }
    return [list [join $terms &] [join $sdf " && "]]
}

# Template index 1 to count
proc ::actis::liberty_write::Count {count} {
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend values $index
    }
    return $values
}

# File text
proc ::actis::liberty_write::Slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Cell group
proc ::actis::liberty_write::Cell {options cell groups capacitances slewLimits} {
    variable tables
    set cornerName [dict get $options corner name]
    set cellFacts [dict get $options facts cells $cell]
    set slewLimit [format %.7g [dict get $slewLimits $cell]]
    set lines {}

    # Area and power pins
    lappend lines "    cell ($cell) {"
    lappend lines "        area : [format %.6g [dict get $options areas $cell]];"
    foreach {pgPin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin ($pgPin) {"
        lappend lines "            pg_type : $type;"
        lappend lines "            voltage_name : $pgPin;"
        lappend lines "        }"
    }

    # Signal pins
    dict for {pin facts} [dict get $cellFacts pins] {
        set direction [dict get $facts direction]
        lappend lines "        pin ($pin) {"
        lappend lines "            direction : $direction;"
        lappend lines "            related_power_pin : VPWR;"
        lappend lines "            related_ground_pin : VGND;"
        if {$direction eq "input"} {
            # Input capacitance and slew limit
            if {![dict exists $capacitances $cell $pin]} {
                error "$cell/$pin: no pin capacitance at $cornerName"
            }
            set row [dict get $capacitances $cell $pin]
            foreach attribute {capacitance rise_capacitance fall_capacitance} {
                lappend lines "            $attribute : [format %.6g [dict get $row $attribute]];"
            }
            lappend lines "            max_transition : $slewLimit;"
        } else {
            # Output function
            lappend lines "            function : [Quote [dict get $facts function]];"
            if {[dict exists $facts three_state]} {
                # The Z capacitance is measured with the driver off, and the load index of the
                # pin's tables counts it.
                if {![dict exists $capacitances $cell $pin]} {
                    error "$cell/$pin: no output capacitance at $cornerName"
                }
                lappend lines "            three_state : [Quote [dict get $facts three_state]];"
                lappend lines "            capacitance : [format %.6g [dict get $capacitances $cell $pin capacitance]];"
            }

            # Limits, then timing groups
            set written 0
            dict for {key group} $groups {
                lassign $key groupCell groupPin relatedPin sense
                if {$groupCell ne $cell || $groupPin ne $pin} {
                    continue
                }
                if {!$written} {
                    set loads [dict values [dict get $group index_2]]
                    lappend lines "            max_capacitance : [format %.7g [lindex [lsort -real $loads] end]];"
                    lappend lines "            max_transition : $slewLimit;"
                    set written 1
                }
                set timingType [::actis::arcs::timing_type $facts $relatedPin $sense]
                lappend lines {*}[Timing $cell $pin $relatedPin $sense $timingType $group]

                # One conditional group a side state, which OpenSTA picks under case analysis
                if {[dict exists $options state_groups $key]} {
                    dict for {state stateGroup} [dict get $options state_groups $key] {
                        lappend lines {*}[Timing $cell $pin $relatedPin $sense $timingType $stateGroup [condition $state]]
                    }
                }
            }
            if {!$written} {
                error "$cell/$pin: no timing group at $cornerName"
            }
        }
        lappend lines "        }"
    }
    lappend lines "    }"
    return $lines
}

# Timing group
proc ::actis::liberty_write::Timing {cell pin relatedPin sense timingType group {condition {}}} {
    variable tables
    set slews [dict get $group index_1]
    set loads [dict get $group index_2]
    set rowIndices [lsort -integer [dict keys $slews]]
    set columnIndices [lsort -integer [dict keys $loads]]
    set size "[llength $rowIndices]x[llength $columnIndices]"
    set lines {}

    # Group header
    lappend lines "            timing () {"
    lappend lines "                related_pin : [Quote $relatedPin];"
    lappend lines "                timing_sense : $sense;"
    lappend lines "                timing_type : $timingType;"
    if {[llength $condition]} {
        lassign $condition when sdfCondition
        lappend lines "                when : [Quote $when];"
        lappend lines "                sdf_cond : [Quote $sdfCondition];"
    }

    # A disable arc ends at high impedance, so it has delays and no transitions. OpenSTA wants a
    # transition table beside each delay, so a scalar zero stands there, as in the kit.
    set written $tables
    if {$timingType eq "three_state_disable"} {
        set written {cell_rise cell_fall}
        foreach table {rise_transition fall_transition} {
            lappend lines "                $table (scalar) {" "                    values (\"0\");" "                }"
        }
    }

    # Table values and indices. A conditional group must hold every table, because OpenSTA drops
    # the group without when wherever a when holds, and a missing table would lose its arc there.
    foreach table $written {
        set rows {}
        foreach i $rowIndices {
            set values {}
            foreach j $columnIndices {
                if {![dict exists $group [list $table $i $j]]} {
                    error "$cell/$pin from $relatedPin ($sense[expr {[llength $condition] ? ", when [lindex $condition 0]" : ""}]): $table \[$i,$j\] has no value"
                }
                lappend values [dict get $group [list $table $i $j]]
            }
            lappend rows [Vector $values]
        }

        # Index vectors
        set slewValues {}
        foreach i $rowIndices {
            lappend slewValues [dict get $slews $i]
        }
        set loadValues {}
        foreach j $columnIndices {
            lappend loadValues [dict get $loads $j]
        }
        lappend lines "                $table (delay_template_$size) {"
        lappend lines "                    index_1 ([Vector $slewValues]);"
        lappend lines "                    index_2 ([Vector $loadValues]);"
        lappend lines "                    values ([join $rows ", \\\n                        "]);"
        lappend lines "                }"
    }
    lappend lines "            }"
    return $lines
}

# Pin capacitances at a held-out corner
proc ::actis::liberty_write::interpolated_pins {pinsFolder training corner} {
    variable pinColumns
    variable pinNumeric

    # Capacitances of each training corner
    set byPin {}
    foreach trainingCorner $training {
        set name [dict get $trainingCorner name]
        set path [file join $pinsFolder $name.pins.tsv]
        foreach row [::actis::tsv::read $path $pinColumns $pinNumeric] {
            if {[dict get $row corner] ne $name} {
                error "$path: a row of corner [dict get $row corner]"
            }
            set key [list [dict get $row cell] [dict get $row pin]]
            if {[dict exists $byPin $key $name]} {
                error "$path: two rows for [join $key /]"
            }
            dict set byPin $key $name $row
        }
    }

    # Interpolated as the fit's residual is, temperature along each supply, then supply
    set rows {}
    dict for {key byCorner} $byPin {
        set row [dict create corner [dict get $corner name] cell [lindex $key 0] pin [lindex $key 1]]
        foreach attribute $pinNumeric {
            set values {}
            foreach trainingCorner $training {
                set name [dict get $trainingCorner name]
                if {![dict exists $byCorner $name]} {
                    error "[file join $pinsFolder $name.pins.tsv]: no capacitance of [join $key /]"
                }
                lappend values [dict get $byCorner $name $attribute]
            }
            dict set row $attribute [format %.6g [::actis::fit::interpolate $training $values \
                [dict get $corner supply] [dict get $corner temperature]]]
        }
        lappend rows $row
    }
    return $rows
}

# SHA-256 naming the run that wrote the files
proc ::actis::liberty_write::files_digest {paths} {
    if {[llength $paths] == 0} {
        error "liberty: no files to name the run by"
    }
    set text ""
    foreach path $paths {
        append text [Slurp $path] \n
    }
    return [lindex [::actis::cache::digests [list $text]] 0]
}
