# Reference loop gain by two injections at code 16, and the load-node capacitance

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join $trim::root benches loop_post.tcl]

namespace eval loop {
    variable code 16

    # The output wire is opened and the loop closed again through the
    # injection sources, between the output stage and the VREF net.
    variable extra {VINJ xdut.amp_out inj DC 0 AC 1
VSENSE inj VREF DC 0
IINJ 0 inj DC 0 AC 0
ILOAD1 0 xdut.load1 DC 0 AC 0
ILOAD2 0 xdut.load2 DC 0 AC 0}

    # Each AC run solves its own operating point, so every one is written
    # out and must agree.
    variable control {set wr_singlescale
set wr_vecnames
option keepopinfo
op
let vref_sim = v(vref)
let drop_v = v(vdda) - v(xdut.load1)
let iq_ua = -i(vvdda) * 1e6
print vref_sim drop_v iq_ua
ac dec 40 0.1 10g
wrdata loop_voltage.dat v(xdut.amp_out) v(inj)
setplot previous
set voltage_run = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 10g
wrdata loop_current.dat i(vinj) i(vsense)
setplot previous
set current_run = $curplot
alter iinj acmag=0
alter iload1 acmag=1
ac dec 10 1meg 100meg
wrdata load1_node.dat v(xdut.load1) v(xdut.load2)
setplot previous
set load1_run = $curplot
alter iload1 acmag=0
alter iload2 acmag=1
ac dec 10 1meg 100meg
wrdata load2_node.dat v(xdut.load2) v(xdut.load1)
setplot previous
set load2_run = $curplot
setplot new
let run = vector(2)
let vref_op = vector(2)
let supply_op = vector(2)
let vref_op[0] = {$voltage_run}.v(vref)
let vref_op[1] = {$current_run}.v(vref)
let supply_op[0] = {$voltage_run}.i(vvdda)
let supply_op[1] = {$current_run}.i(vvdda)
wrdata loop_op.dat run vref_op supply_op
let vref_op[0] = {$load1_run}.v(vref)
let vref_op[1] = {$load2_run}.v(vref)
let supply_op[0] = {$load1_run}.i(vvdda)
let supply_op[1] = {$load2_run}.i(vvdda)
wrdata load_op.dat run vref_op supply_op}
}

proc loop::main {arguments} {
    variable code
    variable extra
    variable control
    set options [trim::options $arguments]
    set folder [file join [trim::environment SIGNOFF_DIR] loop]
    set cload [trim::environment SIGNOFF_CLOAD 5p]

    # DC sweeps from the typical table to the corner
    set settings [trim::settings $folder {*}$options temp 27 vdda 3.3 stem loop]
    set settings [trim::sweep $settings $code vdda [trim::environment SIGNOFF_VDD 3.3]]
    set settings [trim::sweep $settings $code temp [trim::environment SIGNOFF_TEMP 27]]

    # VDDA carries no AC here, because a supply excitation would add to the
    # injection and bend the measured loop near crossover.
    set settings [dict merge $settings [dict create analysis loop control $control \
            dut_params rw_vref=1e15 cload $cload extra $extra]]
    set run [trim::run_tried $settings $code]
    set figures [ngspice::figures [dict get $run output]]
    set vref [operating_point::check_working [ngspice::figure $figures vref_sim] \
            [ngspice::figure $figures drop_v] [dict get $run deck]]
    puts [format "vref_op = %.6f" $vref]
    puts [format "iq_op_ua = %.3f" [ngspice::figure $figures iq_ua]]
    loop_post::report [file dirname [dict get $run deck]] xdut.amp_out \
            {{xdut.load1 xdut.load2} {xdut.load2 xdut.load1}}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $argv} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
