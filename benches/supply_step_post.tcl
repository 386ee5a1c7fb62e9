# VREF error and READY timing around the VDDA steps of the supply_step deck

package require Tcl 8.6

namespace eval supply_step {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable band_pct 0.5
    # VREF before the up step is averaged over this span
    variable before_s 0.5e-6
    # an edge starts where VDDA has moved this far from its level
    variable edge_v 0.01
    variable supply_range {3.0 3.6}
}
source [file join $supply_step::root scripts ngspice_read.tcl]
source [file join $supply_step::root scripts measure.tcl]

# Samples with start <= time < end, as {times values ...}
proc supply_step::Slice {times start end args} {
    set result [lrepeat [expr {[llength $args] + 1}] {}]
    set index 0
    foreach time $times {
        if {$time >= $start && $time < $end} {
            lset result 0 end+1 $time
            set column 1
            foreach values $args {
                lset result $column end+1 [lindex $values $index]
                incr column
            }
        }
        incr index
    }
    return $result
}

# First instant at or after start where the signal is beyond level, on the
# given side, or "" where it never is
proc supply_step::First_beyond {times values start level side} {
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$time >= $start} {
            set beyond [expr {$side eq "above" ? $value > $level : $value < $level}]
            if {$beyond} {
                if {$previous_time eq "" || $previous_time < $start} {
                    return $time
                }
                return [measure::interpolate $previous_time $previous_value $time $value $level]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return ""
}

# Table of v(vref) v(ready) v(vdda): READY is high before VDDA steps up
# from its low level and back down. Returns the worst VREF error while
# READY is high from the up step on, the peak error of each step, and for
# each step the time from VREF leaving the band to READY falling.
proc supply_step::figures {path vdd_core} {
    variable band_pct
    variable before_s
    variable edge_v
    variable supply_range
    if {![string is double -strict $vdd_core] || $vdd_core <= 0} {
        error "VDD_CORE \"$vdd_core\" is not a positive number"
    }
    set level [expr {$vdd_core / 2.0}]
    set table [ngspice::vectors $path {v(vref) v(ready) v(vdda)}]
    set times [dict get $table scale]
    set vref [dict get $table v(vref)]
    set ready [dict get $table v(ready)]
    set vdda [dict get $table v(vdda)]
    measure::check_signal $times $vref
    measure::check_signal $times $ready
    measure::check_signal $times $vdda

    # the two edges
    set ready_since [lindex [measure::crossings $times $ready $level rising] 0]
    if {$ready_since eq ""} {
        error "READY never rises in $path"
    }
    set low [lindex [Slice $times $ready_since inf $vdda] 1 0]
    set up [First_beyond $times $vdda $ready_since [expr {$low + $edge_v}] above]
    if {$up eq ""} {
        error "VDDA does not step up after READY rises in $path"
    }
    set high [tcl::mathfunc::max {*}[lindex [Slice $times $up inf $vdda] 1]]
    set top_reached [First_beyond $times $vdda $up [expr {$high - $edge_v}] above]
    set down [First_beyond $times $vdda $top_reached [expr {$high - $edge_v}] below]
    if {$down eq ""} {
        error "VDDA does not step back down in $path"
    }
    lassign $supply_range bottom top
    set watched [lindex [Slice $times $ready_since inf $vdda] 1]
    foreach value [list [tcl::mathfunc::min {*}$watched] [tcl::mathfunc::max {*}$watched]] {
        if {$value < $bottom - 1e-3 || $value > $top + 1e-3} {
            error [format "VDDA reaches %.4f V, outside %g to %g V, in %s" $value $bottom $top $path]
        }
    }

    # VREF before the step
    lassign [Slice $times [expr {$up - $before_s}] $up $vref $ready] span_times span_vref span_ready
    if {[lindex $span_times 0] eq "" || [lindex $span_times 0] < $ready_since} {
        error [format "READY is not high for %.2f us before the up step in %s" [expr {$before_s * 1e6}] $path]
    }
    set total 0.0
    foreach value $span_vref {
        set total [expr {$total + $value}]
    }
    set reference [expr {$total / [llength $span_vref]}]

    lassign [Slice $times $up inf $vref $ready] after_times after_vref after_ready
    set result [dict create reference $reference \
            error_pct [measure::worst_error_while_high $after_times $after_vref $after_ready $level $reference]]

    foreach name {up down} start [list $up $down] end [list $down inf] {
        lassign [Slice $times $start $end $vref $ready] part_times part_vref part_ready
        set peak 0.0
        foreach value $part_vref {
            set peak [expr {max($peak, abs($value / $reference - 1.0) * 100.0)}]
        }
        dict set result ${name}_peak_pct $peak

        # READY must fall before VREF leaves the band, so a negative lag is the aim
        set band [expr {$band_pct / 100.0 * $reference}]
        set errors [lmap value $part_vref {expr {abs($value - $reference)}}]
        set leaves [First_beyond $part_times $errors $start $band above]
        set falls [lindex [measure::crossings $part_times $part_ready $level falling] 0]
        if {$leaves ne "" && $falls ne ""} {
            dict set result ${name}_ready_lag_ns [expr {($falls - $leaves) * 1e9}]
        }
    }
    return $result
}

proc supply_step::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/supply_step_post.tcl ?TABLE?"
    }
    set path [measure::run_file [lindex $arguments 0] supply_step.dat]
    set vdd_core [measure::core_supply]

    set result [figures $path $vdd_core]
    puts [format "step_error_pct = %.4f" [dict get $result error_pct]]
    foreach name {up down} {
        puts [format "step_%s_peak_pct = %.4f" $name [dict get $result ${name}_peak_pct]]
        if {[dict exists $result ${name}_ready_lag_ns]} {
            puts [format "step_%s_ready_lag_ns = %.1f" $name [dict get $result ${name}_ready_lag_ns]]
        } else {
            puts "step_$name: VREF stays in the band or READY stays high"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply_step::main $argv} message]} {
        puts stderr "supply_step_post: $message"
        exit 1
    }
}
