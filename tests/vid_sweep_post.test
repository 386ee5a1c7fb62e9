# Tests of benches/vid_sweep_post.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set post [file join $root benches vid_sweep_post.tcl]
source $post

proc rounded {figures names} {
    set result {}
    foreach name $names {
        lappend result [format %.4f [dict get $figures $name]]
    }
    return $result
}

# gain 1.6 from VB 0.995 to 1.005 V, VB 1 V, so 1 mV of Vid is 0.0625 %
set point {vref0 1.2 vb0 1.0 vid_lo -0.008 vid_hi 0.008 vb_lo 0.995 vb_hi 1.005
    lower_drop -0.0048 upper_drop 0.0064 lower_assert -0.004 upper_assert 0.004 drop0 1.0}

test offset-rss {root-sum-square of the two 3 sigma allocations} -body {
    vid_sweep::offset_budget 3 4
} -result 5.0

test offset-order {the allocations add alike in either order} -body {
    list [vid_sweep::offset_budget 2.0 1.5] [vid_sweep::offset_budget 1.5 2.0]
} -result {2.5 2.5}

test offset-negative {a negative allocation is refused} -body {
    vid_sweep::offset_budget -1 2
} -returnCodes error -match glob -result {*not a number of at least 0}

test edges-positive-gain {edges and offset in % of VREF} -body {
    rounded [vid_sweep::code_figures $point 6.0] \
            {gain down_drop_pct up_drop_pct down_assert_pct up_assert_pct offset_pct vid_half_pct_mv safe_pct rise_margin_pct}
} -result {1.6000 -0.3000 0.4000 -0.2500 0.2500 0.3750 8.0000 0.7750 -0.1250}

test edges-negative-gain {a falling Vid turns the upper Vid edge into the lower VREF edge} -body {
    set swapped [dict replace $point vid_lo 0.008 vid_hi -0.008]
    rounded [vid_sweep::code_figures $swapped 1.6] \
            {gain down_drop_pct up_drop_pct down_assert_pct up_assert_pct offset_pct safe_pct rise_margin_pct}
} -result {-1.6000 -0.4000 0.3000 -0.2500 0.2500 0.1000 0.5000 0.1500}

test edges-out-of-order {an assert edge outside its drop edge is refused} -body {
    vid_sweep::code_figures [dict replace $point lower_assert -0.005] 1.0
} -returnCodes error -match glob -result {*not drop, assert, 0, assert, drop*}

test flat-vb {a VB that does not move is refused} -body {
    vid_sweep::code_figures [dict replace $point vb_hi 0.995] 1.0
} -returnCodes error -match glob -result {*VB does not move*}

test points-parse {vid_point lines are read by code} -body {
    set points [vid_sweep::points "noise\nvid_point 16 1.2 1.0 -0.008 0.008 0.995 1.005 -0.0048 0.0064 -0.004 0.004 0.9\n"]
    list [dict keys $points] [dict get $points 16 upper_drop] [dict get $points 16 drop0]
} -result {16 0.0064 0.9}

test points-short-line {a line with a missing field is refused} -body {
    vid_sweep::points "vid_point 16 1.2 1.0 -0.008 0.008 0.995 1.005 -0.0048 0.0064 -0.004 0.004\n"
} -returnCodes error -match glob -result {*has 11 fields, not 12*}

test points-blank-field {a field that ngspice left empty is refused} -body {
    vid_sweep::points "vid_point 0 1.2 1.0 -0.008 0.008 0.995 1.005 nan 0.0064 -0.004 0.004 1.0\n"
} -returnCodes error -match glob -result {*not a number*}

# Whole post script on a run log of three codes. The 2.5 mV budget is
# 0.125 % of VREF at a gain of 2.0 (codes 0 and 31) and 0.1 % at 2.5 (code
# 16). Code 31's drop edge (0.35 %) is the widest and code 16's assert edge
# (0.12 %) the narrowest.
set cases [file join $here cases]

proc run_post {log} {
    global post
    exec [info nameofexecutable] $post 2.0 1.5 $log
}

test main-figures {worst safe edge and narrowest assert edge over the codes} -body {
    set output [run_post [file join $cases vid_sweep_run.log]]
    regexp {window_safe_pct = (\S+)} $output -> safe
    regexp {window_rise_margin_pct = (\S+)} $output -> rise
    regexp {offset_budget_mv = (\S+)} $output -> budget
    list $budget $safe $rise
} -result {2.500 0.4750 0.0200}

test main-dead-point {a settled point with no load drop fails the run} -body {
    run_post [file join $cases vid_sweep_dead.log]
} -returnCodes error -match glob -result {*code 16 is not the working one*}

test main-missing-code {a log without code 31 fails the run} -body {
    run_post [file join $cases vid_sweep_two_codes.log]
} -returnCodes error -match glob -result {*no vid_point line for code 31*}

test main-order {a code whose settled VREF is below the code before it fails the run} -body {
    run_post [file join $cases vid_sweep_out_of_order.log]
} -returnCodes error -match glob -result {*code 16 (1.1300 V) is not above that of code 0 (1.1600 V)*}

test main-missing-log {a missing log fails the run} -body {
    run_post [file join $cases no_such_vid_sweep.log]
} -returnCodes error -match glob -result {*is missing*}

cleanupTests
