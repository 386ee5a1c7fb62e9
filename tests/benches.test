# Tests of the trim and drift command benches, against the stand-in macro

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches trim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_benches_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# What signoff hands a command bench: a corner header and a cells file
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set header [file join $scratch header.spice]
write_text $header [string map [list @PDK_ROOT@ $pdk_root] [read_text [file join $cases header_tt.spice]]]
set stand_in_cells [file join $scratch cells_stand_in.spice]
write_text $stand_in_cells "* cells\n.include \"[file join $cases incurveref_stand_in.spice]\""
set broken_cells [file join $scratch cells_broken.spice]
write_text $broken_cells "* cells\n.include \"[file join $cases incurveref_broken.spice]\""

# Runs a bench script with only the given SIGNOFF_ variables set
proc run_bench {script environment args} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    array set ::env $environment
    set status [catch {exec [info nameofexecutable] [file join $::root benches $script] {*}$args} output options]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list failed-to-run $output]
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc run_environment {name args} {
    global header stand_in_cells scratch
    return [dict merge [dict create \
            SIGNOFF_HEADER $header \
            SIGNOFF_NETLIST $stand_in_cells \
            SIGNOFF_DIR [file join $scratch $name] \
            SIGNOFF_CORNER tt \
            SIGNOFF_TEMP 27 \
            SIGNOFF_VDD 3.3 \
            SIGNOFF_VDD_CORE 1.2] $args]
}

proc deck_settings {args} {
    dict merge [dict create folder . stem trim header /kit/header.spice \
            netlist {.include "/cells.spice"} temp 27 vdda 3.3 vdd_core 1.08 analysis op \
            table {} table_vdd 3.3] $args
}
set stand_in_hints [list -hints [file join $cases hints_stand_in.txt]]

# Source values of the TRIM pins in a deck, TRIM4 first
proc trim_levels {deck} {
    set levels {}
    foreach bit {4 3 2 1 0} {
        regexp -line "^Vtrim$bit trim${bit}_drive 0 DC (\\S+)$" $deck -> level
        lappend levels $level
    }
    return $levels
}

# deck
test deck-1 {code 19 drives TRIM4, TRIM1 and TRIM0 to VDD_CORE} -body {
    trim_levels [trim::deck [deck_settings] 19]
} -result {1.08 0 0 1.08 1.08}

test deck-2 {code 6 drives TRIM2 and TRIM1} -body {
    trim_levels [trim::deck [deck_settings] 6]
} -result {0 0 1.08 1.08 0}

test deck-3 {codes 0 and 31} -body {
    list [trim_levels [trim::deck [deck_settings] 0]] [trim_levels [trim::deck [deck_settings] 31]]
} -result {{0 0 0 0 0} {1.08 1.08 1.08 1.08 1.08}}

test deck-4 {header first, then cells, temperature and supplies} -body {
    set lines [split [trim::deck [deck_settings temp -40 vdda 3.0] 16] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] \
            [lsearch -inline -glob $lines {Vvdda *}] [lsearch -inline -glob $lines {Vvdd_core *}]
} -result {{.include "/kit/header.spice"} {.include "/cells.spice"} {.temp -40} {Vvdda VDDA 0 DC 3.0} {Vvdd_core VDD_CORE 0 DC 1.08}}

test deck-5 {the operating point holds PD low} -body {
    lsearch -inline -glob [split [trim::deck [deck_settings] 16] \n] {Vpd *}
} -result {Vpd pd_drive 0 DC 0}

test deck-6 {the transient ramps VDDA from zero with PD high and releases PD at 1 us} -body {
    set lines [split [trim::deck [deck_settings analysis tran] 16] \n]
    list [lsearch -inline -glob $lines {Vpd *}] [lsearch -inline -glob $lines {Vvdda *}]
} -result {{Vpd pd_drive 0 PWL(0 0 0.2u 1.08 1u 1.08 1.02u 0)} {Vvdda VDDA 0 PWL(0 0 0.3u 3.3)}}

test deck-8 {only the supply rejection deck drives VDDA with AC} -body {
    lmap analysis {op ac loop} {
        lsearch -inline -glob [split [trim::deck [deck_settings analysis $analysis] 16] \n] {Vvdda *}
    }
} -result {{Vvdda VDDA 0 DC 3.3} {Vvdda VDDA 0 DC 3.3 AC 1} {Vvdda VDDA 0 DC 3.3}}

# run_tried with run_deck stood in: each try writes its log and fails as
# ngspice would, until the try whose stem ends as given succeeds. The
# settling run is stood in as well, failing or giving a one-node table.
proc tries_with {failure success {settle fail}} {
    set folder [file join $::scratch tries_[incr ::tries_count]]
    file mkdir $folder
    set ::tables {}
    rename trim::run_deck trim::run_deck_saved
    proc trim::run_deck {settings code} [string map [list @FAILURE@ $failure @SUCCESS@ $success] {
        set stem [dict get $settings stem]
        lappend ::tables [dict get $settings table]
        set log [file join [dict get $settings folder] [format "%s_code%02d.log" $stem $code]]
        set channel [open $log w]
        if {"@FAILURE@" ne "other"} {
            puts $channel "Note: Starting true gmin stepping\nNote: Transient op started"
        }
        close $channel
        if {[string match *@SUCCESS@ $stem]} {
            return "vref_sim = 1.2"
        }
        switch -- @FAILURE@ {
            exit {error "ngspice exited with status 1 on $stem.sp"}
            log {error "ngspice reported \"Note: Transient op started\" on $stem.sp"}
            other {error "ngspice did not run on $stem.sp"}
        }
    }]
    rename trim::settle trim::settle_saved
    proc trim::settle {settings code} [string map [list @SETTLE@ $settle] {
        if {"@SETTLE@" eq "fail"} {
            error "the settling run failed on [dict get $settings stem]_settle.sp"
        }
        return {xdut.vb 1.03}
    }]
    try {
        set result [list [catch {trim::run_tried [deck_settings folder $folder] 22} output] $output]
    } finally {
        rename trim::run_deck {}
        rename trim::run_deck_saved trim::run_deck
        rename trim::settle {}
        rename trim::settle_saved trim::settle
    }
    return $result
}
set tries_count 0

test tries-1 {a failed point that exits non-zero goes on to the next try} -body {
    tries_with exit _try3
} -result {0 {vref_sim = 1.2}}

test tries-2 {a point caught by the log check goes on to the next try} -body {
    tries_with log _try2
} -result {0 {vref_sim = 1.2}}

test tries-3 {a run that did not start fails at once} -body {
    tries_with other _try2
} -result {1 {ngspice did not run on trim_try1.sp}}

test tries-4 {no try converges and the settling run fails} -body {
    tries_with exit _try9
} -match glob -result {1 {no operating point converged in 6 tries; the last: ngspice exited with status 1 on trim_try5.sp}}

test tries-5 {after the first failed try the point moves from the settled state} -body {
    list [tries_with exit _settled table] [lindex $::tables end]
} -result {{0 {vref_sim = 1.2}} {xdut.vb 1.03}}

test tries-6 {a settled point that fails goes on to the other tries, settling once} -body {
    list [tries_with exit _try3 table] [lmap table $::tables {llength $table}]
} -result {{0 {vref_sim = 1.2}} {0 2 0 0}}

test tries-7 {only an operating point is settled} -body {
    set ::settled 0
    rename trim::run_deck trim::run_deck_saved
    proc trim::run_deck {settings code} {error "ngspice reported \"Note: Transient op started\" on x.sp"}
    rename trim::settle trim::settle_saved
    proc trim::settle {settings code} {incr ::settled; return {xdut.vb 1.03}}
    try {
        set caught [catch {trim::run_tried [deck_settings analysis loop folder [file join $::scratch tries_loop]] 16} message]
    } finally {
        rename trim::run_deck {}
        rename trim::run_deck_saved trim::run_deck
        rename trim::settle {}
        rename trim::settle_saved trim::settle
    }
    list $::settled $caught [string match "no operating point converged in 5 tries*" $message]
} -result {0 1 1}

test chain-1 {each operating point starts from the nearest code solved before} -setup {
    rename trim::run_point trim::run_point_saved
    set ::started {}
    proc trim::run_point {settings code} {
        lappend ::started $code [dict get $settings table]
        return [dict create vref 1.2 table [dict create xdut.vb $code]]
    }
} -body {
    set settings [deck_settings folder chain_[pid]]
    foreach code {16 31 20 27} {
        trim::simulate $settings $code
    }
    set ::started
} -cleanup {
    rename trim::run_point {}
    rename trim::run_point_saved trim::run_point
} -result {16 {} 31 {xdut.vb 16} 20 {xdut.vb 16} 27 {xdut.vb 31}}

test newton-1 {the trim search allows 2000 Newton steps, other operating points the default} -setup {
    rename trim::run_deck trim::run_deck_saved
    set ::controls {}
    proc trim::run_deck {settings code} {
        lappend ::controls [regexp -inline {option itl1=\d+} [dict get $settings control]]
        return "vref_sim = 1.2"
    }
    rename trim::run_point trim::run_point_saved
    proc trim::run_point {settings code} {
        trim::run_tried $settings $code
        return [dict create vref 1.2 table {}]
    }
} -body {
    trim::run_tried [deck_settings] 16
    trim::simulate [deck_settings folder newton_[pid]] 16
    set ::controls
} -cleanup {
    rename trim::run_deck {}
    rename trim::run_deck_saved trim::run_deck
    rename trim::run_point {}
    rename trim::run_point_saved trim::run_point
} -result {{} {{option itl1=2000}}}

test deck-7 {a code outside 0 to 31 fails} -body {
    trim::deck [deck_settings] 32
} -returnCodes error -result {trim code "32" is outside 0 to 31}

# netlist lines
test netlist-1 {cells that define incurveref leave the project netlist out} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) $stand_in_cells
    set lines [trim::netlist_lines]
    array unset ::env SIGNOFF_NETLIST
    array set ::env $saved
    set lines
} -result ".include \"$stand_in_cells\""

test netlist-2 {other cells come first, then the project netlist} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $cases cells_other.spice]
    set lines [trim::netlist_lines]
    array unset ::env SIGNOFF_NETLIST
    array set ::env $saved
    set lines
} -result ".include \"[file join $cases cells_other.spice]\"\n.include \"[file join $root build netlist incurveref_cosim.spice]\""

test netlist-3 {a missing cells file fails} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $scratch no_cells.spice]
    set status [catch {trim::netlist_lines} message]
    array unset ::env SIGNOFF_NETLIST
    array set ::env $saved
    list $status $message
} -result [list 1 "SIGNOFF_NETLIST [file join $scratch no_cells.spice] is missing"]

test netlist-4 {operating points and AC runs take the settled sequencer} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $cases cells_other.spice]
    set lines [trim::netlist_lines static]
    array unset ::env SIGNOFF_NETLIST
    array set ::env $saved
    lindex [split $lines \n] end
} -result ".include \"[file join $root build netlist incurveref_static.spice]\""

test netlist-5 {an unknown netlist kind fails} -body {
    trim::netlist_lines clocked
} -returnCodes error -result {netlist kind must be cosim or static, not "clocked"}

test netlist-6 {only the transient deck co-simulates the sequencer} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $cases cells_other.spice]
    set included [lmap analysis {op ac loop tran} {
        file tail [lindex [regexp -inline -line {^\.include "(.*incurveref_.*)"$} \
                [trim::deck [dict remove [deck_settings analysis $analysis] netlist] 16]] 1]
    }]
    array unset ::env SIGNOFF_NETLIST
    array set ::env $saved
    set included
} -result {incurveref_static.spice incurveref_static.spice incurveref_static.spice incurveref_cosim.spice}

# trim bench, stand-in at 1.210 V for code 16
test trim-1 {trim finds code 12 in at most 6 operating points} -body {
    set result [run_bench trim.tcl [run_environment trim_op] {*}$stand_in_hints]
    set decks [glob -directory [file join $scratch trim_op trim] *.sp]
    list {*}$result [expr {[llength $decks] <= 6}]
} -result {0 {vref = 1.199966
vref_untrimmed = 1.209966
code = 12} 1}

test trim-2 {the transient analysis gives the same trim} -body {
    run_bench trim.tcl [run_environment trim_tran] -analysis tran {*}$stand_in_hints
} -match glob -result {0 {vref = 1.1999*
vref_untrimmed = 1.2099*
code = 12}}

test trim-3 {a netlist that ngspice cannot read fails the bench} -body {
    run_bench trim.tcl [run_environment trim_broken SIGNOFF_NETLIST $broken_cells] {*}$stand_in_hints
} -match glob -result {1 {trim: ngspice exited with status 1 on *trim_try1_code16.sp*}}

test trim-4 {a bench outside signoff fails} -body {
    run_bench trim.tcl [dict remove [run_environment trim_no_header] SIGNOFF_HEADER]
} -result {1 {trim: SIGNOFF_HEADER is not set; the bench runs under signoff}}

test trim-5 {an unknown analysis fails} -body {
    run_bench trim.tcl [run_environment trim_ac] -analysis ac
} -result {1 {trim: analysis must be one of op tran, not "ac"}}

# drift bench, stand-in bow of -0.2 uV/C^2 about 40 C, swept in steps of
# 4.9 C above 27 C and 67/14 C below
test drift-1 {3.0 V: 1.4444 mV box at the 27 C code, from 125 C to the 41.7 C point} -body {
    set result [run_bench drift.tcl [run_environment drift_low SIGNOFF_VDD 3.0 SIGNOFF_TEMP -40] {*}$stand_in_hints]
    set table [split [string trim [read_text [file join $scratch drift_low drift drift.csv]]] \n]
    list {*}$result [llength $table] [lindex $table 1] [lindex $table end] [lsearch -inline $table 66.2,*]
} -result {0 {tc_ppm = 7.297
code = 12} 36 -40,1.1984200 125,1.1982550 66.2,1.1995627}

test drift-2 {3.6 V sweeps at 3.6 V but trims at 3.3 V} -body {
    set result [run_bench drift.tcl [run_environment drift_high SIGNOFF_VDD 3.6 SIGNOFF_TEMP 125] {*}$stand_in_hints]
    set table [split [string trim [read_text [file join $scratch drift_high drift drift.csv]]] \n]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end] [lsearch -inline $table 66.2,*]
} -result {0 {code = 12} 66.2,1.2001627}

test drift-3 {a netlist that ngspice cannot read fails the bench} -body {
    run_bench drift.tcl [run_environment drift_broken SIGNOFF_NETLIST $broken_cells] {*}$stand_in_hints
} -match glob -result {1 {drift: ngspice exited with status 1 on *}}

file delete -force $scratch
cleanupTests
