# Production trim: the code whose VREF is closest to 1.200 V at 27 C and 3.3 V

package require Tcl 8.6

namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 1.200
    variable centre 16
    variable hints [file join $root benches op_hints_tt.txt]
}
source [file join $trim::root scripts ngspice_read.tcl]
source [file join $trim::root scripts trim_search.tcl]
source [file join $trim::root scripts operating_point.tcl]

namespace eval trim {
    # Testbench deck. Every @NAME@ token is filled in for each simulation,
    # and only the source values change between codes and temperatures, so a
    # mismatch sample draws the same devices in every run.
    variable deck_template {incurveref VREF at one trim code
.include "@HEADER@"
@NETLIST@
.temp @TEMP@

* supplies
Vvdda VDDA 0 @VDDA_SOURCE@
Vvdd_core VDD_CORE 0 @VDD_CORE_SOURCE@
Vvss VSS 0 DC 0

* controls, each through 1 kOhm
Vpd pd_drive 0 @PD_SOURCE@
Rpd pd_drive PD 1k
Vclk clk_drive 0 @CLK_SOURCE@
Rclk clk_drive CLK 1k
Vtrim4 trim4_drive 0 DC @TRIM4@
Rtrim4 trim4_drive TRIM4 1k
Vtrim3 trim3_drive 0 DC @TRIM3@
Rtrim3 trim3_drive TRIM3 1k
Vtrim2 trim2_drive 0 DC @TRIM2@
Rtrim2 trim2_drive TRIM2 1k
Vtrim1 trim1_drive 0 DC @TRIM1@
Rtrim1 trim1_drive TRIM1 1k
Vtrim0 trim0_drive 0 DC @TRIM0@
Rtrim0 trim0_drive TRIM0 1k

* device under test and its load
XDUT VDDA VDD_CORE VSS VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY @DUT@ @DUT_PARAMS@
Cload VREF VSS @CLOAD@
@EXTRA@

@HINTS@

.control
set num_threads=1
@ANALYSIS@
.endc
.end
}

    # Analyses. The operating point starts from nodesets (see
    # scripts/operating_point.tcl), dumps every node for the next point of a
    # chain, and prints the load drop, which is about 1 V in the working
    # state and near zero in the dead one. The transient ramps both supplies
    # with PD high, releases PD at 1 us with the clock stopped, and averages
    # VREF once the start-up is over.
    variable analyses {
        op {
            vdda_source {DC @VDDA@}
            vdd_core_source {DC @VDD_CORE@}
            pd_source {DC 0}
            clk_source {DC 0}
            control {op
print all > @NODES@
let vref_sim = v(vref)
let drop_v = v(vdda) - v(xdut.load1)
let iq_ua = -i(vvdda) * 1e6
print vref_sim drop_v iq_ua}
        }
        ac {
            vdda_source {DC @VDDA@ AC 1}
            vdd_core_source {DC @VDD_CORE@}
            pd_source {DC 0}
            clk_source {DC 0}
            control {op}
        }
        loop {
            vdda_source {DC @VDDA@}
            vdd_core_source {DC @VDD_CORE@}
            pd_source {DC 0}
            clk_source {DC 0}
            control {op}
        }
        tran {
            vdda_source {PWL(0 0 0.3u @VDDA@)}
            vdd_core_source {PWL(0 0 0.2u @VDD_CORE@)}
            pd_source {PWL(0 0 0.2u @VDD_CORE@ 1u @VDD_CORE@ 1.02u 0)}
            clk_source {DC 0}
            control {save v(vref)
tran 20n 12u
meas tran vref_sim avg v(vref) from=11u to=12u}
        }
    }
}

proc trim::environment {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $default
}

# Whether a netlist, or a file it includes, defines the subcircuit
proc trim::defines_subckt {path name {depth 0}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" "$line "]} {
            return 1
        }
    }
    if {$depth > 0} {
        return 0
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set included [file join [file dirname $path] $included]
            if {[file isfile $included] && [defines_subckt $included $name 1]} {
                return 1
            }
        }
    }
    return 0
}

# Netlist lines of the deck. ngspice keeps the first definition of a
# subcircuit without a word, so the project netlist is left out whenever the
# netlist from signoff (which may be extracted) already defines incurveref.
# The project netlist of a transient has the sequencer in Icarus, because the
# transistor flip-flops hold no defined state at an operating point. That of
# an operating point or AC run (kind static) holds the sequencer settled,
# because the Icarus one can't be reused after a deck's first analysis.
proc trim::netlist_lines {{kind cosim}} {
    variable root
    if {$kind ni {cosim static}} {
        error "netlist kind must be cosim or static, not \"$kind\""
    }
    set lines {}
    set defined 0
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        set path [file normalize $::env(SIGNOFF_NETLIST)]
        if {![file isfile $path]} {
            error "SIGNOFF_NETLIST $path is missing"
        }
        lappend lines ".include \"$path\""
        set defined [defines_subckt $path incurveref]
    }
    if {!$defined} {
        set top [file join $root build netlist incurveref_$kind.spice]
        if {![file isfile $top]} {
            error "$top is missing; run make netlists"
        }
        lappend lines ".include \"$top\""
    }
    return [join $lines \n]
}

# Settings shared by every simulation of a run. The node table and the
# temperature and supply it was taken at seed the nodesets of the next
# operating point.
proc trim::settings {folder args} {
    variable analyses
    variable hints
    set settings [dict merge [dict create \
            folder $folder \
            stem trim \
            header [file normalize [environment SIGNOFF_HEADER]] \
            temp [environment SIGNOFF_TEMP 27] \
            vdda [environment SIGNOFF_VDD 3.3] \
            vdd_core [environment SIGNOFF_VDD_CORE 1.2] \
            analysis op \
            hints $hints \
            table_temp 27 \
            table_vdd 3.3] $args]
    if {![dict exists $analyses [dict get $settings analysis]]} {
        error "analysis must be one of [dict keys $analyses], not \"[dict get $settings analysis]\""
    }
    if {![dict exists $settings table]} {
        dict set settings table [operating_point::read_table [dict get $settings hints]]
    }
    file mkdir $folder
    ngspice::write_spiceinit $folder [environment PDK_ROOT /opt/pdk]
    return $settings
}

proc trim::deck {settings code {nodes nodes.txt}} {
    variable deck_template
    variable analyses
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code \"$code\" is outside 0 to 31"
    }
    set analysis [dict get $analyses [dict get $settings analysis]]
    set hints ""
    if {[dict get $settings analysis] in {op ac loop}} {
        set hints [operating_point::hints [dict get $settings table] -code $code \
                -vdd [dict get $settings vdda] -vdd_core [dict get $settings vdd_core] \
                -table_vdd [dict get $settings table_vdd]]
    }
    set map [list \
            @VDDA_SOURCE@ [dict get $analysis vdda_source] \
            @VDD_CORE_SOURCE@ [dict get $analysis vdd_core_source] \
            @PD_SOURCE@ [dict get $analysis pd_source] \
            @CLK_SOURCE@ [dict get $analysis clk_source] \
            @ANALYSIS@ [expr {[dict exists $settings control] ? [dict get $settings control] : [dict get $analysis control]}] \
            @HINTS@ $hints \
            @DUT@ [expr {[dict exists $settings dut] ? [dict get $settings dut] : "incurveref"}] \
            @DUT_PARAMS@ [expr {[dict exists $settings dut_params] ? [dict get $settings dut_params] : ""}] \
            @CLOAD@ [expr {[dict exists $settings cload] ? [dict get $settings cload] : "5p"}] \
            @EXTRA@ [expr {[dict exists $settings extra] ? [dict get $settings extra] : ""}] \
            @HEADER@ [dict get $settings header] \
            @NETLIST@ [expr {[dict exists $settings netlist] ? [dict get $settings netlist]
                    : [netlist_lines [expr {[dict get $settings analysis] eq "tran" ? "cosim" : "static"}]]}]]
    set text [string map $map $deck_template]

    set map [list \
            @TEMP@ [dict get $settings temp] \
            @VDDA@ [dict get $settings vdda] \
            @VDD_CORE@ [dict get $settings vdd_core] \
            @NODES@ $nodes]
    foreach bit {4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? [dict get $settings vdd_core] : 0}]
        lappend map @TRIM$bit@ $level
    }
    return [string map $map $text]
}

# Deck of one run at one code; its log and node table sit beside it
proc trim::deck_path {settings code} {
    return [file join [dict get $settings folder] \
            [format "%s_code%02d.sp" [dict get $settings stem] $code]]
}

# One ngspice run at one code, its deck and log named after the stem
proc trim::run_deck {settings code} {
    set path [deck_path $settings $code]
    set channel [open $path w]
    puts -nonewline $channel [deck $settings $code [file tail [file rootname $path]].nodes]
    close $channel
    return [dict create output [ngspice::run $path] deck $path nodes [file rootname $path].nodes]
}

# Options tried in turn where Newton does not converge from the nodesets
# alone (at 125 C it often does not). Each is a DC method: gmin stepping
# without the first direct iteration (second, as the psrr deck at fast_hot
# needs it), or smaller gmin steps. ngspice's
# transient fallback is cut to 1 ps so that a failed try ends at once, and
# the log check of ngspice::run rejects any run that used it.
namespace eval trim {
    variable op_tries {
        {}
        {option noopiter}
        {option gminfactor=2}
        {option gminfactor=1.5 noopiter}
        {option gminfactor=1.2 noopiter}
    }
}

proc trim::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run_deck with the operating point tried in each of those ways in turn.
# After the first failure, an operating point (not an AC or loop deck) is
# also tried from the state that ngspice's transient settles to, which
# reached mismatch sample 13 at tt.
proc trim::run_tried {settings code} {
    variable op_tries
    set control [expr {[dict exists $settings control] ? [dict get $settings control]
            : [dict get $trim::analyses [dict get $settings analysis] control]}]
    set stem [dict get $settings stem]
    set settled [expr {[dict get $settings analysis] ne "op"}]
    set failures {}
    set index 0
    foreach try $op_tries {
        incr index
        lassign [attempt $settings $code $control $try ${stem}_try$index] converged run
        if {$converged} {
            return $run
        }
        lappend failures $run
        if {$settled} {
            continue
        }
        set settled 1
        if {[catch {settle $settings $code} table]} {
            lappend failures $table
            continue
        }
        set start [dict merge $settings [dict create table $table \
                table_vdd [dict get $settings vdda] table_temp [dict get $settings temp]]]
        lassign [attempt $start $code $control "" ${stem}_settled] converged run
        if {$converged} {
            return $run
        }
        lappend failures $run
    }
    error "no operating point converged in [llength $failures] tries; the last: [lindex $failures end]"
}

# One try: {1 output} when it converged, {0 message} when the operating
# point needed the fallback, and an error for any other failure
proc trim::attempt {settings code control try stem} {
    set lines [list "optran 1 1 1 1p 1p 0"]
    if {[dict exists $settings newton_steps]} {
        lappend lines "option itl1=[dict get $settings newton_steps]"
    }
    if {$try ne ""} {
        lappend lines $try
    }
    set settings [dict merge $settings [dict create control [join [concat $lines [list $control]] \n] \
            stem $stem]]
    if {![catch {run_deck $settings $code} run]} {
        return [list 1 $run]
    }
    # A failed point either ends the control section (ngspice exits
    # non-zero) or is caught by the log check; both leave the fallback in
    # the log.
    set log [file rootname [deck_path $settings $code]].log
    if {![string match "*Transient op started*" $run] && !([file isfile $log]
            && [string match "*Transient op started*" [read_file $log]])} {
        error $run
    }
    return [list 0 $run]
}

# Node table of the state that ngspice's transient fallback settles to, as a
# start for a true operating point. This run alone may use the fallback.
proc trim::settle {settings code} {
    set settings [dict merge $settings [dict create analysis op \
            stem [dict get $settings stem]_settle \
            control "optran 0 0 0 100n 12u 0\nop\nprint all > @NODES@"]]
    set path [deck_path $settings $code]
    set nodes [file rootname $path].nodes
    set channel [open $path w]
    puts -nonewline $channel [deck $settings $code [file tail $nodes]]
    close $channel
    file delete $nodes
    set here [pwd]
    cd [file dirname $path]
    try {
        set status [catch {exec ngspice -b [file tail $path] 2>@1} output]
    } finally {
        cd $here
    }
    set channel [open [file rootname $path].log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "the settling run failed on $path (log [file rootname $path].log)"
    }
    return [operating_point::read_table $nodes]
}

# One point at one code. An operating point is tried in each of the ways
# above, must be the working one and comes back with its node table.
proc trim::run_point {settings code} {
    if {[dict get $settings analysis] eq "op"} {
        set run [run_tried $settings $code]
    } else {
        set run [run_deck $settings $code]
    }
    set figures [ngspice::figures [dict get $run output]]
    set result [dict create vref [ngspice::figure $figures vref_sim]]
    if {[dict get $settings analysis] eq "op"} {
        operating_point::check_working [dict get $result vref] [ngspice::figure $figures drop_v] \
                [dict get $run deck]
        dict set result table [operating_point::read_table [dict get $run nodes]]
    }
    return $result
}

# Every operating point of a run after the first starts from the converged
# table of the nearest code already solved, because a mismatch sample can sit
# too far from the typical table for Newton (sample 24 at tt).
namespace eval trim {
    variable solved [dict create]
}

proc trim::nearest_table {folder code} {
    variable solved
    if {![dict exists $solved $folder]} {
        return {}
    }
    set best {}
    set distance 32
    dict for {other table} [dict get $solved $folder] {
        if {abs($other - $code) < $distance} {
            set distance [expr {abs($other - $code)}]
            set best $table
        }
    }
    return $best
}

proc trim::simulate {settings code} {
    variable solved
    if {[dict get $settings analysis] ne "op"} {
        return [dict get [run_point $settings $code] vref]
    }
    # Mismatch sample 24 at tt needs more than ngspice's 100 Newton steps
    # at code 16.
    dict set settings newton_steps 2000
    set folder [dict get $settings folder]
    set table [nearest_table $folder $code]
    if {$table ne ""} {
        set settings [dict merge $settings [dict create table $table \
                table_vdd [dict get $settings vdda] table_temp [dict get $settings temp]]]
    }
    set result [run_point $settings $code]
    dict set solved $folder $code [dict get $result table]
    return [dict get $result vref]
}

# Moves the operating point from the settings' table to another supply or
# temperature by a DC sweep, every point starting from its neighbour, and
# returns the settings there with the node table of the sweep's last point
proc trim::sweep {settings code quantity target} {
    switch -- $quantity {
        vdda {set variable vvdda; set from [dict get $settings table_vdd]; set increment 0.05}
        temp {set variable temp; set from [dict get $settings table_temp]; set increment 5.0}
        default {error "sweep quantity must be vdda or temp, not \"$quantity\""}
    }
    if {![string is double -strict $target]} {
        error "sweep target \"$target\" is not a number"
    }
    if {abs($target - $from) < 1e-9} {
        return [dict replace $settings $quantity $target]
    }

    set count [expr {int(ceil(abs($target - $from) / $increment))}]
    set step [expr {($target - $from) / double($count)}]
    set stop [expr {$target + 1e-3 * $step}]
    set names [lsort [dict keys [dict get $settings table]]]
    set vectors [lmap name $names {format v(%s) $name}]
    set stem [format "%s_%s" [dict get $settings stem] $quantity]
    set control [join [list "dc $variable $from $stop $step" "wrdata $stem.dat [join $vectors]"] \n]
    set start [dict merge $settings [dict create vdda [dict get $settings table_vdd] \
            temp [dict get $settings table_temp] control $control stem $stem]]
    set run [run_deck $start $code]

    set table [ngspice::vectors [file join [dict get $settings folder] $stem.dat] $vectors]
    set last [lindex [dict get $table scale] end]
    if {abs($last - $target) > 1e-3 * abs($target - $from) + 1e-9} {
        error "the sweep in [dict get $run deck] ends at $last, not $target"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name [lindex [dict get $table v($name)] end]
    }
    set settings [dict merge $settings [dict create table $result $quantity $target]]
    dict set settings [expr {$quantity eq "vdda" ? "table_vdd" : "table_temp"}] $target
    return $settings
}

proc trim::search {settings} {
    variable target
    variable centre
    return [trim_search::two_point [list trim::simulate $settings] -target $target -low 0 -high 31 -centre $centre]
}

proc trim::write_table {path values} {
    set channel [open $path w]
    puts $channel "code,vref_v"
    foreach code [lsort -integer [dict keys $values]] {
        puts $channel [format "%d,%.7f" $code [dict get $values $code]]
    }
    close $channel
}

# Options of the trim and drift benches: -analysis op|tran and -hints TABLE
proc trim::options {arguments} {
    variable hints
    if {[llength $arguments] % 2} {
        error "option \"[lindex $arguments end]\" has no value"
    }
    set result [dict create analysis op hints $hints]
    foreach {option value} $arguments {
        switch -- $option {
            -analysis {dict set result analysis $value}
            -hints {dict set result hints $value}
            default {error "unknown option \"$option\"; use -analysis op|tran or -hints TABLE"}
        }
    }
    if {[dict get $result analysis] ni {op tran}} {
        error "analysis must be one of op tran, not \"[dict get $result analysis]\""
    }
    return $result
}

proc trim::main {arguments} {
    variable centre
    set options [options $arguments]

    set folder [file join [environment SIGNOFF_DIR] trim]
    set settings [settings $folder {*}$options temp 27 vdda 3.3]
    set result [search $settings]
    set values [dict get $result values]
    if {![dict exists $values $centre]} {
        dict set values $centre [simulate $settings $centre]
    }
    write_table [file join $folder trim.csv] $values

    puts [format "vref = %.6f" [dict get $result value]]
    puts [format "vref_untrimmed = %.6f" [dict get $values $centre]]
    puts "code = [dict get $result code]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
