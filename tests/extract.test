# Magic re-extraction of kit cells

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib actis kit.tcl]
source [file join $here .. lib actis extract.tcl]

set kit sky130_fd_sc_hd
set scratch [file join [temporaryDirectory] actis-extract-[pid]]
file delete -force $scratch
file mkdir $scratch

# Kit subcircuit under another name, so that both netlists fit in one deck
proc kitCopy {cell folder} {
    set subckt [::actis::extract::kit_subckt [::actis::kit::spice_file $::kit] $cell]
    set text [regsub -line "^\\.subckt $cell " [dict get $subckt text] ".subckt ${cell}_kit "]
    set path [file join $folder ${cell}_kit.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Delays of the kit and extracted inverters side by side, in seconds
proc inverterDelays {extracted folder} {
    set cell sky130_fd_sc_hd__inv_1
    set nodes {A a VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
    set kitNodes {}
    set extractedNodes {}
    foreach port [dict get $extracted ports] {
        if {$port eq "Y"} {
            lappend kitNodes ykit
            lappend extractedNodes yext
        } else {
            lappend kitNodes [dict get $nodes $port]
            lappend extractedNodes [dict get $nodes $port]
        }
    }
    set model [file join [::actis::kit::root] libs.tech combined sky130.lib.spice]
    set deck [file join $folder inv_1.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "ACTIS extraction check $cell" \
        ".lib \"$model\" tt" \
        ".include \"[kitCopy $cell $folder]\"" \
        ".include \"[dict get $extracted file]\"" \
        ".temp 25" \
        "vvpwr vpwr 0 1.8" \
        "vvgnd vgnd 0 0" \
        "vin a 0 pwl(0 0 0.2n 0 0.3n 1.8 1.5n 1.8 1.6n 0)" \
        "xkit $kitNodes ${cell}_kit" \
        "xext $extractedNodes $cell" \
        "ckit ykit 0 5f" \
        "cext yext 0 5f" \
        ".control" \
        "set num_threads=1" \
        "tran 1p 3n" \
        "meas tran kit_fall trig v(a) val=0.9 rise=1 targ v(ykit) val=0.9 fall=1" \
        "meas tran kit_rise trig v(a) val=0.9 fall=1 targ v(ykit) val=0.9 rise=1" \
        "meas tran extracted_fall trig v(a) val=0.9 rise=1 targ v(yext) val=0.9 fall=1" \
        "meas tran extracted_rise trig v(a) val=0.9 fall=1 targ v(yext) val=0.9 rise=1" \
        "echo \"actis kit_fall = \$&kit_fall\"" \
        "echo \"actis kit_rise = \$&kit_rise\"" \
        "echo \"actis extracted_fall = \$&extracted_fall\"" \
        "echo \"actis extracted_rise = \$&extracted_rise\"" \
        ".endc" \
        ".end"] \n]
    close $channel

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set status [catch {exec ngspice -b $deck < /dev/null 2>@1} output]
    set delays {}
    foreach line [split $output \n] {
        if {[regexp {^actis (\S+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$deck: $key is '$value'"
            }
            dict set delays $key $value
        } elseif {[regexp -nocase {^\s*error} $line]} {
            error "$deck: ngspice: $line"
        }
    }
    foreach key {kit_fall kit_rise extracted_fall extracted_rise} {
        if {![dict exists $delays $key]} {
            error "$deck: $key not printed (ngspice status $status)\n$output"
        }
    }
    return $delays
}

test extract-no-layout {a cell without a layout fails naming it} -body {
    ::actis::extract::cell sky130_fd_sc_hd__nosuch_1 $kit [file join $scratch nosuch]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nosuch_1*no layout*}

# Netlist checks on Magic-style netlists written for these tests
set cases [file join $here cases extract]
set invKit [::actis::extract::kit_subckt [::actis::kit::spice_file $kit] sky130_fd_sc_hd__inv_1]

test check-good {devices and nonzero capacitors are kept} -body {
    set extracted [::actis::extract::Checked sky130_fd_sc_hd__inv_1 $invKit [file join $cases good.spice]]
    list [dict get $extracted transistors] [llength [dict get $extracted capacitors]] \
        [format %.3g [dict get $extracted capacitance]]
} -result {2 2 2.5e-16}

test check-comment {comment lines inside the subcircuit are skipped, with or without a space after the star} -body {
    set extracted [::actis::extract::Checked sky130_fd_sc_hd__inv_1 $invKit [file join $cases comment.spice]]
    list [dict get $extracted transistors] [llength [dict get $extracted capacitors]]
} -result {2 2}

test check-missing-port {a kit port absent from the netlist fails} -body {
    ::actis::extract::Checked sky130_fd_sc_hd__inv_1 $invKit [file join $cases missing_port.spice]
} -returnCodes error -match glob -result {extract sky130_fd_sc_hd__inv_1: *missing_port.spice has no port VNB of the kit netlist}

test check-device-count {a transistor count unlike the kit's fails} -body {
    ::actis::extract::Checked sky130_fd_sc_hd__inv_1 $invKit [file join $cases one_device.spice]
} -returnCodes error -match glob -result {*one_device.spice has 1 transistors, the kit netlist 2}

test check-no-capacitance {a netlist without parasitic capacitance fails} -body {
    ::actis::extract::Checked sky130_fd_sc_hd__inv_1 $invKit [file join $cases no_capacitance.spice]
} -returnCodes error -match glob -result {*no_capacitance.spice has no parasitic capacitance}

test check-option {a scale option in the netlist fails} -body {
    ::actis::extract::Checked sky130_fd_sc_hd__inv_1 $invKit [file join $cases option.spice]
} -returnCodes error -match glob -result {*option.spice line 3: unexpected option line*}

test check-unparsed {an unknown line fails naming its line} -body {
    ::actis::extract::Checked sky130_fd_sc_hd__inv_1 $invKit [file join $cases unparsed.spice]
} -returnCodes error -match glob -result {*unparsed.spice line 7: unparsed line 'Y0 A Y 1'}

test check-no-width {a transistor without a width fails} -body {
    ::actis::extract::Checked sky130_fd_sc_hd__inv_1 $invKit [file join $cases no_width.spice]
} -returnCodes error -match glob -result {*no_width.spice line 5: transistor without a number for w}

# Stand-in for magic that prints an error line and exits with the given status
proc fakeMagic {folder status} {
    file mkdir $folder
    set path [file join $folder magic]
    set channel [open $path w]
    puts $channel "#!/bin/sh\necho 'Error parsing \"extract.tcl\": stand-in failure'\nexit $status"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc withPath {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    unset -nocomplain ::auto_execs(magic)
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(magic)
    }
}

test extract-no-magic {a missing magic fails the run} -body {
    withPath [file join $scratch empty] {
        ::actis::extract::cell sky130_fd_sc_hd__inv_1 $kit [file join $scratch no_magic]
    }
} -returnCodes error -result {extract sky130_fd_sc_hd__inv_1: magic is not on PATH}

test extract-magic-status {magic exiting non-zero fails the run} -body {
    withPath [fakeMagic [file join $scratch fake_status] 2] {
        ::actis::extract::cell sky130_fd_sc_hd__inv_1 $kit [file join $scratch magic_status]
    }
} -returnCodes error -match glob -result {extract sky130_fd_sc_hd__inv_1: magic exited with status 2, log *magic.log}

test extract-magic-error-line {an error line in magic's log fails the run} -body {
    withPath [fakeMagic [file join $scratch fake_line] 0] {
        ::actis::extract::cell sky130_fd_sc_hd__inv_1 $kit [file join $scratch magic_line]
    }
} -returnCodes error -match glob -result {extract sky130_fd_sc_hd__inv_1: magic log *magic.log line 1: Error parsing "extract.tcl": stand-in failure}

test extract-inv_1 {inv_1 keeps the kit's ports and devices and gains capacitance} -body {
    set started [clock milliseconds]
    set inv [::actis::extract::cell sky130_fd_sc_hd__inv_1 $kit [file join $scratch inv_1]]
    puts "inv_1 extracted in [expr {[clock milliseconds] - $started}] ms"
    set kitCell [::actis::extract::kit_subckt [::actis::kit::spice_file $kit] sky130_fd_sc_hd__inv_1]
    list [expr {[dict get $inv ports] eq [dict get $kitCell ports]}] \
        [dict get $inv devices] [dict get $inv kit_devices] \
        [expr {[dict get $inv capacitance_f] > 0}] [file exists [dict get $inv file]]
} -result {1 2 2 1 1}

test extract-inv_1-file {the netlist holds one subcircuit and no options} -body {
    set channel [open [file join $scratch inv_1 sky130_fd_sc_hd__inv_1.spice] r]
    set text [read $channel]
    close $channel
    list [regexp -all -line -nocase {^\.subckt} $text] [regexp -all -line -nocase {^\.ends} $text] \
        [regexp -line -nocase {^\.(option|include|lib|end)\M} $text] \
        [regexp -line {^\.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y$} $text]
} -result {1 1 0 1}

test extract-o2bb2ai_1 {o2bb2ai_1 keeps ten devices and the kit's port order} -body {
    set cell [::actis::extract::cell sky130_fd_sc_hd__o2bb2ai_1 $kit [file join $scratch o2bb2ai_1]]
    set kitCell [::actis::extract::kit_subckt [::actis::kit::spice_file $kit] sky130_fd_sc_hd__o2bb2ai_1]
    list [dict get $cell devices] [dict get $cell kit_devices] \
        [expr {[dict get $cell ports] eq [dict get $kitCell ports]}] [dict get $cell ports]
} -result {10 10 1 {A1_N A2_N B1 B2 VGND VNB VPB VPWR Y}}

test extract-kit-subckt-missing {a cell the kit netlist lacks fails naming the file} -body {
    ::actis::extract::kit_subckt [::actis::kit::spice_file $kit] sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {kit netlist *sky130_fd_sc_hd.spice: no .subckt sky130_fd_sc_hd__nosuch_1}

# The parasitic capacitance can only slow the cell down, by a bounded amount.
test extract-inv_1-delays {extracted inv_1 is slightly slower than the kit's} -body {
    set folder [file join $scratch inv_1_sim]
    file mkdir $folder
    set inv [::actis::extract::cell sky130_fd_sc_hd__inv_1 $kit $folder]
    set delays [inverterDelays $inv $folder]
    set ratios {}
    foreach edge {fall rise} {
        set ratio [expr {[dict get $delays extracted_$edge] / [dict get $delays kit_$edge]}]
        puts [format "inv_1 %s delay: kit %.2f ps, extracted %.2f ps, ratio %.3f" $edge \
            [expr {[dict get $delays kit_$edge] * 1e12}] [expr {[dict get $delays extracted_$edge] * 1e12}] $ratio]
        lappend ratios [expr {$ratio >= 0.98 && $ratio <= 1.30}]
    }
    set ratios
} -result {1 1}

file delete -force $scratch
test capacitors-canonical {capacitors come out sorted and numbered again, whatever order Magic gave} -body {
    set first {{C0 Y VPWR 0.12759f} {C1 Y A 0.0476f} {C2 VGND Y 0.09986f}}
    set second {{C0 VGND Y 0.09986f} {C1 Y VPWR 0.12759f} {C2 Y A 0.0476f}}
    list [::actis::extract::Capacitors $first] [expr {[::actis::extract::Capacitors $first] eq [::actis::extract::Capacitors $second]}]
} -result {{{C0 VGND Y 0.09986f} {C1 Y A 0.0476f} {C2 Y VPWR 0.12759f}} 1}

cleanupTests
