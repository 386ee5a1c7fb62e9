#!/usr/bin/env tclsh
# Types a leaf cell's device list out as an xschem schematic
#
#   tclsh scripts/typeout_sch.tcl cells/NAME.cir cells/NAME.sch
#
# Every device becomes a kit symbol on a grid, each of its pins tied to a
# net label, with the reason for its size as text beside it. The netlist
# xschem writes from it equals the device list.

set here [file dirname [file normalize [info script]]]
source [file join $here cellnet.tcl]

namespace eval typeout {
    # pin offsets of the kit symbols, in symbol coordinates
    variable offsets
    array set offsets {
        npn13G2      {C {20 -30} B {-20 0} E {20 30} S {20 0}}
        sg13_hv_nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sg13_hv_pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        rppd         {P {0 -30} M {0 30}}
        cap_cmim     {TOP {0 -30} BOTTOM {0 30}}
    }
    variable symbols
    array set symbols {
        npn13G2      sg13g2_pr/npn13G2.sym
        sg13_hv_nmos sg13g2_pr/sg13_hv_nmos.sym
        sg13_hv_pmos sg13g2_pr/sg13_hv_pmos.sym
        rppd         sg13g2_pr/rppd.sym
        cap_cmim     sg13g2_pr/cap_cmim.sym
    }
    # parameters each symbol already writes
    variable written
    array set written {
        npn13G2      {nx}
        sg13_hv_nmos {w l ng m}
        sg13_hv_pmos {w l ng m}
        rppd         {w l m b}
        cap_cmim     {w l m}
    }
    variable columns 6
    variable pitch_x 420
    variable pitch_y 200
}

proc typeout::quote {text} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

proc typeout::attributes {device} {
    variable written
    set model [dict get $device model]
    set name [string range [dict get $device name] 1 end]
    set params [dict get $device params]
    set words [list name=$name model=$model spiceprefix=X]
    set extra {}
    dict for {key value} $params {
        if {$key eq "nx"} {
            lappend words Nx=$value
        } elseif {$key in $written($model)} {
            lappend words $key=$value
        } else {
            lappend extra $key=$value
        }
    }
    if {$model eq "rppd"} {
        lappend words body=[lindex [dict get $device nets] 2]
    }
    # a parameter the kit symbol does not write goes into the instance's own format
    if {[llength $extra] > 0} {
        switch $model {
            npn13G2 {set format "@spiceprefix@name @pinlist @model Nx=@Nx"}
            rppd {set format "@spiceprefix@name @pinlist @body @model w=@w l=@l m=@m b=@b"}
            default {set format "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
        }
        lappend words "format=\"$format [join $extra]\""
    }
    return [join $words]
}

proc typeout::schematic {cell source} {
    variable offsets
    variable symbols
    variable columns
    variable pitch_x
    variable pitch_y

    set lines {}
    lappend lines "v {xschem version=3.4.5 file_version=1.2}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
    set note "[dict get $cell name]: typed out by scripts/typeout_sch.tcl from $source, edit the device list and type it out again"
    lappend lines "T {[quote $note]} 0 -160 0 0 0.3 0.3 {}"
    set row 0
    foreach comment [dict get $cell comments] {
        lappend lines "T {[quote $comment]} 0 [expr {-120 + 30 * $row}] 0 0 0.25 0.25 {}"
        incr row
    }

    # ports, in the order of the .subckt line
    set y 0
    set index 0
    foreach port [dict get $cell ports] {
        lappend lines "C {iopin.sym} -200 $y 0 0 {name=p$index lab=$port}"
        incr index
        incr y 30
    }

    # devices on a grid, every pin on a label
    set slot 0
    set top [expr {max($y, 30 * $row - 120) + 100}]
    foreach device [dict get $cell devices] {
        set model [dict get $device model]
        set x [expr {($slot % $columns) * $pitch_x}]
        set y [expr {$top + ($slot / $columns) * $pitch_y}]
        lappend lines "C {$symbols($model)} $x $y 0 0 {[attributes $device]}"
        foreach pin [dict keys $offsets($model)] net [lrange [dict get $device nets] 0 [expr {[dict size $offsets($model)] - 1}]] {
            lassign [dict get $offsets($model) $pin] dx dy
            lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=p$index lab=$net}"
            incr index
        }
        lappend lines "T {[quote [dict get $device reason]]} [expr {$x + 40}] [expr {$y + 45}] 0 0 0.15 0.15 {layer=8}"
        incr slot
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/typeout_sch.tcl CELL.cir CELL.sch"
        exit 2
    }
    lassign $argv source target
    set cell [cellnet::read $source]
    set channel [open $target w]
    puts -nonewline $channel [typeout::schematic $cell $source]
    close $channel
}
