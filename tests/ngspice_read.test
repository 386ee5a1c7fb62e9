# Tests of scripts/ngspice_read.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts ngspice_read.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_ngspice_read_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copies a case deck to its own scratch folder, because a run writes its log
# and tables beside the deck
proc scratch_deck {name} {
    global cases scratch
    set folder [file join $scratch [file rootname $name]]
    file mkdir $folder
    file copy -force [file join $cases $name] $folder
    return [file join $folder $name]
}

# figures
set log [read_text [file join $cases ngspice_figures.txt]]

test figures-1 {print and meas lines are read with their values} -body {
    set figures [ngspice::figures $log]
    list [dict get $figures vref_sim] [dict get $figures iq_ua] [dict get $figures vref_avg]
} -result {1.199966 48.125 1.20012}

test figures-2 {a vector expression, nan and text are not figures} -body {
    set figures [ngspice::figures $log]
    list [dict exists $figures v] [dict exists $figures bad_value] [dict exists $figures text_value]
} -result {0 0 0}

test figures-3 {a missing figure fails} -body {
    ngspice::figure [ngspice::figures $log] bad_value
} -returnCodes error -result {no figure "bad_value" in the ngspice output}

test figures-4 {a figure printed twice keeps the last value} -body {
    ngspice::figure [ngspice::figures "code = 3\ncode = 4\n"] code
} -result 4.0

test number-1 {numbers as ngspice prints them} -body {
    lmap text {1 -2.5 1.199966e+00 .5 3.e-3} {ngspice::is_number $text}
} -result {1 1 1 1 1}

test number-2 {what Tcl would take but ngspice never prints} -body {
    lmap text {nan inf -Inf 0x1f 1e400 {} 1.2V} {ngspice::is_number $text}
} -result {0 0 0 0 0 0 0}

# wrdata tables
test wrdata-1 {one scale column a vector} -body {
    set table [ngspice::vectors [file join $cases wake_settle.dat] {v(vref) v(ready) v(pd)}]
    list [llength [dict get $table scale]] [lindex [dict get $table scale] 3] \
            [lindex [dict get $table v(vref)] 3] [lindex [dict get $table v(ready)] 6] \
            [lindex [dict get $table v(pd)] 1]
} -result {8 2e-6 1.25 1.2 1.2}

test wrdata-2 {a header of vector names is read and checked} -body {
    set table [ngspice::vectors [file join $cases wake_names.dat] {v(vref) v(ready) v(pd)}]
    lindex [dict get $table v(vref)] 3
} -result 1.25

test wrdata-3 {one shared scale column} -body {
    set table [ngspice::vectors [file join $cases wake_single_scale.dat] {v(vref) v(ready) v(pd)}]
    list [lindex [dict get $table v(vref)] 3] [lindex [dict get $table v(pd)] 0]
} -result {1.25 1.2}

test wrdata-4 {vectors written in another order fail} -body {
    ngspice::vectors [file join $cases wake_wrong_names.dat] {v(vref) v(ready) v(pd)}
} -returnCodes error -match glob -result {*names "v(vref) v(pd) v(ready)", expected "v(vref) v(ready) v(pd)"}

test wrdata-5 {a missing file fails} -body {
    ngspice::vectors [file join $cases no_such.dat] {v(vref) v(ready) v(pd)}
} -returnCodes error -match glob -result {wrdata file * is missing}

test wrdata-6 {an empty file fails} -body {
    ngspice::vectors [file join $cases wake_empty.dat] {v(vref) v(ready) v(pd)}
} -returnCodes error -match glob -result {*fewer than two rows}

test wrdata-7 {a row cut short fails} -body {
    ngspice::vectors [file join $cases wake_truncated.dat] {v(vref) v(ready) v(pd)}
} -returnCodes error -match glob -result {*row 7: 2 columns, expected 6}

test wrdata-8 {a line of text between rows fails} -body {
    ngspice::vectors [file join $cases wake_garbled.dat] {v(vref) v(ready) v(pd)}
} -returnCodes error -match glob -result {*line 5: not a row of numbers}

test wrdata-9 {scale columns that disagree fail} -body {
    ngspice::vectors [file join $cases wake_scale_mismatch.dat] {v(vref) v(ready) v(pd)}
} -returnCodes error -match glob -result {*row 4: scale columns disagree}

test wrdata-10 {a table of another width fails} -body {
    ngspice::vectors [file join $cases wake_settle.dat] {v(vref) v(ready)}
} -returnCodes error -match glob -result {*has 6 columns, not 4 or 3 for 2 vectors}

test wrdata-11 {a scale that runs backwards fails} -body {
    set path [file join $scratch backwards.dat]
    set channel [open $path w]
    puts $channel " 0.0 1.0\n 2.0 1.0\n 1.0 1.0"
    close $channel
    ngspice::vectors $path {v(vref)}
} -returnCodes error -match glob -result {*row 3: scale runs backwards}

test wrdata-12 {a sweep that runs downwards reads in its own order} -body {
    set path [file join $scratch downwards.dat]
    set channel [open $path w]
    puts $channel " 27 1.2001\n 22 1.2003\n 17 1.2006"
    close $channel
    set table [ngspice::vectors $path {v(vref)}]
    list [dict get $table scale] [dict get $table v(vref)]
} -result {{27.0 22.0 17.0} {1.2001 1.2003 1.2006}}

test wrdata-13 {a downward sweep that turns back fails} -body {
    set path [file join $scratch turns.dat]
    set channel [open $path w]
    puts $channel " 27 1.2\n 22 1.2\n 24 1.2"
    close $channel
    ngspice::vectors $path {v(vref)}
} -returnCodes error -match glob -result {*row 3: scale runs backwards}

# runs
test run-1 {a good deck runs, prints its figure and writes its table} -body {
    set deck [scratch_deck deck_ok.sp]
    set output [ngspice::run $deck]
    set table [ngspice::vectors [file join [file dirname $deck] divider.dat] {v(top) v(mid)}]
    list [format %.6f [ngspice::figure [ngspice::figures $output] mid_v]] \
            [format %.6f [lindex [dict get $table v(mid)] end]] \
            [file exists [file rootname $deck].log]
} -result {1.000000 1.000000 1}

test run-2 {an error line fails the run although ngspice exits with 0} -body {
    ngspice::run [scratch_deck deck_no_vector.sp]
} -returnCodes error -match glob -result {ngspice reported "Error: RHS "v(nosuch)" invalid"*}

test run-3 {an unknown subcircuit fails the run} -body {
    ngspice::run [scratch_deck deck_unknown_subckt.sp]
} -returnCodes error -match glob -result {ngspice exited with status 1 on *}

test run-4 {a missing deck fails the run} -body {
    ngspice::run [file join $scratch no_such_deck.sp]
} -returnCodes error -match glob -result {ngspice exited with status 1 on *no_such_deck.sp*}

test spiceinit-1 {the kit models are loaded as OSDI with one thread} -body {
    set folder [file join $scratch spiceinit]
    file mkdir $folder
    ngspice::write_spiceinit $folder /opt/pdk
    set lines [split [string trim [read_text [file join $folder .spiceinit]]] \n]
    list [lindex $lines 0] [lindex $lines 2] [llength $lines]
} -result {{set num_threads=1} {osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi} 7}

file delete -force $scratch
cleanupTests
