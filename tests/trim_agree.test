# Tests of the figure of benches/trim_agree.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches trim_agree.tcl]

test higher_transient {a transient 50 uV above the operating point is +0.05 mV} -body {
    format %.4f [trim_agree::agreement_mv 1.200000 1.200050]
} -result 0.0500

test lower_transient {a transient 120 uV below is -0.12 mV, outside the row} -body {
    format %.4f [trim_agree::agreement_mv 1.200100 1.199980]
} -result -0.1200

cleanupTests
