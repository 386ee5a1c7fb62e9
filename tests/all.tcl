# Runs every tcltest suite in its own interpreter and sums the results

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach suite [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $suite {*}$argv 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
    } else {
        # A suite that dies before its summary counts as one failure.
        puts "[file tail $suite]: no summary, counted as one failure"
        incr failed
    }
}

if {$skipped} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
