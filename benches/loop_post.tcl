# Loop figures from the two wrdata tables of a loop deck

package require Tcl 8.6

namespace eval loop_post {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $loop_post::root scripts loop_gain.tcl]

# Prints the figures of one break. A loop without a 180-degree crossing
# prints what it has and then fails, so its gain margin row can't pass.
proc loop_post::report {folder driver_node} {
    set result [loop_gain::measure $folder $driver_node]
    puts [format "phase_margin_deg = %.3f" [dict get $result phase_margin_deg]]
    if {[dict exists $result gain_margin_db]} {
        puts [format "gain_margin_db = %.3f" [dict get $result gain_margin_db]]
    }
    puts [format "unity_khz = %.3f" [expr {[dict get $result unity_hz] / 1e3}]]
    puts [format "dc_gain_db = %.3f" [dict get $result dc_gain_db]]
    if {![dict exists $result gain_margin_db]} {
        error "the phase never reaches 180 degrees in the sweep, so there is no gain margin"
    }
    return $result
}

proc loop_post::main {arguments} {
    set driver_node xdut.amp_out
    if {[lindex $arguments 0] eq "-driver" && [llength $arguments] >= 2} {
        set driver_node [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} {
        error "usage: tclsh benches/loop_post.tcl ?-driver NODE? ?FOLDER?"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "SIGNOFF_DIR is not set and no folder was given"
    }
    report $folder $driver_node
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop_post::main $argv} message]} {
        puts stderr "loop_post: $message"
        exit 1
    }
}
