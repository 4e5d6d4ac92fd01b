# Flat-derate baseline libraries

namespace eval ::actis::flat {
    namespace export base_corners k_factor factor write coefficients extrapolation rows
}

# Base corner and its two neighbours
proc ::actis::flat::base_corners {plan netlist} {
    # The base is the shipped training corner of the process. Its neighbours are the training
    # corner at its temperature with the next lower supply, and the one at its supply with the
    # next higher temperature.
    set base [::actis::plan::parse_corner [::actis::kit::nominal_corner [dict get $plan process]]]
    set training [::actis::fit::corners_of $plan $netlist training]
    if {[dict get $base name] ni [lmap corner $training {dict get $corner name}]} {
        error "flat derate: the base corner [dict get $base name] is not a training corner of netlist $netlist"
    }

    set volt ""
    set temp ""
    foreach corner $training {
        if {[dict get $corner temperature] == [dict get $base temperature] && [dict get $corner supply] < [dict get $base supply]
                && ($volt eq "" || [dict get $corner supply] > [dict get $volt supply])} {
            set volt $corner
        }
        if {[dict get $corner supply] == [dict get $base supply] && [dict get $corner temperature] > [dict get $base temperature]
                && ($temp eq "" || [dict get $corner temperature] < [dict get $temp temperature])} {
            set temp $corner
        }
    }
    if {$volt eq "" || $temp eq ""} {
        error "flat derate: netlist $netlist has no training corner below [dict get $base name] in supply and above it in temperature"
    }
    return [list $base $volt $temp]
}

# Least-squares derate coefficient
proc ::actis::flat::k_factor {base other delta what} {
    if {$delta == 0} {
        error "flat derate: $what has no step"
    }

    # The model is other = base (1 + k delta), each entry weighted by one over the arc bound at
    # the other corner.
    set numerator 0.0
    set denominator 0.0
    dict for {key value} $base {
        if {![dict exists $other $key]} {
            error "flat derate: $what has no value at [join $key /]"
        }
        set weight [expr {1.0 / [::actis::fit::bound [dict get $other $key]]}]
        set numerator [expr {$numerator + $weight * $weight * $value * ([dict get $other $key] - $value)}]
        set denominator [expr {$denominator + $weight * $weight * $value * $value}]
    }

    # Same entries on both sides
    if {[dict size $other] != [dict size $base]} {
        error "flat derate: $what has entries the base has not"
    }
    if {$denominator <= 0.0} {
        error "flat derate: $what has no nonzero base value"
    }
    return [expr {$numerator / ($denominator * $delta)}]
}

# Corner outside the fitted range
proc ::actis::flat::extrapolation {coefficients corner} {
    set reasons {}
    foreach {axis unit neighbour form} {supply V volt %.2f temperature C temp %g} {
        set ends [lsort -real [list [dict get $coefficients base $axis] [dict get $coefficients $neighbour $axis]]]
        set value [dict get $corner $axis]
        if {$value < [lindex $ends 0] || $value > [lindex $ends 1]} {
            lappend reasons [format "the flat factor's %s $form %s lies outside $form to $form %s, where it was fitted" \
                $axis $value $unit {*}$ends $unit]
        }
    }
    return $reasons
}

# Flat factor at a corner
proc ::actis::flat::factor {kVolt kTemp base corner} {
    return [expr {1.0 + $kVolt * ([dict get $corner supply] - [dict get $base supply]) \
        + $kTemp * ([dict get $corner temperature] - [dict get $base temperature])}]
}

# Table entries of a direct result file
proc ::actis::flat::Entries {path} {
    set entries {}
    foreach row [::actis::tsv::read $path [::actis::liberty_write::table_columns] {index_1 index_2 slew load value}] {
        set key [list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row sense] \
            [dict get $row table] [dict get $row index_1] [dict get $row index_2]]
        if {[dict exists $entries $key]} {
            error "$path: two rows for [join $key /]"
        }
        dict set entries $key [dict get $row value]
    }
    return $entries
}

# Coefficients from the base and two neighbours
proc ::actis::flat::coefficients {plan netlist directFolder} {
    lassign [base_corners $plan $netlist] base volt temp
    set baseEntries [Entries [file join $directFolder [dict get $base name].tsv]]
    set kVolt [k_factor $baseEntries [Entries [file join $directFolder [dict get $volt name].tsv]] \
        [expr {[dict get $volt supply] - [dict get $base supply]}] [dict get $volt name]]
    set kTemp [k_factor $baseEntries [Entries [file join $directFolder [dict get $temp name].tsv]] \
        [expr {[dict get $temp temperature] - [dict get $base temperature]}] [dict get $temp name]]
    return [dict create base $base volt $volt temp $temp k_volt $kVolt k_temp $kTemp]
}

# Flat-derate library of one corner
proc ::actis::flat::write {options} {
    set plan [dict get $options plan]
    set netlist [dict get $options netlist]
    set corner [dict get $options corner]
    set coefficients [dict get $options coefficients]
    set base [dict get $coefficients base]
    set factor [factor [dict get $coefficients k_volt] [dict get $coefficients k_temp] $base $corner]
    if {$factor <= 0.0} {
        error "flat derate: the factor at [dict get $corner name] is [format %.4f $factor], not positive"
    }

    # Base tables and pins
    set directFolder [dict get $options direct_folder]
    set tablesFile [file join $directFolder [dict get $base name].tsv]
    set pinsFile [file join $directFolder [dict get $base name].pins.tsv]

    # Tables scaled by the factor
    set tableRows {}
    foreach row [::actis::tsv::read $tablesFile [::actis::liberty_write::table_columns] {index_1 index_2 slew load value}] {
        dict set row corner [dict get $corner name]
        dict set row value [format %.6g [expr {[dict get $row value] * $factor}]]
        lappend tableRows $row
    }

    # Pins as at the base
    set pinRows {}
    foreach row [::actis::tsv::read $pinsFile [::actis::liberty_write::pin_columns] {rise_capacitance fall_capacitance capacitance}] {
        dict set row corner [dict get $corner name]
        lappend pinRows $row
    }

    # Header comment
    set libraryName "actis_${netlist}_flat_[dict get $corner name]"
    set comment [list \
        "Written by actis liberty. Method: flat derate, the direct tables and pin capacitances of [dict get $base name] with every" \
        "delay and transition times 1 + k_volt (V - [format %.2f [dict get $base supply]]) + k_temp (T - [dict get $base temperature]) = [format %.5f $factor]," \
        "k_volt [format %.5f [dict get $coefficients k_volt]] /V from [dict get $coefficients volt name] and k_temp [format %.6f [dict get $coefficients k_temp]] /C from [dict get $coefficients temp name]." \
        "Plan [dict get $plan name] ([dict get $plan file]), netlist $netlist, corner [dict get $corner name] ([format %.2f [dict get $corner supply]] V, [dict get $corner temperature] C)." \
        "Run [string range [::actis::liberty_write::files_digest [list $tablesFile $pinsFile]] 0 15] ([dict get $options ngspice], models [dict get $options model] [dict get $plan process])."]
    return [::actis::liberty_write::library $options $libraryName $comment $tableRows $pinRows $tablesFile]
}

# Flat-derate rows at one corner
proc ::actis::flat::rows {coefficients directFolder corner} {
    set base [dict get $coefficients base]
    set factor [factor [dict get $coefficients k_volt] [dict get $coefficients k_temp] $base $corner]

    # The flat derate has no model domain, so its overdrive is infinite.
    set rows {}
    foreach row [::actis::tsv::read [file join $directFolder [dict get $base name].tsv] [::actis::liberty_write::table_columns] {index_1 index_2 slew load value}] {
        set value [format %.6g [expr {[dict get $row value] * $factor}]]
        lappend rows [dict create corner [dict get $corner name] cell [dict get $row cell] pin [dict get $row pin] \
            related_pin [dict get $row related_pin] sense [dict get $row sense] table [dict get $row table] \
            index_1 [dict get $row index_1] index_2 [dict get $row index_2] slew [dict get $row slew] load [dict get $row load] \
            value $value alpha $value overdrive Inf]
    }
    return $rows
}
