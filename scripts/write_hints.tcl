#!/usr/bin/env tclsh
# Writes benches/op_hints_tt.txt, the node table that seeds every operating point
#
#   tclsh scripts/write_hints.tcl ?TABLE?
#
# Run it after a change to any cell other than bgr_core, once make netlists
# has built the cells. We let ngspice find the working state by its
# transient fallback at tt, 27 C, 3.3 V and code 16, then solve a true
# operating point from that state, which must converge without the fallback.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim.tcl]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc main {arguments} {
    global root
    set output [file join $root benches op_hints_tt.txt]
    if {[llength $arguments] == 1} {
        set output [lindex $arguments 0]
    } elseif {[llength $arguments] > 1} {
        error "usage: tclsh scripts/write_hints.tcl ?TABLE?"
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set folder [file join $root build hints]
    file mkdir $folder

    # typical header and cells, as signoff would give them
    set header [file join $folder header.spice]
    set lines [list "* tt header for the hints run"]
    foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib [file join $models $library] $section"
    }
    lappend lines ".option method=gear reltol=1e-4 chgtol=1e-16" ".temp 27" \
            ".include [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    write_text $header [join $lines \n]\n
    set cells [file join $folder cells.spice]
    set lines {}
    foreach cell {level_up bgr_core core_frame trim_dac error_amp startup window_comp} {
        set path [file join $root build cells $cell.spice]
        if {![file isfile $path]} {
            error "$path is missing; run make netlists"
        }
        lappend lines ".include \"$path\""
    }
    write_text $cells [join $lines \n]\n
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $cells

    # working state by the transient fallback
    set settings [trim::settings $folder temp 27 vdda 3.3 vdd_core 1.2 stem settle table {}]
    set deck [trim::deck [dict replace $settings analysis tran] 16]
    set deck [regsub {\.control.*\.endc} $deck ".control\noptran 0 0 0 100n 12u 0\nop\nprint all > settle.nodes\n.endc"]
    set deck [regsub -all -line {^(Vvdda VDDA 0 ).*$} $deck "\\1DC 3.3"]
    set deck [regsub -all -line {^(Vvdd_core VDD_CORE 0 ).*$} $deck "\\1DC 1.2"]
    write_text [file join $folder settle.sp] $deck
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b settle.sp 2>@1]
    } finally {
        cd $here
    }
    write_text [file join $folder settle.log] $log
    set table [operating_point::read_table [file join $folder settle.nodes]]

    # true operating point from that state
    dict set settings table $table
    dict set settings stem hints
    set point [trim::run_point $settings 16]
    set table [dict get $point table]

    set lines [list "# Nodes of incurveref at tt, 27 C, 3.3 V, code 16, written by scripts/write_hints.tcl" \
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
