# Tests of scripts/npn_vce.tcl and the VCE figures of the wake and ramp posts

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts ngspice_read.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts npn_vce.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_npn_vce_[pid]]
file delete -force $scratch
file mkdir $scratch

proc rounded {peaks} {
    lmap group {q1 q2 q3 q3s q4} {format %.4f [dict get $peaks $group]}
}

# cases/npn_vce.dat holds five instants of C1 E1 C2 E C3 C3S C4 N4, written
# out from these values:
#   0 us  all 0 V
#   1 us  1.0 0.3 1.0 0.2 1.1 1.2 3.0 0.05   VCE 0.7 0.8 0.9 1.0 2.95
#   2 us  1.2 0.3 1.2 0.1 1.3 1.45 1.2 0.3   VCE 0.9 1.1 1.2 1.35 0.9
#   3 us  0.1 2.5 0.1 2.0 0.1 0.1 0.1 3.2    every collector below its emitter
#   4 us  1.2 0.35 1.2 0.3 1.21 1.22 1.2 0.3 VCE 0.85 0.9 0.91 0.92 0.9
# Emitter less collector at 3 us (2.4, 1.9, 1.9, 1.9, 3.1) would beat every
# true peak, Q1 against E instead of E1 would give 1.1, and each group's
# peak differs from the others'.
test peaks-1 {the highest collector less emitter of each group} -body {
    rounded [npn::peaks [file join $cases npn_vce.dat]]
} -result {0.9000 1.1000 1.2000 1.3500 2.9500}

test peaks-2 {the figure lines the posts print} -body {
    npn::figure_lines [npn::peaks [file join $cases npn_vce.dat]]
} -result {{vce_q1_v = 0.9000} {vce_q2_v = 1.1000} {vce_q3_v = 1.2000} {vce_q3s_v = 1.3500} {vce_q4_v = 2.9500}}

test peaks-3 {a table of six vectors fails} -body {
    npn::peaks [file join $cases npn_vce_short.dat]
} -returnCodes error -match glob -result {wrdata file *npn_vce_short.dat has 12 columns, not 16 or 9 for 8 vectors}

test peaks-4 {a missing table fails} -body {
    npn::peaks [file join $cases no_such_npn.dat]
} -returnCodes error -match glob -result {wrdata file *no_such_npn.dat is missing}

# The decks write the nets in the order npn::vectors reads them
proc written {deck table} {
    global root
    set channel [open [file join $root benches $deck] r]
    set text [read $channel]
    close $channel
    set lines [lsearch -all -inline -glob [split $text \n] "wrdata $table *"]
    if {[llength $lines] != 1} {
        error "$deck writes $table [llength $lines] times"
    }
    lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end
}

test decks-1 {the wake deck writes wake_npn.dat in the order read} -body {
    expr {[written wake.sp wake_npn.dat] eq [npn::vectors]}
} -result 1

test decks-2 {the ramp deck writes ramp_npn.dat in the order read} -body {
    expr {[written ramp.sp ramp_npn.dat] eq [npn::vectors]}
} -result 1

test decks-3 {the order: Q1's collector and emitter first, N4 last} -body {
    npn::vectors
} -result {v(xdut.c1) v(xdut.xcore.e1) v(xdut.c2) v(xdut.e) v(xdut.c3) v(xdut.c3s) v(xdut.c4) v(xdut.n4)}

# The post scripts as signoff runs them, in a folder of their own
proc run_in {folder script arguments} {
    global root
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD_CORE) 1.2
    set status [catch {exec [info nameofexecutable] [file join $root benches $script] {*}$arguments 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status [lsearch -all -inline -glob [split $output \n] {*vce*}]
}

proc folder_with {name files} {
    global scratch cases
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {from to} $files {
        file copy [file join $cases $from] [file join $folder $to]
    }
    return $folder
}

test wake-1 {wake_post -npn prints the peaks from wake_npn.dat} -body {
    set folder [folder_with wake {wake_settle.dat wake.dat wake_settle_parts.dat wake_parts.dat npn_vce.dat wake_npn.dat}]
    run_in $folder wake_post.tcl -npn
} -result {0 {{vce_q1_v = 0.9000} {vce_q2_v = 1.1000} {vce_q3_v = 1.2000} {vce_q3s_v = 1.3500} {vce_q4_v = 2.9500}}}

test wake-2 {wake_post -npn without wake_npn.dat fails} -body {
    set folder [folder_with wake_missing {wake_settle.dat wake.dat wake_settle_parts.dat wake_parts.dat}]
    run_in $folder wake_post.tcl -npn
} -match glob -result {1 {{wake_post: wrdata file *wake_npn.dat is missing}}}

test wake-3 {wake_post without -npn prints no VCE} -body {
    set folder [folder_with wake_plain {wake_settle.dat wake.dat wake_settle_parts.dat wake_parts.dat}]
    run_in $folder wake_post.tcl {}
} -result {0 {}}

test wake-4 {an unknown option fails} -body {
    set folder [folder_with wake_option {wake_settle.dat wake.dat wake_settle_parts.dat wake_parts.dat}]
    run_in $folder wake_post.tcl -vce
} -result {1 {{wake_post: unknown option -vce}}}

test ramp-1 {ramp_post prints the peaks from ramp_npn.dat} -body {
    set folder [folder_with ramp {ramp_glitch.dat ramp.dat npn_vce.dat ramp_npn.dat}]
    run_in $folder ramp_post.tcl {}
} -result {0 {{vce_q1_v = 0.9000} {vce_q2_v = 1.1000} {vce_q3_v = 1.2000} {vce_q3s_v = 1.3500} {vce_q4_v = 2.9500}}}

test ramp-2 {ramp_post without ramp_npn.dat fails} -body {
    set folder [folder_with ramp_missing {ramp_glitch.dat ramp.dat}]
    run_in $folder ramp_post.tcl {}
} -match glob -result {1 {{ramp_post: wrdata file *ramp_npn.dat is missing}}}

file delete -force $scratch
cleanupTests
