# Wake-up figures from the wrdata table of the wake deck

package require Tcl 8.6

namespace eval wake {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settle_fraction 0.001
}
source [file join $wake::root scripts ngspice_read.tcl]
source [file join $wake::root scripts measure.tcl]
source [file join $wake::root scripts npn_vce.tcl]

# Returns wake_us and ready_error_pct for a table and the VDD_CORE level
proc wake::figures {path vdd_core} {
    variable settle_fraction
    if {![string is double -strict $vdd_core] || $vdd_core <= 0} {
        error "VDD_CORE \"$vdd_core\" is not a positive number"
    }
    set table [ngspice::vectors $path {v(vref) v(ready) v(pd)}]
    set times [dict get $table scale]
    set vref [dict get $table v(vref)]
    set ready [dict get $table v(ready)]
    set pd [dict get $table v(pd)]
    set level [expr {$vdd_core / 2.0}]

    # PD release, the last time PD falls
    set releases [measure::crossings $times $pd $level falling]
    if {[llength $releases] == 0} {
        error "PD never falls through [format %.3g $level] V in $path"
    }
    set release [lindex $releases end]

    set final [lindex $vref end]
    if {$final <= 0} {
        error "VREF ends at $final V in $path"
    }
    if {[lindex $ready end] <= $level} {
        error "READY is low at the end of the run in $path"
    }
    set ready_since [measure::high_since $times $ready $level]
    if {$ready_since <= $release} {
        error "READY never rises after PD release in $path"
    }
    set settled [measure::settled_since $times $vref $final [expr {$settle_fraction * $final}]]

    set wake [expr {(max($settled, $ready_since) - $release) * 1e6}]
    set ready_error [measure::worst_error_while_high $times $vref $ready $level $final]
    return [dict create wake_us $wake ready_error_pct $ready_error \
            release $release settled $settled ready_since $ready_since]
}

# Where the wake-up time goes, from the parts table beside the main one:
# the start-up kick released (CORE_OK high for good), VREF within 0.1 %,
# WIN high for good, and the count from WIN to READY. The loop part runs
# from the kick's release to VREF within 0.1 %, and the comparator part
# from there to WIN, which is negative when WIN comes first.
proc wake::parts {path figures} {
    set table [ngspice::vectors $path {v(xdut.core_ok) v(xdut.win)}]
    set times [dict get $table scale]
    set release [dict get $figures release]
    set result [dict create]
    foreach {name vector} {kick v(xdut.core_ok) win v(xdut.win)} {
        set values [dict get $table $vector]
        set level [expr {[lindex $values end] / 2.0}]
        if {$level <= 0} {
            error "$vector ends low in $path"
        }
        set since [measure::high_since $times $values $level]
        if {$since <= $release} {
            error "$vector never rises after PD release in $path"
        }
        dict set result $name $since
    }
    if {[dict get $result win] > [dict get $figures ready_since]} {
        error "READY rises before WIN in $path"
    }
    set kick [dict get $result kick]
    set settled [dict get $figures settled]
    set win [dict get $result win]
    return [dict create \
            kick_us [expr {($kick - $release) * 1e6}] \
            settle_us [expr {($settled - $release) * 1e6}] \
            win_us [expr {($win - $release) * 1e6}] \
            count_us [expr {([dict get $figures ready_since] - $win) * 1e6}] \
            loop_us [expr {($settled - $kick) * 1e6}] \
            comparator_us [expr {($win - $settled) * 1e6}]]
}

# A run that must start from the operating point: ngspice's log beside the
# table has to show the initial solution, and not the transient fallback,
# which is only 10 us of simulation from the starting guess.
proc wake::check_operating_point {path} {
    if {![file isfile $path]} {
        error "ngspice log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first "Transient op started" $text] >= 0} {
        error "the operating point in $path came from the transient fallback"
    }
    if {[string first "Initial Transient Solution" $text] < 0} {
        error "no operating point in $path"
    }
}

# -from-op: the run must start from the operating point (run.log beside
# the table). -npn: the peak VCE of each npn group from wake_npn.dat beside
# the table.
proc wake::main {arguments} {
    set from_op 0
    set npn 0
    while {[string match -* [lindex $arguments 0]]} {
        switch -- [lindex $arguments 0] {
            -from-op {set from_op 1}
            -npn {set npn 1}
            default {error "unknown option [lindex $arguments 0]"}
        }
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/wake_post.tcl ?-from-op? ?-npn? ?TABLE?"
    }
    set path [measure::run_file [lindex $arguments 0] wake.dat]
    if {$from_op} {
        check_operating_point [file join [file dirname $path] run.log]
    }
    set vdd_core [measure::core_supply]

    set result [figures $path $vdd_core]
    set parts [parts [file rootname $path]_parts[file extension $path] $result]
    puts [format "wake_us = %.4f" [dict get $result wake_us]]
    puts [format "ready_error_pct = %.4f" [dict get $result ready_error_pct]]
    foreach name {kick_us settle_us win_us count_us loop_us comparator_us} {
        puts [format "%s = %.4f" $name [dict get $parts $name]]
    }
    if {$npn} {
        set peaks [npn::peaks [file join [file dirname $path] wake_npn.dat]]
        puts [join [npn::figure_lines $peaks] \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wake::main $argv} message]} {
        puts stderr "wake_post: $message"
        exit 1
    }
}
