# Tests of scripts/operating_point.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts operating_point.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_operating_point_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_table {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc nodeset_value {text name} {
    if {![regexp -line "^\\.nodeset v\\($name\\)=(\\S+)$" $text -> value]} {
        return missing
    }
    return $value
}

# tables
test table-1 {hints file and print-all lines read alike, names in lower case} -body {
    set path [write_table both.txt "# a comment\nxdut.vb 0.98\nXDUT.XAMP.A1 = 2.45\n"]
    operating_point::read_table $path
} -result {xdut.vb 0.98 xdut.xamp.a1 2.45}

test table-2 {device, core, sequencer and bench nodes are left out} -body {
    set path [write_table filtered.txt [join {
        "xdut.xcore.e1 = 0.40"
        "xdut.xseq.ready_q = 1.2"
        "xdut.xamp.xrs1.dt = 0"
        "n.xdut.xamp.xmfl.nsg13_hv_nmos#bi = 0.1"
        "vref = 1.2"
        "xdut.load1 = 2.27"} \n]]
    operating_point::read_table $path
} -result {xdut.load1 2.27}

test table-3 {a value that is not a voltage fails} -body {
    operating_point::read_table [write_table bad.txt "xdut.vb nan\n"]
} -returnCodes error -match glob -result {*line 1: "nan" is not a voltage}

test table-4 {a missing table fails} -body {
    operating_point::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {node table * is missing}

test table-5 {a table with no node of the macro fails} -body {
    operating_point::read_table [write_table empty.txt "vref = 1.2\n"]
} -returnCodes error -match glob -result {node table * holds no node of the macro}

# hints
set table [dict create xdut.vb 0.98 xdut.load1 2.3 xdut.t0 3.3 xdut.tb0 0 \
        xdut.t1 0 xdut.tb1 3.3 xdut.xlt0.inb 0 xdut.xlt0.latch_a 0 xdut.xlt0.latch_b 3.3 \
        xdut.xlt4.inb 1.2 xdut.xlt4.latch_a 3.3 xdut.xlt4.latch_b 0]

test hints-1 {a node above half the supply keeps its distance from VDDA, one below stays} -body {
    set text [operating_point::hints $table -code 1 -vdd 3.0 -table_vdd 3.3]
    list [nodeset_value $text xdut.load1] [nodeset_value $text xdut.vb]
} -result {2 0.98}

test hints-2 {code 18 sets bits 4 and 1, clears bit 0, whatever the table held} -body {
    set text [operating_point::hints $table -code 18 -vdd 3.6 -vdd_core 1.32]
    lmap name {xdut.t0 xdut.tb0 xdut.t1 xdut.tb1 xdut.xlt0.inb xdut.xlt0.latch_a xdut.xlt0.latch_b
            xdut.xlt4.inb xdut.xlt4.latch_a xdut.xlt4.latch_b} {nodeset_value $text $name}
} -result {0 3.6 3.6 0 1.32 3.6 0 0 0 3.6}

test hints-3 {one nodeset line per node} -body {
    llength [split [operating_point::hints $table] \n]
} -result 12

test hints-4 {a code outside 0 to 31 fails} -body {
    operating_point::hints $table -code 32
} -returnCodes error -result {trim code "32" is outside 0 to 31}

test hints-5 {a supply that is not a positive number fails} -body {
    operating_point::hints $table -vdd 0
} -returnCodes error -result {-vdd "0" is not a positive number}

test hints-6 {an unknown option fails} -body {
    operating_point::hints $table -temperature 27
} -returnCodes error -result {unknown option "-temperature"}

file delete -force $scratch
test working-1 {the working state passes and gives its VREF back} -body {
    operating_point::check_working 1.2013 1.02 a.sp
} -result 1.2013

test working-2 {a state with no load drop fails and names its deck} -body {
    operating_point::check_working 1.2013 0.05 dead.sp
} -returnCodes error -result {operating point in dead.sp is not the working one: VREF 1.2013 V, load drop 0.050 V}

test working-3 {VREF at half its value fails} -body {
    operating_point::check_working 0.6 1.0 low.sp
} -returnCodes error -match glob -result {*VREF 0.6000 V*}

cleanupTests
