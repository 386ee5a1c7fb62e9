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
    lower_drop -0.0048 upper_drop 0.0064 lower_assert -0.004 upper_assert 0.004}

test offset-rss {3 sigma of the root-sum-square} -body {
    vid_sweep::offset_3sigma 3 4
} -result 15.0

test offset-negative {a negative sigma is refused} -body {
    vid_sweep::offset_3sigma -1 2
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
    set points [vid_sweep::points "noise\nvid_point 16 1.2 1.0 -0.008 0.008 0.995 1.005 -0.0048 0.0064 -0.004 0.004\n"]
    list [dict keys $points] [dict get $points 16 upper_drop]
} -result {16 0.0064}

test points-short-line {a line with a missing field is refused} -body {
    vid_sweep::points "vid_point 16 1.2 1.0 -0.008 0.008 0.995 1.005 -0.0048 0.0064 -0.004\n"
} -returnCodes error -match glob -result {*has 10 fields, not 11*}

test points-blank-field {a field that ngspice left empty is refused} -body {
    vid_sweep::points "vid_point 0 1.2 1.0 -0.008 0.008 0.995 1.005 nan 0.0064 -0.004 0.004\n"
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
