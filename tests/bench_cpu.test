# Tests of scripts/bench_cpu.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts bench_cpu.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_bench_cpu_[pid]]
file delete -force $scratch
file mkdir $scratch

test stat_seconds {utime 250 and stime 50 ticks are 3 s, whatever the name holds} -body {
    set fields [lrepeat 50 0]
    lset fields 11 250
    lset fields 12 50
    bench_cpu::process_seconds "4242 (ngspice (b) x) [join $fields { }]"
} -result 3.0

test stat_garbled {a stat line without the times fails} -body {
    bench_cpu::process_seconds "4242 (ngspice) R 1"
} -returnCodes error -match glob -result {unparsed stat line*}

test bench_names {runs group under the name after spec, other work under its folder} -body {
    list [bench_cpu::bench_of /w/build/signoff/x/spec/wake/tt_ramp_1u /w/build/signoff] \
        [bench_cpu::bench_of /w/build/signoff/x/cells/bgr_core /w/build/signoff]
} -result {x/wake x/cells}

test sums_and_longest {two processes of one run add up, and the longest run is named} -body {
    set rows {
        {1.1 /f/c/spec/wake/a 2.0}
        {2.1 /f/c/spec/wake/a 1.0}
        {3.1 /f/c/spec/wake/b 2.5}
        {4.1 /f/c/spec/trim/t 0.5}
    }
    bench_cpu::summarise $rows /f
} -result {c/trim {0.5 1 0.5 c/spec/trim/t} c/wake {5.5 2 3.0 c/spec/wake/a}}

# A burner that reports its own CPU time from the kernel, then idles so
# that the watcher's last look sees its final count.
set burner [file join $scratch burn.tcl]
set channel [open $burner w]
puts $channel {
    set count [lindex $argv 0]
    set x 0
    for {set i 0} {$i < $count} {incr i} { incr x }
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    puts [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
    after 800
}
close $channel

test live_watch {the watcher finds each burner's own CPU time within 0.3 s} -body {
    set folder [file join $scratch build]
    set stopfile [file join $scratch stop]
    set table [file join $scratch table.txt]
    foreach run {c/spec/long/r1 c/spec/short/r1} { file mkdir [file join $folder $run] }
    set watcher [open "|[list [info nameofexecutable] [file join $root scripts bench_cpu.tcl] watch $folder $table $stopfile]" r]
    after 300
    set long [exec sh -c "cd [file join $folder c/spec/long/r1] && [info nameofexecutable] $burner 6000000"]
    set short [exec sh -c "cd [file join $folder c/spec/short/r1] && [info nameofexecutable] $burner 2000000"]
    close [open $stopfile w]
    close $watcher
    set channel [open $table]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set result [bench_cpu::summarise $rows [file normalize $folder]]
    set measured_long [lindex [dict get $result c/long] 0]
    set measured_short [lindex [dict get $result c/short] 0]
    list [expr {abs($measured_long - $long) <= 0.3}] [expr {abs($measured_short - $short) <= 0.3}] \
        [expr {$long > 1.5 * $short}]
} -result {1 1 1}

test empty_table_fails {a table with no process is an error, not a zero} -body {
    set table [file join $scratch empty.txt]
    close [open $table w]
    bench_cpu::summary $table /nowhere
} -returnCodes error -result {no process ran in /nowhere}

file delete -force $scratch
cleanupTests
