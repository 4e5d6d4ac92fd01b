# Runs every test file of a folder (default: this one) in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set here [file normalize [lindex $argv 0]]
}
set passed 0
set failed 0
set skipped 0
set broken {}
foreach testFile [lsort [glob -directory $here *.test]] {
    set name [file tail $testFile]
    set status [catch {exec [info nameofexecutable] $testFile 2>@1} output]
    puts $output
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
