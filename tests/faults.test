# Planted-fault patches: each one that a signoff configuration names still applies to the tree

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Patches named by the fault entries of the signoff configurations
proc faultPatches {} {
    global root
    set patches {}
    foreach config [lsort [glob -directory [file join $root signoff] *.toml]] {
        set channel [open $config r]
        set lines [split [read $channel] \n]
        close $channel
        foreach line $lines {
            if {[regexp {^patch\s*=\s*"([^"]+)"\s*$} $line -> path]} {
                lappend patches $path
            }
        }
    }
    return [lsort -unique $patches]
}

# A patch applied already counts as one that does not apply (--forward)
proc applies {path} {
    global root
    if {[auto_execok patch] eq ""} {
        error "patch is not on PATH"
    }
    return [expr {![catch {exec patch --dry-run --batch --forward --silent -p1 -d $root < [file join $root $path]}]}]
}

test fault-patches-named {the ci configurations name both planted faults} -body {
    faultPatches
} -result {tests/faults/table_swap.patch tests/faults/zero_temperature_term.patch}

test fault-patches-apply {every planted-fault patch applies to the tree as it is} -body {
    lmap path [faultPatches] {list $path [applies $path]}
} -result {{tests/faults/table_swap.patch 1} {tests/faults/zero_temperature_term.patch 1}}

test fault-patches-say-so {every planted-fault patch begins by saying it is a deliberate test bug} -body {
    lmap path [faultPatches] {
        set channel [open [file join $root $path] r]
        set first [gets $channel]
        close $channel
        string match "Deliberate test bug*" $first
    }
} -result {1 1}

test fault-patch-stale {a patch whose context the tree no longer holds does not apply} -setup {
    set stale [file join [temporaryDirectory] stale-[pid].patch]
    set channel [open $stale w]
    puts $channel "--- a/lib/actis/fit.tcl\n+++ b/lib/actis/fit.tcl\n@@ -1,3 +1,3 @@\n-no such line one\n+changed\n no such line two\n no such line three"
    close $channel
} -body {
    applies $stale
} -cleanup {
    file delete $stale
} -result 0

cleanupTests
