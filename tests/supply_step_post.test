# Tests of benches/supply_step_post.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set post [file join $root benches supply_step_post.tcl]
source $post

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_supply_step_post_[pid]]
file delete -force $scratch
file mkdir $scratch

# Piecewise-linear value at a time, from {time value ...}
proc pwl {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    foreach {point value} $points {
        if {$time <= $point} {
            if {$point == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) \
                    * ($time - $previous_time) / ($point - $previous_time)}]
        }
        set previous_time $point
        set previous_value $value
    }
    return $previous_value
}

# A wrdata table of v(vref) v(ready) v(vdda) sampled every 10 ns to 19 us.
# READY rises at 5 us, VDDA steps 3.0 to 3.6 V from 11 to 12 us and back
# from 15 to 16 us.
proc table {name vref ready {vdda {0 0 0.5e-6 3.0 11e-6 3.0 12e-6 3.6 15e-6 3.6 16e-6 3.0}}} {
    global scratch
    set path [file join $scratch $name.dat]
    set channel [open $path w]
    for {set step 0} {$step <= 1900} {incr step} {
        set time [expr {$step * 1e-8}]
        set row {}
        foreach points [list $vref $ready $vdda] {
            lappend row [format %.8e $time] [format %.8e [pwl $points $time]]
        }
        puts $channel " [join $row {  }] "
    }
    close $channel
    return $path
}

set ready_up {0 0 4.99e-6 0 5e-6 1.2}

proc rounded {result} {
    set output {}
    foreach name {error_pct up_peak_pct down_peak_pct} {
        lappend output [format %.3f [dict get $result $name]]
    }
    foreach name {up_ready_lag_ns down_ready_lag_ns} {
        lappend output [expr {[dict exists $result $name] ? [format %.1f [dict get $result $name]] : "-"}]
    }
    return $output
}

# known answers
test step-1 {VREF 1.2 V rises by 12 mV at 11.6 us with READY high throughout: 1 %} -body {
    rounded [supply_step::figures [table flat_ready \
            {0 1.2 11.1e-6 1.2 11.6e-6 1.212 13e-6 1.2} $ready_up] 1.2]
} -result {1.000 1.000 0.000 - -}

test step-2 {a 3.6 % rise after READY has fallen is a peak, READY falls 19.4 ns ahead of the band} -body {
    rounded [supply_step::figures [table ready_falls \
            {0 1.2 11.1e-6 1.2 11.6e-6 1.2432 13e-6 1.2} \
            {0 0 4.99e-6 0 5e-6 1.2 11.145e-6 1.2 11.155e-6 0}] 1.2]
} -result {0.360 3.600 0.000 -19.4 -}

test step-3 {a 2.4 % dip on the down step: the error is taken on both sides of the reference} -body {
    rounded [supply_step::figures [table dip \
            {0 1.2 15.1e-6 1.2 15.6e-6 1.1712 17.1e-6 1.2} $ready_up] 1.2]
} -result {2.400 0.000 2.400 - -}

test step-4 {READY falling 50 ns after VREF leaves 0.5 % gives a positive lag} -body {
    # VREF climbs 1.2 mV per 100 ns from 11.1 us, so it leaves 6 mV at 11.6 us
    rounded [supply_step::figures [table late \
            {0 1.2 11.1e-6 1.2 12.1e-6 1.212 13e-6 1.2} \
            {0 0 4.99e-6 0 5e-6 1.2 11.64e-6 1.2 11.66e-6 0}] 1.2]
} -result {0.550 1.000 0.000 50.0 -}

test step-5 {READY back high while VREF is still 2 % off counts} -body {
    rounded [supply_step::figures [table back_early \
            {0 1.2 15.1e-6 1.2 15.6e-6 1.176 18e-6 1.176 19e-6 1.2} \
            {0 0 4.99e-6 0 5e-6 1.2 15.1e-6 1.2 15.11e-6 0 17e-6 0 17.01e-6 1.2}] 1.2]
} -result {2.000 0.000 2.000 - -120.0}

test step-6 {READY low before the step fails} -body {
    supply_step::figures [table late_ready {0 1.2} {0 0 10.8e-6 0 10.81e-6 1.2}] 1.2
} -returnCodes error -match glob -result {READY is not high for 0.50 us before the up step*}

test step-7 {a step beyond 3.6 V fails} -body {
    supply_step::figures [table too_high {0 1.2} $ready_up \
            {0 0 0.5e-6 3.0 11e-6 3.0 12e-6 3.7 15e-6 3.7 16e-6 3.0}] 1.2
} -returnCodes error -match glob -result {VDDA reaches 3.7000 V, outside 3 to 3.6 V*}

test step-8 {no step fails} -body {
    supply_step::figures [table no_step {0 1.2} $ready_up {0 0 0.5e-6 3.0}] 1.2
} -returnCodes error -match glob -result {VDDA does not step up after READY rises*}

test step-9 {READY that never rises fails} -body {
    supply_step::figures [table never_ready {0 1.2} {0 0}] 1.2
} -returnCodes error -match glob -result {READY never rises*}

# the script as signoff runs it
test script-1 {figures printed} -body {
    set path [table printed {0 1.2 11.1e-6 1.2 11.6e-6 1.212 13e-6 1.2} $ready_up]
    exec [info nameofexecutable] $post $path
} -result {step_error_pct = 1.0000
step_up_peak_pct = 1.0000
step_up: VREF stays in the band or READY stays high
step_down_peak_pct = 0.0000
step_down: VREF stays in the band or READY stays high}

test script-2 {a missing table fails with a message} -body {
    catch {exec [info nameofexecutable] $post [file join $scratch no_such.dat] 2>@1} output
    set output
} -match glob -result {supply_step_post: wrdata file *no_such.dat is missing*}

file delete -force $scratch
cleanupTests
