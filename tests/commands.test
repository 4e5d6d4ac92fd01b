# The command table of bin/actis, its usage text and its option errors

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib actis commands.tcl]
set plan [file join $root tests cases plans inv_two_temperatures.tcl]

# Exit code and standard error of one actis command line
proc actis {args} {
    global root
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin actis] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc table_commands {} {
    global root
    set channel [open [file join $root bin actis] r]
    set text [read $channel]
    close $channel
    return [lmap {match name} [regexp -all -inline -line {^define (\S+) } $text] {set name}]
}

# Usage text
test usage-every-command {the usage text lists every command of the table but fit-part} -body {
    lassign [actis] status output
    set listed [lmap {match name} [regexp -all -inline -line {^(?:usage: |       )actis (\S+)} $output] {set name}]
    set shown [lsearch -all -inline -not -exact [table_commands] fit-part]
    list $status [expr {[llength $shown] >= 16}] [expr {$listed eq $shown}] [expr {"fit-part" in [table_commands]}]
} -result {2 1 1 1}

test usage-line {a usage line shows the required option bare and the others in question marks} -body {
    lassign [actis] status output
    lsearch -inline -all -glob [split $output \n] {*actis check-crossover *}
} -result {{       actis check-crossover -plan FILE ?-netlist NAME? ?-pending FILE? ?-jobs N?}}

test usage-unknown-command {a wrong command names itself and prints the usage} -body {
    lassign [actis characterize -plan $plan] status output
    list $status [lindex [split $output \n] 0] [string match "*\nusage: actis extract -plan FILE*" $output]
} -result {2 {actis: unknown command 'characterize'} 1}

test usage-help {-help and -? print the usage line of the command, as cmdline did} -body {
    list [actis liberty -help] [actis fit-part -?]
} -result {{2 {usage: actis liberty -plan FILE ?-netlist NAME? ?-corners LIST?}} {2 {usage: actis fit-part ?-mode NAME? ?-input FILE? ?-output STEM?}}}

# Option errors
test unknown-option {an unknown option is refused naming the command, with its usage line} -body {
    actis liberty -plan $plan -jobs 2
} -result {2 {actis liberty: unknown option -jobs
usage: actis liberty -plan FILE ?-netlist NAME? ?-corners LIST?}}

test missing-value {an option without its value is refused} -body {
    actis characterise -plan $plan -jobs
} -result {2 {actis characterise: option -jobs needs a value
usage: actis characterise -plan FILE ?-netlist NAME? ?-jobs N?}}

test missing-plan {a command without -plan is refused} -body {
    actis validate -netlist kit
} -result {2 {actis validate: -plan FILE is required
usage: actis validate -plan FILE ?-netlist NAME? ?-pending FILE?}}

test stray-arguments {arguments after the options are refused} -body {
    actis report -plan $plan extra words
} -result {2 {actis report: unexpected arguments 'extra words'
usage: actis report -plan FILE}}

# Defaults and errors of a run
test default-netlist {validate runs on the extracted netlist unless told} -body {
    actis validate -plan $plan
} -result [list 1 "actis: plan $plan: netlist extracted has no held-out corner to validate"]

test missing-plan-file {a plan that does not exist fails naming the file} -body {
    actis characterise -plan [file join $root tests cases plans nothing.tcl] -netlist kit
} -result [list 1 "actis: plan [file join $root tests cases plans nothing.tcl]: file not found"]

test trace {ACTIS_TRACE adds the Tcl trace of an error} -setup {
    set ::env(ACTIS_TRACE) 1
} -body {
    lassign [actis fit-part -mode nothing] status output
    list $status [lindex [split $output \n] 0] [string match {*while executing*} $output]
} -cleanup {
    unset ::env(ACTIS_TRACE)
} -result {1 {actis: fit-part: mode 'nothing' is not fit, study, variants or judged} 1}

# Options and defaults of every command
# The expected table is that of the option lists bin/actis had before its command table, with
# "required" for -plan, which was "" there and failed in ::actis::setup. fit -cells and liberty
# -corners came later, and their empty defaults keep the whole run.
namespace eval ::actis::pool {
    proc cores {} { return CORES }
}
set expected {
    extract {plan required jobs CORES}
    characterise {plan required netlist {} jobs CORES}
    liberty {plan required netlist {} corners {}}
    grid-study {plan required netlist extracted jobs CORES}
    fit-study {plan required netlist extracted jobs CORES}
    fit-variants {plan required netlist extracted jobs CORES}
    step-study {plan required jobs CORES}
    training-study {plan required netlist extracted jobs CORES limit 1}
    verdict {plan required netlist extracted jobs CORES supplies {}}
    fit {plan required netlist extracted jobs CORES cells {}}
    validate {plan required netlist extracted pending signoff/pending}
    check-trend {plan required netlist extracted pending signoff/pending}
    check-crossover {plan required netlist extracted pending signoff/pending jobs CORES}
    check-tristate {plan required netlist {} jobs CORES}
    check-paths {plan required libraries required jobs CORES}
    report {plan required}
    run {plan required jobs CORES pending signoff/pending}
    fit-part {mode {} input {} output {}}
}

proc table_defaults {} {
    global root
    set channel [open [file join $root bin actis] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {match name options} [regexp -all -inline -lineanchor {^define (\S+) \{([^\}]*)\}} $text] {
        ::actis::commands::define table-$name $options {}
        set options [dict get $::actis::commands::table table-$name options]
        set required {}
        foreach option $options {
            if {[dict get $option required]} {
                lappend required -[dict get $option name] required
            }
        }
        set pairs {}
        foreach option $options value [::actis::commands::parse table-$name $required] {
            lappend pairs [dict get $option name] $value
        }
        dict set found $name $pairs
        dict unset ::actis::commands::table table-$name
    }
    return $found
}

test table-defaults {every command keeps the options and defaults it had} -body {
    set found [table_defaults]
    set differences {}
    foreach name [lsort -unique [concat [dict keys $expected] [dict keys $found]]] {
        set want [expr {[dict exists $expected $name] ? [dict get $expected $name] : "absent"}]
        set have [expr {[dict exists $found $name] ? [dict get $found $name] : "absent"}]
        if {$want ne $have} {
            lappend differences "$name: expected {$want}, found {$have}"
        }
    }
    join $differences \n
} -result {}

# Parser
::actis::commands::define sample {
    -plan FILE
    -netlist NAME extracted
    -jobs N {[incr ::defaultsRead]}
} {}

test parse-defaults {a default is substituted only when its option is absent} -body {
    set ::defaultsRead 0
    list [::actis::commands::parse sample {-plan a.tcl -jobs 3}] $::defaultsRead \
        [::actis::commands::parse sample {-plan a.tcl}] $::defaultsRead
} -result {{a.tcl extracted 3} 0 {a.tcl extracted 1} 1}

test parse-syntax {-name=VALUE, --name and -- follow cmdline} -body {
    list [::actis::commands::parse sample {-plan=a.tcl --netlist kit -jobs 2}] \
        [catch {::actis::commands::parse sample {-plan a.tcl -- -jobs 2}} message] $message
} -result {{a.tcl kit 2} 1 {actis sample: unexpected arguments '-jobs 2'}}

test parse-repeated {the last of a repeated option counts, in either order} -body {
    list [::actis::commands::parse sample {-plan a.tcl -netlist kit -netlist=extracted -jobs 2}] \
        [::actis::commands::parse sample {-plan a.tcl -netlist=extracted -netlist kit -jobs 2}]
} -result {{a.tcl extracted 2} {a.tcl kit 2}}

test parse-prefix {an option is matched whole, never by a prefix} -body {
    catch {::actis::commands::parse sample {-plan a.tcl -net kit}} message
    set message
} -result {actis sample: unknown option -net}

test parse-usage-error {a parse error carries the usage error code} -body {
    catch {::actis::commands::parse sample {-netlist kit}} message options
    list [dict get $options -errorcode] $message
} -result {{ACTIS USAGE} {actis sample: -plan FILE is required}}

test define-bad-line {an option line that is not -name VALUE ?default? is refused} -body {
    ::actis::commands::define broken {
        plan FILE
    } {}
} -returnCodes error -result {command broken: option line 'plan FILE' is not -name VALUE ?default?}

test define-line-words {an option line of one word or of four is refused, of three is kept} -body {
    set results {}
    foreach line {{-plan} {-plan FILE a.tcl extra} {-plan FILE a.tcl}} {
        lappend results [catch {::actis::commands::define broken $line {}} message] $message
    }
    dict unset ::actis::commands::table broken
    set results
} -result {1 {command broken: option line '-plan' is not -name VALUE ?default?} 1 {command broken: option line '-plan FILE a.tcl extra' is not -name VALUE ?default?} 0 {}}

# Check commands for the pending list
test own-checks {the pending list finds the check commands in the command table} -body {
    lappend ::auto_path [file join $root lib]
    package require actis
    ::actis::pending::own_checks [file join $root bin actis]
} -result {check-crossover check-paths check-trend check-tristate validate}

cleanupTests
