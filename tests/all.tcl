# Runs every test file of a folder (default: this one) in its own tclsh, as many at a time as
# there are cores (ACTIS_TEST_JOBS sets another count), and totals the results in file order

set here [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set here [file normalize [lindex $argv 0]]
}
set jobs 1
if {[info exists ::env(ACTIS_TEST_JOBS)]} {
    set jobs $::env(ACTIS_TEST_JOBS)
} elseif {![catch {exec nproc} count]} {
    set jobs $count
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "tests: ACTIS_TEST_JOBS '$jobs' is not a positive whole number"
    exit 1
}

# Scratch folder of every test file
# tcltest writes its temporary files into the working directory unless given -tmpdir, and a
# run that is cut short would leave them in the checkout.
set temporary [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary actis-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

proc finished {pipe name} {
    global outputs running
    append outputs($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    incr running -1
}

set files [lsort [glob -directory $here *.test]]
set queue $files
set running 0
while {[llength $queue] > 0 || $running > 0} {
    while {[llength $queue] > 0 && $running < $jobs} {
        set testFile [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set name [file tail $testFile]
        set outputs($name) ""
        set pipe [open |[list [info nameofexecutable] $testFile -tmpdir $scratch 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list finished $pipe $name]
        incr running
    }
    vwait running
}

file delete -force $scratch

set passed 0
set failed 0
set skipped 0
set broken {}
foreach testFile $files {
    set name [file tail $testFile]
    set output $outputs($name)
    puts -nonewline $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total filePassed fileSkipped fileFailed]} {
        lappend broken "$name: no tcltest summary"
        incr failed
        continue
    }
    incr passed $filePassed
    incr skipped $fileSkipped
    incr failed $fileFailed
    if {$total == 0} {
        lappend broken "$name: ran no test"
        incr failed
    }
}
foreach line $broken {
    puts "broken test file: $line"
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
