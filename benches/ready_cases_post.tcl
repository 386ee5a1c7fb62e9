# READY figures of the PD pulse, dead-core, VDDA-absent and gate-high decks

package require Tcl 8.6

namespace eval ready_cases {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Two counts of 32 cycles at 20 MHz. A run shorter than this after PD
    # release could miss a READY that rises late, so it is refused.
    variable watch_us 3.2
}
source [file join $ready_cases::root scripts ngspice_read.tcl]
source [file join $ready_cases::root scripts measure.tcl]

proc ready_cases::Level {vdd_core} {
    if {![string is double -strict $vdd_core] || $vdd_core <= 0} {
        error "VDD_CORE \"$vdd_core\" is not a positive number"
    }
    expr {$vdd_core / 2.0}
}

# Largest value at or after the instant
proc ready_cases::Max_after {times values start} {
    set result ""
    foreach time $times value $values {
        if {$time >= $start && ($result eq "" || $value > $result)} {
            set result $value
        }
    }
    if {$result eq ""} {
        error "no sample after [format %.4g $start] s"
    }
    return $result
}

# The logic level, the time scale, READY and PD of a table
proc ready_cases::Read {path vdd_core} {
    set table [ngspice::vectors $path {v(ready) v(pd)}]
    return [list [Level $vdd_core] [dict get $table scale] [dict get $table v(ready)] [dict get $table v(pd)]]
}

# Table of v(ready) v(pd): PD pulses high once while READY is high.
# Returns drop_ns (pulse start to READY low) and rewake_us (pulse end to
# READY high for good).
proc ready_cases::pulse {path vdd_core} {
    lassign [Read $path $vdd_core] level times ready pd

    set starts [measure::crossings $times $pd $level rising]
    set ends [measure::crossings $times $pd $level falling]
    if {[llength $ends] < 2 || [llength $starts] < 2} {
        error "PD does not release and then pulse in $path"
    }
    set start [lindex $starts end]
    set end [lindex $ends end]
    if {$end <= $start} {
        error "PD is high at the end of the run in $path"
    }

    set before [lindex [measure::crossings $times $ready $level rising] 0]
    if {$before eq "" || $before >= $start} {
        error "READY is not high before the PD pulse in $path"
    }
    set drops [lmap time [measure::crossings $times $ready $level falling] {
        if {$time < $start} continue
        set time
    }]
    if {[llength $drops] == 0} {
        error "READY never falls after the PD pulse in $path"
    }
    if {[lindex $ready end] <= $level} {
        error "READY is low at the end of the run in $path"
    }
    set since [measure::high_since $times $ready $level]
    if {$since <= $end} {
        error "READY rises again before the PD pulse ends in $path"
    }
    return [dict create \
            drop_ns [expr {([lindex $drops 0] - $start) * 1e9}] \
            rewake_us [expr {($since - $end) * 1e6}]]
}

# Table of v(ready) v(pd) with the clock running: READY must stay low.
# Returns the highest READY from PD release to the end of the run.
proc ready_cases::held_low {path vdd_core} {
    variable watch_us
    lassign [Read $path $vdd_core] level times ready pd

    set releases [measure::crossings $times $pd $level falling]
    if {[llength $releases] == 0} {
        error "PD never falls through [format %.3g $level] V in $path"
    }
    set release [lindex $releases end]
    set span [expr {([lindex $times end] - $release) * 1e6}]
    if {$span < $watch_us} {
        error [format "the run ends %.3f us after PD release, short of %.1f us in %s" \
                $span $watch_us $path]
    }
    return [Max_after $times $ready $release]
}

# Table of v(ready) v(mark): READY is high when MARK rises, where the deck
# starts to force a fault. Returns the time from MARK rising to READY
# falling, in ns; READY must stay low to the end of the run.
proc ready_cases::forced {path vdd_core} {
    set level [Level $vdd_core]
    set table [ngspice::vectors $path {v(ready) v(mark)}]
    set times [dict get $table scale]
    set ready [dict get $table v(ready)]
    set mark [dict get $table v(mark)]

    set start [lindex [measure::crossings $times $mark $level rising] 0]
    if {$start eq ""} {
        error "MARK never rises in $path"
    }
    set rises [measure::crossings $times $ready $level rising]
    if {[llength $rises] == 0 || [lindex $rises 0] >= $start} {
        error "READY is not high before the fault in $path"
    }
    set drops [lmap time [measure::crossings $times $ready $level falling] {
        if {$time < $start} continue
        set time
    }]
    if {[llength $drops] == 0} {
        error "READY never falls after the fault in $path"
    }
    if {[lindex $ready end] > $level} {
        error "READY is high at the end of the run in $path"
    }
    return [expr {([lindex $drops 0] - $start) * 1e9}]
}

proc ready_cases::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2
            || [lindex $arguments 0] ni {pulse dead absent gate}} {
        error "usage: tclsh benches/ready_cases_post.tcl pulse|dead|absent|gate ?TABLE?"
    }
    set case [lindex $arguments 0]
    set path [measure::run_file [lindex $arguments 1] $case.dat]
    set vdd_core [measure::core_supply]

    if {$case eq "pulse"} {
        set result [pulse $path $vdd_core]
        puts [format "pulse_drop_ns = %.3f" [dict get $result drop_ns]]
        puts [format "pulse_rewake_us = %.4f" [dict get $result rewake_us]]
    } elseif {$case eq "gate"} {
        puts [format "gate_drop_ns = %.3f" [forced $path $vdd_core]]
    } else {
        puts [format "%s_ready_max_v = %.4f" $case [held_low $path $vdd_core]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ready_cases::main $argv} message]} {
        puts stderr "ready_cases_post: $message"
        exit 1
    }
}
