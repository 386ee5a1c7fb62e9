# Tests of scripts/loop_gain.tcl and benches/loop_post.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [file join $root benches loop_post.tcl]
source [file join $root scripts loop_gain.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        incurveref_loop_gain_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a case deck once in its own scratch folder and returns the folder
proc run_case {name} {
    global cases scratch
    set folder [file join $scratch $name]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        file copy [file join $cases $name.sp] $folder
        ngspice::run [file join $folder $name.sp]
    }
    return $folder
}

proc measure_case {name} {
    loop_gain::measure [run_case $name] y
}

# A folder of tables for one break, copied from a case or from tests/cases
proc break_folder {name tables} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    dict for {table source} $tables {
        file copy -force $source [file join $folder $table]
    }
    return $folder
}

# Tv, Ti and frequencies of a case, for the deliberately wrong combinations
proc ratios {name} {
    set folder [run_case $name]
    set voltages [loop_gain::read_pair [file join $folder loop_voltage.dat] {v(y) v(inj)}]
    set currents [loop_gain::read_pair [file join $folder loop_current.dat] {i(vinj) i(vsense)}]
    dict create frequencies [dict get $voltages frequencies] \
            tv [loop_gain::voltage_ratio [dict get $voltages first] [dict get $voltages second]] \
            ti [loop_gain::current_ratio [dict get $currents first] [dict get $currents second]]
}

proc scaled {factor values} {
    lmap z $values {loop_gain::times [list $factor 0.0] $z}
}

proc inverted {values} {
    lmap z $values {loop_gain::over {1.0 0.0} $z}
}

# Known answers.
#
# One-pole loop: T(s) = a0 / (1 + s / w1), a0 = 1000, f1 = 1 kHz.
#   |T| = 1 at fu = f1 sqrt(a0^2 - 1) = 999.9995 kHz
#   phase margin = 180 - atan(sqrt(a0^2 - 1)) = 90.0573 degrees
#   gain at 1 Hz = 20 log10(a0 / sqrt(1 + (1 Hz / f1)^2)) = 59.999996 dB
#   the phase never reaches 180 degrees, so there is no gain margin
#
# Two-pole loop with a third pole: T(s) = a0 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)),
# f1 = 1 kHz, f2 = 1 MHz, f3 = 3 MHz, a0 set for |T| = 1 at fu = 500 kHz:
#   a0 = sqrt((1 + (fu/f1)^2)(1 + (fu/f2)^2)(1 + (fu/f3)^2)) = 566.729, 55.0675 dB
#   phase margin = 180 - atan(500) - atan(0.5) - atan(1/6) = 54.0872 degrees
#   the three atan add to 180 degrees where tan sum = tan product, at
#   f180 = sqrt(f1 f2 + f1 f3 + f2 f3) = 1.733205 MHz
#   gain margin = 20 log10(sqrt((1 + (f180/f1)^2)(1 + (f180/f2)^2)(1 + (f180/f3)^2)) / a0)
#               = 16.9853 dB
set one_pole {dc_gain_db 59.999996 unity_hz 999999.5 phase_margin_deg 90.0573 gain_margin_db none}
set two_pole {dc_gain_db 55.06751 unity_hz 500000.0 phase_margin_deg 54.0872 gain_margin_db 16.9853}

# Tolerances sit well inside the change that a flipped sign, a factor of 2
# or a mixed-up pair of runs makes, which the wrong combinations below show
set tolerance {dc_gain_db 0.01 unity_hz 5e-4 phase_margin_deg 0.05 gain_margin_db 0.02}

# Figures of a result that miss the known answer, empty when all hit
proc misses {result expected} {
    global tolerance
    set missed {}
    dict for {name value} $expected {
        if {$value eq "none"} {
            if {[dict exists $result $name]} {
                lappend missed $name
            }
            continue
        }
        if {![dict exists $result $name]} {
            lappend missed $name
            continue
        }
        set error [expr {abs([dict get $result $name] - $value)}]
        if {$name eq "unity_hz"} {
            set error [expr {$error / $value}]
        }
        if {$error > [dict get $tolerance $name]} {
            lappend missed $name
        }
    }
    return $missed
}

# A wrong combination must fail or miss, never pass
proc verdict {expected script} {
    if {[catch {uplevel 1 $script} result]} {
        return "fails: $result"
    }
    set missed [misses $result $expected]
    if {[llength $missed]} {
        return "misses [join $missed {, }]"
    }
    return "passes"
}

# known answers
test known-1 {one-pole loop broken at the stiff node} -body {
    misses [measure_case loop_one_pole_stiff] $one_pole
} -result {}

test known-2 {one-pole loop broken at the high-impedance node} -body {
    misses [measure_case loop_one_pole_high] $one_pole
} -result {}

test known-3 {two-pole loop broken at the stiff node} -body {
    misses [measure_case loop_two_pole_stiff] $two_pole
} -result {}

test known-4 {two-pole loop broken at the high-impedance node} -body {
    misses [measure_case loop_two_pole_high] $two_pole
} -result {}

test known-5 {the 180-degree crossing of the two-pole loop is at f180} -body {
    set result [measure_case loop_two_pole_high]
    expr {abs([dict get $result phase_crossing_hz] / 1.733205e6 - 1) < 5e-4}
} -result 1

# deliberately wrong combinations
test wrong-1 {a flipped current ratio fails at the high-impedance node} -body {
    set case [ratios loop_two_pole_high]
    verdict $two_pole {
        loop_gain::margins [dict get $case frequencies] \
                [loop_gain::combined [dict get $case tv] [scaled -1 [dict get $case ti]]]
    }
} -match glob -result {fails: * which is not negative feedback}

test wrong-2 {a flipped current ratio fails for the one-pole loop too} -body {
    set case [ratios loop_one_pole_high]
    verdict $one_pole {
        loop_gain::margins [dict get $case frequencies] \
                [loop_gain::combined [dict get $case tv] [scaled -1 [dict get $case ti]]]
    }
} -match glob -result {fails: * which is not negative feedback}

# At the stiff node Ti is large and T stays close to Tv, so a flipped sign
# moves the figures by less than a degree. The tolerances still catch it.
test wrong-3 {a flipped current ratio at the stiff node misses the two-pole answer} -body {
    set case [ratios loop_two_pole_stiff]
    verdict $two_pole {
        loop_gain::margins [dict get $case frequencies] \
                [loop_gain::combined [dict get $case tv] [scaled -1 [dict get $case ti]]]
    }
} -result {misses unity_hz, phase_margin_deg, gain_margin_db}

test wrong-4 {a flipped current ratio at the stiff node misses the one-pole answer} -body {
    set case [ratios loop_one_pole_stiff]
    verdict $one_pole {
        loop_gain::margins [dict get $case frequencies] \
                [loop_gain::combined [dict get $case tv] [scaled -1 [dict get $case ti]]]
    }
} -result {misses dc_gain_db, unity_hz, phase_margin_deg}

# T is symmetric in Tv and Ti, so exchanging the two ratios is harmless. The
# exchange that hurts takes each ratio from the other run: the sides of VINJ
# then carry equal voltages and VSENSE carries the current of VINJ.
test wrong-5 {Tv and Ti exchanged give the same loop gain} -body {
    set case [ratios loop_two_pole_high]
    expr {[loop_gain::margins [dict get $case frequencies] \
                   [loop_gain::combined [dict get $case ti] [dict get $case tv]]]
            eq [measure_case loop_two_pole_high]}
} -result 1

test wrong-6 {ratios taken from the other run fail or miss} -body {
    set case [run_case loop_two_pole_high]
    set folder [break_folder other_runs [list \
            loop_voltage.dat [file join $case loop_current_run_voltages.dat] \
            loop_current.dat [file join $case loop_voltage_run_currents.dat] \
            loop_op.dat [file join $case loop_op.dat]]]
    verdict $two_pole {loop_gain::measure $folder y}
} -match regexp -result {^(fails|misses)}

test wrong-7 {driving and load sides exchanged fail} -body {
    set case [ratios loop_two_pole_high]
    verdict $two_pole {
        loop_gain::margins [dict get $case frequencies] \
                [loop_gain::combined [inverted [dict get $case tv]] [inverted [dict get $case ti]]]
    }
} -match glob -result {fails: loop gain never crosses unity *}

test wrong-8 {twice the loop gain misses at either node} -body {
    lmap name {loop_two_pole_stiff loop_two_pole_high} {
        set case [ratios $name]
        verdict $two_pole {
            loop_gain::margins [dict get $case frequencies] \
                    [scaled 2 [loop_gain::combined [dict get $case tv] [dict get $case ti]]]
        }
    }
} -result {{misses dc_gain_db, unity_hz, phase_margin_deg, gain_margin_db} {misses dc_gain_db, unity_hz, phase_margin_deg, gain_margin_db}}

test wrong-9 {half the loop gain misses the one-pole answer} -body {
    set case [ratios loop_one_pole_high]
    verdict $one_pole {
        loop_gain::margins [dict get $case frequencies] \
                [scaled 0.5 [loop_gain::combined [dict get $case tv] [dict get $case ti]]]
    }
} -match glob -result {misses dc_gain_db, unity_hz*}

test wrong-10 {twice the voltage ratio alone misses at either node} -body {
    lmap name {loop_two_pole_stiff loop_two_pole_high} {
        set case [ratios $name]
        verdict $two_pole {
            loop_gain::margins [dict get $case frequencies] \
                    [loop_gain::combined [scaled 2 [dict get $case tv]] [dict get $case ti]]
        }
    }
} -match glob -result {{misses dc_gain_db*} {misses dc_gain_db*}}

test wrong-11 {one injection alone misses at one of the two nodes} -body {
    set stiff [ratios loop_two_pole_stiff]
    set high [ratios loop_two_pole_high]
    lmap result [list \
            [verdict $two_pole {loop_gain::margins [dict get $high frequencies] [dict get $high tv]}] \
            [verdict $two_pole {loop_gain::margins [dict get $stiff frequencies] [dict get $stiff ti]}]] {
        string match passes $result
    }
} -result {0 0}

# crossing order
# Value at a frequency of knots {decade value}, straight in log frequency
proc knot_value {knots frequency} {
    set decade [expr {log10($frequency)}]
    foreach knot [lrange $knots 0 end-1] next [lrange $knots 1 end] {
        lassign $knot x0 y0
        lassign $next x1 y1
        if {$decade <= $x1 + 1e-9} {
            break
        }
    }
    expr {$y0 + ($decade - $x0) / double($x1 - $x0) * ($y1 - $y0)}
}

# Loop gain from gain knots in dB and phase knots in degrees, sampled 20
# times a decade from 1 Hz to 10 MHz, so that every knot is a sample
proc synthetic {gain_knots phase_knots} {
    set frequencies {}
    set gains {}
    for {set step 0} {$step <= 140} {incr step} {
        set frequency [expr {10.0 ** ($step / 20.0)}]
        set magnitude [expr {10.0 ** ([knot_value $gain_knots $frequency] / 20.0)}]
        set phase [expr {[knot_value $phase_knots $frequency] * acos(-1.0) / 180.0}]
        lappend frequencies $frequency
        lappend gains [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    list $frequencies $gains
}

proc rounded {result args} {
    lmap name $args {format %.5g [dict get $result $name]}
}

# The gain crosses unity at 3.1623 kHz, at 31.623 kHz (rising) and at
# 316.23 kHz. The phase gives margins of 60, 80 and 30 degrees there, or 30,
# 80 and 60, and the 30 degrees must be reported in both orders.
set three_crossings {{0 60} {3 20} {4 -20} {5 20} {6 -20} {7 -60}}

test order-1 {the smallest phase margin is reported when it comes last} -body {
    set loop [synthetic $three_crossings {{0 0} {3.5 -120} {4.5 -100} {5.5 -150} {7 -170}}]
    rounded [loop_gain::margins {*}$loop] phase_margin_deg unity_hz
} -result {30 3.1623e+05}

test order-2 {the smallest phase margin is reported when it comes first} -body {
    set loop [synthetic $three_crossings {{0 0} {3.5 -150} {4.5 -100} {5.5 -120} {7 -170}}]
    rounded [loop_gain::margins {*}$loop] phase_margin_deg unity_hz
} -result {30 3162.3}

# The phase crosses 180 degrees at 10 kHz, 100 kHz (back up) and 1 MHz,
# after a single unity crossing at 100 Hz with 80 degrees of margin
set three_phase_crossings {{0 -10} {2 -100} {4.5 -200} {5.5 -160} {6.5 -200} {7 -200}}

test order-3 {the smallest gain margin is reported when it comes first} -body {
    set loop [synthetic {{0 40} {4 -40} {7 -100}} $three_phase_crossings]
    rounded [loop_gain::margins {*}$loop] gain_margin_db phase_crossing_hz phase_margin_deg unity_hz
} -result {40 10000 80 100}

test order-4 {the smallest gain margin is reported when it comes last} -body {
    set loop [synthetic {{0 40} {4 -40} {5 -60} {6 -20} {7 -40}} $three_phase_crossings]
    rounded [loop_gain::margins {*}$loop] gain_margin_db phase_crossing_hz
} -result {20 1e+06}

# failures
test fail-1 {a missing table fails} -body {
    set case [run_case loop_two_pole_stiff]
    loop_gain::measure [break_folder no_voltage_table [list \
            loop_current.dat [file join $case loop_current.dat] \
            loop_op.dat [file join $case loop_op.dat]]] y
} -returnCodes error -result "wrdata file [file join $scratch no_voltage_table loop_voltage.dat] is missing"

test fail-2 {a missing operating point table fails} -body {
    set case [run_case loop_two_pole_stiff]
    loop_gain::measure [break_folder no_op_table [list \
            loop_voltage.dat [file join $case loop_voltage.dat] \
            loop_current.dat [file join $case loop_current.dat]]] y
} -returnCodes error -result "wrdata file [file join $scratch no_op_table loop_op.dat] is missing"

test fail-3 {a garbled table fails} -body {
    loop_gain::read_pair [file join $cases loop_garbled.dat] {v(y) v(inj)}
} -returnCodes error -match glob -result {wrdata file *loop_garbled.dat, line 5: not a row of numbers}

test fail-4 {a nan in a table fails} -body {
    loop_gain::read_pair [file join $cases loop_nan.dat] {v(y) v(inj)}
} -returnCodes error -match glob -result {wrdata file *loop_nan.dat, line 4: not a row of numbers}

test fail-5 {a table without vector names fails} -body {
    loop_gain::read_pair [file join $cases loop_no_names.dat] {v(y) v(inj)}
} -returnCodes error -match glob -result {wrdata file *loop_no_names.dat has no vector names (set wr_vecnames)}

test fail-6 {columns in the other order fail} -body {
    loop_gain::read_pair [file join $cases loop_swapped_names.dat] {v(y) v(inj)}
} -returnCodes error -match glob -result {wrdata file *loop_swapped_names.dat names "frequency v(inj) v(inj) v(y) v(y)", expected "frequency v(y) v(y) v(inj) v(inj)"}

test fail-7 {a zero voltage on the load side fails} -body {
    set table [loop_gain::read_pair [file join $cases loop_zero_load.dat] {v(y) v(inj)}]
    loop_gain::voltage_ratio [dict get $table first] [dict get $table second]
} -returnCodes error -result {division by a zero complex value}

test fail-8 {tables of different sweeps fail} -body {
    set case [run_case loop_two_pole_stiff]
    set folder [break_folder short_sweep [list \
            loop_voltage.dat [file join $case loop_voltage.dat] \
            loop_op.dat [file join $case loop_op.dat]]]
    set lines [split [string trim [read_text [file join $case loop_current.dat]]] \n]
    set channel [open [file join $folder loop_current.dat] w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    loop_gain::measure $folder y
} -returnCodes error -match glob -result {*loop_voltage.dat and *loop_current.dat hold different frequencies}

test fail-9 {a loop whose gain stays below unity fails} -body {
    measure_case loop_below_unity
} -returnCodes error -result {loop gain never crosses unity between 1.0 and 100000000.0 Hz}

test fail-10 {the peak gain of that loop is its gain at DC, 20 log10(0.5)} -body {
    format %.3f [loop_gain::peak_gain_db [lindex [loop_gain::loop_gain [run_case loop_below_unity] y] 1]]
} -result -6.021

test fail-11 {a loop whose gain stays above unity in the sweep fails} -body {
    loop_gain::margins {*}[synthetic {{0 40} {7 10}} {{0 0} {7 -90}}]
} -returnCodes error -result {loop gain never crosses unity between 1.0 and 10000000.0 Hz}

test fail-12 {a loop gain that is not finite fails} -body {
    loop_gain::margins {1 10 100} {{100 0} {Inf 0} {0.1 -0.1}}
} -returnCodes error -result {loop gain is not finite at 10 Hz}

test fail-13 {positive feedback at low frequency fails} -body {
    loop_gain::margins {*}[synthetic {{0 40} {4 -40}} {{0 180} {4 90}}]
} -returnCodes error -result {loop gain is 40.0 dB at 180 degrees at 1.0 Hz, the lowest frequency, which is not negative feedback}

test fail-14 {a loop without a 180-degree crossing has no gain margin} -body {
    dict exists [measure_case loop_one_pole_stiff] gain_margin_db
} -result 0

# The one-pole loop's sweep ends at 100 MHz, two decades above unity, where
# |T| = 1000 / sqrt(1 + (1e8 / 1e3)^2) = 0.01, so the bound is 40 dB.
test bound-1 {a one-pole loop swept two decades past unity bounds its gain margin by the loss at the end} -body {
    format %.2f [dict get [measure_case loop_one_pole_stiff] gain_margin_bound_db]
} -result 40.00

test bound-2 {a sweep that ends one decade past unity gives no bound} -body {
    dict exists [loop_gain::margins {*}[synthetic {{0 60} {7 -10}} {{0 0} {7 -90}}]] gain_margin_bound_db
} -result 0

test bound-3 {a loop with a 180-degree crossing gets its margin, not a bound} -body {
    set result [loop_gain::margins {*}[synthetic {{0 40} {7 -100}} {{0 0} {7 -270}}]]
    list [dict exists $result gain_margin_db] [dict exists $result gain_margin_bound_db]
} -result {1 0}

# operating points of the two runs
test op-1 {runs at one operating point pass} -body {
    loop_gain::check_operating_points [file join $cases loop_op_same.dat]
} -result {}

test op-2 {runs at operating points 82 uV apart fail} -body {
    loop_gain::check_operating_points [file join $cases loop_op_shifted.dat]
} -returnCodes error -match glob -result {run 1 in *loop_op_shifted.dat has another operating point: vref_op is 1.2013354858, not 1.2012537679}

test op-3 {a table with a third run fails} -body {
    loop_gain::check_operating_points [file join $cases loop_op_three_rows.dat]
} -returnCodes error -match glob -result {wrdata file *loop_op_three_rows.dat must hold one row for each of the 2 runs}

test op-4 {a good break with shifted operating points fails} -body {
    set case [run_case loop_two_pole_stiff]
    loop_gain::measure [break_folder shifted [list \
            loop_voltage.dat [file join $case loop_voltage.dat] \
            loop_current.dat [file join $case loop_current.dat] \
            loop_op.dat [file join $cases loop_op_shifted.dat]]] y
} -returnCodes error -match glob -result {run 1 in * has another operating point: *}

# the post script as signoff runs it
proc run_post {folder args} {
    global post
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status [catch {exec [info nameofexecutable] $post {*}$args 2>@1} output options]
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

test script-1 {figures of the tables in SIGNOFF_DIR} -body {
    run_post [run_case loop_two_pole_stiff] -driver y -nodes {}
} -result {0 {phase_margin_deg = 54.087
gain_margin_db = 16.986
unity_khz = 499.992
dc_gain_db = 55.068}}

test script-2 {a folder given on the command line} -body {
    run_post "" -driver y -nodes {} [run_case loop_two_pole_high]
} -result {0 {phase_margin_deg = 54.087
gain_margin_db = 16.986
unity_khz = 499.992
dc_gain_db = 55.068}}

test script-3 {no 180-degree crossing two decades past unity prints the loss at the end as the gain margin} -body {
    run_post [run_case loop_one_pole_high] -driver y -nodes {}
} -result {0 {phase_margin_deg = 90.057
the phase stays short of 180 degrees in the whole sweep; the gain margin printed is the loss at its end
gain_margin_db = 40.000
unity_khz = 999.999
dc_gain_db = 60.000}}

test script-4 {the macro's driving node is the default} -body {
    run_post [run_case loop_two_pole_stiff]
} -match glob -result {1 {loop_post: wrdata file *loop_voltage.dat names "frequency v(y) v(y) v(inj) v(inj)", expected "frequency v(xdut.amp_out) v(xdut.amp_out) v(inj) v(inj)"}}

test script-5 {missing tables fail} -body {
    run_post $scratch -driver y -nodes {}
} -result [list 1 "loop_post: wrdata file [file join $scratch loop_voltage.dat] is missing"]

test script-6 {no SIGNOFF_DIR and no folder fail} -body {
    run_post ""
} -result {1 {loop_post: SIGNOFF_DIR is not set and no input was given}}

# load-node capacitance
proc rc_node {conductance capacitance frequencies} {
    set twopi [expr {2.0 * acos(-1.0)}]
    lmap f $frequencies {
        loop_gain::over {1.0 0.0} [list $conductance [expr {$twopi * $f * $capacitance}]]
    }
}

test node-1 {a 4 uS, 150 fF node gives back 150 fF} -body {
    set frequencies {1e6 1e7 1e8}
    format %.4g [expr {1e15 * [loop_gain::node_capacitance $frequencies \
            [rc_node 4e-6 150e-15 $frequencies] 1e7]}]
} -result 150

test node-2 {the conductance does not enter, whatever its size} -body {
    set frequencies {1e6 1e7}
    format %.4g [expr {1e15 * [loop_gain::node_capacitance $frequencies \
            [rc_node 1e-3 80e-15 $frequencies] 1e6]}]
} -result 80

test node-3 {a frequency outside the sweep fails} -body {
    loop_gain::node_capacitance {1e6 1e7} [rc_node 4e-6 1e-13 {1e6 1e7}] 3e6
} -returnCodes error -result {no point at 3e6 Hz in the sweep}

test node-4 {an RC node simulated by ngspice and driven as the loop bench drives the load nodes} -body {
    set folder [run_case load_node_rc]
    set first [loop_gain::node_capacitance_table [file join $folder n1_node.dat] n1 n2 1e7]
    set second [loop_gain::node_capacitance_table [file join $folder n2_node.dat] n2 n1 1e7]
    list [format %.4g [expr {$first * 1e15}]] [format %.4g [expr {$second * 1e15}]]
} -result {220 95}

test node-5 {the post script prints the capacitance of both nodes after the loop figures} -body {
    set loop [run_case loop_two_pole_stiff]
    set nodes [run_case load_node_rc]
    set folder [break_folder with_nodes [list \
            loop_voltage.dat [file join $loop loop_voltage.dat] \
            loop_current.dat [file join $loop loop_current.dat] \
            loop_op.dat [file join $loop loop_op.dat] \
            n1_node.dat [file join $nodes n1_node.dat] \
            n2_node.dat [file join $nodes n2_node.dat] \
            load_op.dat [file join $nodes load_op.dat]]]
    run_post $folder -driver y -nodes {{n1 n2} {n2 n1}}
} -result {0 {phase_margin_deg = 54.087
gain_margin_db = 16.986
unity_khz = 499.992
dc_gain_db = 55.068
n1_cap_ff = 220.00
n2_cap_ff = 95.00}}

test node-6 {the macro's load nodes are the default, and their tables must be there} -body {
    set loop [run_case loop_two_pole_stiff]
    set folder [break_folder without_nodes [list \
            loop_voltage.dat [file join $loop loop_voltage.dat] \
            loop_current.dat [file join $loop loop_current.dat] \
            loop_op.dat [file join $loop loop_op.dat]]]
    lindex [run_post $folder -driver y] 0
} -result 1

# the loop bench itself
test deck-1 {the loop bench breaks the loop and writes the tables that loop_post reads} -body {
    set deck [read_text [file join $root benches loop.tcl]]
    lmap pattern {
        {VINJ xdut\.amp_out inj DC 0 AC 1$}
        {^VSENSE inj VREF DC 0$}
        {^IINJ 0 inj DC 0 AC 0$}
        {dut_params rw_vref=1e15 }
        {set wr_singlescale$}
        {^set wr_vecnames$}
        {^option keepopinfo$}
        {^wrdata loop_voltage\.dat v\(xdut\.amp_out\) v\(inj\)$}
        {^alter vinj acmag=0$}
        {^alter iinj acmag=1$}
        {^wrdata loop_current\.dat i\(vinj\) i\(vsense\)$}
        {^wrdata loop_op\.dat run vref_op supply_op$}
    } {regexp -line -- $pattern $deck}
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test deck-2 {the loop bench probes both load nodes and checks its operating point} -body {
    set deck [read_text [file join $root benches loop.tcl]]
    lmap pattern {
        {^ILOAD1 0 xdut\.load1 DC 0 AC 0}
        {^ILOAD2 0 xdut\.load2 DC 0 AC 0}
        {^wrdata load1_node\.dat v\(xdut\.load1\) v\(xdut\.load2\)$}
        {^wrdata load2_node\.dat v\(xdut\.load2\) v\(xdut\.load1\)$}
        {^wrdata load_op\.dat run vref_op supply_op}
        {trim::run_tried }
        {operating_point::check_working }
    } {regexp -line -- $pattern $deck}
} -result {1 1 1 1 1 1 1}

file delete -force $scratch
cleanupTests
