# Tests of benches/wake_post.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [file join $root benches wake_post.tcl]
source $post

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_wake_post_[pid]]
file delete -force $scratch
file mkdir $scratch

# The post script as signoff runs it: exit status, stdout and stderr
proc run_post {table {vdd_core ""}} {
    global post cases
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) $cases
    if {$vdd_core ne ""} {
        set ::env(SIGNOFF_VDD_CORE) $vdd_core
    }
    set arguments {}
    if {$table ne ""} {
        lappend arguments [file join $cases $table]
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

proc rounded {result} {
    list [format %.4f [dict get $result wake_us]] [format %.4f [dict get $result ready_error_pct]]
}

# known answers
test wake-1 {PD falls at 1.005 us, VREF settles at 2.976 us, READY rises at 4.005 us} -body {
    rounded [wake::figures [file join $cases wake_settle.dat] 1.2]
} -result {3.0000 0.0000}

test wake-2 {READY rising before VREF settles: wake ends when VREF settles} -body {
    rounded [wake::figures [file join $cases wake_ready_first.dat] 1.2]
} -result {1.9710 4.1458}

test wake-3 {an early READY glitch: wake ends at the last rise, its error is kept} -body {
    rounded [wake::figures [file join $cases wake_ready_glitch.dat] 1.2]
} -result {3.0000 2.1042}

test wake-4 {thresholds follow VDD_CORE} -body {
    rounded [wake::figures [file join $cases wake_settle.dat] 1.32]
} -result {3.0010 0.0000}

test wake-5 {a table with vector names gives the same figures} -body {
    rounded [wake::figures [file join $cases wake_names.dat] 1.2]
} -result {3.0000 0.0000}

test wake-6 {a table with one shared scale gives the same figures} -body {
    rounded [wake::figures [file join $cases wake_single_scale.dat] 1.2]
} -result {3.0000 0.0000}

# parts of the wake-up
test parts-1 {kick released at 1.50 us, WIN at 2.40 us, READY at 4.005 us, PD at 1.005 us} -body {
    set figures [wake::figures [file join $cases wake_settle.dat] 1.2]
    set parts [wake::parts [file join $cases wake_settle_parts.dat] $figures]
    lmap name {kick_us settle_us win_us count_us loop_us comparator_us} {format %.4f [dict get $parts $name]}
} -result {0.4950 1.9710 1.3950 1.6050 1.4760 -0.5760}

test parts-2 {WIN low at the end fails} -body {
    set figures [wake::figures [file join $cases wake_settle.dat] 1.2]
    wake::parts [file join $cases wake_win_low_parts.dat] $figures
} -returnCodes error -match glob -result {v(xdut.win) ends low in *}

test parts-4 {WIN rising after READY fails} -body {
    set figures [wake::figures [file join $cases wake_settle.dat] 1.2]
    wake::parts [file join $cases wake_win_late_parts.dat] $figures
} -returnCodes error -match glob -result {READY rises before WIN in *}

test parts-3 {a missing parts table fails} -body {
    set figures [wake::figures [file join $cases wake_settle.dat] 1.2]
    wake::parts [file join $cases no_such_parts.dat] $figures
} -returnCodes error -match glob -result {wrdata file *no_such_parts.dat is missing}

# failures
test wake-7 {PD that never falls fails} -body {
    wake::figures [file join $cases wake_no_release.dat] 1.2
} -returnCodes error -match glob -result {PD never falls through 0.6 V*}

test wake-8 {READY that never rises fails} -body {
    wake::figures [file join $cases wake_no_ready.dat] 1.2
} -returnCodes error -match glob -result {READY is low at the end of the run*}

test wake-9 {READY high through power-down fails} -body {
    wake::figures [file join $cases wake_ready_stuck.dat] 1.2
} -returnCodes error -match glob -result {READY never rises after PD release*}

test wake-10 {a VDD_CORE that is not a number fails} -body {
    wake::figures [file join $cases wake_settle.dat] 1.2V
} -returnCodes error -result {VDD_CORE "1.2V" is not a positive number}

# the script as signoff runs it
test script-1 {figures from wake.dat in SIGNOFF_DIR, VDD_CORE from the environment} -body {
    file copy -force [file join $cases wake_ready_first.dat] [file join $scratch wake.dat]
    file copy -force [file join $cases wake_ready_first_parts.dat] [file join $scratch wake_parts.dat]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $scratch
    set ::env(SIGNOFF_VDD_CORE) 1.2
    set status [catch {exec [info nameofexecutable] $post 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status $output
} -result {0 {wake_us = 1.9710
ready_error_pct = 4.1458
kick_us = 0.1950
settle_us = 1.9710
win_us = 0.4950
count_us = 0.5050
loop_us = 1.7760
comparator_us = -1.4760}}

test script-2 {VDD_CORE from SIGNOFF_VDD_CORE moves the thresholds} -body {
    run_post wake_settle.dat 1.32
} -result {0 {wake_us = 3.0010
ready_error_pct = 0.0000
kick_us = 0.4955
settle_us = 1.9715
win_us = 1.3955
count_us = 1.6055
loop_us = 1.4760
comparator_us = -0.5760}}

test script-3 {a missing wake.dat fails with a message} -body {
    run_post ""
} -result [list 1 "wake_post: wrdata file [file join $cases wake.dat] is missing"]

test script-4 {an empty table fails} -body {
    run_post wake_empty.dat
} -match glob -result {1 {wake_post: wrdata file *wake_empty.dat holds fewer than two rows}}

test script-5 {a garbled table fails} -body {
    run_post wake_garbled.dat
} -match glob -result {1 {wake_post: wrdata file *line 5: not a row of numbers}}

test script-6 {a truncated table fails} -body {
    run_post wake_truncated.dat
} -match glob -result {1 {wake_post: wrdata file *row 7: 2 columns, expected 6}}

test script-7 {READY that never rises fails} -body {
    run_post wake_no_ready.dat
} -match glob -result {1 {wake_post: READY is low at the end of the run*}}

test script-8 {PD that never falls fails} -body {
    run_post wake_no_release.dat
} -match glob -result {1 {wake_post: PD never falls*}}

# start from the operating point
test op-1 {a log with the initial solution and no fallback passes} -body {
    wake::check_operating_point [file join $cases op_converged.log]
} -result {}

test op-2 {a log whose operating point came from the transient fallback fails} -body {
    wake::check_operating_point [file join $cases op_fallback.log]
} -returnCodes error -match glob -result {the operating point in *op_fallback.log came from the transient fallback}

test op-3 {a log without an initial solution fails} -body {
    wake::check_operating_point [file join $cases op_none.log]
} -returnCodes error -match glob -result {no operating point in *op_none.log}

test op-4 {a missing log fails} -body {
    wake::check_operating_point [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {ngspice log *no_such_run.log is missing}

# -from-op reads run.log beside the table
proc run_from_op {log} {
    global post cases scratch
    set folder [file join $scratch from_op]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases wake_settle.dat] [file join $folder wake.dat]
    file copy [file join $cases wake_settle_parts.dat] [file join $folder wake_parts.dat]
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $folder run.log]
    }
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD_CORE) 1.2
    set status [catch {exec [info nameofexecutable] $post -from-op 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status [lindex [split $output \n] 0]
}

test script-9 {-from-op with a converged operating point prints the figures} -body {
    run_from_op op_converged.log
} -result {0 {wake_us = 3.0000}}

test script-10 {-from-op with the transient fallback fails} -body {
    run_from_op op_fallback.log
} -match glob -result {1 {wake_post: the operating point in *run.log came from the transient fallback}}

test script-11 {-from-op without a log fails} -body {
    run_from_op ""
} -match glob -result {1 {wake_post: ngspice log *run.log is missing}}

file delete -force $scratch
cleanupTests
