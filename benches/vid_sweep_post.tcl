# READY window in % of VREF, from the vid_point lines of the vid_sweep deck

package require Tcl 8.6

namespace eval vid_sweep {
    variable codes {0 16 31}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $vid_sweep::root scripts measure.tcl]
source [file join $vid_sweep::root scripts operating_point.tcl]

# vid_point lines of a run log, as a dict from code to its fields
proc vid_sweep::points {text} {
    set fields {vref0 vb0 vid_lo vid_hi vb_lo vb_hi lower_drop upper_drop lower_assert upper_assert drop0}
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^vid_point\s+(.*)$} [string trim $line] -> rest]} {
            continue
        }
        set values [regexp -all -inline {\S+} $rest]
        if {[llength $values] != [llength $fields] + 1} {
            error "vid_point line has [llength $values] fields, not [expr {[llength $fields] + 1}]: $line"
        }
        set code [lindex $values 0]
        set point [dict create]
        foreach name $fields value [lrange $values 1 end] {
            if {![string is double -strict $value] || $value != $value} {
                error "vid_point line, $name \"$value\" is not a number: $line"
            }
            dict set point $name [expr {double($value)}]
        }
        dict set result $code $point
    }
    return $result
}

# Figures of one code. The gain is from VB to Vid, and the edges, given
# in Vid, are moved to % of the settled VREF through it, as is the offset.
# With a negative gain the upper Vid edge is the lower VREF edge.
proc vid_sweep::code_figures {point offset_mv} {
    dict with point {}
    if {$vb_hi == $vb_lo} {
        error "VB does not move over the +-0.5 % sweep"
    }
    if {$vref0 <= 0 || $vb0 <= 0} {
        error "settled VREF $vref0 V or VB $vb0 V is not positive"
    }
    set gain [expr {($vid_hi - $vid_lo) / ($vb_hi - $vb_lo)}]
    if {$gain == 0} {
        error "Vid does not move with VB"
    }
    if {$lower_drop >= $lower_assert || $lower_assert >= 0 || $upper_drop <= $upper_assert || $upper_assert <= 0} {
        error "window edges in Vid are not drop, assert, 0, assert, drop in order"
    }
    set scale [expr {100.0 / ($gain * $vb0)}]
    set drops [lsort -real [list [expr {$lower_drop * $scale}] [expr {$upper_drop * $scale}]]]
    set asserts [lsort -real [list [expr {$lower_assert * $scale}] [expr {$upper_assert * $scale}]]]
    set result [dict create gain $gain \
            down_drop_pct [lindex $drops 0] up_drop_pct [lindex $drops 1] \
            down_assert_pct [lindex $asserts 0] up_assert_pct [lindex $asserts 1]]
    dict with result {}
    set offset_pct [expr {abs($offset_mv * 1e-3 * $scale)}]
    dict set result offset_pct $offset_pct
    dict set result vid_half_pct_mv [expr {1e3 * abs($vid_hi - $vid_lo) / 2.0}]
    dict set result safe_pct [expr {max($up_drop_pct, -$down_drop_pct) + $offset_pct}]
    dict set result rise_margin_pct [expr {min($up_assert_pct, -$down_assert_pct) - $offset_pct}]
    return $result
}

# Offset left for the window, root-sum-square of the amplifier's and the
# comparator's 3 sigma allocations. Each allocation is the bound of its own
# row on the amp_offset and window_offset benches.
proc vid_sweep::offset_budget {amplifier_mv comparator_mv} {
    foreach value [list $amplifier_mv $comparator_mv] {
        if {![string is double -strict $value] || $value < 0} {
            error "offset allocation \"$value\" is not a number of at least 0"
        }
    }
    return [expr {hypot($amplifier_mv, $comparator_mv)}]
}

# The trim current raises VREF with the code, so settled points out of
# order mean that a sweep settled on another crossing of Vid
proc vid_sweep::check_order {points log} {
    variable codes
    set previous ""
    foreach code $codes {
        if {![dict exists $points $code]} {
            error "no vid_point line for code $code in $log"
        }
        set vref [dict get $points $code vref0]
        if {$previous ne "" && $vref <= [lindex $previous 1]} {
            error [format "settled VREF of code %d (%.4f V) is not above that of code %d (%.4f V) in %s" \
                    $code $vref [lindex $previous 0] [lindex $previous 1] $log]
        }
        set previous [list $code $vref]
    }
}

proc vid_sweep::main {arguments} {
    variable codes
    if {[llength $arguments] ni {2 3}} {
        error "usage: vid_sweep_post.tcl AMPLIFIER_3SIGMA_MV COMPARATOR_3SIGMA_MV ?RUN_LOG?"
    }
    set offset_mv [offset_budget {*}[lrange $arguments 0 1]]
    set log [measure::run_file [lindex $arguments 2] run.log]
    if {![file isfile $log]} {
        error "$log is missing"
    }
    set channel [open $log r]
    set points [points [read $channel]]
    close $channel

    set safe {}
    set rise {}
    set gains {}
    puts [format "offset_budget_mv = %.3f" $offset_mv]
    check_order $points $log
    foreach code $codes {
        if {![dict exists $points $code]} {
            error "no vid_point line for code $code in $log"
        }
        set point [dict get $points $code]

        # At slow_cold the first sweep starts from ngspice's transient
        # fallback, so the settled point must show the working load drop.
        operating_point::check_working [dict get $point vref0] [dict get $point drop0] "$log, code $code"
        set figures [code_figures $point $offset_mv]
        set tag [format code%02d $code]
        puts [format "vid_gain_%s = %.4f" $tag [dict get $figures gain]]
        puts [format "vid_half_pct_%s_mv = %.3f" $tag [dict get $figures vid_half_pct_mv]]
        foreach name {down_drop up_drop down_assert up_assert offset} {
            puts [format "%s_%s_pct = %.4f" $name $tag [dict get $figures ${name}_pct]]
        }
        lappend safe [dict get $figures safe_pct]
        lappend rise [dict get $figures rise_margin_pct]
        lappend gains [expr {abs([dict get $figures gain])}]
    }
    puts [format "vid_gain_min = %.4f" [tcl::mathfunc::min {*}$gains]]
    puts [format "window_safe_pct = %.4f" [tcl::mathfunc::max {*}$safe]]
    puts [format "window_rise_margin_pct = %.4f" [tcl::mathfunc::min {*}$rise]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vid_sweep::main $argv} message]} {
        puts stderr "vid_sweep_post: $message"
        exit 1
    }
}
