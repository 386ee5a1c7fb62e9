# Local feedback loops of the macro, measured like the reference loop
#
# Every loop is broken in one copy of the top netlist and measured by
# scripts/loop_gain.tcl. The injections are zero at DC, so the operating
# point is that of the closed macro, reached by benches/trim.tcl's DC sweeps
# from the typical table to the corner. It is solved once a run, and every
# AC run, with one injection on, must land on it.

package require Tcl 8.6

namespace eval local_loops {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable loads {1p 5p}
    variable code 16

    # Each loop is broken either where a net crosses between two cells
    # (split INSTANCE NET: the instance keeps the driving side) or at one
    # device terminal of a probed copy of a cell (probe CELL DEVICE
    # TERMINAL NET: the terminal becomes the driving side).
    variable loops {
        q4_follower {split XCORE C4}
        vi_converter {probe core_frame XMZ 3 S4}
        startup_sense {split XFRAME SENSE}
        window_upper_cross {probe window_comp XMupper_cross_plus 1 upper_gain_plus}
        window_lower_cross {probe window_comp XMlower_cross_plus 1 lower_gain_plus}
    }
}
source [file join $local_loops::root scripts loop_gain.tcl]
source [file join $local_loops::root benches trim.tcl]

proc local_loops::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc local_loops::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# corners from the specification
proc local_loops::corners {} {
    variable root
    set text [read_text [file join $root signoff incurveref.limits.toml]]
    set corners {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set corner [dict create res typ cap typ hbt typ]
        foreach line [split $block \n] {
            if {[string match {\[*} [string trim $line]]} {
                break
            }
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
                if {$key eq "params"} {
                    foreach {-> name number} [regexp -all -inline {(\w+)\s*=\s*([-0-9.eE+]+)} $value] {
                        dict set corner param_$name $number
                    }
                } else {
                    dict set corner $key $value
                }
            }
        }
        foreach key {name process vdd temp param_vdd_core} {
            if {![dict exists $corner $key]} {
                error "a corner in signoff/incurveref.limits.toml has no $key"
            }
        }
        lappend corners [dict get $corner name] $corner
    }
    return $corners
}

proc local_loops::spice_options {} {
    variable root
    set text [read_text [file join $root signoff incurveref.toml]]
    if {![regexp -line {^options\s*=\s*"([^"]*)"} $text -> options]} {
        error "signoff/incurveref.toml has no spice options"
    }
    return $options
}

# Models and conditions of a corner, as signoff writes them
proc local_loops::header {corner} {
    variable pdk_root
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines [list "* [dict get $corner name]"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerRES.lib] res_[dict get $corner res]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]"
    lappend lines ".lib [file join $models cornerHBT.lib] hbt_[dict get $corner hbt]"
    lappend lines ".lib [file join $models cornerDIO.lib] dio_$process"
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".option seed=1 [spice_options]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines ".param vdd_core=[dict get $corner param_vdd_core]"
    lappend lines ".include \"[file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\""
    return [join $lines \n]\n
}

# A copy of a cell netlist in which device terminals move to ports of their
# own. BREAKS holds {DEVICE TERMINAL NET PORT} for each; the copy adds PORT
# and NET to the cell's ports for every break, in that order.
proc local_loops::probed_cell {text cell breaks} {
    set ports {}
    set found [dict create]
    foreach break $breaks {
        lassign $break device terminal net port
        lappend ports $port $net
        dict set found [string tolower $device] 0
    }
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set line [join [concat [lreplace $words 1 1 ${cell}_probe] $ports]]
        } elseif {[lindex $words 0] eq ".ends"} {
            set line ".ends"
        } else {
            foreach break $breaks {
                lassign $break device terminal net port
                if {![string equal -nocase [lindex $words 0] $device]} {
                    continue
                }
                if {[lindex $words $terminal] ne $net} {
                    error "terminal $terminal of $device in $cell is [lindex $words $terminal], not $net"
                }
                set words [lreplace $words $terminal $terminal $port]
                set line [join $words]
                dict incr found [string tolower $device]
            }
        }
        lappend result $line
    }
    foreach break $breaks {
        set device [lindex $break 0]
        set count [dict get $found [string tolower $device]]
        if {$count != 1} {
            error "$cell holds $count devices named $device"
        }
    }
    return [join $result \n]
}

# One subcircuit out of a netlist
proc local_loops::subckt_text {text cell} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[string equal -nocase [lindex $words 0] .ends]} {
                return [join $lines \n]
            }
        }
    }
    error "no subcircuit $cell in the cell netlist"
}

# Cell netlists from signoff, or from make netlists outside it
proc local_loops::cell_text {} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        return [read_text $::env(SIGNOFF_NETLIST)]
    }
    set text [read_text [file join $root signoff incurveref.toml]]
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> names]} {
        error "signoff/incurveref.toml lists no cells"
    }
    set parts {}
    foreach cell [regexp -all -inline {[A-Za-z_0-9]+} $names] {
        lappend parts [read_text [file join $root build cells $cell.spice]]
    }
    lappend parts [read_text [file join $root build rtl sequencer.spice]]

    # An .end inside an included file would end the deck there
    set lines {}
    foreach line [split [join $parts \n] \n] {
        if {![string equal -nocase [string trim $line] .end]} {
            lappend lines $line
        }
    }
    return [join $lines \n]\n
}

# Breaks of the chosen loops, grouped by probed cell, with the port that
# each moved terminal gets
proc local_loops::probe_breaks {chosen} {
    variable loops
    set cells [dict create]
    foreach loop $chosen {
        set break [dict get $loops $loop]
        if {[lindex $break 0] eq "probe"} {
            lassign $break -> cell device terminal net
            dict lappend cells $cell [list $device $terminal $net PROBE_DRIVE_$loop]
        }
    }
    return $cells
}

# Probed copies of every cell that one of the chosen loops breaks inside
proc local_loops::probe_text {chosen cells} {
    set text ""
    dict for {cell breaks} [probe_breaks $chosen] {
        append text [probed_cell [subckt_text $cells $cell] $cell $breaks] \n
    }
    return $text
}

# The top netlist as incurveref_loop with every chosen loop broken. Each
# loop adds two ports after READY: drive_LOOP on the driving side of the
# break and its load side (the net itself for a split, load_LOOP for a
# probe).
proc local_loops::top {text chosen} {
    variable loops
    if {![regexp {(?w)^\.subckt incurveref .*?^\.ends incurveref} $text body]} {
        error "netlist/incurveref.spice has no subcircuit incurveref"
    }
    set ports {}
    set splits {}
    foreach loop $chosen {
        set break [dict get $loops $loop]
        if {[lindex $break 0] eq "split"} {
            lassign $break -> instance net
            lappend ports drive_$loop $net
            lappend splits $loop $instance $net
        } else {
            lappend ports drive_$loop load_$loop
        }
    }
    set probes [probe_breaks $chosen]

    set result {}
    set found [dict create]
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set at [lsearch -exact $words params:]
            if {$at < 0} {
                set at end
            }
            set words [linsert $words $at {*}$ports]
            set line [string map {".subckt incurveref " ".subckt incurveref_loop "} [join $words]]
        } elseif {[lindex $words 0] eq ".ends"} {
            set line ".ends incurveref_loop"
        } else {
            foreach {loop instance net} $splits {
                if {[lindex $words 0] ne $instance} {
                    continue
                }
                set at [lsearch -all -exact $words $net]
                if {[llength $at] != 1} {
                    error "$instance connects $net [llength $at] times"
                }
                set words [lreplace $words $at $at drive_$loop]
                dict incr found $loop
            }
            set cell [lindex $words end]
            if {[string match X* [lindex $words 0]] && [dict exists $probes $cell]} {
                set added {}
                foreach break [dict get $probes $cell] {
                    set loop [string range [lindex $break 3] [string length PROBE_DRIVE_] end]
                    lappend added drive_$loop load_$loop
                    dict incr found $loop
                }
                set words [concat [lrange $words 0 end-1] $added ${cell}_probe]
            }
            set line [join $words]
        }
        lappend result $line
    }
    foreach loop $chosen {
        set count [expr {[dict exists $found $loop] ? [dict get $found $loop] : 0}]
        if {$count != 1} {
            error "the top netlist holds $count instances to break for $loop"
        }
    }
    return [join $result \n]\n
}

# Name of the broken net in a node table of the whole macro
proc local_loops::break_node {text loop} {
    variable loops
    set break [dict get $loops $loop]
    if {[lindex $break 0] eq "split"} {
        return xdut.[string tolower [lindex $break 2]]
    }
    lassign $break -> cell device terminal net
    set instances {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && [lindex $words end] eq $cell} {
            lappend instances [lindex $words 0]
        }
    }
    if {[llength $instances] != 1} {
        error "the top netlist holds [llength $instances] instances of $cell"
    }
    return [string tolower xdut.[lindex $instances 0].$net]
}

# The node table of the closed macro moved onto the broken one: each broken
# net is gone and both sides of its break start from its voltage
proc local_loops::break_table {table nodes} {
    foreach {loop node} $nodes {
        if {![dict exists $table $node]} {
            error "the node table holds no $node"
        }
        set value [dict get $table $node]
        set table [dict remove $table $node]
        dict set table drive_$loop $value
        dict set table load_$loop $value
    }
    return $table
}

# The injections, one set in series with each break. They are zero at DC, so
# the operating point is the working one of the closed macro, and every AC
# magnitude starts at zero.
proc local_loops::extra {chosen} {
    set lines {}
    foreach loop $chosen {
        lappend lines "VINJ_$loop drive_$loop inj_$loop DC 0 AC 0" \
                "VSENSE_$loop inj_$loop load_$loop DC 0" \
                "IINJ_$loop 0 inj_$loop DC 0 AC 0"
    }
    return [join $lines \n]
}

# One operating point, then two AC runs a loop with only that loop's voltage
# or current injection on. Every AC run solves its operating point again, so
# each is kept (keepopinfo) and written to op_runs.dat after the first, and
# each loop's pair goes to its own loop_op.dat for loop_gain.tcl.
proc local_loops::control {chosen} {
    set lines {
        set wr_singlescale
        set wr_vecnames
        option keepopinfo
        op
        let vref_op_v = v(vref)
        let iq_op_ua = -i(vvdda) * 1e6
        let load_drop_v = v(vdda) - v(xdut.load1)
        print vref_op_v iq_op_ua load_drop_v
        set first_run = $curplot
    }
    set lines [lmap line [split [string trim $lines] \n] {string trim $line}]
    set runs {first_run}
    foreach loop $chosen {
        lappend lines "alter vinj_$loop acmag=1" \
                "ac dec 40 0.1 10g" \
                "wrdata $loop/loop_voltage.dat v(drive_$loop) v(inj_$loop)" \
                "setplot previous" \
                "set ${loop}_voltage = \$curplot" \
                "alter vinj_$loop acmag=0" \
                "alter iinj_$loop acmag=1" \
                "ac dec 40 0.1 10g" \
                "wrdata $loop/loop_current.dat i(vinj_$loop) i(vsense_$loop)" \
                "setplot previous" \
                "set ${loop}_current = \$curplot" \
                "alter iinj_$loop acmag=0"
        lappend runs ${loop}_voltage ${loop}_current
    }

    lappend lines "setplot new" "let run = vector(2)" "let vref_op = vector(2)" "let supply_op = vector(2)"
    foreach loop $chosen {
        foreach index {0 1} kind {voltage current} {
            lappend lines "let vref_op\[$index\] = {\$${loop}_$kind}.v(vref)" \
                    "let supply_op\[$index\] = {\$${loop}_$kind}.i(vvdda)"
        }
        lappend lines "wrdata $loop/loop_op.dat run vref_op supply_op"
    }
    set count [llength $runs]
    lappend lines "setplot new" "let runs = vector($count)" "let vref_runs = vector($count)" "let supply_runs = vector($count)"
    foreach name $runs index [lsearch -all $runs *] {
        lappend lines "let vref_runs\[$index\] = {\$$name}.v(vref)" \
                "let supply_runs\[$index\] = {\$$name}.i(vvdda)"
    }
    lappend lines "wrdata op_runs.dat runs vref_runs supply_runs"
    return [join $lines \n]
}

# Header and cells for a run outside signoff, where trim.tcl looks for them
proc local_loops::standalone {base corner} {
    variable pdk_root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return
    }
    file mkdir $base
    set path [file join $base header_[dict get $corner name].spice]
    write_text $path [header $corner]
    set ::env(SIGNOFF_HEADER) $path
    set path [file join $base cells.spice]
    write_text $path [cell_text]
    set ::env(SIGNOFF_NETLIST) $path
    set ::env(PDK_ROOT) $pdk_root
}

# The closed macro at code 16, moved by DC sweeps from the typical table to
# the corner, as the reference loop bench does. The drawn core's nets stay
# out of the table: at 125 C their nodesets kept every DC method from
# converging.
proc local_loops::working_point {base corner} {
    variable code
    set folder [file join $base sweep [dict get $corner name]]
    set settings [trim::settings $folder temp 27 vdda 3.3 \
            vdd_core [dict get $corner param_vdd_core] stem start]
    set run [trim::run_tried $settings $code]
    set figures [ngspice::figures [dict get $run output]]
    operating_point::check_working [ngspice::figure $figures vref_sim] \
            [ngspice::figure $figures drop_v] [dict get $run deck]
    set table [operating_point::read_table [dict get $run nodes]]

    set settings [dict merge $settings [dict create table $table stem sweep]]
    set settings [trim::sweep $settings $code vdda [dict get $corner vdd]]
    return [trim::sweep $settings $code temp [dict get $corner temp]]
}

# Settings of the macro with every chosen loop broken, on top of the
# working point
proc local_loops::loop_settings {folder chosen cload working} {
    variable root
    file mkdir $folder
    foreach loop $chosen {
        file mkdir [file join $folder $loop]
    }
    ngspice::write_spiceinit $folder [trim::environment PDK_ROOT /opt/pdk]
    set static [read_text [file join $root build netlist incurveref_static.spice]]
    write_text [file join $folder top.spice] [top $static $chosen]
    set netlist [trim::netlist_lines static]
    set probe [probe_text $chosen [cell_text]]
    if {$probe ne ""} {
        write_text [file join $folder probe.spice] $probe
        append netlist "\n.include \"[file join $folder probe.spice]\""
    }
    append netlist "\n.include \"[file join $folder top.spice]\""

    set nodes {}
    foreach loop $chosen {
        lappend nodes $loop [break_node $static $loop]
    }
    set ports [join [lmap loop $chosen {format "drive_%s load_%s" $loop $loop}]]

    # The loop analysis leaves VDDA without AC, so only the injections drive.
    return [dict merge $working [dict create folder $folder stem loop analysis loop \
            netlist $netlist dut "$ports incurveref_loop" cload $cload \
            extra [extra $chosen] control [control $chosen] \
            table [break_table [dict get $working table] $nodes]]]
}

# The working state, or an error naming the run that missed it
proc local_loops::check_point {output deck} {
    set figures [ngspice::figures $output]
    set vref [operating_point::check_working [ngspice::figure $figures vref_op_v] \
            [ngspice::figure $figures load_drop_v] $deck]
    return [dict create vref $vref iq_ua [ngspice::figure $figures iq_op_ua]]
}

# Margins of one loop from its tables, or peak_gain_db for a loop that never
# reaches unity gain
proc local_loops::margins {folder loop} {
    lassign [loop_gain::loop_gain [file join $folder $loop] drive_$loop _$loop] frequencies gains
    if {[catch {loop_gain::margins $frequencies $gains} result]} {
        if {![string match "loop gain never crosses unity*" $result]} {
            error $result
        }
        set peak [loop_gain::peak_gain_db $gains]
        if {$peak >= 0} {
            error $result
        }
        set result [dict create peak_gain_db $peak]
    }
    return $result
}

# One run of the broken macro at one corner and load. Returns the operating
# point and, for each loop, its figures or the error that stopped them.
proc local_loops::measure {base chosen corner cload working} {
    variable code
    set folder [file join $base loops [dict get $corner name] cload_$cload]
    set settings [loop_settings $folder $chosen $cload $working]
    set run [trim::run_tried $settings $code]
    set point [check_point [dict get $run output] [dict get $run deck]]
    loop_gain::check_operating_points [file join $folder op_runs.dat] [expr {1 + 2 * [llength $chosen]}]
    set results [dict create]
    foreach loop $chosen {
        if {[catch {margins $folder $loop} result]} {
            dict set results $loop [dict create error $result]
        } else {
            dict set results $loop [dict merge $result $point]
        }
    }
    return $results
}

proc local_loops::describe {result} {
    if {[dict exists $result peak_gain_db]} {
        set text [format "peak_gain_db = %.1f (never reaches unity gain)" [dict get $result peak_gain_db]]
        if {[dict exists $result vref]} {
            append text [format "  vref = %.5f  iq_ua = %.2f" [dict get $result vref] [dict get $result iq_ua]]
        }
        return $text
    }
    set text [format "phase_margin_deg = %.1f" [dict get $result phase_margin_deg]]
    if {[dict exists $result gain_margin_db]} {
        append text [format "  gain_margin_db = %.1f" [dict get $result gain_margin_db]]
    } else {
        append text "  gain_margin_db = none (no 180-degree crossing)"
    }
    append text [format "  unity_khz = %.4g  dc_gain_db = %.1f" \
            [expr {[dict get $result unity_hz] / 1e3}] [dict get $result dc_gain_db]]
    if {[dict exists $result vref]} {
        append text [format "  vref = %.5f  iq_ua = %.2f" [dict get $result vref] [dict get $result iq_ua]]
    }
    return $text
}

# Figures for signoff. Every loop prints its margins under its own name and
# under the names the rows judge. A loop whose gain stays below unity has no
# phase margin, and its gain margin is the distance of its peak from unity.
proc local_loops::figures {loop result} {
    set lines {}
    if {[dict exists $result peak_gain_db]} {
        set margin [expr {-[dict get $result peak_gain_db]}]
        lappend lines [format "%s_gain_margin_db = %.2f" $loop $margin] \
                [format "gain_margin_db = %.2f" $margin]
        return $lines
    }
    lappend lines [format "%s_phase_margin_deg = %.2f" $loop [dict get $result phase_margin_deg]] \
            [format "phase_margin_deg = %.2f" [dict get $result phase_margin_deg]]
    if {[dict exists $result gain_margin_db]} {
        lappend lines [format "%s_gain_margin_db = %.2f" $loop [dict get $result gain_margin_db]] \
                [format "gain_margin_db = %.2f" [dict get $result gain_margin_db]]
    }
    lappend lines [format "%s_unity_khz = %.3f" $loop [expr {[dict get $result unity_hz] / 1e3}]]
    return $lines
}

proc local_loops::main {arguments} {
    variable root
    variable loops
    variable loads
    set usage "usage: tclsh benches/local_loops.tcl ?-corner NAME? ?-loop NAME? ?-cload C? ?-out FOLDER?"
    set chosen_corners {}
    set chosen_loops [dict keys $loops]
    set chosen_loads $loads
    set base [file join $root build local_loops]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -corner {lappend chosen_corners $value}
            -loop {
                if {![dict exists $loops $value]} {
                    error "no loop \"$value\"; the loops are [dict keys $loops]"
                }
                set chosen_loops [list $value]
            }
            -cload {set chosen_loads [list $value]}
            -out {set base [file normalize $value]}
            default {error $usage}
        }
    }

    # under signoff, one corner and one load a run
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set base [file join $::env(SIGNOFF_DIR) local_loops]
        set chosen_corners [list [environment SIGNOFF_CORNER]]
        set chosen_loads [list [environment SIGNOFF_CLOAD]]
    }
    set corners [corners]
    if {[llength $chosen_corners] == 0} {
        set chosen_corners [dict keys $corners]
    }

    set failures 0
    foreach name $chosen_corners {
        if {![dict exists $corners $name]} {
            error "no corner \"$name\"; the corners are [dict keys $corners]"
        }
        set corner [dict get $corners $name]
        standalone $base $corner
        if {[catch {working_point $base $corner} working]} {
            puts "$name: failed, $working"
            incr failures [expr {[llength $chosen_loops] * [llength $chosen_loads]}]
            continue
        }
        foreach cload $chosen_loads {
            if {[catch {measure $base $chosen_loops $corner $cload $working} results]} {
                puts "$name $cload: failed, $results"
                incr failures [llength $chosen_loops]
                continue
            }
            dict for {loop result} $results {
                if {[dict exists $result error]} {
                    puts "$loop $name $cload: failed, [dict get $result error]"
                    incr failures
                    continue
                }
                puts "$loop $name $cload: [describe $result]"
                puts [join [figures $loop $result] \n]
            }
        }
    }
    if {$failures} {
        error "$failures runs gave no figures"
    }
}

proc local_loops::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {local_loops::main $argv} message]} {
        puts stderr "local_loops: $message"
        exit 1
    }
}
