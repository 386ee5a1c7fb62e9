# Tests of benches/ramp_post.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [file join $root benches ramp_post.tcl]
source $post

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_ramp_post_[pid]]
file delete -force $scratch
file mkdir $scratch

# The post script as signoff runs it, on a copy of a case named ramp.dat
# beside the npn table of tests/npn_vce.test named ramp_npn.dat
proc run_post {table vdd_core} {
    global post cases scratch
    file delete -force [file join $scratch ramp.dat]
    if {$table ne ""} {
        file copy -force [file join $cases $table] [file join $scratch ramp.dat]
    }
    file copy -force [file join $cases npn_vce.dat] [file join $scratch ramp_npn.dat]
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) $scratch
    set ::env(SIGNOFF_VDD_CORE) $vdd_core
    set status [catch {exec [info nameofexecutable] $post 2>@1} output options]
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

proc rounded {result} {
    list [format %.4f [dict get $result ready_error_pct]] [format %.4f [dict get $result ready_vdda_v]]
}

# known answers
test ramp-1 {READY rises at 4.05 us with VDDA at 2.25 V and VREF 2 % low} -body {
    rounded [ramp::figures [file join $cases ramp_ok.dat] 1.2]
} -result {2.0000 2.2500}

test ramp-2 {the READY threshold follows VDD_CORE} -body {
    rounded [ramp::figures [file join $cases ramp_ok.dat] 1.32]
} -result {2.0000 2.2530}

test ramp-3 {a table with vector names gives the same figures} -body {
    rounded [ramp::figures [file join $cases ramp_names.dat] 1.2]
} -result {2.0000 2.2500}

test ramp-4 {1 % high then 3 % low while READY is high: the 3 % counts} -body {
    rounded [ramp::figures [file join $cases ramp_small_first.dat] 1.2]
} -result {3.0000 2.2500}

test ramp-5 {3 % low then 1 % high while READY is high: the 3 % counts} -body {
    rounded [ramp::figures [file join $cases ramp_large_first.dat] 1.2]
} -result {3.0000 2.2500}

test ramp-6 {an early READY pulse sets both figures} -body {
    rounded [ramp::figures [file join $cases ramp_glitch.dat] 1.2]
} -result {10.0000 1.0500}

# failures
test ramp-7 {READY low at the end fails} -body {
    ramp::figures [file join $cases ramp_never_ready.dat] 1.2
} -returnCodes error -match glob -result {READY is low at the end of the run in *}

test ramp-8 {READY high from the start fails} -body {
    ramp::figures [file join $cases ramp_ready_at_start.dat] 1.2
} -returnCodes error -match glob -result {READY is high at the start of *}

test ramp-9 {VREF still moving near the end fails} -body {
    ramp::figures [file join $cases ramp_unsettled.dat] 1.2
} -returnCodes error -match glob -result {VREF is still moving 0.50 us before the end of *}

test ramp-10 {a garbled row fails} -body {
    ramp::figures [file join $cases ramp_garbled.dat] 1.2
} -returnCodes error -match glob -result {wrdata file *ramp_garbled.dat, line 51: not a row of numbers}

test ramp-11 {vectors under other names fail} -body {
    ramp::figures [file join $cases ramp_wrong_names.dat] 1.2
} -returnCodes error -match glob -result {wrdata file *ramp_wrong_names.dat names "v(vref) v(ready) v(pd)", expected "v(vref) v(ready) v(vdda)"}

test ramp-12 {a VDD_CORE that is not a number fails} -body {
    ramp::figures [file join $cases ramp_ok.dat] 1.2V
} -returnCodes error -result {VDD_CORE "1.2V" is not a positive number}

# the script as signoff runs it
test script-1 {figures from ramp.dat in SIGNOFF_DIR} -body {
    run_post ramp_glitch.dat 1.2
} -result {0 {ready_error_pct = 10.0000
ready_vdda_v = 1.0500
vce_q1_v = 0.9000
vce_q2_v = 1.1000
vce_q3_v = 1.2000
vce_q3s_v = 1.3500
vce_q4_v = 2.9500}}

test script-2 {a missing ramp.dat fails with a message} -body {
    run_post "" 1.2
} -match glob -result {1 {ramp_post: wrdata file *ramp.dat is missing}}

test script-3 {READY low at the end fails with a message} -body {
    run_post ramp_never_ready.dat 1.2
} -match glob -result {1 {ramp_post: READY is low at the end of the run in *}}

file delete -force $scratch
cleanupTests
