# ACTIS package loader

namespace eval ::actis {
    variable libraryDir [file dirname [file normalize [info script]]]
}

foreach part {kit plan tsv liberty_read lef_read arcs deck cache pool characterise liberty_write} {
    source [file join $::actis::libraryDir $part.tcl]
}
unset part

package provide actis 0.1
