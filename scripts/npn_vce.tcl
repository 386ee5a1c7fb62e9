# Peak collector-emitter voltage of each npn group of the core
#
# The transient benches write the collector and emitter nets of every group
# with wrdata, in the order of npn::vectors. VCE is collector less emitter,
# so a collector below its emitter gives a negative VCE, which never sets
# the peak.

package require Tcl 8.6

namespace eval npn {
    # group, collector, emitter; Q1's emitters meet at E1 inside bgr_core,
    # above R2, and Q4's at N4
    variable groups {
        q1 v(xdut.c1) v(xdut.xcore.e1)
        q2 v(xdut.c2) v(xdut.e)
        q3 v(xdut.c3) v(xdut.e)
        q3s v(xdut.c3s) v(xdut.e)
        q4 v(xdut.c4) v(xdut.n4)
    }
}

# The nets in the order the decks write them, each once
proc npn::vectors {} {
    variable groups
    set names {}
    foreach {group collector emitter} $groups {
        foreach name [list $collector $emitter] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return $names
}

# Returns a dict of group to its highest VCE over the table, in volts
proc npn::peaks {path} {
    variable groups
    set table [ngspice::vectors $path [vectors]]
    set times [dict get $table scale]
    foreach name [vectors] {
        measure::check_signal $times [dict get $table $name]
    }
    set result [dict create]
    foreach {group collector emitter} $groups {
        set vce [lmap c [dict get $table $collector] e [dict get $table $emitter] {expr {$c - $e}}]
        dict set result $group [tcl::mathfunc::max {*}$vce]
    }
    return $result
}

# The figure lines a post script prints: vce_q1_v = ... for every group
proc npn::figure_lines {peaks} {
    variable groups
    set lines {}
    foreach {group collector emitter} $groups {
        lappend lines [format "vce_%s_v = %.4f" $group [dict get $peaks $group]]
    }
    return $lines
}
