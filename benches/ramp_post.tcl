# READY figures of the ramp deck: VDDA ramps with PD low and the clock running

package require Tcl 8.6

namespace eval ramp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # VREF must hold this close to its last value over the last stretch of
    # the run, so that the last value can stand as the final one
    variable settle_fraction 0.001
    variable quiet_s 0.5e-6
}
source [file join $ramp::root scripts ngspice_read.tcl]
source [file join $ramp::root scripts measure.tcl]
source [file join $ramp::root scripts npn_vce.tcl]

# Returns ready_error_pct, the worst VREF error while READY is high against
# VREF at the end of the run, and ready_vdda_v, VDDA where READY first rises
proc ramp::figures {path vdd_core} {
    variable settle_fraction
    variable quiet_s
    if {![string is double -strict $vdd_core] || $vdd_core <= 0} {
        error "VDD_CORE \"$vdd_core\" is not a positive number"
    }
    set table [ngspice::vectors $path {v(vref) v(ready) v(vdda)}]
    set times [dict get $table scale]
    set vref [dict get $table v(vref)]
    set ready [dict get $table v(ready)]
    set vdda [dict get $table v(vdda)]
    measure::check_signal $times $vdda
    set level [expr {$vdd_core / 2.0}]

    set final [lindex $vref end]
    if {$final <= 0} {
        error "VREF ends at $final V in $path"
    }
    if {[lindex $ready end] <= $level} {
        error "READY is low at the end of the run in $path"
    }
    set settled [measure::settled_since $times $vref $final [expr {$settle_fraction * $final}]]
    if {$settled > [lindex $times end] - $quiet_s} {
        error "VREF is still moving [format %.2f [expr {$quiet_s * 1e6}]] us before the end of $path"
    }

    if {[lindex $ready 0] > $level} {
        error "READY is high at the start of $path"
    }
    set first [lindex [measure::crossings $times $ready $level rising] 0]
    set ready_vdda [measure::value_at $times $vdda $first]
    set error_pct [measure::worst_error_while_high $times $vref $ready $level $final]
    return [dict create ready_error_pct $error_pct ready_vdda_v $ready_vdda \
            ready_first $first final $final]
}

proc ramp::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/ramp_post.tcl ?TABLE?"
    }
    set path [measure::run_file [lindex $arguments 0] ramp.dat]
    set result [figures $path [measure::core_supply]]
    puts [format "ready_error_pct = %.4f" [dict get $result ready_error_pct]]
    puts [format "ready_vdda_v = %.4f" [dict get $result ready_vdda_v]]
    # the peak VCE of each npn group, from the table beside ramp.dat
    set peaks [npn::peaks [file join [file dirname $path] ramp_npn.dat]]
    puts [join [npn::figure_lines $peaks] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ramp::main $argv} message]} {
        puts stderr "ramp_post: $message"
        exit 1
    }
}
