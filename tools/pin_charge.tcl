# Input capacitance of inv_1 A from the full-swing charge and from the charge between the slew
# thresholds, and inv_1 driving four inv_1 against a capacitor of each figure
# usage: tclsh tools/pin_charge.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set cell sky130_fd_sc_hd__inv_1
set vdd 1.8
set temperature 25
set load 5.054152e-15
set slews {0.0531329e-9 0.282311e-9 1.5e-9}
set driverSlew 0.282311e-9
set fanout 4
set lower 0.2
set upper 0.8

set folder [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] actis-pin-charge-[pid]]
file mkdir $folder
set netlist [dict get [::actis::characterise::kit_netlist [::actis::kit::spice_file sky130_fd_sc_hd] $cell $folder] file]
set model [::actis::kit::model_file libs.tech/combined/sky130.lib.spice]

# One transient in its own deck, returning the values it echoes
proc simulate {name elements measures} {
    global folder model netlist vdd temperature
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* $name"
    puts $channel ".lib \"$model\" tt"
    puts $channel ".include \"$netlist\""
    puts $channel "vvpwr vpwr 0 $vdd"
    puts $channel "vvgnd vgnd 0 0"
    puts $channel [join $elements \n]
    puts $channel ".control\nset num_threads=1\noption temp=$temperature"
    puts $channel [join $measures \n]
    puts $channel ".endc\n.end"
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set values {}
    foreach {line key value} [regexp -all -inline -line {^pin_charge (\w+) (\S+)$} $output] {
        dict set values $key $value
    }
    if {[dict size $values] == 0} {
        error "$deck: no result\n$output"
    }
    return $values
}

# Ramp of the given Liberty slew from t = 0.2 ns, with the times of its threshold crossings
proc ramp {edge slew} {
    global vdd lower upper
    set full [expr {$slew / ($upper - $lower)}]
    set start 0.2e-9
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    return [list "pwl(0 $from $start $from [expr {$start + $full}] $to)" \
        [expr {$start + $lower * $full}] [expr {$start + $upper * $full}] [expr {$start + $full}]]
}

# Pin capacitance two ways
set window "[expr {round(100 * $lower)}] to [expr {round(100 * $upper)}]%"
puts "| Input slew (ns) | Full swing, rise / fall (fF) | $window, rise / fall (fF) |"
puts "|---|---|---|"
foreach slew $slews {
    set figures {}
    foreach edge {rise fall} {
        lassign [ramp $edge $slew] source from to end
        set values [simulate pin_${edge}_$slew [list "vin a 0 $source" "xload a vgnd vgnd vpwr vpwr y $cell" "cy y 0 $load"] [list \
            "tran 1p [expr {$end + 3.5e-9}]" \
            "meas tran qfull integ i(vin) from=0.1n to=[expr {$end + 3e-9}]" \
            "meas tran qwindow integ i(vin) from=$from to=$to" \
            "echo \"pin_charge full \$&qfull\"" "echo \"pin_charge window \$&qwindow\""]]
        dict set figures $edge full [expr {abs([dict get $values full]) / $vdd}]
        dict set figures $edge window [expr {abs([dict get $values window]) / (($upper - $lower) * $vdd)}]
    }
    set row {}
    foreach kind {full window} {
        lappend row "[format %.3f [expr {[dict get $figures rise $kind] * 1e15}]] / [format %.3f [expr {[dict get $figures fall $kind] * 1e15}]]"
    }
    puts "| [format %.3g [expr {$slew * 1e9}]] | [join $row { | }] |"
    if {$slew == $driverSlew} {
        set atDriverSlew $figures
    }
}

# The driver into real gates and into each figure as a capacitor
puts ""
puts "| Load on inv_1 Y | Falling net, delay / slew (ps) | Rising net, delay / slew (ps) |"
puts "|---|---|---|"
set real {}
for {set index 1} {$index <= $fanout} {incr index} {
    lappend real "xl$index n vgnd vgnd vpwr vpwr y$index $cell" "cy$index y$index 0 $load"
}
set reference {}
foreach {label kind} [list "$fanout inv_1" real "full swing" full $window window] {
    set row {}
    foreach inputEdge {rise fall} netEdge {fall rise} {
        set elements $real
        if {$kind ne "real"} {
            set capacitance [expr {$fanout * [dict get $atDriverSlew $netEdge $kind]}]
            set elements [list "cl n 0 $capacitance"]
            append label ", [format %.2f [expr {$capacitance * 1e15}]] fF $netEdge"
        }
        lassign [ramp $inputEdge $driverSlew] source from to end
        lassign [expr {$netEdge eq "rise" ? [list $lower $upper] : [list $upper $lower]}] first second
        set values [simulate drive_${kind}_$netEdge [list "vin a 0 $source" "xdrv a vgnd vgnd vpwr vpwr n $cell" {*}$elements] [list \
            "tran 0.5p [expr {$end + 3.5e-9}]" \
            "meas tran delay trig v(a) val=[expr {$vdd / 2}] $inputEdge=1 targ v(n) val=[expr {$vdd / 2}] $netEdge=1" \
            "meas tran slew trig v(n) val=[expr {$first * $vdd}] $netEdge=1 targ v(n) val=[expr {$second * $vdd}] $netEdge=1" \
            "echo \"pin_charge delay \$&delay\"" "echo \"pin_charge slew \$&slew\""]]
        set delay [expr {[dict get $values delay] * 1e12}]
        set text "[format %.1f $delay] / [format %.1f [expr {[dict get $values slew] * 1e12}]]"
        if {$kind eq "real"} {
            dict set reference $netEdge $delay
        } else {
            append text " ([format %+.1f [expr {100 * ($delay / [dict get $reference $netEdge] - 1)}]]% delay)"
        }
        lappend row $text
    }
    puts "| $label | [join $row { | }] |"
}
file delete -force $folder
