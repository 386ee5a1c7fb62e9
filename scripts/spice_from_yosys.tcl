# Gate netlist from Yosys to SPICE on the kit's standard-cell subcircuits
#
# Yosys write_spice orders pins as the cell module it has read, which is not
# the kit's subcircuit order, and leaves the supply pins out. We read the
# flat netlist from write_verilog instead and write every instance in the
# order of its .subckt line.
#
# As a script: tclsh spice_from_yosys.tcl NETLIST.v CELLS.spice CELLS.lib OUT.spice POWER GROUND
# From another Tcl script (Yosys -c): source it and call spice_from_yosys.

namespace eval ::spice_from_yosys {}

# kit subcircuit ports
proc ::spice_from_yosys::subckt_ports {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set ports {}
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports $name [lsearch -all -inline -not [regexp -all -inline {\S+} $rest] *=*]
        }
    }
    return $ports
}

# Liberty pin directions
proc ::spice_from_yosys::pin_directions {path} {
    set directions {}
    set cell ""
    set pin ""
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
            dict set directions $cell $pin $direction
            set pin ""
        }
    }
    close $channel
    return $directions
}

# Verilog identifiers to SPICE node names
proc ::spice_from_yosys::node_name {identifier} {
    set name [string trimleft $identifier "\\"]
    set name [regsub -all {\[(\d+)\]} $name {_\1}]
    set name [regsub -all {[^A-Za-z0-9_]} $name "_"]
    return $name
}

proc ::spice_from_yosys::parse_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # comments, attributes and escaped identifiers
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    set escaped {}
    while {[regexp -indices {\\\S+} $text where]} {
        lassign $where first last
        set token "@[dict size $escaped]@"
        dict set escaped $token [string range $text $first $last]
        set text [string replace $text $first $last $token]
    }

    set modules 0
    set module ""
    set ports {}
    set directions {}
    set aliases {}
    set instances {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq "" || $statement eq "endmodule"} continue
        regsub {^endmodule\s*} $statement "" statement

        if {[regexp {^module (\S+?) ?\((.*)\)$} $statement -> module list]} {
            incr modules
            foreach port [split $list ","] { lappend ports [string trim $port] }
        } elseif {[regexp {^(input|output|inout) (.*)$} $statement -> direction names]} {
            if {[regexp {\[} $names]} { error "bus port in '$statement': run splitnets -ports first" }
            foreach name [split $names ","] { dict set directions [string trim $name] $direction }
        } elseif {[regexp {^(wire|reg)\M} $statement]} {
        } elseif {[regexp {^assign (\S+) ?= ?(\S+)$} $statement -> left right]} {
            lappend aliases $left $right
        } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> type name body]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $body] {
                dict set pins $pin $net
            }
            lappend instances [list $type $name $pins]
        } else {
            error "statement not understood: '$statement'"
        }
    }
    if {$modules != 1} { error "$path holds $modules modules, expected exactly one (flatten first)" }

    # escaped names back
    set unescape {{value escaped} {
        if {[dict exists $escaped $value]} { return [dict get $escaped $value] }
        return $value
    }}
    set result [dict create module $module ports {} directions {} aliases {} instances {}]
    foreach port $ports {
        dict lappend result ports [apply $unescape $port $escaped]
        dict set result directions [apply $unescape $port $escaped] [dict get $directions $port]
    }
    foreach {left right} $aliases {
        dict lappend result aliases [apply $unescape $left $escaped] [apply $unescape $right $escaped]
    }
    foreach instance $instances {
        lassign $instance type name pins
        set mapped {}
        dict for {pin net} $pins { dict set mapped $pin [apply $unescape $net $escaped] }
        dict lappend result instances [list $type [apply $unescape $name $escaped] $mapped]
    }
    return $result
}

proc ::spice_from_yosys::find {parents net} {
    upvar $parents parent
    while {[info exists parent($net)]} { set net $parent($net) }
    return $net
}

proc spice_from_yosys {netlist cells liberty output power ground} {
    set kit [::spice_from_yosys::subckt_ports $cells]
    set library [::spice_from_yosys::pin_directions $liberty]
    set design [::spice_from_yosys::parse_netlist $netlist]
    set ports [dict get $design ports]
    set errors {}

    # assign statements merge nets, a port name wins
    array set parent {}
    foreach {left right} [dict get $design aliases] {
        if {[regexp {^\d+'[bh]} $right]} {
            lappend errors "constant on $left: map constants to tie cells (hilomap) first"
            continue
        }
        set a [::spice_from_yosys::find parent $left]
        set b [::spice_from_yosys::find parent $right]
        if {$a eq $b} continue
        if {$a in $ports && $b in $ports} {
            lappend errors "ports $a and $b are shorted by an assign"
        } elseif {$a in $ports} {
            set parent($b) $a
        } else {
            set parent($a) $b
        }
    }

    # instances in kit port order
    set lines {}
    set drivers {}
    set loads {}
    set names {}
    foreach instance [dict get $design instances] {
        lassign $instance type name pins
        if {![dict exists $kit $type]} {
            lappend errors "$name: cell $type is not in $cells"
            continue
        }
        set instance_name "X[::spice_from_yosys::node_name $name]"
        if {[dict exists $names $instance_name]} { lappend errors "instance name $instance_name is used twice" }
        dict set names $instance_name 1
        dict for {pin net} $pins {
            if {$pin ni [dict get $kit $type]} { lappend errors "$name: $type has no pin $pin in the kit SPICE" }
        }
        set nodes {}
        foreach port [dict get $kit $type] {
            if {$port eq "VDD"} { lappend nodes $power; continue }
            if {$port eq "VSS"} { lappend nodes $ground; continue }
            if {![dict exists $library $type $port]} {
                lappend errors "$name: pin $port of $type has no direction in the Liberty"
                continue
            }
            set direction [dict get $library $type $port]
            set net ""
            if {[dict exists $pins $port]} { set net [dict get $pins $port] }
            if {[regexp {^\d+'[bh]} $net]} {
                lappend errors "$name.$port is tied to the constant $net: map constants to tie cells (hilomap) first"
                continue
            }
            if {$net ne "" && ![regexp {^(\\\S+|[A-Za-z_][\w$]*(\[\d+\])?)$} $net]} {
                lappend errors "$name.$port is connected to '$net', expected a single net"
                continue
            }
            if {$net eq ""} {
                if {$direction eq "input"} { lappend errors "$name: input $port is not connected" }
                lappend nodes "nc_[::spice_from_yosys::node_name $name]_$port"
                continue
            }
            set net [::spice_from_yosys::find parent $net]
            if {$direction eq "output"} { dict lappend drivers $net "$name.$port" } else { dict lappend loads $net "$name.$port" }
            lappend nodes $net
        }
        lappend lines [list $instance_name $nodes $type]
    }

    # net checks
    foreach port $ports {
        set net [::spice_from_yosys::find parent $port]
        if {[dict get $design directions $port] eq "input"} {
            dict lappend drivers $net "port $port"
        } else {
            dict lappend loads $net "port $port"
        }
    }
    dict for {net list} $drivers {
        if {[llength $list] > 1} { lappend errors "net $net has several drivers: $list" }
        if {![dict exists $loads $net]} {
            if {[string match "*L_HI" [lindex $list 0]] || [string match "*L_LO" [lindex $list 0]]} {
                lappend errors "tie cell [lindex $list 0] drives nothing"
            }
        }
    }
    dict for {net list} $loads {
        if {![dict exists $drivers $net]} { lappend errors "net $net has no driver: $list" }
    }

    # node names
    set nodes {}
    set seen {}
    foreach net [concat [dict keys $drivers] [dict keys $loads]] {
        if {[dict exists $nodes $net]} continue
        set node [::spice_from_yosys::node_name $net]
        if {[dict exists $seen $node]} { lappend errors "nets $net and [dict get $seen $node] both become $node" }
        dict set seen $node $net
        dict set nodes $net $node
    }
    foreach supply [list $power $ground] {
        if {[dict exists $seen $supply]} { lappend errors "net [dict get $seen $supply] clashes with supply $supply" }
    }
    foreach port $ports {
        if {[::spice_from_yosys::find parent $port] ne $port} { lappend errors "port $port is merged into another net" }
    }

    if {[llength $errors]} {
        error "spice_from_yosys: [llength $errors] errors\n  [join $errors "\n  "]"
    }

    set channel [open $output w]
    puts $channel "* [dict get $design module] on sg13g2_stdcell, written from [file tail $netlist]"
    puts $channel ".subckt [dict get $design module] [join [lmap port $ports {::spice_from_yosys::node_name $port}] " "] $power $ground"
    foreach line $lines {
        lassign $line instance_name connections type
        set written {}
        foreach net $connections {
            if {[dict exists $nodes $net]} { lappend written [dict get $nodes $net] } else { lappend written $net }
        }
        puts $channel "$instance_name [join $written " "] $type"
    }
    puts $channel ".ends [dict get $design module]"
    close $channel
    return [llength $lines]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 6} {
        puts stderr "usage: tclsh [file tail [info script]] NETLIST.v CELLS.spice CELLS.lib OUT.spice POWER GROUND"
        exit 2
    }
    if {[catch {spice_from_yosys {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote [lindex $::argv 3]: $message instances"
}
