# Tests of benches/ready_cases_post.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [file join $root benches ready_cases_post.tcl]
source $post

# The post script as signoff runs it, with the table named on the line
proc run_post {arguments {vdd_core ""}} {
    global post
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$vdd_core ne ""} {
        set ::env(SIGNOFF_VDD_CORE) $vdd_core
    }
    set status [catch {exec [info nameofexecutable] $post {*}$arguments 2>@1} output options]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list failed-to-run $output]
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# PD pulse, known answers
test pulse-1 {PD high at 11.001 us, READY low at 11.0065 us, PD low at 11.051 us, READY back at 12.805 us} -body {
    set result [ready_cases::pulse [file join $cases pulse_ok.dat] 1.2]
    list [format %.3f [dict get $result drop_ns]] [format %.4f [dict get $result rewake_us]]
} -result {5.500 1.7540}

test pulse-2 {thresholds follow VDD_CORE} -body {
    set result [ready_cases::pulse [file join $cases pulse_ok.dat] 0.6]
    list [format %.3f [dict get $result drop_ns]] [format %.4f [dict get $result rewake_us]]
} -result {8.250 1.7510}

test pulse-3 {READY that stays high through the pulse fails} -body {
    ready_cases::pulse [file join $cases pulse_no_drop.dat] 1.2
} -returnCodes error -match glob -result {READY never falls after the PD pulse*}

test pulse-4 {READY back before the pulse ends fails} -body {
    ready_cases::pulse [file join $cases pulse_early.dat] 1.2
} -returnCodes error -match glob -result {READY rises again before the PD pulse ends*}

test pulse-5 {READY low before the pulse fails} -body {
    ready_cases::pulse [file join $cases pulse_not_ready.dat] 1.2
} -returnCodes error -match glob -result {READY is not high before the PD pulse*}

test pulse-6 {a table with only the release fails} -body {
    ready_cases::pulse [file join $cases held_low.dat] 1.2
} -returnCodes error -match glob -result {PD does not release and then pulse*}

# READY held low, known answers
test held-1 {a 0.03 V bump after release counts, the 0.5 V one in power-down does not} -body {
    format %.4f [ready_cases::held_low [file join $cases held_low.dat] 1.2]
} -result 0.0300

test held-2 {READY rising 3 us after release is reported at its level} -body {
    format %.4f [ready_cases::held_low [file join $cases held_low_ready.dat] 1.2]
} -result 1.2000

test held-3 {a run shorter than two counts after release fails} -body {
    ready_cases::held_low [file join $cases held_low_short.dat] 1.2
} -returnCodes error -match glob -result {the run ends 1.999 us after PD release, short of 3.2 us*}

test held-4 {PD that never falls fails} -body {
    ready_cases::held_low [file join $cases held_low_no_release.dat] 1.2
} -returnCodes error -match glob -result {PD never falls through 0.6 V*}

test held-5 {a VDD_CORE that is not a number fails} -body {
    ready_cases::held_low [file join $cases held_low.dat] 1.2V
} -returnCodes error -result {VDD_CORE "1.2V" is not a positive number}

# gate pulled high, known answers
test gate-1 {fault at 2.05 us, READY low at 2.35 us} -body {
    format %.3f [ready_cases::forced [file join $cases gate_ok.dat] 1.2]
} -result 300.000

test gate-2 {thresholds follow VDD_CORE} -body {
    format %.3f [ready_cases::forced [file join $cases gate_ok.dat] 1.32]
} -result 290.000

test gate-3 {READY that stays high after the fault fails} -body {
    ready_cases::forced [file join $cases gate_no_drop.dat] 1.2
} -returnCodes error -match glob -result {READY never falls after the fault in *}

test gate-4 {READY that rises only after the fault fails} -body {
    ready_cases::forced [file join $cases gate_late.dat] 1.2
} -returnCodes error -match glob -result {READY is not high before the fault in *}

test gate-5 {READY back high at the end fails} -body {
    ready_cases::forced [file join $cases gate_back.dat] 1.2
} -returnCodes error -match glob -result {READY is high at the end of the run in *}

test gate-6 {a table without the fault mark fails} -body {
    ready_cases::forced [file join $cases gate_no_mark.dat] 1.2
} -returnCodes error -match glob -result {MARK never rises in *}

test gate-7 {a table of another deck fails} -body {
    ready_cases::forced [file join $cases wake_settle.dat] 1.2
} -returnCodes error -match glob -result {wrdata file * has 6 columns*}

# the script as signoff runs it
test script-1 {pulse figures} -body {
    run_post [list pulse [file join $cases pulse_ok.dat]] 1.2
} -result {0 {pulse_drop_ns = 5.500
pulse_rewake_us = 1.7540}}

test script-2 {dead and absent print under their own names} -body {
    list [run_post [list dead [file join $cases held_low.dat]]] \
            [run_post [list absent [file join $cases held_low.dat]]]
} -result {{0 {dead_ready_max_v = 0.0300}} {0 {absent_ready_max_v = 0.0300}}}

test script-6 {gate-high figure} -body {
    run_post [list gate [file join $cases gate_ok.dat]] 1.2
} -result {0 {gate_drop_ns = 300.000}}

test script-3 {a missing table fails with a message} -body {
    run_post [list dead [file join $cases no_such.dat]]
} -match glob -result {1 {ready_cases_post: wrdata file *no_such.dat is missing}}

test script-4 {an unknown case fails} -body {
    run_post [list ramp [file join $cases held_low.dat]]
} -result {1 {ready_cases_post: usage: tclsh benches/ready_cases_post.tcl pulse|dead|absent|gate ?TABLE?}}

test script-5 {a garbled table fails} -body {
    run_post [list pulse [file join $cases wake_garbled.dat]]
} -match glob -result {1 {ready_cases_post: wrdata file *}}

cleanupTests
