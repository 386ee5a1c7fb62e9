# Box-method drift from -40 to 125 C at the code trimmed at 27 C and 3.3 V

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join $trim::root scripts measure.tcl]

namespace eval drift {
    variable reference_temperature 27
    variable lowest -40
    variable highest 125
    variable step 5
}

proc drift::main {arguments} {
    variable reference_temperature
    variable lowest
    variable highest
    variable step
    set options [trim::options $arguments]

    # trim at 27 C and 3.3 V
    set folder [file join [trim::environment SIGNOFF_DIR] drift]
    set settings [trim::settings $folder {*}$options temp 27 vdda 3.3]
    set code [dict get [trim::search $settings] code]

    # A DC sweep takes the operating point to the corner supply at the
    # reference temperature. From there two DC sweeps of temperature run
    # outwards. Every point of a sweep starts from its neighbour, which
    # converges where an operating point from nodesets alone may not.
    set vdda [trim::environment SIGNOFF_VDD 3.3]
    set reference [trim::sweep [dict replace $settings stem drift] $code vdda $vdda]
    set lines {}
    foreach {name end} [list drift_up $highest drift_down $lowest] {
        set count [expr {int(ceil(abs($end - $reference_temperature) / double($step)))}]
        set increment [expr {($end - $reference_temperature) / double($count)}]
        # a hair past the end, so rounding cannot drop the last point
        set stop [expr {$end + 1e-3 * $increment}]
        lappend lines "dc temp $reference_temperature $stop $increment" "wrdata $name.dat v(vref)"
    }
    set control [join $lines \n]
    trim::run_deck [dict merge $reference [dict create stem drift_sweep control $control]] $code

    set temperatures {}
    set vrefs {}
    foreach name {drift_down drift_up} {
        set table [ngspice::vectors [file join $folder $name.dat] {v(vref)}]
        set points [lmap temperature [dict get $table scale] value [dict get $table v(vref)] {
            list $temperature $value
        }]
        foreach point [lsort -real -index 0 $points] {
            lassign $point temperature value
            if {[lsearch -real $temperatures $temperature] < 0} {
                lappend temperatures $temperature
                lappend vrefs $value
            }
        }
    }
    set sorted [lsort -real $temperatures]
    if {abs([lindex $sorted 0] - $lowest) > 0.01 || abs([lindex $sorted end] - $highest) > 0.01} {
        error "the sweeps cover [lindex $sorted 0] to [lindex $sorted end] C, not $lowest to $highest C"
    }

    set channel [open [file join $folder drift.csv] w]
    puts $channel "temp_c,vref_v"
    foreach temperature $temperatures value $vrefs {
        puts $channel [format "%g,%.7f" $temperature $value]
    }
    close $channel

    set drift [measure::box_drift_ppm $temperatures $vrefs $reference_temperature]
    puts [format "tc_ppm = %.3f" $drift]
    puts "code = $code"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drift::main $argv} message]} {
        puts stderr "drift: $message"
        exit 1
    }
}
