# Trimmed VREF from the operating point against a settled transient at the same code

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval trim_agree {}

# difference of the transient from the operating point, in mV
proc trim_agree::agreement_mv {dc transient} {
    return [expr {($transient - $dc) * 1e3}]
}

proc trim_agree::main {arguments} {
    set options [trim::options $arguments]
    set folder [file join [trim::environment SIGNOFF_DIR] trim_agree]

    # code from the operating-point search at 27 C and 3.3 V
    set settings [trim::settings $folder {*}$options analysis op temp 27 vdda 3.3]
    set result [trim::search $settings]
    set code [dict get $result code]
    set dc [dict get $result value]

    # one transient from a supply ramp, clock stopped, at that code
    set transient [trim::simulate [dict replace $settings analysis tran stem trim_agree_tran] $code]

    puts "code = $code"
    puts [format "vref_dc = %.6f" $dc]
    puts [format "vref_tran = %.6f" $transient]
    puts [format "agreement_mv = %.4f" [agreement_mv $dc $transient]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_agree::main $argv} message]} {
        puts stderr "trim_agree: $message"
        exit 1
    }
}
