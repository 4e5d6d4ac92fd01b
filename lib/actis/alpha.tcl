# Alpha-power delay model with an input-slope term, and the figures derived from it

namespace eval ::actis::alpha {
    namespace export threshold overdrive terms value ramp extremes crossover temperature_figures
    variable reference 298.15
    variable kelvin 273.15
    # Boltzmann constant over the electron charge, V/K
    variable thermalVoltage 8.617333262e-5
    variable slopeFactor 1.5
    variable coldest -40
    variable hottest 125
    variable highestSupply 1.95
    variable minimumOverdrive 0.1
}

# Parameters are a list {alpha vt0 kt m}, V_T in volts at 25 C and kt in V/C

proc ::actis::alpha::threshold {parameters temperature} {
    lassign $parameters alpha vt0 kt
    return [expr {$vt0 + $kt * ($temperature - 25.0)}]
}

# V - V_T, or its smooth form 2 n phi_t ln(1 + exp((V - V_T) / (2 n phi_t))), which stays
# positive below threshold
proc ::actis::alpha::overdrive {parameters supply temperature {smooth 0}} {
    variable kelvin
    variable thermalVoltage
    variable slopeFactor
    set drive [expr {$supply - [threshold $parameters $temperature]}]
    if {!$smooth} {
        return $drive
    }
    set scale [expr {2.0 * $slopeFactor * $thermalVoltage * ($temperature + $kelvin)}]
    set ratio [expr {$drive / $scale}]
    if {$ratio > 40.0} {
        return [expr {$drive + $scale * log(1.0 + exp(-$ratio))}]
    }
    return [expr {$scale * log(1.0 + exp($ratio))}]
}

# Slope term sigma and load term g at one supply and temperature; an empty list where the
# overdrive is not positive, because g has no value there
proc ::actis::alpha::terms {parameters supply temperature {smooth 0}} {
    variable reference
    variable kelvin
    lassign $parameters alpha vt0 kt m
    set drive [overdrive $parameters $supply $temperature $smooth]
    if {$drive <= 0.0} {
        return {}
    }
    set sigma [expr {0.5 - ($drive / $supply) / (1.0 + $alpha)}]
    set load [expr {$supply * pow(($temperature + $kelvin) / $reference, $m) / pow($drive, $alpha)}]
    return [list $sigma $load]
}

proc ::actis::alpha::value {parameters slope scale supply temperature {smooth 0}} {
    set terms [terms $parameters $supply $temperature $smooth]
    if {$terms eq ""} {
        error "alpha-power model: overdrive at [format %.3f $supply] V and $temperature C is not positive (V_T [format %.4f [threshold $parameters $temperature]] V)"
    }
    lassign $terms sigma load
    return [expr {[ramp $parameters $slope $sigma $supply $temperature] + $scale * $load}]
}

# Slope part of an entry. A slope of one number is S sigma. A slope of three numbers {S D0 D1} is
# the switching-threshold form S (V_S(T) / V - 1/2), with the stage's own switching threshold
# V_S(T) = (D0 + D1 (T - 25)) / S, written through D0 and D1 so that S may pass through zero.
proc ::actis::alpha::ramp {parameters slope sigma supply temperature} {
    lassign $slope weight offset drift
    if {$offset eq ""} {
        return [expr {$weight * $sigma}]
    }
    return [expr {($offset + $drift * ($temperature - 25.0)) / $supply - 0.5 * $weight}]
}

# Worst-temperature selection over a sampled curve. Returns the temperatures of the least and
# greatest value, and whether each lies strictly between the end points. Ties go to the lowest
# temperature, whatever the order of the input.
proc ::actis::alpha::extremes {temperatures values} {
    if {[llength $temperatures] != [llength $values]} {
        error "worst temperature: [llength $temperatures] temperatures but [llength $values] values"
    }
    if {[llength $temperatures] < 2} {
        error "worst temperature: fewer than two points"
    }
    set points {}
    foreach temperature $temperatures value $values {
        foreach number [list $temperature $value] {
            if {![::actis::tsv::is_number $number]} {
                error "worst temperature: '$number' is not a number"
            }
        }
        lappend points [list [expr {double($temperature)}] [expr {double($value)}]]
    }
    set points [lsort -real -index 0 $points]
    set previous ""
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] == $previous} {
            error "worst temperature: temperature $previous appears twice"
        }
        set previous [lindex $point 0]
    }

    lassign [lindex $points 0] least leastValue
    set greatest $least
    set greatestValue $leastValue
    foreach point [lrange $points 1 end] {
        lassign $point temperature value
        if {$value < $leastValue} {
            set least $temperature
            set leastValue $value
        }
        if {$value > $greatestValue} {
            set greatest $temperature
            set greatestValue $value
        }
    }
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    return [dict create \
        min_temperature $least min_value $leastValue min_interior [expr {$least > $low && $least < $high}] \
        max_temperature $greatest max_value $greatestValue max_interior [expr {$greatest > $low && $greatest < $high}]]
}

# Temperatures of least and greatest delay over -40 to 125 C at one supply, from a 1 C scan.
# An extreme between the end points is refined to the stationary point by golden-section search
# within a degree of the scan's pick.
proc ::actis::alpha::temperature_figures {parameters slope scale supply {smooth 0}} {
    variable coldest
    variable hottest
    set temperatures {}
    set values {}
    for {set temperature $coldest} {$temperature <= $hottest} {incr temperature} {
        lappend temperatures $temperature
        lappend values [value $parameters $slope $scale $supply $temperature $smooth]
    }
    set figures [extremes $temperatures $values]
    foreach {kind sign} {min 1.0 max -1.0} {
        set stationary ""
        if {[dict get $figures ${kind}_interior]} {
            set centre [dict get $figures ${kind}_temperature]
            set stationary [Golden [list $parameters $slope $scale $supply $smooth] $sign \
                [expr {$centre - 1.0}] [expr {$centre + 1.0}]]
        }
        dict set figures ${kind}_stationary $stationary
    }
    return $figures
}

proc ::actis::alpha::Golden {arguments sign low high} {
    lassign $arguments parameters slope scale supply smooth
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [expr {$sign * [value $parameters $slope $scale $supply $c $smooth]}]
    set fd [expr {$sign * [value $parameters $slope $scale $supply $d $smooth]}]
    for {set step 0} {$step < 60} {incr step} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [expr {$sign * [value $parameters $slope $scale $supply $c $smooth]}]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [expr {$sign * [value $parameters $slope $scale $supply $d $smooth]}]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Supplies where the model gives equal delay at -40 C and 125 C, searched from 0.1 V above the
# higher of the two thresholds, the edge of the model's domain, to 1.95 V on a 5 mV scan and
# refined by bisection. Returns
# the crossings, lowest first, and the sign of y(125 C) - y(-40 C) at 1.95 V (1 when hot is
# slower).
proc ::actis::alpha::crossover {parameters slope scale {smooth 0}} {
    variable coldest
    variable hottest
    variable highestSupply
    variable minimumOverdrive
    set start [expr {max([threshold $parameters $coldest], [threshold $parameters $hottest]) + $minimumOverdrive}]
    set crossings {}
    set previousSupply ""
    set previous ""
    for {set step 0} {1} {incr step} {
        set supply [expr {min($start + 0.005 * $step, $highestSupply)}]
        set difference [Spread $parameters $slope $scale $supply $smooth]
        if {$previous ne "" && (($previous < 0.0 && $difference >= 0.0) || ($previous > 0.0 && $difference <= 0.0))} {
            lappend crossings [Bisect $parameters $slope $scale $smooth $previousSupply $supply]
        }
        set previous $difference
        set previousSupply $supply
        if {$supply >= $highestSupply} {
            break
        }
    }
    set trend [expr {$previous > 0.0 ? 1 : ($previous < 0.0 ? -1 : 0)}]
    return [dict create crossings $crossings trend $trend]
}

proc ::actis::alpha::Spread {parameters slope scale supply smooth} {
    variable coldest
    variable hottest
    return [expr {[value $parameters $slope $scale $supply $hottest $smooth] \
        - [value $parameters $slope $scale $supply $coldest $smooth]}]
}

proc ::actis::alpha::Bisect {parameters slope scale smooth low high} {
    set lowSign [expr {[Spread $parameters $slope $scale $low $smooth] < 0.0}]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {([Spread $parameters $slope $scale $middle $smooth] < 0.0) == $lowSign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
