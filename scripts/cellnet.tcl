# Leaf-cell device lists (cells/NAME.cir) and their expansion

namespace eval cellnet {
    # pin order of every kit device a leaf cell may use
    variable pins
    array set pins {
        npn13G2      {C B E S}
        sg13_hv_nmos {D G S B}
        sg13_hv_pmos {D G S B}
        rppd         {P M BODY}
        cap_cmim     {TOP BOTTOM}
    }
}

# Reads a device list into a dict: name, ports, devices (each a dict of
# name, model, nets, params, reason). An instance name written as XNAME*N
# stands for N separate instances XNAME_1 .. XNAME_N with the same nets,
# because m= copies share one mismatch draw.
proc cellnet::read {path} {
    variable pins
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set cell ""
    set ports {}
    set devices {}
    set comments {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "*"} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        set reason ""
        set semicolon [string first ";" $line]
        if {$semicolon >= 0} {
            set reason [string trim [string range $line [expr {$semicolon + 1}] end]]
            set line [string trim [string range $line 0 [expr {$semicolon - 1}]]]
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$head eq ".ends"} continue
        if {[string index $head 0] ne "x"} {
            error "$path:$number: only kit devices (X lines) may stand in a leaf cell"
        }
        set params {}
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [info exists pins($word)]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            } else {
                error "$path:$number: net after the model name"
            }
        }
        if {$model eq ""} {
            error "$path:$number: no kit device model on the line"
        }
        if {[llength $nets] != [llength $pins($model)]} {
            error "$path:$number: $model takes [llength $pins($model)] nets, not [llength $nets]"
        }
        if {$reason eq ""} {
            error "$path:$number: device without a reason for its size"
        }
        set name [lindex $words 0]
        set count 1
        if {[regexp {^(.+)\*([0-9]+)$} $name -> base count]} {
            set names {}
            for {set index 1} {$index <= $count} {incr index} {
                lappend names ${base}_$index
            }
        } else {
            set names [list $name]
        }
        foreach instance $names {
            lappend devices [dict create name $instance model $model nets $nets \
                params $params reason $reason group $name]
        }
    }
    if {$cell eq ""} {
        error "$path: no .subckt line"
    }
    return [dict create name $cell ports $ports devices $devices comments $comments]
}

# Plain SPICE of a device list, one line an instance
proc cellnet::spice {cell} {
    set lines [list ".subckt [dict get $cell name] [join [dict get $cell ports]]"]
    foreach device [dict get $cell devices] {
        set words [list [dict get $device name] {*}[dict get $device nets] [dict get $device model]]
        dict for {key value} [dict get $device params] {
            lappend words $key=$value
        }
        lappend lines [join $words]
    }
    lappend lines ".ends [dict get $cell name]"
    return [join $lines \n]\n
}
