# Paths into the installed PDK

namespace eval ::actis::kit {
    namespace export root model_file spice_file lef_file nominal_corner
}

proc ::actis::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    set path [file join $::env(PDK_ROOT) $pdk]
    if {![file isdirectory $path]} {
        error "PDK $pdk: no folder $path"
    }
    return $path
}

proc ::actis::kit::Existing {what path} {
    if {![file readable $path]} {
        error "$what: no file at $path"
    }
    return $path
}

proc ::actis::kit::model_file {relative} {
    return [Existing "device models" [file join [root] $relative]]
}

proc ::actis::kit::spice_file {kit} {
    return [Existing "kit $kit" [file join [root] libs.ref $kit spice $kit.spice]]
}

proc ::actis::kit::lef_file {kit} {
    return [Existing "kit $kit" [file join [root] libs.ref $kit lef $kit.lef]]
}

# The kit's nominal corner of each process, whose Liberty header the plan follows
proc ::actis::kit::nominal_corner {process} {
    set corners {tt tt_025C_1v80}
    if {![dict exists $corners $process]} {
        error "process $process has no nominal corner yet"
    }
    return [dict get $corners $process]
}
