# Supply rejection of VREF into 5 pF at trim codes 0, 16 and 31

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval psrr {
    variable codes {0 16 31}
    variable frequencies {1k 100k 1meg}
}

proc psrr::main {arguments} {
    variable codes
    variable frequencies
    set options [trim::options $arguments]

    set folder [file join [trim::environment SIGNOFF_DIR] psrr]
    set typical [trim::settings $folder {*}$options temp 27 vdda 3.3]

    # The operating point is printed before the AC analysis, so a run that
    # lands in a dead state is seen as one.
    set worst {}
    foreach code $codes {
        # DC sweeps from the typical table to the corner, at this code
        set settings [dict replace $typical stem [format "psrr_code%02d" $code]]
        set settings [trim::sweep $settings $code vdda [trim::environment SIGNOFF_VDD 3.3]]
        set settings [trim::sweep $settings $code temp [trim::environment SIGNOFF_TEMP 27]]

        set lines [list "op" \
                "let vref_sim = v(vref)" \
                "let drop_v = v(vdda) - v(xdut.load1)" \
                "let iq_ua = -i(vvdda) * 1e6" \
                "print vref_sim drop_v iq_ua" \
                "ac dec 20 100 10meg"]
        foreach frequency $frequencies {
            lappend lines "meas ac gain_$frequency find vdb(vref) at=$frequency"
        }
        set run [trim::run_tried [dict merge $settings [dict create analysis ac control [join $lines \n]]] $code]
        set figures [ngspice::figures [dict get $run output]]
        set vref [operating_point::check_working [ngspice::figure $figures vref_sim] \
                [ngspice::figure $figures drop_v] [dict get $run deck]]
        puts [format "vref_code%02d = %.6f" $code $vref]
        puts [format "iq_code%02d_ua = %.3f" $code [ngspice::figure $figures iq_ua]]
        foreach frequency $frequencies {
            set rejection [expr {-[ngspice::figure $figures gain_$frequency]}]
            puts [format "psrr_%s_code%02d_db = %.2f" $frequency $code $rejection]
            if {![dict exists $worst $frequency] || $rejection < [dict get $worst $frequency]} {
                dict set worst $frequency $rejection
            }
        }
    }
    puts [format "psrr_db = %.2f" [dict get $worst 1k]]
    puts [format "psrr_100k_db = %.2f" [dict get $worst 100k]]
    puts [format "psrr_1meg_db = %.2f" [dict get $worst 1meg]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {psrr::main $argv} message]} {
        puts stderr "psrr: $message"
        exit 1
    }
}
