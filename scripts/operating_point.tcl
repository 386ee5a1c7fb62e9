# Nodesets for operating points of the whole macro

package require Tcl 8.6

namespace eval operating_point {
    namespace export read_table hints
}

# Node table from a hints file ("name value" lines, # comments) or from
# ngspice's "print all" ("name = value"). Only nets of our own netlists are
# kept: nodes inside kit devices and subcircuits, the drawn core (its names
# change when it is extracted) and the sequencer (digital in the clocked
# benches) are left out.
proc operating_point::read_table {path} {
    if {![file isfile $path]} {
        error "node table $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s*=?\s*(\S+)$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 100} {
            error "node table $path, line $number: \"$value\" is not a voltage"
        }
        if {[Kept $name]} {
            dict set table [string tolower $name] [expr {double($value)}]
        }
    }
    if {[dict size $table] == 0} {
        error "node table $path holds no node of the macro"
    }
    return $table
}

proc operating_point::Kept {name} {
    set name [string tolower $name]
    if {![regexp {^xdut(\.[a-z0-9_]+){1,2}$} $name]} {
        return 0
    }
    return [expr {![string match xdut.xcore.* $name] && ![string match xdut.xseq.* $name]}]
}

# Nodesets for a table taken at supply table_vdd, moved to another supply
# and trim code. Nodes in the upper half of the supply keep their distance
# from VDDA. The trim level shifters are set from the code, because their
# latches are the nodes a table from another code gets wrong.
# The working state has VREF near 1.2 V and about 1 V across the loads; a
# dead or stuck state fails here, naming the deck that reached it
proc operating_point::check_working {vref drop deck} {
    if {$drop < 0.4 || $drop > 1.8 || $vref < 1.0 || $vref > 1.4} {
        error [format "operating point in %s is not the working one: VREF %.4f V, load drop %.3f V" \
                $deck $vref $drop]
    }
    return $vref
}

proc operating_point::hints {table args} {
    set options [dict merge {-code 16 -vdd 3.3 -vdd_core 1.2 -table_vdd 3.3} $args]
    foreach key [dict keys $options] {
        if {$key ni {-code -vdd -vdd_core -table_vdd}} {
            error "unknown option \"$key\""
        }
    }
    dict with options {}
    set code ${-code}
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code \"$code\" is outside 0 to 31"
    }
    foreach name {-vdd -vdd_core -table_vdd} {
        if {![string is double -strict [dict get $options $name]] || [dict get $options $name] <= 0} {
            error "$name \"[dict get $options $name]\" is not a positive number"
        }
    }

    set lines {}
    foreach name [lsort [dict keys $table]] {
        set value [dict get $table $name]
        if {$value > ${-table_vdd} / 2.0} {
            set value [expr {${-vdd} - (${-table_vdd} - $value)}]
        }
        if {[regexp {^xdut\.(?:xlt([0-4])\.(inb|latch_a|latch_b)|t([0-4])|tb([0-4]))$} $name \
                -> shifter node level inverse]} {
            set bit [expr {$shifter ne "" ? $shifter : ($level ne "" ? $level : $inverse)}]
            set high [expr {($code >> $bit) & 1}]
            if {$shifter ne ""} {
                set value [dict get [dict create \
                        inb [expr {$high ? 0 : ${-vdd_core}}] \
                        latch_a [expr {$high ? 0 : ${-vdd}}] \
                        latch_b [expr {$high ? ${-vdd} : 0}]] $node]
            } elseif {$level ne ""} {
                set value [expr {$high ? ${-vdd} : 0}]
            } else {
                set value [expr {$high ? 0 : ${-vdd}}]
            }
        }
        lappend lines [format ".nodeset v(%s)=%.5g" $name $value]
    }
    return [join $lines \n]
}
