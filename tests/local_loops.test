# Tests of benches/local_loops.tcl, without the kit's simulations

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches local_loops.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_local_loops_[pid]]
file delete -force $scratch
file mkdir $scratch

proc line_of {text first} {
    lsearch -inline -glob [split $text \n] "$first *"
}

# corners and headers
test corner-1 {the three corners of the specification} -body {
    set corners [local_loops::corners]
    set slow [dict get $corners slow_cold]
    list [dict keys $corners] [dict get $slow process] [dict get $slow vdd] [dict get $slow temp] \
            [dict get $slow res] [dict get $slow param_vdd_core] [dict get $corners tt res]
} -result {{tt slow_cold fast_hot} ss 3.0 -40 wcs 1.08 typ}

test header-1 {the slow_cold header is the one signoff writes} -body {
    set saved $local_loops::pdk_root
    set local_loops::pdk_root /kit
    set header [local_loops::header [dict get [local_loops::corners] slow_cold]]
    set local_loops::pdk_root $saved
    set expected [string map {@PDK_ROOT@ /kit} [local_loops::read_text [file join $cases header_slow_cold.spice]]]
    expr {$header eq $expected}
} -result 1

# breaks
set top_text [local_loops::read_text [file join $cases local_top.spice]]
set cell_text [local_loops::read_text [file join $cases local_cell.spice]]
set window_text [local_loops::read_text [file join $cases local_window.spice]]

test split-1 {the instance that drives the net keeps drive_LOOP, the rest stays on the net} -body {
    set top [local_loops::top $top_text q4_follower]
    list [line_of $top .subckt] [line_of $top XCORE] [line_of $top XFRAME] [line_of $top .ends]
} -result {{.subckt incurveref_loop VDDA VSS VREF READY drive_q4_follower C4 params: rw_vref=2} {XCORE VDDA VB VREF E drive_q4_follower N4 VSS bgr_core} {XFRAME VDDA VB VREF C4 N4 SENSE PB VSS core_frame} {.ends incurveref_loop}}

test split-2 {the start-up loop is driven from core_frame} -body {
    set top [local_loops::top $top_text startup_sense]
    list [line_of $top XFRAME] [line_of $top XSU]
} -result {{XFRAME VDDA VB VREF C4 N4 drive_startup_sense PB VSS core_frame} {XSU SENSE PB VREF VDDA VSS startup}}

test split-3 {an instance that has the net twice fails} -body {
    set saved $local_loops::loops
    dict set local_loops::loops twice {split XTWICE SENSE}
    set status [catch {local_loops::top $top_text twice} message]
    set local_loops::loops $saved
    list $status $message
} -result {1 {XTWICE connects SENSE 2 times}}

test split-4 {a missing instance fails} -body {
    set saved $local_loops::loops
    dict set local_loops::loops missing {split XNONE C4}
    set status [catch {local_loops::top $top_text missing} message]
    set local_loops::loops $saved
    list $status $message
} -result {1 {the top netlist holds 0 instances to break for missing}}

test split-5 {all breaks of one cell instance go into one top, in the order of the loops} -body {
    set top [local_loops::top $top_text {q4_follower vi_converter startup_sense}]
    list [line_of $top .subckt] [line_of $top XCORE] [line_of $top XFRAME]
} -result {{.subckt incurveref_loop VDDA VSS VREF READY drive_q4_follower C4 drive_vi_converter load_vi_converter drive_startup_sense SENSE params: rw_vref=2} {XCORE VDDA VB VREF E drive_q4_follower N4 VSS bgr_core} {XFRAME VDDA VB VREF C4 N4 drive_startup_sense PB VSS drive_vi_converter load_vi_converter core_frame_probe}}

test probe-1 {the follower source moves to its port in a renamed copy} -body {
    set cell [local_loops::probed_cell [string map {"XMTWICE " "* "} $cell_text] core_frame {{XMZ 3 S4 PROBE_DRIVE_vi_converter}}]
    list [line_of $cell .subckt] [line_of $cell XMZ] [line_of $cell XR4] [line_of $cell XMPB] \
            [expr {[line_of $cell .end] eq ""}]
} -result {{.subckt core_frame_probe VDDA VB VREF C4 N4 SENSE PB VSS PROBE_DRIVE_vi_converter S4} {XMZ PZ OZ PROBE_DRIVE_vi_converter VSS sg13_hv_nmos w=4u l=1u ng=1 m=1} {XR4 S4 VSS VSS rppd w=0.5u l=482u m=1 b=0} {XMPB OZ S4 T4 VDDA sg13_hv_pmos w=4u l=2u ng=1 m=1} 1}

test probe-2 {the top netlist uses the probed copy with both sides as ports} -body {
    set top [local_loops::top $top_text vi_converter]
    list [line_of $top .subckt] [line_of $top XFRAME]
} -result {{.subckt incurveref_loop VDDA VSS VREF READY drive_vi_converter load_vi_converter params: rw_vref=2} {XFRAME VDDA VB VREF C4 N4 SENSE PB VSS drive_vi_converter load_vi_converter core_frame_probe}}

test probe-3 {a terminal on another net fails} -body {
    local_loops::probed_cell $cell_text core_frame {{XMZ 2 S4 PROBE_DRIVE_vi_converter}}
} -returnCodes error -result {terminal 2 of XMZ in core_frame is OZ, not S4}

test probe-4 {a device that is there twice fails} -body {
    local_loops::probed_cell $cell_text core_frame {{XMTWICE 3 S4 PROBE_DRIVE_vi_converter}}
} -returnCodes error -result {core_frame holds 2 devices named XMTWICE}

# decks
test break-1 {the broken net as the node table names it} -body {
    list [local_loops::break_node $top_text q4_follower] [local_loops::break_node $top_text startup_sense] \
            [local_loops::break_node $top_text vi_converter]
} -result {xdut.c4 xdut.sense xdut.xframe.s4}

test break-2 {a probed cell that the top netlist does not hold once fails} -body {
    local_loops::break_node $top_text window_upper_cross
} -returnCodes error -result {the top netlist holds 0 instances of window_comp}

test break-3 {both sides of every break start from the broken net's voltage} -body {
    local_loops::break_table {xdut.vb 0.98 xdut.c4 1.25 xdut.sense 2.1} {q4_follower xdut.c4 startup_sense xdut.sense}
} -result {xdut.vb 0.98 drive_q4_follower 1.25 load_q4_follower 1.25 drive_startup_sense 2.1 load_startup_sense 2.1}

test break-4 {a table without the broken net fails} -body {
    local_loops::break_table {xdut.vb 0.98} {q4_follower xdut.c4}
} -returnCodes error -result {the node table holds no xdut.c4}

# A stand-in project for the deck tests: the stand-in top as the static
# netlist, the stand-in frame as the cells
proc stand_in_root {} {
    global scratch top_text cell_text
    set folder [file join $scratch root]
    file mkdir [file join $folder build netlist]
    local_loops::write_text [file join $folder build netlist incurveref_static.spice] $top_text
    local_loops::write_text [file join $folder cells.spice] [string map {"XMTWICE " "* "} $cell_text]
    return $folder
}

proc loop_deck {chosen} {
    global scratch
    set folder [stand_in_root]
    set saved [list $local_loops::root $trim::root [array get ::env SIGNOFF_NETLIST]]
    set local_loops::root $folder
    set trim::root $folder
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    try {
        set working [dict create folder $folder stem sweep header /kit/header.spice temp 125 \
                vdda 3.6 vdd_core 1.2 analysis op table_vdd 3.6 table_temp 125 \
                netlist [trim::netlist_lines static] \
                table {xdut.c4 1.25 xdut.sense 2.1 xdut.xframe.s4 0.3 xdut.t4 3.6}]
        set settings [local_loops::loop_settings [file join $scratch deck] $chosen 1p $working]
        return [trim::deck $settings 16]
    } finally {
        lassign $saved local_loops::root trim::root environment
        array unset ::env SIGNOFF_NETLIST
        array set ::env $environment
    }
}

set three {q4_follower vi_converter startup_sense}

test deck-1 {the loop deck holds the broken macro and one injection for each break} -body {
    set deck [loop_deck $three]
    list [line_of $deck XDUT] [line_of $deck VINJ_vi_converter] [line_of $deck VSENSE_vi_converter] \
            [line_of $deck IINJ_vi_converter] [line_of $deck Cload] [line_of $deck Vvdda]
} -result {{XDUT VDDA VDD_CORE VSS VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY drive_q4_follower load_q4_follower drive_vi_converter load_vi_converter drive_startup_sense load_startup_sense incurveref_loop } {VINJ_vi_converter drive_vi_converter inj_vi_converter DC 0 AC 0} {VSENSE_vi_converter inj_vi_converter load_vi_converter DC 0} {IINJ_vi_converter 0 inj_vi_converter DC 0 AC 0} {Cload VREF VSS 1p} {Vvdda VDDA 0 DC 3.6}}

test deck-2 {the loop deck starts both sides of every break from the broken net} -body {
    set deck [loop_deck $three]
    lsearch -all -inline -glob [split $deck \n] {.nodeset *}
} -result {{.nodeset v(drive_q4_follower)=1.25} {.nodeset v(drive_startup_sense)=2.1} {.nodeset v(drive_vi_converter)=0.3} {.nodeset v(load_q4_follower)=1.25} {.nodeset v(load_startup_sense)=2.1} {.nodeset v(load_vi_converter)=0.3} {.nodeset v(xdut.t4)=3.6}}

test deck-3 {the deck includes the probed cells and the broken top} -body {
    set deck [loop_deck $three]
    set includes [lsearch -all -inline -glob [split $deck \n] {.include *}]
    set probe [local_loops::read_text [file join $scratch deck probe.spice]]
    list [llength $includes] [string match "*probe.spice\"" [lindex $includes end-1]] \
            [string match "*top.spice\"" [lindex $includes end]] [line_of $probe .subckt]
} -result {5 1 1 {.subckt core_frame_probe VDDA VB VREF C4 N4 SENSE PB VSS PROBE_DRIVE_vi_converter S4}}

test deck-4 {each loop writes the tables loop_gain.tcl reads, into its own folder} -body {
    set lines [split [loop_deck $three] \n]
    list [lsearch -inline -glob $lines {wrdata vi_converter/loop_voltage.dat *}] \
            [lsearch -inline -glob $lines {wrdata vi_converter/loop_current.dat *}] \
            [lsearch -inline -glob $lines {wrdata vi_converter/loop_op.dat *}] \
            [lsearch -inline -glob $lines {wrdata op_runs.dat *}] \
            [llength [lsearch -all $lines {op}]] [llength [lsearch -all -glob $lines {ac *}]] \
            [file isdirectory [file join $scratch deck startup_sense]]
} -result {{wrdata vi_converter/loop_voltage.dat v(drive_vi_converter) v(inj_vi_converter)} {wrdata vi_converter/loop_current.dat i(vinj_vi_converter) i(vsense_vi_converter)} {wrdata vi_converter/loop_op.dat run vref_op supply_op} {wrdata op_runs.dat runs vref_runs supply_runs} 1 6 1}

# The AC sources that are on in each AC run, from the deck's AC magnitudes
# and the alter lines before each ac line
proc ac_sources {deck} {
    set magnitudes [dict create]
    set runs {}
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match {[vi]*} [lindex $words 0]] && [lsearch $words ac] >= 0} {
            dict set magnitudes [lindex $words 0] [lindex $words [expr {[lsearch $words ac] + 1}]]
        } elseif {[lindex $words 0] eq "alter" && [regexp {^acmag=(\S+)$} [lindex $words 2] -> value]} {
            dict set magnitudes [lindex $words 1] $value
        } elseif {[lindex $words 0] eq "ac"} {
            lappend runs [dict keys [dict filter $magnitudes script {name value} {expr {$value != 0}}]]
        }
    }
    return $runs
}

test deck-5 {each AC run has its own loop's injection on and nothing else} -body {
    ac_sources [loop_deck $three]
} -result {vinj_q4_follower iinj_q4_follower vinj_vi_converter iinj_vi_converter vinj_startup_sense iinj_startup_sense}

test deck-6 {the supply carries no AC in the loop deck} -body {
    set deck [loop_deck $three]
    list [string match -nocase "* ac*" [line_of $deck Vvdda]] \
            [llength [lsearch -all -inline -regexp [split $deck \n] {(?i)^alter\s+vvdda}]]
} -result {0 0}

test deck-7 {the stand-in for ac_sources sees a source left on} -body {
    ac_sources "VINJ_a x y DC 0 AC 0\nIINJ_a 0 y DC 0 AC 0\nVvdda VDDA 0 DC 3.3 AC 1\nalter vinj_a acmag=1\nac dec 1 1 10\nalter iinj_a acmag=1\nac dec 1 1 10"
} -result {{vinj_a vvdda} {vinj_a iinj_a vvdda}}

test deck-8 {the other benches keep the plain macro} -body {
    set settings [dict create folder . stem trim header /kit/header.spice netlist {} temp 27 \
            vdda 3.3 vdd_core 1.2 analysis op table {} table_vdd 3.3]
    line_of [trim::deck $settings 16] XDUT
} -result {XDUT VDDA VDD_CORE VSS VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref }

test deck-9 {both cross pairs of the window comparator are broken at a drain in one copy} -body {
    set cell [local_loops::probed_cell [local_loops::subckt_text $window_text window_comp] window_comp \
            {{XMupper_cross_plus 1 upper_gain_plus PROBE_DRIVE_a} {XMupper_cross_minus 1 upper_gain_minus PROBE_DRIVE_b}}]
    list [line_of $cell .subckt] [line_of $cell XMupper_cross_plus] [line_of $cell XMupper_cross_minus] \
            [line_of $cell XMupper_diode_plus]
} -result {{.subckt window_comp_probe LOAD1 LOAD2 VSS PROBE_DRIVE_a upper_gain_plus PROBE_DRIVE_b upper_gain_minus} {XMupper_cross_plus PROBE_DRIVE_a upper_gain_minus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1} {XMupper_cross_minus PROBE_DRIVE_b upper_gain_plus VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1} {XMupper_diode_plus upper_gain_plus upper_gain_plus VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1}}

# operating points of all runs
test runs-1 {runs that share the first operating point pass} -body {
    set path [file join $scratch op_same.dat]
    local_loops::write_text $path " runs runs vref_runs supply_runs\n 0 0 1.2012537 -3.9e-05\n 1 1 1.2012537 -3.9e-05\n 2 2 1.2012538 -3.9e-05\n"
    loop_gain::check_operating_points $path 3
} -result {}

test runs-2 {a run on another operating point fails, naming it} -body {
    set path [file join $scratch op_shifted.dat]
    local_loops::write_text $path " runs runs vref_runs supply_runs\n 0 0 1.2012537 -3.9e-05\n 1 1 1.2012537 -3.9e-05\n 2 2 1.2013354 -3.9e-05\n"
    loop_gain::check_operating_points $path 3
} -returnCodes error -match glob -result {run 2 in *op_shifted.dat has another operating point: vref_runs is 1.2013354, not 1.2012537}

test runs-3 {a supply current of half the first fails} -body {
    set path [file join $scratch op_half.dat]
    local_loops::write_text $path " runs runs vref_runs supply_runs\n 0 0 1.2012537 -3.9e-05\n 1 1 1.2012537 -1.95e-05\n"
    loop_gain::check_operating_points $path 2
} -returnCodes error -match glob -result {run 1 in * supply_runs is -1.95e-5, not -3.9e-5}

test runs-4 {a table with a run missing fails} -body {
    set path [file join $scratch op_short.dat]
    local_loops::write_text $path " runs runs vref_runs supply_runs\n 0 0 1.2012537 -3.9e-05\n 1 1 1.2012537 -3.9e-05\n"
    loop_gain::check_operating_points $path 3
} -returnCodes error -match glob -result {wrdata file * must hold one row for each of the 3 runs}

test subckt-1 {one subcircuit is cut out of a netlist of several} -body {
    set text [local_loops::subckt_text $window_text window_comp]
    list [llength [split $text \n]] [lindex [split $text \n] end]
} -result {5 {.ends window_comp}}

test subckt-2 {a missing subcircuit fails} -body {
    local_loops::subckt_text $window_text nothing
} -returnCodes error -result {no subcircuit nothing in the cell netlist}

# operating points
test point-1 {the working state gives VREF and the supply current} -body {
    local_loops::check_point "vref_op_v = 1.201\niq_op_ua = 39.5\nload_drop_v = 1.02\n" run.sp
} -result {vref 1.201 iq_ua 39.5}

test point-2 {a dead state fails} -body {
    local_loops::check_point "vref_op_v = 0.02\niq_op_ua = 0.1\nload_drop_v = 0.001\n" run.sp
} -returnCodes error -result {operating point in run.sp is not the working one: VREF 0.0200 V, load drop 0.001 V}

test point-3 {a run that printed no operating point fails} -body {
    local_loops::check_point "Note: no data\n" run.sp
} -returnCodes error -result {no figure "vref_op_v" in the ngspice output}

# results
test describe-1 {margins of a loop} -body {
    local_loops::describe {dc_gain_db 23.34 unity_hz 9.109e6 phase_margin_deg 87.93 gain_margin_db 30.8}
} -result {phase_margin_deg = 87.9  gain_margin_db = 30.8  unity_khz = 9109  dc_gain_db = 23.3}

test describe-2 {a loop without a 180-degree crossing says so} -body {
    local_loops::describe {dc_gain_db 60 unity_hz 1e6 phase_margin_deg 90.06}
} -result {phase_margin_deg = 90.1  gain_margin_db = none (no 180-degree crossing)  unity_khz = 1000  dc_gain_db = 60.0}

test describe-3 {a loop below unity gain gives its peak gain} -body {
    local_loops::describe {peak_gain_db -42.04}
} -result {peak_gain_db = -42.0 (never reaches unity gain)}

test figures-1 {a loop with both margins prints them under its own name and the rows' names} -body {
    local_loops::figures q4_follower {dc_gain_db 23.3 unity_hz 9.1e6 phase_margin_deg 87.93 gain_margin_db 30.8}
} -result {{q4_follower_phase_margin_deg = 87.93} {phase_margin_deg = 87.93} {q4_follower_gain_margin_db = 30.80} {gain_margin_db = 30.80} {q4_follower_unity_khz = 9100.000}}

test figures-2 {a loop below unity gain has its peak's distance from unity as gain margin} -body {
    local_loops::figures window_upper_cross {peak_gain_db -6.02}
} -result {{window_upper_cross_gain_margin_db = 6.02} {gain_margin_db = 6.02}}

test main-1 {an unknown loop fails} -body {
    local_loops::main {-loop nothing}
} -returnCodes error -result {no loop "nothing"; the loops are q4_follower vi_converter startup_sense window_upper_cross window_lower_cross}

test main-2 {under signoff a run needs its load} -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $scratch
    set ::env(SIGNOFF_CORNER) tt
    array unset ::env SIGNOFF_CLOAD
    set status [catch {local_loops::main {}} message]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_CLOAD is not set}}

test main-3 {a working point that fails is a failure of every loop} -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $scratch
    set ::env(SIGNOFF_CORNER) fast_hot
    set ::env(SIGNOFF_CLOAD) 5p
    rename local_loops::working_point saved_working_point
    proc local_loops::working_point {base corner} {
        error "no operating point converged in 5 tries"
    }
    set status [catch {local_loops::main {}} message]
    rename local_loops::working_point {}
    rename saved_working_point local_loops::working_point
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status $message
} -result {1 {5 runs gave no figures}}

file delete -force $scratch
cleanupTests
