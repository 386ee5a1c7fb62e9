# Trim code search on a monotonic code-to-VREF map

package require Tcl 8.6

namespace eval trim_search {
    namespace export closest
}

# Finds the code whose value is closest to the target. simulate is a command
# prefix called with one code that returns the value at that code.
#
# We bisect on the gap that brackets the target, rounding the midpoint up,
# so the first code tried is the centre (16 of 0..31). After the bisection
# both codes of the gap are known, except an end code that was never tried,
# which costs one more simulation. For 32 codes that is at most 6.
#
# Returns a dict: code, value, count (simulations run) and values (code to
# value for every code simulated).
proc trim_search::closest {simulate args} {
    set options [dict merge {-target 1.2 -low 0 -high 31 -direction rising} $args]
    foreach key [dict keys $options] {
        if {$key ni {-target -low -high -direction}} {
            error "unknown option \"$key\""
        }
    }
    set target [dict get $options -target]
    set low [dict get $options -low]
    set high [dict get $options -high]
    set direction [dict get $options -direction]
    if {$direction ni {rising falling}} {
        error "direction must be rising or falling, not \"$direction\""
    }
    if {![string is double -strict $target]} {
        error "target \"$target\" is not a number"
    }
    if {![string is integer -strict $low] || ![string is integer -strict $high] || $high <= $low} {
        error "code range $low to $high is not valid"
    }

    set values [dict create]
    while {$high - $low > 1} {
        set middle [expr {($low + $high + 1) / 2}]
        set value [Evaluate $simulate $middle values]
        set below [expr {$direction eq "rising" ? $value < $target : $value > $target}]
        if {$below} {
            set low $middle
        } else {
            set high $middle
        }
    }

    # neighbour check
    set best {}
    foreach code [list $low $high] {
        set value [Evaluate $simulate $code values]
        if {$best eq "" || abs($value - $target) < abs([dict get $values $best] - $target)} {
            set best $code
        }
    }
    return [dict create code $best value [dict get $values $best] \
            count [dict size $values] values $values]
}

proc trim_search::Evaluate {simulate code valuesName} {
    upvar 1 $valuesName values
    if {[dict exists $values $code]} {
        return [dict get $values $code]
    }
    set value [{*}$simulate $code]
    if {![string is double -strict $value] || $value != $value || !(abs($value) < 1e300)} {
        error "simulation at code $code gave \"$value\", not a number"
    }
    dict set values $code $value
    return $value
}

# Two-point search for slow simulations. The code-to-value map of a current
# DAC is close to a straight line, so we simulate the centre and one end,
# step to the code the line predicts, and walk one code at a time while that
# brings the value closer. The walk is skipped when the predicted code lies
# within a quarter step of the target, so a straight map costs 3 simulations.
#
# Returns the same dict as closest.
proc trim_search::two_point {simulate args} {
    set options [dict merge {-target 1.2 -low 0 -high 31 -centre 16} $args]
    foreach key [dict keys $options] {
        if {$key ni {-target -low -high -centre}} {
            error "unknown option \"$key\""
        }
    }
    dict with options {}
    set target ${-target}
    set low ${-low}
    set high ${-high}
    set centre ${-centre}
    if {![string is double -strict $target]} {
        error "target \"$target\" is not a number"
    }
    if {![string is integer -strict $low] || ![string is integer -strict $high] || $high <= $low
            || ![string is integer -strict $centre] || $centre <= $low || $centre >= $high} {
        error "code range $low to $high with centre $centre is not valid"
    }

    set values [dict create]
    set middle [Evaluate $simulate $centre values]
    set end [expr {$middle < $target ? $high : $low}]
    set far [Evaluate $simulate $end values]
    if {$far == $middle} {
        error "codes $centre and $end give the same value, so the trim has no effect"
    }
    set step [expr {double($far - $middle) / ($end - $centre)}]
    set code [expr {int(round($centre + ($target - $middle) / $step))}]
    set code [expr {max($low, min($high, $code))}]
    set value [Evaluate $simulate $code values]

    # walk towards the target while it helps
    if {abs($target - $value) > abs($step) / 4} {
        set direction [expr {($target - $value) / $step > 0 ? 1 : -1}]
        while {1} {
            set next [expr {$code + $direction}]
            if {$next < $low || $next > $high} break
            set next_value [Evaluate $simulate $next values]
            if {abs($next_value - $target) >= abs($value - $target)} break
            set code $next
            set value $next_value
        }
    }
    return [dict create code $code value $value count [dict size $values] values $values]
}
