# Command table of bin/actis, its option parser and usage text

package require cmdline

namespace eval ::actis::commands {
    namespace export define main
    variable table {}
}

# One command, its options and its body
# Each option line reads -name VALUE ?default?, and an option without a default is required.
# The body sees every option as a variable of its name. A default is substituted only when it
# is used, so [::actis::pool::cores] runs nproc only for a command that needs it.
proc ::actis::commands::define {name options body {visibility shown}} {
    variable table
    set parsed {}
    foreach line [split $options \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string match -* [lindex $line 0]] || [llength $line] ni {2 3}} {
            error "command $name: option line '$line' is not -name VALUE ?default?"
        }
        lassign $line flag value default
        lappend parsed [dict create name [string range $flag 1 end] value $value \
            required [expr {[llength $line] == 2}] default $default]
    }
    dict set table $name [dict create options $parsed body $body hidden [expr {$visibility eq "hidden"}]]
    return
}

# Usage line of one command
proc ::actis::commands::usage_line {name} {
    variable table
    set words [list actis $name]
    foreach option [dict get $table $name options] {
        set word "-[dict get $option name] [dict get $option value]"
        lappend words [expr {[dict get $option required] ? $word : "?$word?"}]
    }
    return [join $words]
}

# Usage lines of the shown commands
proc ::actis::commands::usage {} {
    variable table
    set lines {}
    dict for {name command} $table {
        if {[dict get $command hidden]} {
            continue
        }
        lappend lines "[expr {[llength $lines] ? "       " : "usage: "}][usage_line $name]"
    }
    return $lines
}

# Option values of one command in table order
# The syntax is cmdline's, as in -name VALUE, -name=VALUE and -- before other arguments, and
# -help or -? asks for the usage line as cmdline::getoptions does.
proc ::actis::commands::parse {name arguments} {
    variable table
    set options [dict get $table $name options]
    set known [concat {help ?} [lmap option $options {string cat [dict get $option name] .arg}]]
    set given {}
    while {[set result [::cmdline::getKnownOpt arguments $known option value]] != 0} {
        switch -- $result {
            -1 { throw {ACTIS USAGE} "actis $name: unknown option -$option" }
            -2 { throw {ACTIS USAGE} "actis $name: option -$option needs a value" }
        }
        if {$option in {help ?}} {
            throw {ACTIS HELP} "usage: [usage_line $name]"
        }
        dict set given $option $value
    }
    if {[llength $arguments] > 0} {
        throw {ACTIS USAGE} "actis $name: unexpected arguments '$arguments'"
    }

    # Required options and defaults
    set values {}
    foreach option $options {
        set key [dict get $option name]
        if {[dict exists $given $key]} {
            lappend values [dict get $given $key]
        } elseif {[dict get $option required]} {
            throw {ACTIS USAGE} "actis $name: -$key [dict get $option value] is required"
        } else {
            lappend values [uplevel #0 [list subst [dict get $option default]]]
        }
    }
    return $values
}

# Runs one command line and exits
# A usage error prints the command's usage line and exits with 2. Any other error exits with 1,
# with the Tcl trace when ACTIS_TRACE is set.
proc ::actis::commands::main {arguments} {
    variable table
    set name [lindex $arguments 0]
    if {![dict exists $table $name]} {
        if {[llength $arguments] > 0} {
            puts stderr "actis: unknown command '$name'"
        }
        puts stderr [join [usage] \n]
        exit 2
    }
    try {
        set values [parse $name [lrange $arguments 1 end]]
    } trap {ACTIS HELP} message {
        puts stderr $message
        exit 2
    } trap {ACTIS USAGE} message {
        puts stderr $message
        puts stderr "usage: [usage_line $name]"
        exit 2
    }

    set names [lmap option [dict get $table $name options] {dict get $option name}]
    if {[catch {apply [list $names [dict get $table $name body]] {*}$values} message]} {
        puts stderr "actis: $message"
        if {[info exists ::env(ACTIS_TRACE)]} {
            puts stderr $::errorInfo
        }
        exit 1
    }
    exit 0
}
