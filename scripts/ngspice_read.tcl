# Running ngspice and reading what it prints and writes

package require Tcl 8.6

namespace eval ngspice {
    namespace export run figures figure read_wrdata vectors is_number write_spiceinit

    # Fatal messages in a batch log. A failed analysis does not always set
    # the exit status, so the log is scanned as well. An operating point
    # that needs ngspice's transient fallback has failed as an operating
    # point, even where the fallback ends well.
    variable fatal_patterns {
        {(?i)^\s*error\y}
        {(?i)simulation\(s\) aborted}
        {(?i)simulation aborted}
        {(?i)timestep too small}
        {(?i)transient op started}
    }
}

# Plain decimal numbers only. Tcl's own test also takes nan, inf and hex,
# which ngspice never prints for a good result.
proc ngspice::is_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            && abs(double($text)) < 1e300}
}

# name = value lines
proc ngspice::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]
                && [is_number $value]} {
            dict set result $name [expr {double($value)}]
        }
    }
    return $result
}

proc ngspice::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure \"$name\" in the ngspice output"
    }
    return [dict get $figures $name]
}

# Batch run in the deck's own folder, so .spiceinit and relative output
# files are found there. The log is written beside the deck.
proc ngspice::run {deck_path} {
    variable fatal_patterns
    set deck_path [file normalize $deck_path]
    set folder [file dirname $deck_path]
    set log_path [file rootname $deck_path].log

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b [file tail $deck_path] 2>@1} output options]
    } finally {
        cd $here
    }

    set channel [open $log_path w]
    puts $channel $output
    close $channel

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] on $deck_path (log $log_path)"
        }
        error "ngspice did not run on $deck_path: [lindex [split $output \n] 0]"
    }
    foreach line [split $output \n] {
        foreach pattern $fatal_patterns {
            if {[regexp $pattern $line]} {
                error "ngspice reported \"[string trim $line]\" on $deck_path (log $log_path)"
            }
        }
    }
    return $output
}

# wrdata table: each vector has its own scale column, or one shared scale
# with wr_singlescale. A header line from wr_vecnames is accepted on top.
# Returns a dict with scale (one list) and vectors (a list of lists).
proc ngspice::read_wrdata {path count} {
    if {![file isfile $path]} {
        error "wrdata file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set header {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set numeric 1
        foreach field $fields {
            if {![is_number $field]} {
                set numeric 0
                break
            }
        }
        if {!$numeric} {
            if {[llength $rows] == 0 && [llength $header] == 0} {
                set header $fields
                continue
            }
            error "wrdata file $path, line $number: not a row of numbers"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "wrdata file $path holds fewer than two rows"
    }

    set width [llength [lindex $rows 0]]
    if {$width == 2 * $count} {
        set stride 2
    } elseif {$width == $count + 1} {
        set stride 1
    } else {
        error "wrdata file $path has $width columns, not [expr {2 * $count}] or [expr {$count + 1}] for $count vectors"
    }
    if {[llength $header] && [llength $header] != $width} {
        error "wrdata file $path: header has [llength $header] names for $width columns"
    }

    set scale {}
    set vectors [lrepeat $count {}]
    set previous {}
    set direction 0
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $width} {
            error "wrdata file $path, row $number: [llength $row] columns, expected $width"
        }
        set time [lindex $row 0]
        for {set index 0} {$index < $count} {incr index} {
            if {$stride == 2} {
                set column [expr {2 * $index + 1}]
                if {[lindex $row [expr {$column - 1}]] != $time} {
                    error "wrdata file $path, row $number: scale columns disagree"
                }
            } else {
                set column [expr {$index + 1}]
            }
            lset vectors $index end+1 [expr {double([lindex $row $column])}]
        }
        # A sweep may run downwards, but never turns back.
        if {$previous ne ""} {
            if {$direction == 0} {
                set direction [expr {$time > $previous ? 1 : ($time < $previous ? -1 : 0)}]
            } elseif {($time - $previous) * $direction < 0} {
                error "wrdata file $path, row $number: scale runs backwards"
            }
        }
        set previous $time
        lappend scale [expr {double($time)}]
    }
    return [dict create scale $scale vectors $vectors header $header]
}

# Named vectors of a wrdata table, in the order they were written. A header,
# when present, must name them in that order.
proc ngspice::vectors {path names} {
    set table [read_wrdata $path [llength $names]]
    set header [dict get $table header]
    if {[llength $header]} {
        set written {}
        foreach field $header {
            if {[string tolower $field] ni {time frequency v-sweep i-sweep temp-sweep}} {
                lappend written [string tolower $field]
            }
        }
        set expected [lmap name $names {string tolower $name}]
        if {$written ne $expected} {
            error "wrdata file $path names \"$written\", expected \"$expected\""
        }
    }
    set result [dict create scale [dict get $table scale]]
    foreach name $names values [dict get $table vectors] {
        dict set result $name $values
    }
    return $result
}

# .spiceinit for runs outside a signoff deck, which get no kit setup of
# their own: the compact models come in as OSDI and stdcell netlists are
# found on the source path.
proc ngspice::write_spiceinit {folder pdk_root} {
    set kit [file join $pdk_root ihp-sg13g2]
    set osdi [file join $kit libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi [file join $osdi $model.osdi]"
    }
    lappend lines [format "setcs sourcepath = ( \$sourcepath %s %s )" \
            [file join $kit libs.tech ngspice models] \
            [file join $kit libs.ref sg13g2_stdcell spice]]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}
