# Tests of scripts/trim_search.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_search.tcl]

# Fake macro: VREF rises 2.5 mV a code from 1.200 V plus offset at code 16.
# Every call is counted, repeated codes too.
namespace eval fake {
    variable calls 0
}
proc fake::linear {offset code} {
    variable calls
    incr calls
    return [expr {1.2 + $offset + 0.0025 * ($code - 16)}]
}
proc fake::falling {offset code} {
    variable calls
    incr calls
    return [expr {1.2 + $offset - 0.0025 * ($code - 16)}]
}
# Monotonic but uneven steps, as a DAC with DNL
proc fake::uneven {offset code} {
    variable calls
    incr calls
    return [expr {1.16 + $offset + 0.0025 * $code + 0.0004 * sin($code)}]
}
proc fake::table {values code} {
    variable calls
    incr calls
    return [lindex $values $code]
}
proc fake::garbled {code} {
    return "vref_sim = ?"
}
proc fake::failing {code} {
    error "ngspice exited with status 1"
}

# Closest code by trying all 32
proc brute_force {simulate target} {
    set best 0
    set best_error Inf
    for {set code 0} {$code < 32} {incr code} {
        set error [expr {abs([{*}$simulate $code] - $target)}]
        if {$error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

proc search {simulate args} {
    set fake::calls 0
    set result [trim_search::closest $simulate {*}$args]
    return [list [dict get $result code] [dict get $result count] $fake::calls]
}

test closest-1 {centred macro keeps code 16 and starts there} -body {
    set fake::calls 0
    set result [trim_search::closest {fake::linear 0.0}]
    list [dict get $result code] [lindex [dict keys [dict get $result values]] 0] \
            [format %.6f [dict get $result value]]
} -result {16 16 1.200000}

test closest-2 {macro 10 mV high trims down to code 12} -body {
    search {fake::linear 0.010}
} -result {12 5 5}

test closest-3 {macro 10 mV low trims up to code 20} -body {
    search {fake::linear -0.010}
} -result {20 5 5}

test closest-4 {lower neighbour closer: 1.1990 against 1.2015} -body {
    lindex [search {fake::linear 0.0090}] 0
} -result 12

test closest-5 {upper neighbour closer: 1.1985 against 1.2010} -body {
    lindex [search {fake::linear 0.0085}] 0
} -result 13

test closest-6 {best code at 0 when every code is high} -body {
    search {fake::linear 0.045}
} -result {0 6 6}

test closest-7 {best code at 31 when every code is low} -body {
    search {fake::linear -0.045}
} -result {31 5 5}

test closest-8 {best code at 0 just inside the span} -body {
    lindex [search {fake::linear 0.0395}] 0
} -result 0

test closest-9 {best code at 31 just inside the span} -body {
    lindex [search {fake::linear -0.037}] 0
} -result 31

test closest-10 {every offset across the span: brute-force answer, at most 6 runs} -body {
    set misses {}
    for {set step -200} {$step <= 200} {incr step} {
        set offset [expr {$step * 0.00023}]
        set expected [brute_force [list fake::linear $offset] 1.2]
        lassign [search [list fake::linear $offset]] code count calls
        if {$code != $expected || $count > 6 || $calls != $count} {
            lappend misses [list $offset $code $expected $count $calls]
        }
    }
    set misses
} -result {}

test closest-11 {uneven monotonic steps: brute-force answer, at most 6 runs} -body {
    set misses {}
    for {set step -100} {$step <= 100} {incr step} {
        set offset [expr {$step * 0.00047}]
        set expected [brute_force [list fake::uneven $offset] 1.2]
        lassign [search [list fake::uneven $offset]] code count calls
        if {$code != $expected || $count > 6} {
            lappend misses [list $offset $code $expected $count]
        }
    }
    set misses
} -result {}

test closest-12 {falling map: a high macro needs a higher code} -body {
    search {fake::falling 0.010} -direction falling
} -result {20 5 5}

test closest-13 {falling map with the best code at 31 and at 0} -body {
    list [lindex [search {fake::falling 0.045} -direction falling] 0] \
            [lindex [search {fake::falling -0.045} -direction falling] 0]
} -result {31 0}

test closest-14 {a falling map searched as rising misses, so direction matters} -body {
    expr {[lindex [search {fake::falling 0.010}] 0] != 20}
} -result 1

test closest-15 {other target} -body {
    lindex [search {fake::linear 0.0} -target 1.21] 0
} -result 20

test closest-16 {an exact tie keeps the lower code} -body {
    lindex [search [list fake::table [concat [lrepeat 12 1.19] {1.19875 1.20125} [lrepeat 18 1.21]]]] 0
} -result 12

test closest-17 {a garbled simulation result fails} -body {
    trim_search::closest fake::garbled
} -returnCodes error -result {simulation at code 16 gave "vref_sim = ?", not a number}

test closest-18 {a failed simulation fails the search} -body {
    trim_search::closest fake::failing
} -returnCodes error -result {ngspice exited with status 1}

test closest-19 {NaN from a simulation fails} -body {
    trim_search::closest {fake::table {nan nan nan nan nan nan nan nan nan nan nan nan nan nan nan nan nan}}
} -returnCodes error -result {simulation at code 16 gave "nan", not a number}

test closest-20 {unknown option fails} -body {
    trim_search::closest {fake::linear 0.0} -goal 1.2
} -returnCodes error -result {unknown option "-goal"}

test closest-21 {empty code range fails} -body {
    trim_search::closest {fake::linear 0.0} -low 5 -high 5
} -returnCodes error -result {code range 5 to 5 is not valid}

# two-point search
proc search_two {simulate args} {
    set fake::calls 0
    set result [trim_search::two_point $simulate {*}$args]
    return [list [dict get $result code] [dict get $result count] $fake::calls]
}

test two-1 {centred macro keeps code 16 in 2 runs} -body {
    search_two {fake::linear 0.0}
} -result {16 2 2}

test two-2 {macro 10 mV high trims down to code 12} -body {
    lindex [search_two {fake::linear 0.010}] 0
} -result 12

test two-3 {macro 10 mV low trims up to code 20} -body {
    lindex [search_two {fake::linear -0.010}] 0
} -result 20

test two-4 {every offset across the span: brute-force answer, at most 5 runs} -body {
    set misses {}
    for {set step -200} {$step <= 200} {incr step} {
        set offset [expr {$step * 0.00023}]
        set expected [brute_force [list fake::linear $offset] 1.2]
        lassign [search_two [list fake::linear $offset]] code count calls
        if {$code != $expected || $count > 5 || $calls != $count} {
            lappend misses [list $offset $code $expected $count $calls]
        }
    }
    set misses
} -result {}

test two-5 {uneven monotonic steps: brute-force answer} -body {
    set misses {}
    for {set step -100} {$step <= 100} {incr step} {
        set offset [expr {$step * 0.00047}]
        set expected [brute_force [list fake::uneven $offset] 1.2]
        lassign [search_two [list fake::uneven $offset]] code count calls
        if {$code != $expected} {
            lappend misses [list $offset $code $expected $count]
        }
    }
    set misses
} -result {}

test two-6 {falling map: a high macro needs a higher code} -body {
    lindex [search_two {fake::falling 0.010}] 0
} -result 20

test two-7 {best code at 0 and at 31 at the ends of the span} -body {
    list [lindex [search_two {fake::linear 0.060}] 0] [lindex [search_two {fake::linear -0.060}] 0]
} -result {0 31}

test two-8 {a trim with no effect fails} -body {
    trim_search::two_point {fake::table {1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21 1.21}}
} -returnCodes error -result {codes 16 and 0 give the same value, so the trim has no effect}

test two-9 {a garbled simulation result fails} -body {
    trim_search::two_point fake::garbled
} -returnCodes error -result {simulation at code 16 gave "vref_sim = ?", not a number}

test two-10 {a failed simulation fails the search} -body {
    trim_search::two_point fake::failing
} -returnCodes error -result {ngspice exited with status 1}

test two-11 {a centre outside the range fails} -body {
    trim_search::two_point {fake::linear 0.0} -centre 31
} -returnCodes error -result {code range 0 to 31 with centre 31 is not valid}

cleanupTests
