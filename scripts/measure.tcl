# Waveform and sweep measurements for the incurveref benches

package require Tcl 8.6

namespace eval measure {
    namespace export crossings settled_since high_since worst_error_while_high box_drift_ppm
    namespace export run_file core_supply value_at
}

# A post script's input: the file named on its command line, or NAME in the
# run's folder (SIGNOFF_DIR) when none is named; NAME "" is the folder itself
proc measure::run_file {given name} {
    if {$given ne ""} {
        return $given
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set and no input was given"
    }
    if {$name eq ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# The corner's VDD_CORE (SIGNOFF_VDD_CORE), 1.2 V when unset
proc measure::core_supply {} {
    if {[info exists ::env(SIGNOFF_VDD_CORE)] && $::env(SIGNOFF_VDD_CORE) ne ""} {
        return $::env(SIGNOFF_VDD_CORE)
    }
    return 1.2
}

proc measure::Finite {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

proc measure::check_signal {times values} {
    if {[llength $times] != [llength $values]} {
        error "signal has [llength $times] instants and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "signal has fewer than two samples"
    }
    foreach time $times value $values {
        if {![Finite $time] || ![Finite $value]} {
            error "signal holds a non-number ($time, $value)"
        }
    }
}

# Instant between samples where the straight segment reaches the level
proc measure::interpolate {time0 value0 time1 value1 level} {
    if {$value1 == $value0} {
        return $time1
    }
    return [expr {$time0 + ($level - $value0) / double($value1 - $value0) * ($time1 - $time0)}]
}

# Crossing instants of a level, direction rising or falling. High means
# strictly above the level.
proc measure::crossings {times values level direction} {
    check_signal $times $values
    if {$direction ni {rising falling}} {
        error "direction must be rising or falling, not \"$direction\""
    }
    set result {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set value0 [lindex $values [expr {$index - 1}]]
        set value1 [lindex $values $index]
        set rising [expr {$value0 <= $level && $value1 > $level}]
        set falling [expr {$value0 > $level && $value1 <= $level}]
        if {($direction eq "rising" && $rising) || ($direction eq "falling" && $falling)} {
            lappend result [interpolate [lindex $times [expr {$index - 1}]] $value0 \
                    [lindex $times $index] $value1 $level]
        }
    }
    return $result
}

# Instant after which the signal stays within band of final, to the end
proc measure::settled_since {times values final band} {
    check_signal $times $values
    if {$band <= 0} {
        error "settling band must be positive"
    }
    set last [expr {[llength $values] - 1}]
    for {set index $last} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            break
        }
    }
    if {$index < 0} {
        return [lindex $times 0]
    }
    if {$index == $last} {
        error "signal ends outside the settling band"
    }
    set value0 [lindex $values $index]
    set edge [expr {$value0 > $final ? $final + $band : $final - $band}]
    return [interpolate [lindex $times $index] $value0 \
            [lindex $times $index+1] [lindex $values $index+1] $edge]
}

# Instant after which the flag stays above level, to the end
proc measure::high_since {times values level} {
    check_signal $times $values
    set last [expr {[llength $values] - 1}]
    for {set index $last} {$index >= 0} {incr index -1} {
        if {[lindex $values $index] <= $level} {
            break
        }
    }
    if {$index < 0} {
        return [lindex $times 0]
    }
    if {$index == $last} {
        error "flag is not high at the end of the run"
    }
    return [interpolate [lindex $times $index] [lindex $values $index] \
            [lindex $times $index+1] [lindex $values $index+1] $level]
}

# Signal at an instant inside its span, on the straight segment between
# samples
proc measure::value_at {times values instant} {
    check_signal $times $values
    if {![Finite $instant]} {
        error "instant \"$instant\" is not a number"
    }
    if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
        error "instant $instant lies outside the signal"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set time1 [lindex $times $index]
        if {$time1 >= $instant} {
            set time0 [lindex $times $index-1]
            set value0 [lindex $values $index-1]
            set value1 [lindex $values $index]
            if {$time1 == $time0} {
                return $value1
            }
            return [expr {$value0 + ($value1 - $value0) * ($instant - $time0) / double($time1 - $time0)}]
        }
    }
    return [lindex $values 0]
}

# Worst |value - final| / final in percent over every instant the flag is
# above level. The instants where the flag crosses the level count too,
# with the signal taken on the straight segment between samples.
proc measure::worst_error_while_high {times values flag level final} {
    check_signal $times $values
    check_signal $times $flag
    if {$final == 0} {
        error "final value is zero"
    }
    set worst -1.0
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        set high [expr {[lindex $flag $index] > $level}]
        if {$high} {
            set deviation [expr {abs([lindex $values $index] - $final)}]
            set worst [expr {max($worst, $deviation)}]
        }
        if {$index + 1 < $count} {
            set flag0 [lindex $flag $index]
            set flag1 [lindex $flag $index+1]
            if {($flag0 > $level) != ($flag1 > $level)} {
                set time0 [lindex $times $index]
                set time1 [lindex $times $index+1]
                set instant [interpolate $time0 $flag0 $time1 $flag1 $level]
                set value0 [lindex $values $index]
                set value1 [lindex $values $index+1]
                set value $value1
                if {$time1 != $time0} {
                    set value [expr {$value0 + ($value1 - $value0) * ($instant - $time0) / ($time1 - $time0)}]
                }
                set worst [expr {max($worst, abs($value - $final))}]
            }
        }
    }
    if {$worst < 0} {
        error "flag is never high"
    }
    return [expr {$worst / abs($final) * 100.0}]
}

# Box-method drift in ppm per degree, referred to the value at the
# reference temperature, which must be one of the swept points
proc measure::box_drift_ppm {temperatures values reference_temperature} {
    check_signal $temperatures $values
    set reference {}
    foreach temperature $temperatures value $values {
        if {$temperature == $reference_temperature} {
            set reference $value
        }
    }
    if {$reference eq ""} {
        error "no point at the reference temperature $reference_temperature"
    }
    if {$reference == 0} {
        error "value at the reference temperature is zero"
    }
    set span [expr {[tcl::mathfunc::max {*}$temperatures] - [tcl::mathfunc::min {*}$temperatures]}]
    if {$span <= 0} {
        error "temperatures span no range"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$spread / abs($reference) / $span * 1e6}]
}
