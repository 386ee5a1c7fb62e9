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

test split-1 {the instance that drives the net keeps LOOP_DRIVE, the rest stays on the net} -body {
    set top [local_loops::top $top_text q4_follower]
    list [line_of $top .subckt] [line_of $top XCORE] [line_of $top XFRAME] [line_of $top .ends]
} -result {{.subckt incurveref_loop VDDA VSS VREF READY LOOP_DRIVE C4 params: rw_vref=2} {XCORE VDDA VB VREF E LOOP_DRIVE N4 VSS bgr_core} {XFRAME VDDA VB VREF C4 N4 SENSE PB VSS core_frame} {.ends incurveref_loop}}

test split-2 {the start-up loop is driven from core_frame} -body {
    set top [local_loops::top $top_text startup_sense]
    list [line_of $top XFRAME] [line_of $top XSU]
} -result {{XFRAME VDDA VB VREF C4 N4 LOOP_DRIVE PB VSS core_frame} {XSU SENSE PB VREF VDDA VSS startup}}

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

test probe-1 {the follower source moves to PROBE_DRIVE in a renamed copy} -body {
    set cell [local_loops::probed_cell [string map {"XMTWICE " "* "} $cell_text] core_frame XMZ 3 S4]
    list [line_of $cell .subckt] [line_of $cell XMZ] [line_of $cell XR4] [line_of $cell XMPB] \
            [expr {[line_of $cell .end] eq ""}]
} -result {{.subckt core_frame_probe VDDA VB VREF C4 N4 SENSE PB VSS PROBE_DRIVE S4} {XMZ PZ OZ PROBE_DRIVE VSS sg13_hv_nmos w=4u l=1u ng=1 m=1} {XR4 S4 VSS VSS rppd w=0.5u l=482u m=1 b=0} {XMPB OZ S4 T4 VDDA sg13_hv_pmos w=4u l=2u ng=1 m=1} 1}

test probe-2 {the top netlist uses the probed copy with both sides as ports} -body {
    set top [local_loops::top $top_text vi_converter]
    list [line_of $top .subckt] [line_of $top XFRAME]
} -result {{.subckt incurveref_loop VDDA VSS VREF READY LOOP_DRIVE LOOP_LOAD params: rw_vref=2} {XFRAME VDDA VB VREF C4 N4 SENSE PB VSS LOOP_DRIVE LOOP_LOAD core_frame_probe}}

test probe-3 {a terminal on another net fails} -body {
    local_loops::probed_cell $cell_text core_frame XMZ 2 S4
} -returnCodes error -result {terminal 2 of XMZ in core_frame is OZ, not S4}

test probe-4 {a device that is there twice fails} -body {
    local_loops::probed_cell $cell_text core_frame XMTWICE 3 S4
} -returnCodes error -result {core_frame holds 2 devices named XMTWICE}

# decks
test deck-1 {the loop deck breaks the macro where loop_gain.tcl expects it} -body {
    set corner [dict get [local_loops::corners] tt]
    set deck [local_loops::deck q4_follower $corner 5p loop {vref 1.2 xdut.c4 1.25}]
    lmap first {XDUT VINJ VSENSE IINJ CLOAD {.nodeset v(vref)=1.2} {.nodeset v(xdut.c4)=1.25}} {
        expr {[line_of $deck $first] ne "" || [lsearch -exact [split $deck \n] $first] >= 0}
    }
} -result {1 1 1 1 1 1 1}

test deck-2 {sources, tables and operating points of the loop deck} -body {
    set deck [local_loops::deck q4_follower [dict get [local_loops::corners] tt] 1p loop]
    set lines [split $deck \n]
    list [line_of $deck XDUT] [line_of $deck VINJ] [line_of $deck VSENSE] [line_of $deck IINJ] \
            [lsearch -inline -glob $lines {wrdata loop_voltage.dat *}] \
            [lsearch -inline -glob $lines {wrdata loop_current.dat *}] \
            [lsearch -inline -glob $lines {wrdata loop_op.dat *}] [line_of $deck CLOAD]
} -result {{XDUT VDDA VDD_CORE 0 VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY drive load incurveref_loop} {VINJ drive inj DC 0 AC 1} {VSENSE inj load DC 0} {IINJ 0 inj DC 0 AC 0} {wrdata loop_voltage.dat v(drive) v(inj)} {wrdata loop_current.dat i(vinj) i(vsense)} {wrdata loop_op.dat run vref_op supply_op} {CLOAD VREF 0 1p}}

test deck-3 {the power-up ramps the supplies and writes every node} -body {
    set deck [local_loops::deck q4_follower [dict get [local_loops::corners] tt] 5p power_up]
    set lines [split $deck \n]
    list [line_of $deck VVDDA] [lsearch -inline -glob $lines {tran *}] [lsearch -inline -glob $lines {wrdata *}]
} -result {{VVDDA VDDA 0 PWL(0 0 1u {vdd})} {tran 1u 40u} {wrdata power_up.dat all}}

# settled nodes
test settle-1 {nets at the end of the power-up, without branches and device nodes} -body {
    file mkdir [file join $scratch settled]
    file copy -force [file join $cases local_power_up.dat] [file join $scratch settled power_up.dat]
    local_loops::settled_nodes [file join $scratch settled]
} -result {vdda 3.3 vref 1.20124064 xdut.xsu.kp 0.811865778}

test settle-2 {a dead macro at the end of the power-up fails} -body {
    file mkdir [file join $scratch dead]
    file copy -force [file join $cases local_power_up_dead.dat] [file join $scratch dead power_up.dat]
    local_loops::settled_nodes [file join $scratch dead]
} -returnCodes error -match glob -result {VREF is not up at the end of the power-up in *power_up.dat}

test settle-3 {a missing power-up table fails} -body {
    local_loops::settled_nodes [file join $scratch nothing]
} -returnCodes error -match glob -result {wrdata file *nothing/power_up.dat is missing}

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

test main-1 {an unknown loop fails} -body {
    local_loops::main {-loop nothing}
} -returnCodes error -result {no loop "nothing"; the loops are q4_follower vi_converter startup_sense}

file delete -force $scratch
cleanupTests
