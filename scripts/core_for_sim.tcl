#!/usr/bin/env tclsh
# Turns Magic's extraction of bgr_core into the netlist that the rows simulate
#
#   tclsh scripts/core_for_sim.tcl EXTRACTED OUT
#
# Two edits, and nothing else changes. Array dummies, whose every terminal
# is on VSS, are dropped, because a dummy npn at zero current stops the
# self-heating model with a NaN. Every other npn13g2 gets selft=0, which the
# schematic carries and the extraction loses.

package require Tcl 8.6

proc core_for_sim {text} {
    set kept {}
    set dropped 0
    set marked 0
    foreach line [split $text \n] {
        if {[string index $line 0] ne "X" && [string index $line 0] ne "x"} {
            lappend kept $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model ""
        foreach index [lsearch -all -regexp $words {^[A-Za-z]}] {
            set word [string tolower [lindex $words $index]]
            if {$index > 0 && $word in {npn13g2 rppd}} {
                set model $word
                set nodes [lrange $words 1 $index-1]
                break
            }
        }
        if {$model eq ""} {
            lappend kept $line
            continue
        }
        if {[lsort -unique $nodes] eq {VSS}} {
            incr dropped
            continue
        }
        if {$model eq "npn13g2" && ![regexp -nocase {\mselft=} $line]} {
            append line " selft=0"
            incr marked
        }
        lappend kept $line
    }
    return [list [join $kept \n] $dropped $marked]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: core_for_sim.tcl EXTRACTED OUT"
        exit 2
    }
    lassign $argv source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt bgr_core } $text]} {
        puts stderr "core_for_sim: no .subckt bgr_core in $source"
        exit 1
    }
    lassign [core_for_sim $text] result dropped marked
    if {$marked == 0} {
        puts stderr "core_for_sim: no npn13g2 in $source"
        exit 1
    }
    set channel [open $target w]
    puts -nonewline $channel $result
    close $channel
    puts "core_for_sim: $target, $dropped dummies dropped, selft=0 on $marked npn13g2"
}
