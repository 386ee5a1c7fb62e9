#!/usr/bin/env tclsh
# CPU time of each bench in a sign-off run, from /proc
#
#   tclsh scripts/bench_cpu.tcl watch FOLDER TABLE STOPFILE
#   tclsh scripts/bench_cpu.tcl summary TABLE FOLDER
#
# The watcher looks at every process each quarter second and keeps the CPU
# time of those that run in FOLDER, keyed by their run folder (SIGNOFF_DIR
# where a command bench set it, else the working folder). A process's last
# quarter second can be missed, so the figures are lower bounds within that.

package require Tcl 8.6

namespace eval bench_cpu {
    variable ticks 100.0
    variable period 250
}

proc bench_cpu::read_file {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# utime + stime in seconds, from /proc/PID/stat (the name may hold spaces)
proc bench_cpu::process_seconds {stat} {
    variable ticks
    set tail [string range $stat [expr {[string last ")" $stat] + 2}] end]
    set fields [split $tail " "]
    # fields after the name start at the state, which is field 3
    set utime [lindex $fields 11]
    set stime [lindex $fields 12]
    if {![string is integer -strict $utime] || ![string is integer -strict $stime]} {
        error "unparsed stat line: $stat"
    }
    return [expr {($utime + $stime) / $ticks}]
}

proc bench_cpu::run_folder {pid folder} {
    if {[catch {file readlink /proc/$pid/cwd} cwd]} {
        return ""
    }
    set key $cwd
    if {![catch {read_file /proc/$pid/environ} environ]} {
        foreach entry [split $environ \0] {
            if {[string match SIGNOFF_DIR=* $entry]} {
                set key [string range $entry 12 end]
            }
        }
    }
    if {[string first $folder/ $key/] != 0} {
        return ""
    }
    return $key
}

proc bench_cpu::scan {folder seenName} {
    upvar $seenName seen
    foreach path [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $path]
        if {$pid == [pid]} {
            continue
        }
        set key [run_folder $pid $folder]
        if {$key eq ""} {
            continue
        }
        if {[catch {read_file /proc/$pid/stat} stat]} {
            continue
        }
        # the start time tells a reused pid from the first one
        set start [lindex [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "] 19]
        dict set seen $pid.$start [list $key [process_seconds $stat]]
    }
}

proc bench_cpu::watch {folder table stopfile} {
    variable period
    set folder [file normalize $folder]
    set seen {}
    while {![file exists $stopfile]} {
        scan $folder seen
        after $period
    }
    scan $folder seen
    set channel [open $table w]
    dict for {process entry} $seen {
        lassign $entry key seconds
        puts $channel [list $process $key $seconds]
    }
    close $channel
}

# Bench of a run folder, as CONFIGURATION/BENCH: the name after spec/, else
# the folder below the configuration's own, such as cells for the extraction
proc bench_cpu::bench_of {key folder} {
    set parts [lrange [file split [string range $key [string length $folder] end]] 1 end]
    set index [lsearch -exact $parts spec]
    if {$index >= 1 && $index + 1 < [llength $parts]} {
        return [lindex $parts 0]/[lindex $parts $index+1]
    }
    return [join [lrange $parts 0 1] /]
}

# {bench {cpu runs longest longest_run} ...}, sorted by bench
proc bench_cpu::summarise {rows folder} {
    set runs {}
    foreach row $rows {
        lassign $row process key seconds
        if {![dict exists $runs $key]} {
            dict set runs $key 0.0
        }
        dict set runs $key [expr {[dict get $runs $key] + $seconds}]
    }
    set benches {}
    dict for {key seconds} $runs {
        set bench [bench_of $key $folder]
        if {![dict exists $benches $bench]} {
            dict set benches $bench [list 0.0 0 0.0 ""]
        }
        lassign [dict get $benches $bench] total count longest where
        set total [expr {$total + $seconds}]
        incr count
        if {$seconds > $longest} {
            set longest $seconds
            set where [string range $key [string length $folder/] end]
        }
        dict set benches $bench [list $total $count $longest $where]
    }
    return [lsort -index 0 -stride 2 $benches]
}

proc bench_cpu::summary {table folder} {
    set folder [file normalize $folder]
    set rows {}
    set channel [open $table r]
    while {[gets $channel line] >= 0} {
        if {[catch {llength $line} count] || $count != 3} {
            close $channel
            error "unparsed line in $table: $line"
        }
        lappend rows $line
    }
    close $channel
    if {![llength $rows]} {
        error "no process ran in $folder"
    }
    set all 0.0
    puts [format "%-28s %10s %6s %12s  %s" bench cpu_s runs longest_s "longest run"]
    foreach {bench entry} [summarise $rows $folder] {
        lassign $entry total count longest where
        set all [expr {$all + $total}]
        puts [format "%-28s %10.1f %6d %12.1f  %s" $bench $total $count $longest $where]
    }
    puts [format "%-28s %10.1f" total $all]
}

if {[info script] eq $::argv0} {
    lassign $argv command
    switch -- $command {
        watch {
            if {[llength $argv] != 4} {
                puts stderr "usage: bench_cpu.tcl watch FOLDER TABLE STOPFILE"
                exit 2
            }
            bench_cpu::watch {*}[lrange $argv 1 end]
        }
        summary {
            if {[llength $argv] != 3} {
                puts stderr "usage: bench_cpu.tcl summary TABLE FOLDER"
                exit 2
            }
            if {[catch {bench_cpu::summary {*}[lrange $argv 1 end]} message]} {
                puts stderr "bench_cpu: $message"
                exit 1
            }
        }
        default {
            puts stderr "usage: bench_cpu.tcl watch|summary ..."
            exit 2
        }
    }
}
