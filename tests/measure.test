# Tests of scripts/measure.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

# crossings
test crossings-1 {rising crossings are interpolated between samples} -body {
    measure::crossings {0 1 2 3} {0 1 0 1} 0.25 rising
} -match approx -result {0.25 2.25}

test crossings-2 {falling crossings are not taken for rising ones} -body {
    measure::crossings {0 1 2 3} {0 1 0 1} 0.25 falling
} -match approx -result {1.75}

test crossings-3 {a level never reached gives no crossing} -body {
    measure::crossings {0 1 2} {0 0.2 0.1} 0.5 rising
} -result {}

test crossings-4 {unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test crossings-5 {unequal lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rising
} -returnCodes error -match glob -result {signal has 3 instants and 2 values}

test crossings-6 {a non-number fails} -body {
    measure::crossings {0 1 2} {0 high 1} 0.5 rising
} -returnCodes error -match glob -result {signal holds a non-number*}

# settled_since
test settle-1 {overshoot from above enters the upper band edge} -body {
    measure::settled_since {0 1 2 3} {0 1.5 1.0 1.0} 1.0 0.1
} -match approx -result 1.8

test settle-2 {approach from below enters the lower band edge} -body {
    measure::settled_since {0 1 2 3} {0 0.6 1.0 1.0} 1.0 0.1
} -match approx -result 1.75

test settle-3 {the band is used as given, not doubled or halved} -body {
    measure::settled_since {0 1 2 3} {0 1.5 1.0 1.0} 1.0 0.2
} -match approx -result 1.6

test settle-4 {the last excursion counts, not the first entry} -body {
    measure::settled_since {0 1 2 3 4 5} {0 1.0 1.0 1.3 1.0 1.0} 1.0 0.1
} -match approx -result [expr {3 + 2.0 / 3.0}]

test settle-5 {a signal always in band settles at its first instant} -body {
    measure::settled_since {2 3 4} {1.0 1.05 1.0} 1.0 0.1
} -match approx -result 2

test settle-6 {a signal that ends outside the band fails} -body {
    measure::settled_since {0 1 2} {1.0 1.0 1.5} 1.0 0.1
} -returnCodes error -result {signal ends outside the settling band}

test settle-7 {a band that is not positive fails} -body {
    measure::settled_since {0 1 2} {1.0 1.0 1.0} 1.0 0
} -returnCodes error -result {settling band must be positive}

# high_since
test high-1 {the flag is high from its last rise} -body {
    measure::high_since {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5
} -match approx -result 3.5

test high-2 {a flag high throughout is high from the first instant} -body {
    measure::high_since {1 2 3} {1 1 1} 0.5
} -match approx -result 1

test high-3 {a flag low at the end fails} -body {
    measure::high_since {0 1 2 3} {0 1 1 0} 0.5
} -returnCodes error -result {flag is not high at the end of the run}

test high-4 {a flag exactly at the level is not high} -body {
    measure::high_since {0 1 2} {0.5 0.5 1} 0.5
} -match approx -result 1.0

# worst_error_while_high
test worst-1 {worst error below the final value, found after a smaller one above} -body {
    measure::worst_error_while_high {0 1 2 3 4 5} {1.5 1.0 0.8 1.1 1.0 1.0} {0 0 1 1 1 1} 0.5 1.0
} -match approx -result 20.0

test worst-2 {worst error above the final value, found after a smaller one below} -body {
    measure::worst_error_while_high {0 1 2 3 4 5} {1.5 1.0 0.9 1.25 1.0 1.0} {0 0 1 1 1 1} 0.5 1.0
} -match approx -result 25.0

test worst-3 {the larger error wins when it comes first} -body {
    measure::worst_error_while_high {0 1 2 3 4 5} {1.5 1.0 1.25 0.9 1.0 1.0} {0 0 1 1 1 1} 0.5 1.0
} -match approx -result 25.0

test worst-4 {errors while the flag is low are left out} -body {
    measure::worst_error_while_high {0 1 2 3} {2.0 1.02 1.0 1.0} {0 1 1 1} 0.5 1.0
} -match approx -result 51.0

test worst-5 {the instant the flag crosses counts, on the straight segment} -body {
    measure::worst_error_while_high {0 1 2 3 4} {1.4 1.0 1.0 1.0 1.0} {0 1 1 0 0} 0.5 1.0
} -match approx -result 20.0

test worst-6 {the error is relative to the final value, in percent} -body {
    measure::worst_error_while_high {0 1 2} {2.4 2.46 2.4} {1 1 1} 0.5 2.4
} -match approx -result 2.5

test worst-7 {a flag that is never high fails} -body {
    measure::worst_error_while_high {0 1 2} {1 1 1} {0 0.5 0} 0.5 1.0
} -returnCodes error -result {flag is never high}

test worst-8 {a final value of zero fails} -body {
    measure::worst_error_while_high {0 1 2} {1 1 1} {1 1 1} 0.5 0
} -returnCodes error -result {final value is zero}

test worst-9 {a flag of another length fails} -body {
    measure::worst_error_while_high {0 1 2} {1 1 1} {1 1} 0.5 1.0
} -returnCodes error -match glob -result {signal has 3 instants and 2 values}

# value_at
test value-at-1 {a value between samples is interpolated} -body {
    list [measure::value_at {0 1 2} {0 10 30} 1.5] [measure::value_at {0 1 2} {0 10 30} 0.25]
} -match approx -result {20 2.5}

test value-at-2 {a falling signal is interpolated the same way} -body {
    measure::value_at {0 1 2} {30 10 0} 0.5
} -match approx -result 20

test value-at-3 {sample instants and both ends give the samples} -body {
    list [measure::value_at {0 1 2} {5 10 30} 0] [measure::value_at {0 1 2} {5 10 30} 1] \
            [measure::value_at {0 1 2} {5 10 30} 2]
} -match approx -result {5 10 30}

test value-at-4 {an instant outside the signal fails} -body {
    measure::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -result {instant 2.5 lies outside the signal}

test value-at-5 {an instant that is not a number fails} -body {
    measure::value_at {0 1 2} {0 10 30} ""
} -returnCodes error -result {instant "" is not a number}

# box_drift_ppm
test box-1 {known drift, rising with temperature} -body {
    measure::box_drift_ppm {-40 27 125} {1.199 1.2 1.2005} 27
} -match approx -result [expr {0.0015 / 1.2 / 165 * 1e6}]

test box-2 {the same spread falling with temperature} -body {
    measure::box_drift_ppm {-40 27 125} {1.2005 1.2 1.199} 27
} -match approx -result [expr {0.0015 / 1.2 / 165 * 1e6}]

test box-3 {extremes inside the range} -body {
    measure::box_drift_ppm {-40 0 27 85 125} {1.2 1.201 1.2 1.1985 1.2} 27
} -match approx -result [expr {0.0025 / 1.2 / 165 * 1e6}]

test box-4 {the reference is the value at 27 C, not the mean} -body {
    measure::box_drift_ppm {-40 27 125} {1.1 1.15 1.3} 27
} -match approx -result [expr {0.2 / 1.15 / 165 * 1e6}]

test box-5 {the span comes from the temperatures in any order} -body {
    measure::box_drift_ppm {125 27 -40 85} {1.2005 1.2 1.199 1.2001} 27
} -match approx -result [expr {0.0015 / 1.2 / 165 * 1e6}]

test box-6 {a sweep without the reference temperature fails} -body {
    measure::box_drift_ppm {-40 25 125} {1.199 1.2 1.2005} 27
} -returnCodes error -result {no point at the reference temperature 27}

test box-7 {a single point fails} -body {
    measure::box_drift_ppm {27} {1.2} 27
} -returnCodes error -result {signal has fewer than two samples}

test box-8 {a garbled value fails} -body {
    measure::box_drift_ppm {-40 27 125} {1.199 1.2 nan} 27
} -returnCodes error -match glob -result {signal holds a non-number*}

test box-9 {a zero reference fails} -body {
    measure::box_drift_ppm {-40 27 125} {1.199 0 1.2} 27
} -returnCodes error -result {value at the reference temperature is zero}

test input-1 {a named input is used as it is} -body {
    measure::run_file /some/table.dat wake.dat
} -result /some/table.dat

test input-2 {without a name the run folder holds the input} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) /runs/tt
} -body {
    list [measure::run_file "" wake.dat] [measure::run_file "" ""]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {/runs/tt/wake.dat /runs/tt}

test input-3 {no run folder and no name fail} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    measure::run_file "" wake.dat
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set and no input was given}

test core-supply-1 {VDD_CORE of the corner, 1.2 V when unset} -setup {
    set saved [array get ::env SIGNOFF_VDD_CORE]
} -body {
    set ::env(SIGNOFF_VDD_CORE) 1.08
    set corner [measure::core_supply]
    unset ::env(SIGNOFF_VDD_CORE)
    list $corner [measure::core_supply]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_VDD_CORE)
    array set ::env $saved
} -result {1.08 1.2}

cleanupTests
