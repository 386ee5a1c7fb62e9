#!/usr/bin/env tclsh
# Writes the node tables that seed every operating point
#
#   tclsh scripts/write_hints.tcl ?-corner NAME?
#
# Run it after a change to any cell other than bgr_core, once make netlists
# has built the cells, first at tt and then at the other corners. At tt we
# solve from the committed table, and where that fails we let ngspice find
# the working state by its transient fallback at 27 C, 3.3 V and code 16,
# then solve a true operating point from that state, which must converge
# without the fallback. A corner's table is reached from
# the tt table by DC sweeps of the supply and the temperature in the
# corner's models.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim.tcl]
source [file join $root benches local_loops.tcl]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc cell_netlist {folder} {
    global root
    set path [file join $folder cells.spice]
    set lines {}
    foreach cell {level_up core_sense bgr_core core_frame trim_dac error_amp startup window_comp} {
        set cell_path [file join $root build cells $cell.spice]
        # the rows simulate the drawn core
        if {$cell eq "bgr_core"} {
            set cell_path [file join $root build extracted bgr_core_sim.spice]
        }
        if {![file isfile $cell_path]} {
            error "$cell_path is missing; run make netlists"
        }
        lappend lines ".include \"$cell_path\""
    }
    write_text $path [join $lines \n]\n
    return $path
}

proc typical_table {folder} {
    set header [file join $folder header.spice]
    write_text $header [local_loops::header [dict get [local_loops::corners] tt]]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [cell_netlist $folder]

    # The committed table usually still solves after a change to a cell. A
    # fallback run from nothing stopped on a timestep too small in the core
    # after the gate check went into window_comp, so it comes second.
    set settings [trim::settings $folder temp 27 vdda 3.3 vdd_core 1.2 stem hints]
    if {![catch {trim::run_point $settings 16} point]} {
        return $point
    }

    # working state by the transient fallback
    dict set settings table {}
    set table [trim::settle $settings 16]

    # true operating point from that state
    dict set settings table $table
    return [trim::run_point $settings 16]
}

# A corner's point, swept from the tt table in the corner's models
proc corner_table {folder corner} {
    global root
    set header [file join $folder header.spice]
    write_text $header [local_loops::header $corner]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [cell_netlist $folder]
    set settings [trim::settings $folder temp 27 vdda 3.3 \
            vdd_core [dict get $corner param_vdd_core] \
            hints [file join $root benches op_hints_tt.txt]]
    set settings [trim::sweep $settings 16 vdda [dict get $corner vdd]]
    set settings [trim::sweep $settings 16 temp [dict get $corner temp]]
    dict set settings stem hints

    # At 125 C Newton from the swept nodesets often fails, so the point is
    # tried with each of the psrr bench's DC methods in turn. A failed try
    # may end ngspice with an error status, which trim::run_tried does not
    # pass over.
    set control [dict get $trim::analyses op control]
    set failures {}
    set index 0
    foreach try $trim::op_tries {
        incr index
        set lines [list "optran 1 1 1 1p 1p 0"]
        if {$try ne ""} {
            lappend lines $try
        }
        lappend lines $control
        set attempt [dict merge $settings [dict create control [join $lines \n] stem hints_try$index]]
        if {[catch {trim::run_deck $attempt 16} run]} {
            lappend failures $run
            continue
        }
        set figures [ngspice::figures [dict get $run output]]
        if {[catch {operating_point::check_working [ngspice::figure $figures vref_sim] \
                [ngspice::figure $figures drop_v] [dict get $run deck]} vref]} {
            lappend failures $vref
            continue
        }
        return [dict create vref $vref table [operating_point::read_table [dict get $run nodes]]]
    }
    error "no operating point converged in $index tries; the last: [lindex $failures end]"
}

proc main {arguments} {
    global root
    set corner_name tt
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-corner"} {
        set corner_name [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "usage: tclsh scripts/write_hints.tcl ?-corner NAME?"
    }
    set corners [local_loops::corners]
    if {![dict exists $corners $corner_name]} {
        error "no corner \"$corner_name\"; the corners are [dict keys $corners]"
    }
    set corner [dict get $corners $corner_name]
    set output [file join $root benches op_hints_$corner_name.txt]
    set folder [file join $root build hints $corner_name]
    file mkdir $folder

    if {$corner_name eq "tt"} {
        set point [typical_table $folder]
    } else {
        set point [corner_table $folder $corner]
    }
    set table [dict get $point table]

    set lines [list [format "# Nodes of incurveref at %s, %s C, %s V, code 16, written by scripts/write_hints.tcl" \
            $corner_name [dict get $corner temp] [dict get $corner vdd]] \
            [format "# VREF %.6f V" [dict get $point vref]]]
    foreach name [lsort [dict keys $table]] {
        lappend lines [format "%s %.6g" $name [dict get $table $name]]
    }
    write_text $output [join $lines \n]\n
    puts "wrote $output: [dict size $table] nodes, VREF [format %.6f [dict get $point vref]] V"
}

if {[catch {main $argv} message]} {
    puts stderr "write_hints: $message"
    exit 1
}
