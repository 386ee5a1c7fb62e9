# Box-method drift from -40 to 125 C at the code trimmed at 27 C and 3.3 V

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join $trim::root scripts measure.tcl]

namespace eval drift {
    # Both ends, 27 C for the reference value, and the bottom of the bow from 45 to 105 C
    variable temperatures {-40 0 27 45 65 85 105 125}
    variable reference_temperature 27
}

proc drift::main {arguments} {
    variable temperatures
    variable reference_temperature
    set analysis [trim::analysis_option $arguments]

    # trim at 27 C and 3.3 V
    set folder [file join [trim::environment SIGNOFF_DIR] drift]
    set trim_settings [trim::settings $folder analysis $analysis temp 27 vdda 3.3]
    set code [dict get [trim::search $trim_settings] code]

    # sweep at the corner supply
    set sweep_settings [dict merge $trim_settings [dict create vdda [trim::environment SIGNOFF_VDD 3.3]]]
    set values {}
    foreach temperature $temperatures {
        dict set sweep_settings temp $temperature
        dict set sweep_settings stem [format "drift_t%+04d" $temperature]
        lappend values [trim::simulate $sweep_settings $code]
    }

    set channel [open [file join $folder drift.csv] w]
    puts $channel "temp_c,vref_v"
    foreach temperature $temperatures value $values {
        puts $channel [format "%d,%.7f" $temperature $value]
    }
    close $channel

    set drift [measure::box_drift_ppm $temperatures $values $reference_temperature]
    puts [format "tc_ppm = %.3f" $drift]
    puts "code = $code"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drift::main $argv} message]} {
        puts stderr "drift: $message"
        exit 1
    }
}
