# Alpha-power model on the toy example of the temperature-inversion guide, and worst-temperature selection

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

# Toy parameters of worked example 1: V_T = 0.35 V at 25 C falling 1 mV per C, mobility as T^-1.5, alpha 1.3
set toy {1.3 0.35 -0.001 1.5}

proc normalised {supply temperature} {
    expr {[::actis::alpha::value $::toy 0.0 1.0 $supply $temperature] / [::actis::alpha::value $::toy 0.0 1.0 $supply 25]}
}

# The guide's table of normalised delays ("Temperature inversion in static timing analysis, a guide",
# worked example 1). All nine values recompute to the printed two decimals, so all nine are pass marks.
set printed {
    0.50 {-40 1.45 25 1.00 125 0.79}
    0.60 {-40 1.02 25 1.00 125 1.00}
    0.90 {-40 0.81 25 1.00 125 1.24}
}

test toy-table-report {recomputed table beside the printed one, for the log} -body {
    set differ {}
    dict for {supply row} $printed {
        dict for {temperature value} $row {
            set computed [normalised $supply $temperature]
            puts [format "toy table: %.2f V %4d C printed %.2f computed %.4f" $supply $temperature $value $computed]
            if {[format %.2f $computed] ne $value} {
                lappend differ "$supply V $temperature C"
            }
        }
    }
    set differ
} -result {}

set number 0
dict for {supply row} $printed {
    dict for {temperature value} $row {
        test toy-table-[incr number] "normalised delay at $supply V and $temperature C" -body {
            format %.2f [normalised $supply $temperature]
        } -result $value
    }
}

test toy-ratio-cold {at 0.50 V, -40 C is about 1.8 times slower than 125 C} -body {
    format %.1f [expr {[normalised 0.50 -40] / [normalised 0.50 125]}]
} -result 1.8

# Stationary point by hand: d ln y / dT = m / T_K + alpha k_T / (V - V_T(T)) = 0 at 0.60 V gives
# 1.5 (0.225 + 0.001 T) = 0.0013 (T + 273.15), so T = (0.355095 - 0.3375) / 0.0002 = 87.975 C
test toy-fastest-temperature {fastest temperature at 0.60 V lies between the ends, near 90 C} -body {
    set figures [::actis::alpha::temperature_figures $toy 0.0 1.0 0.60]
    list [dict get $figures min_temperature] [dict get $figures min_interior] \
        [expr {abs([dict get $figures min_stationary] - 87.975) < 0.005}] \
        [dict get $figures max_temperature] [dict get $figures max_interior]
} -result {88.0 1 1 -40.0 0}

# Crossover by hand for S = 0: 1.5 ln(398.15 / 233.15) = 1.3 ln((V - 0.25) / (V - 0.415)), so with
# r = (398.15 / 233.15)^(1.5 / 1.3) = 1.85418, V = (0.415 r - 0.25) / (r - 1) = 0.6082 V
test toy-crossover-load-term {an entry with no slope term crosses at 0.608 V, hot slower above} -body {
    set crossover [::actis::alpha::crossover $toy 0.0 1.0]
    set r [expr {pow(398.15 / 233.15, 1.5 / 1.3)}]
    set hand [expr {(0.415 * $r - 0.25) / ($r - 1.0)}]
    list [llength [dict get $crossover crossings]] [expr {abs([lindex [dict get $crossover crossings] 0] - $hand) < 1e-6}] \
        [format %.3f $hand] [dict get $crossover trend]
} -result {1 1 0.608 1}

# By hand at 0.90 V with S = 105 ps and K = 10 ps: sigma is 0.26570 at -40 C and 0.18599 at 125 C,
# g is 1.5943 and 2.4315, so y = 27.899 + 15.944 = 43.84 ps at both ends
test toy-crossover-slope-term {an entry with S = 105 ps and K = 10 ps crosses at 0.90 V} -body {
    set crossover [::actis::alpha::crossover $toy 105.0 10.0]
    set cold [::actis::alpha::terms $toy 0.90 -40]
    set hot [::actis::alpha::terms $toy 0.90 125]
    list [format %.3f [lindex [dict get $crossover crossings] 0]] \
        [format %.4f [lindex $cold 0]] [format %.4f [lindex $hot 0]] [format %.4f [lindex $cold 1]] [format %.4f [lindex $hot 1]] \
        [format %.2f [::actis::alpha::value $toy 105.0 10.0 0.90 -40]] [format %.2f [::actis::alpha::value $toy 105.0 10.0 0.90 125]]
} -result {0.900 0.2657 0.1860 1.5943 2.4315 43.84 43.84}

test toy-slower-end-at-0v80 {at 0.80 V the two toy entries have opposite slower ends} -body {
    list [expr {[::actis::alpha::value $toy 0.0 1.0 0.80 125] > [::actis::alpha::value $toy 0.0 1.0 0.80 -40]}] \
        [expr {[::actis::alpha::value $toy 105.0 10.0 0.80 -40] > [::actis::alpha::value $toy 105.0 10.0 0.80 125]}]
} -result {1 1}

# Between the ends the slope-term entry peaks at -32 C, so its slowest temperature is not an end
test toy-slowest-at-0v80 {at 0.80 V the slope-term entry is slowest between the ends} -body {
    set figures [::actis::alpha::temperature_figures $toy 105.0 10.0 0.80]
    list [dict get $figures max_temperature] [dict get $figures max_interior] [format %.1f [dict get $figures max_stationary]]
} -result {-32.0 1 -32.0}

test crossover-none-hot {without a V_T temperature term hot is slower at every supply} -body {
    dict get [::actis::alpha::crossover {1.3 0.35 0.0 1.5} 0.0 1.0] crossings
} -result {}

test crossover-none-trend {the trend's direction is given when there is no crossover} -body {
    list [dict get [::actis::alpha::crossover {1.3 0.35 0.0 1.5} 0.0 1.0] trend] \
        [dict get [::actis::alpha::crossover {1.3 0.35 0.0 -1.0} 0.0 1.0] trend]
} -result {1 -1}

# Parameters of a first CI fit before the parameter limits: V_T0 of -0.488 V gave a crossing at 2 mV
test crossover-domain-start {no crossing is reported less than 0.1 V above the higher threshold} -body {
    set parameters {3.949 -0.488 0.0009 -0.46}
    set floor [expr {max([::actis::alpha::threshold $parameters -40], [::actis::alpha::threshold $parameters 125]) + 0.1}]
    set low [lmap supply [dict get [::actis::alpha::crossover $parameters -0.0054 2.0793] crossings] {
        if {$supply < $floor} {set supply} else continue
    }]
    list $low
} -result {{}}

test threshold-temperature {V_T follows k_T from 25 C} -body {
    list [format %.3f [::actis::alpha::threshold $toy -40]] [format %.3f [::actis::alpha::threshold $toy 125]]
} -result {0.415 0.250}

test smooth-overdrive-above {far above threshold the smooth overdrive equals V - V_T} -body {
    expr {abs([::actis::alpha::overdrive $toy 1.80 25 1] - 1.45) < 1e-9}
} -result 1

test smooth-overdrive-below {below threshold the smooth overdrive stays positive and small} -body {
    set drive [::actis::alpha::overdrive $toy 0.30 25 1]
    expr {$drive > 0.0 && $drive < 0.05}
} -result 1

test value-below-threshold {the plain form has no value at zero overdrive} -body {
    ::actis::alpha::value $toy 0.0 1.0 0.35 25
} -returnCodes error -match glob -result {*overdrive at 0.350 V and 25 C is not positive*}

# Worst-temperature selection
test extremes-descending {falling values: least hot, greatest cold} -body {
    set figures [::actis::alpha::extremes {-40 25 125} {3.0 2.0 1.0}]
    list [dict get $figures min_temperature] [dict get $figures max_temperature]
} -result {125.0 -40.0}

test extremes-ascending {rising values: least cold, greatest hot} -body {
    set figures [::actis::alpha::extremes {-40 25 125} {1.0 2.0 3.0}]
    list [dict get $figures min_temperature] [dict get $figures max_temperature]
} -result {-40.0 125.0}

test extremes-input-order {the same curve given hot first gives the same answer} -body {
    set figures [::actis::alpha::extremes {125 25 -40} {1.0 2.0 3.0}]
    list [dict get $figures min_temperature] [dict get $figures max_temperature]
} -result {125.0 -40.0}

test extremes-tie {a tie goes to the lower temperature, in either input order} -body {
    set forward [::actis::alpha::extremes {-40 25 125} {2.0 1.0 2.0}]
    set backward [::actis::alpha::extremes {125 25 -40} {2.0 1.0 2.0}]
    list [dict get $forward max_temperature] [dict get $backward max_temperature] \
        [dict get $forward min_temperature] [dict get $forward min_interior]
} -result {-40.0 -40.0 25.0 1}

test extremes-just-interior {a maximum a hair above both ends lies between them} -body {
    set figures [::actis::alpha::extremes {-40 0 125} {1.0 1.000000001 1.0}]
    list [dict get $figures max_temperature] [dict get $figures max_interior]
} -result {0.0 1}

test extremes-non-monotonic {the toy curve at 0.60 V has its least delay between the ends} -body {
    set temperatures {}
    set values {}
    for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
        lappend temperatures $temperature
        lappend values [::actis::alpha::value $toy 0.0 1.0 0.60 $temperature]
    }
    set figures [::actis::alpha::extremes $temperatures $values]
    list [dict get $figures min_temperature] [dict get $figures min_interior] [dict get $figures max_temperature]
} -result {90.0 1 -40.0}

test extremes-lengths {unequal lists fail} -body {
    ::actis::alpha::extremes {-40 25} {1.0}
} -returnCodes error -result {worst temperature: 2 temperatures but 1 values}

test extremes-garbled {a value that is not a number fails} -body {
    ::actis::alpha::extremes {-40 25} {1.0 x}
} -returnCodes error -result {worst temperature: 'x' is not a number}

test extremes-duplicate {a temperature given twice fails} -body {
    ::actis::alpha::extremes {-40 25 25} {1.0 2.0 3.0}
} -returnCodes error -result {worst temperature: temperature 25.0 appears twice}

test extremes-single {one point has no extreme to pick} -body {
    ::actis::alpha::extremes {25} {1.0}
} -returnCodes error -result {worst temperature: fewer than two points}

cleanupTests
