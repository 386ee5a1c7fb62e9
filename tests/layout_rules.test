# Tests of scripts/check_latchup.py and scripts/check_wide_spacing.py on small
# layouts that tests/make_rule_layouts.py writes into a temporary folder

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_rules.[pid]]
exec $python [file join $root tests make_rule_layouts.py] $cases

# Exit code of a check on a case, and its output
proc check {script case} {
    set file [file join $::cases $case.gds]
    set status [catch {exec $::python [file join $::root scripts $script.py] $file 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list error $output]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [lindex $code 2] $output]
}

proc code {script case} {
    return [lindex [check $script $case] 0]
}

# LU.b
test latchup-1 {N+ 19 um from a contacted tie passes} -body {
    code check_latchup lu_19
} -result 0

test latchup-2 {N+ 21 um from the tie fails, and its place is printed} -body {
    check check_latchup lu_21
} -match glob -result {1 {*: 1 violations of LU.b*LU.b at (22,0.3;22.4,0.7)}}

test latchup-3 {a strip that reaches past 20 um fails} -body {
    code check_latchup lu_partial
} -result 1

test latchup-4 {the reach is a circle: 19 um diagonally passes} -body {
    code check_latchup lu_diagonal_19
} -result 0

test latchup-5 {the reach is a circle: 21 um diagonally fails} -body {
    code check_latchup lu_diagonal_21
} -result 1

test latchup-6 {p+ active without a contact is no tie} -body {
    code check_latchup lu_uncontacted
} -result 1

test latchup-7 {N+ in an N-well is a well tap, not checked} -body {
    code check_latchup lu_in_nwell
} -result 0

test latchup-8 {N+ with no tie at all fails} -body {
    code check_latchup lu_no_tie
} -result 1

# Metal1
test spacing-1 {Metal1 0.22 beside a 1 um line passes} -body {
    code check_wide_spacing m1_gap_022
} -result 0

test spacing-2 {Metal1 0.21 beside a 1 um line fails, with its place} -body {
    check check_wide_spacing m1_gap_021
} -match glob -result {1 {*: 1 violations*M1.e Metal1: 0.21 < 0.22 um at (1,*}}

test spacing-3 {Metal1 0.21 beside a line of just 0.3 um passes} -body {
    code check_wide_spacing m1_narrow_021
} -result 0

test spacing-4 {Metal1 0.21 over a run of 1 um passes} -body {
    code check_wide_spacing m1_run_100
} -result 0

test spacing-5 {Metal1 0.21 over a run of 1.05 um fails} -body {
    code check_wide_spacing m1_run_105
} -result 1

test spacing-6 {Metal1 0.5 beside a line of just 10 um passes} -body {
    code check_wide_spacing m1_wide_10
} -result 0

test spacing-7 {Metal1 0.5 beside a 10.5 um line over 15 um fails} -body {
    check check_wide_spacing m1_wide_105
} -match glob -result {1 {*M1.f Metal1: 0.5 < 0.6 um*}}

test spacing-8 {Metal1 0.5 beside a 10.5 um line over a run of 10 um passes} -body {
    code check_wide_spacing m1_wide_run_10
} -result 0

# Metal2 to Metal5
test spacing-9 {Metal2 0.24 beside a 0.5 um line passes} -body {
    code check_wide_spacing m2_gap_024
} -result 0

test spacing-10 {Metal2 0.23 beside a 0.5 um line fails} -body {
    check check_wide_spacing m2_gap_023
} -match glob -result {1 {*Mn.e Metal2: 0.23 < 0.24 um*}}

test spacing-11 {Metal2 0.23 beside a line of just 0.39 um passes} -body {
    code check_wide_spacing m2_narrow_023
} -result 0

test spacing-12 {Metal2 0.23 over a run of 1 um passes} -body {
    code check_wide_spacing m2_run_100
} -result 0

test spacing-13 {Metal2 0.23 over a run of 1.05 um fails} -body {
    code check_wide_spacing m2_run_105
} -result 1

test spacing-14 {Metal3 0.5 beside a line of just 10 um passes} -body {
    code check_wide_spacing m3_wide_10
} -result 0

test spacing-15 {Metal3 0.5 beside a 10.5 um line over 15 um fails} -body {
    check check_wide_spacing m3_wide_105
} -match glob -result {1 {*Mn.f Metal3: 0.5 < 0.6 um*}}

test spacing-16 {Metal3 0.5 beside a 10.5 um line over a run of 10 um passes} -body {
    code check_wide_spacing m3_wide_run_10
} -result 0

# TopMetal2
test spacing-17 {TopMetal2 5 um beside a 6 um line over 60 um passes} -body {
    code check_wide_spacing tm2_gap_50
} -result 0

test spacing-18 {TopMetal2 4.9 um beside a 6 um line over 60 um fails} -body {
    check check_wide_spacing tm2_gap_49
} -match glob -result {1 {*TM2.bR TopMetal2: 4.9 < 5 um*}}

test spacing-19 {TopMetal2 4.9 um beside a line of just 5 um passes} -body {
    code check_wide_spacing tm2_narrow_49
} -result 0

test spacing-20 {TopMetal2 4.9 um over a run of 50 um passes} -body {
    code check_wide_spacing tm2_run_50
} -result 0

# inputs that cannot be checked
foreach script {check_latchup check_wide_spacing} {
    test $script-missing {a missing file fails} -body {
        code $script no_such_case
    } -result 2

    test $script-garbled {a file that is no GDS fails} -body {
        code $script garbled
    } -result 2

    test $script-empty {a layout with nothing to check fails} -body {
        code $script empty
    } -result 2
}

file delete -force $cases
cleanupTests
