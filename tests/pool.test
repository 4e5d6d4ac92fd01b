# Worker pool: what it keeps of each finished run

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set scratch [makeDirectory pool_cases]

# A run as Done finds it at its end: a worker folder with the usage line that time writes,
# and a pipe of a child that has exited
proc finish {id peak {usage ""}} {
    set folder [file join $::scratch $id]
    file mkdir $folder
    set channel [open [file join $folder usage.txt] w]
    puts $channel [expr {$usage eq "" ? "0.02 0.01 $peak" : $usage}]
    close $channel
    set pipe [open |[list true] r]
    dict set ::actis::pool::state busy $pipe [list $id $folder [clock milliseconds]]
    ::actis::pool::Done $pipe
}

test peak-greatest {the peak memory of the pool is the greatest of its runs, whichever ends first} -setup {
    set kept [list $::actis::pool::state $::actis::pool::peakKb $::actis::pool::cpuSeconds $::actis::pool::runs]
} -body {
    set peaks {}
    foreach order {{41000 27000} {27000 41000}} {
        set ::actis::pool::state [dict create queue {} busy {} results {} free {} on_done {}]
        set ::actis::pool::peakKb 0
        foreach peak $order {
            finish run$peak $peak
        }
        lappend peaks $::actis::pool::peakKb [dict get $::actis::pool::state results run27000 peak_kb]
    }
    set peaks
} -cleanup {
    lassign $kept ::actis::pool::state ::actis::pool::peakKb ::actis::pool::cpuSeconds ::actis::pool::runs
} -result {41000 27000 41000 27000}

test usage-garbled {a run whose usage line from time is garbled fails the pool run, naming the file} -setup {
    set kept [list $::actis::pool::state $::actis::pool::peakKb $::actis::pool::cpuSeconds $::actis::pool::runs]
} -body {
    set ::actis::pool::state [dict create queue {} busy {} results {} free {} on_done {}]
    finish garbled 0 "Command terminated by signal 9"
    dict get $::actis::pool::state error
} -cleanup {
    lassign $kept ::actis::pool::state ::actis::pool::peakKb ::actis::pool::cpuSeconds ::actis::pool::runs
} -match glob -result {garbled: no usage line from time in */garbled/usage.txt ('Command terminated by signal 9')}

# One process a run folder

proc ownerFile {folder text} {
    file mkdir $folder
    set channel [open [file join $folder owner.pid] w]
    puts $channel $text
    close $channel
}

test lock-live-owner {a run folder that a live process holds is refused, naming the process, and its file stays} -setup {
    set sleeper [exec sleep 30 &]
    ownerFile [file join $scratch busy] $sleeper
} -body {
    list [catch {::actis::pool::run [list [list only "* empty deck\n.end\n"]] 1 [file join $scratch busy]} message] \
        [string match "pool: run folder * is in use by process $sleeper; run one actis command at a time in a checkout" $message] \
        [file exists [file join $scratch busy owner.pid]]
} -cleanup {
    catch {exec kill $sleeper}
} -result {1 1 1}

test lock-stale-owner {the file of a process that has ended is taken over, and removed when the run ends} -setup {
    set ended [exec true &]
    after 200
    ownerFile [file join $scratch stale] $ended
} -body {
    set results [::actis::pool::run [list [list only "* empty deck\n.end\n"]] 1 [file join $scratch stale]]
    list [dict exists $results only] [file exists [file join $scratch stale owner.pid]]
} -result {1 0}

test lock-garbled {an owner file that holds no process id fails, naming the file} -setup {
    ownerFile [file join $scratch garbled] "twelve"
} -body {
    ::actis::pool::run [list [list only "* empty deck\n.end\n"]] 1 [file join $scratch garbled]
} -returnCodes error -match glob -result {pool: */garbled/owner.pid holds 'twelve', not a process id; remove it if no actis command is running}

test lock-own-process {a run folder this process holds already is used again and kept} -setup {
    ownerFile [file join $scratch own] [pid]
} -body {
    set results [::actis::pool::run [list [list only "* empty deck\n.end\n"]] 1 [file join $scratch own]]
    list [dict exists $results only] [file exists [file join $scratch own owner.pid]]
} -result {1 1}

cleanupTests
