# Tests of scripts/core_for_sim.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts core_for_sim.tcl]

set channel [open [file join $here cases extracted_small.spice]]
set small [read $channel]
close $channel
lassign [core_for_sim $small] result dropped marked

test dummies_dropped {the npn and the rppd with every terminal on VSS leave} -body {
    list $dropped [regexp -line {^X1 } $result] [regexp -line {^X3 } $result]
} -result {2 0 0}

test working_devices_kept {devices with any terminal off VSS stay} -body {
    list [regexp -line {^X0 C1 VB E VSS npn13g2} $result] [regexp -line {^X2 E VSS VSS rppd} $result]
} -result {1 1}

test selft_added_once {selft=0 goes on every kept npn, and never twice} -body {
    list $marked [regexp -line {^X0 .* selft=0$} $result] [regexp -all {selft=0} $result]
} -result {1 1 2}

test rest_unchanged {capacitors and the subcircuit lines pass as they are} -body {
    list [regexp -line {^Cw0 C1 VB 1e-15$} $result] [regexp -line {^\.ends bgr_core$} $result]
} -result {1 1}

test no_core_fails {a file without the bgr_core subcircuit is refused} -body {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] core_for_sim_[pid]]
    file mkdir $scratch
    set source [file join $scratch other.spice]
    set channel [open $source w]
    puts $channel ".subckt other A VSS\n.ends"
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $root scripts core_for_sim.tcl] \
            $source [file join $scratch out.spice]} message]
    file delete -force $scratch
    list $status [string match "*no .subckt bgr_core*" $message]
} -result {1 1}

cleanupTests
