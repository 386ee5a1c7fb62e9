# Loop gain and its margins from Middlebrook's two injections

package require Tcl 8.6

namespace eval loop_gain {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace export measure loop_gain margins peak_gain_db combined voltage_ratio current_ratio read_pair
}
source [file join $loop_gain::root scripts ngspice_read.tcl]

# complex numbers as {re im}
proc loop_gain::plus {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        lassign $z a b
        set re [expr {$re + $a}]
        set im [expr {$im + $b}]
    }
    list $re $im
}

proc loop_gain::minus {z w} {
    lassign $z a b
    lassign $w c d
    list [expr {$a - $c}] [expr {$b - $d}]
}

proc loop_gain::times {z w} {
    lassign $z a b
    lassign $w c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc loop_gain::over {z w} {
    lassign $z a b
    lassign $w c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0} {
        error "division by a zero complex value"
    }
    list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]
}

proc loop_gain::negative {z} {
    lassign $z a b
    list [expr {-$a}] [expr {-$b}]
}

proc loop_gain::magnitude_db {z} {
    lassign $z a b
    expr {20.0 * log10(hypot($a, $b))}
}

proc loop_gain::phase_deg {z} {
    lassign $z a b
    expr {atan2($b, $a) * 180.0 / acos(-1.0)}
}

proc loop_gain::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Two complex vectors from a wrdata table of an AC run, in the order the
# names give them. Every table must carry its vector names, because a swapped
# pair of columns would otherwise go unnoticed.
proc loop_gain::read_pair {path names} {
    set table [ngspice::read_wrdata $path 4]
    set header [lmap field [dict get $table header] {string tolower $field}]
    if {[llength $header] == 0} {
        error "wrdata file $path has no vector names (set wr_vecnames)"
    }
    lassign $names first second
    set expected [list frequency $first $first $second $second]
    if {$header ne [string tolower $expected]} {
        error "wrdata file $path names \"$header\", expected \"$expected\""
    }

    set frequencies [dict get $table scale]
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "wrdata file $path: frequencies must be positive and rising"
        }
        set previous $frequency
    }
    lassign [dict get $table vectors] re1 im1 re2 im2
    set one [lmap re $re1 im $im1 {list $re $im}]
    set two [lmap re $re2 im $im2 {list $re $im}]
    return [dict create frequencies $frequencies first $one second $two]
}

# Tv = -v(driver) / v(inj), from the run with VINJ driven
proc loop_gain::voltage_ratio {driver load} {
    lmap v_y $driver v_x $load {negative [over $v_y $v_x]}
}

# Ti = -i(vinj) / i(vsense), from the run with IINJ driven. Both currents
# flow from the driving side towards the load, so the ratio needs the minus.
proc loop_gain::current_ratio {driver load} {
    lmap i_y $driver i_x $load {negative [over $i_y $i_x]}
}

# T = (Tv Ti - 1) / (Tv + Ti + 2)
proc loop_gain::combined {tv ti} {
    set one {1.0 0.0}
    set two {2.0 0.0}
    lmap t_v $tv t_i $ti {
        over [minus [times $t_v $t_i] $one] [plus $t_v $t_i $two]
    }
}

# straight lines in log frequency
proc loop_gain::crossing_frequency {f0 f1 y0 y1 level} {
    set fraction [expr {($level - $y0) / double($y1 - $y0)}]
    expr {$f0 * pow($f1 / double($f0), $fraction)}
}

proc loop_gain::value_at {f0 f1 y0 y1 frequency} {
    set fraction [expr {log($frequency / double($f0)) / log($f1 / double($f0))}]
    expr {$y0 + $fraction * ($y1 - $y0)}
}

# Phase continued from its principal value at the lowest frequency
proc loop_gain::unwrapped_phase {gains} {
    set result {}
    foreach gain $gains {
        set phase [phase_deg $gain]
        if {[llength $result]} {
            set previous [lindex $result end]
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend result $phase
    }
    return $result
}

# Margins of T over frequency. Where the gain crosses unity more than once,
# the smallest phase margin is reported with its own crossover, and where the
# phase crosses 180 degrees more than once, the smallest gain margin.
#
# A loop whose phase never reaches 180 degrees inside the sweep gets no
# gain_margin_db: a sweep that stops short can't prove an infinite margin.
# Where the sweep ends at least two decades above the last unity crossing,
# the loss at its end is returned as gain_margin_bound_db, the least margin
# that a crossing beyond the sweep could have while |T| keeps falling.
proc loop_gain::margins {frequencies gains} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $gains] != $count} {
        error "loop gain has [llength $gains] values at $count frequencies"
    }
    foreach frequency $frequencies gain $gains {
        lassign $gain re im
        if {![finite $frequency] || ![finite $re] || ![finite $im]} {
            error "loop gain is not finite at $frequency Hz"
        }
        if {$re == 0 && $im == 0} {
            error "loop gain is zero at $frequency Hz"
        }
    }
    set gains_db [lmap gain $gains {magnitude_db $gain}]
    set phases [unwrapped_phase $gains]

    set dc_gain_db [lindex $gains_db 0]
    if {$dc_gain_db > 0 && abs([lindex $phases 0]) > 90} {
        error "loop gain is [format %.1f $dc_gain_db] dB at\
                [format %.4g [lindex $phases 0]] degrees at [lindex $frequencies 0] Hz,\
                the lowest frequency, which is not negative feedback"
    }
    set result [dict create dc_gain_db $dc_gain_db]

    # unity gain
    for {set index 1} {$index < $count} {incr index} {
        set f0 [lindex $frequencies $index-1]
        set f1 [lindex $frequencies $index]
        set y0 [lindex $gains_db $index-1]
        set y1 [lindex $gains_db $index]
        if {($y0 >= 0) == ($y1 >= 0)} {
            continue
        }
        set unity [crossing_frequency $f0 $f1 $y0 $y1 0.0]
        set phase [value_at $f0 $f1 [lindex $phases $index-1] [lindex $phases $index] $unity]
        set margin [expr {180.0 + $phase}]
        set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
        if {![dict exists $result phase_margin_deg] || $margin < [dict get $result phase_margin_deg]} {
            dict set result phase_margin_deg $margin
            dict set result unity_hz $unity
        }
        set last_unity $unity
    }
    if {![dict exists $result phase_margin_deg]} {
        error "loop gain never crosses unity between [lindex $frequencies 0] and\
                [lindex $frequencies end] Hz"
    }

    # 180 degrees, or any odd multiple
    for {set index 1} {$index < $count} {incr index} {
        set f0 [lindex $frequencies $index-1]
        set f1 [lindex $frequencies $index]
        set p0 [lindex $phases $index-1]
        set p1 [lindex $phases $index]
        set lowest [expr {int(ceil((min($p0, $p1) - 180.0) / 360.0))}]
        set highest [expr {int(floor((max($p0, $p1) - 180.0) / 360.0))}]
        for {set turn $lowest} {$turn <= $highest} {incr turn} {
            set level [expr {180.0 + 360.0 * $turn}]
            if {($p0 >= $level) == ($p1 >= $level)} {
                continue
            }
            set frequency [crossing_frequency $f0 $f1 $p0 $p1 $level]
            set gain_db [value_at $f0 $f1 [lindex $gains_db $index-1] [lindex $gains_db $index] $frequency]
            set margin [expr {-$gain_db}]
            if {![dict exists $result gain_margin_db] || $margin < [dict get $result gain_margin_db]} {
                dict set result gain_margin_db $margin
                dict set result phase_crossing_hz $frequency
            }
        }
    }
    if {![dict exists $result gain_margin_db] && [lindex $frequencies end] >= 100.0 * $last_unity} {
        dict set result gain_margin_bound_db [expr {-[lindex $gains_db end]}]
    }
    return $result
}

# Every AC run of a deck (two by default) must linearise the same operating
# point. Two solves of one operating point agree to far better than the tolerance below, while
# ngspice's fallbacks can land on points 1e-4 apart, at which the macro's
# loop gain differs even in sign at low frequency.
proc loop_gain::check_operating_points {path {count 2}} {
    set table [ngspice::read_wrdata $path 3]
    set header [dict get $table header]
    if {[llength $header] != 4} {
        error "wrdata file $path has no vector names (set wr_vecnames)"
    }
    set expected {}
    for {set index 0} {$index < $count} {incr index} {
        lappend expected [expr {double($index)}]
    }
    if {[dict get $table scale] ne $expected} {
        error "wrdata file $path must hold one row for each of the $count runs"
    }
    foreach name [lrange $header 2 end] values [lrange [dict get $table vectors] 1 end] {
        set first [lindex $values 0]
        foreach value [lrange $values 1 end] index [lrange $expected 1 end] {
            if {abs($value - $first) > 1e-5 * max(abs($value), abs($first))} {
                error "run [expr {int($index)}] in $path has another operating point: $name is $value, not $first"
            }
        }
    }
}

# Loop gain T over frequency from the tables of one break. The break is
# made of three sources: VINJ in series, from the driving side (+) to node
# inj, VSENSE (0 V) from inj on to the load side, and IINJ into inj. The
# run with VINJ driven writes v(DRIVER) v(inj) to loop_voltage.dat, the run
# with IINJ driven writes i(vinj) i(vsense) to loop_current.dat, both with
# wr_singlescale and wr_vecnames, and loop_op.dat holds the operating point
# of each run. Returns the frequencies and T as two lists. Where one deck
# holds several breaks, each has its own SUFFIX on inj, vinj and vsense.
proc loop_gain::loop_gain {folder driver_node {suffix ""}} {
    set voltage_table [file join $folder loop_voltage.dat]
    set current_table [file join $folder loop_current.dat]
    set voltages [read_pair $voltage_table [list v($driver_node) v(inj$suffix)]]
    set currents [read_pair $current_table [list i(vinj$suffix) i(vsense$suffix)]]
    check_operating_points [file join $folder loop_op.dat]

    set frequencies [dict get $voltages frequencies]
    set other [dict get $currents frequencies]
    if {[llength $frequencies] != [llength $other]} {
        error "$voltage_table and $current_table hold different frequencies"
    }
    foreach f $frequencies g $other {
        if {abs($f - $g) > 1e-6 * $f} {
            error "$voltage_table and $current_table hold different frequencies"
        }
    }

    try {
        set tv [voltage_ratio [dict get $voltages first] [dict get $voltages second]]
        set ti [current_ratio [dict get $currents first] [dict get $currents second]]
        set gains [combined $tv $ti]
    } on error message {
        error "$voltage_table, $current_table: $message"
    }
    list $frequencies $gains
}

proc loop_gain::measure {folder driver_node} {
    margins {*}[loop_gain $folder $driver_node]
}

# Largest |T| in dB, for a loop that never reaches unity gain
proc loop_gain::peak_gain_db {gains} {
    tcl::mathfunc::max {*}[lmap gain $gains {magnitude_db $gain}]
}

# Capacitance of a node driven by a 1 A AC current into it, from the
# voltage it answers with: C = Im(1/V) / (2 pi f). The frequency must be a
# point of the sweep, high enough that the node's conductance and the loop
# around it no longer count.
proc loop_gain::node_capacitance {frequencies voltages frequency} {
    foreach f $frequencies v $voltages {
        if {abs($f - $frequency) <= 1e-6 * $frequency} {
            set admittance [over {1.0 0.0} $v]
            return [expr {[lindex $admittance 1] / (2.0 * acos(-1.0) * $f)}]
        }
    }
    error "no point at $frequency Hz in the sweep"
}

# Node capacitance from a wrdata table of the node's own voltage and one
# other, written with the node driven
proc loop_gain::node_capacitance_table {path node other frequency} {
    set table [read_pair $path [list v($node) v($other)]]
    node_capacitance [dict get $table frequencies] [dict get $table first] $frequency
}
