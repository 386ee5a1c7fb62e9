# Loop figures from the two wrdata tables of a loop deck

package require Tcl 8.6

namespace eval loop_post {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable node_frequency 10e6
}
source [file join $loop_post::root scripts loop_gain.tcl]
source [file join $loop_post::root scripts measure.tcl]

# Prints the figures of one break. A loop without a 180-degree crossing
# prints what it has and then fails, so its gain margin row can't pass.
proc loop_post::report {folder driver_node {nodes {}}} {
    variable node_frequency
    set result [loop_gain::measure $folder $driver_node]
    puts [format "phase_margin_deg = %.3f" [dict get $result phase_margin_deg]]
    if {[dict exists $result gain_margin_db]} {
        puts [format "gain_margin_db = %.3f" [dict get $result gain_margin_db]]
    } elseif {[dict exists $result gain_margin_bound_db]} {
        puts "the phase stays short of 180 degrees in the whole sweep;\
                the gain margin printed is the loss at its end"
        puts [format "gain_margin_db = %.3f" [dict get $result gain_margin_bound_db]]
    }
    puts [format "unity_khz = %.3f" [expr {[dict get $result unity_hz] / 1e3}]]
    puts [format "dc_gain_db = %.3f" [dict get $result dc_gain_db]]

    # load-node capacitance
    if {[llength $nodes]} {
        loop_gain::check_operating_points [file join $folder load_op.dat]
    }
    foreach node $nodes {
        lassign $node name other
        set label [regsub {^xdut\.} $name {}]
        set capacitance [loop_gain::node_capacitance_table \
                [file join $folder ${label}_node.dat] $name $other $node_frequency]
        puts [format "%s_cap_ff = %.2f" $label [expr {$capacitance * 1e15}]]
    }
    if {![dict exists $result gain_margin_db] && ![dict exists $result gain_margin_bound_db]} {
        error "the phase never reaches 180 degrees in a sweep that ends less than two decades\
                above unity gain, so there is no gain margin"
    }
    return $result
}

proc loop_post::main {arguments} {
    set driver_node xdut.amp_out
    set nodes {{xdut.load1 xdut.load2} {xdut.load2 xdut.load1}}
    while {[lindex $arguments 0] in {-driver -nodes} && [llength $arguments] >= 2} {
        if {[lindex $arguments 0] eq "-driver"} {
            set driver_node [lindex $arguments 1]
        } else {
            set nodes [lindex $arguments 1]
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} {
        error "usage: tclsh benches/loop_post.tcl ?-driver NODE? ?-nodes PAIRS? ?FOLDER?"
    }
    set folder [measure::run_file [lindex $arguments 0] ""]
    report $folder $driver_node $nodes
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop_post::main $argv} message]} {
        puts stderr "loop_post: $message"
        exit 1
    }
}
