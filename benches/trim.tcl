# Production trim: the code whose VREF is closest to 1.200 V at 27 C and 3.3 V

package require Tcl 8.6

namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 1.200
    variable centre 16
}
source [file join $trim::root scripts ngspice_read.tcl]
source [file join $trim::root scripts trim_search.tcl]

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
XDUT VDDA VDD_CORE VSS VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY incurveref
Cload VREF VSS 5p

.control
set num_threads=1
save v(vref)
@ANALYSIS@
.endc
.end
}

    # Analyses. The transient one ramps both supplies from zero with PD held
    # low and the clock stopped, and averages VREF once the start-up is over.
    # It is the default, because an operating point of the whole macro does
    # not converge at every code.
    variable analyses {
        op {
            vdda_source {DC @VDDA@}
            vdd_core_source {DC @VDD_CORE@}
            pd_source {DC 0}
            clk_source {DC 0}
            control {op
let vref_sim = v(vref)
print vref_sim}
        }
        tran {
            vdda_source {PWL(0 0 0.3u @VDDA@)}
            vdd_core_source {PWL(0 0 0.2u @VDD_CORE@)}
            pd_source {DC 0}
            clk_source {DC 0}
            control {tran 20n 7u
meas tran vref_sim avg v(vref) from=6.5u to=7u}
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
proc trim::netlist_lines {} {
    variable root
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
        lappend lines ".include \"[file join $root netlist incurveref.spice]\""
    }
    return [join $lines \n]
}

# Settings shared by every simulation of a run
proc trim::settings {folder args} {
    variable analyses
    set settings [dict merge [dict create \
            folder $folder \
            stem trim \
            header [file normalize [environment SIGNOFF_HEADER]] \
            netlist [netlist_lines] \
            temp [environment SIGNOFF_TEMP 27] \
            vdda [environment SIGNOFF_VDD 3.3] \
            vdd_core [environment SIGNOFF_VDD_CORE 1.2] \
            analysis op] $args]
    if {![dict exists $analyses [dict get $settings analysis]]} {
        error "analysis must be one of [dict keys $analyses], not \"[dict get $settings analysis]\""
    }
    file mkdir $folder
    ngspice::write_spiceinit $folder [environment PDK_ROOT /opt/pdk]
    return $settings
}

proc trim::deck {settings code} {
    variable deck_template
    variable analyses
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code \"$code\" is outside 0 to 31"
    }
    set analysis [dict get $analyses [dict get $settings analysis]]
    set map [list \
            @VDDA_SOURCE@ [dict get $analysis vdda_source] \
            @VDD_CORE_SOURCE@ [dict get $analysis vdd_core_source] \
            @PD_SOURCE@ [dict get $analysis pd_source] \
            @CLK_SOURCE@ [dict get $analysis clk_source] \
            @ANALYSIS@ [dict get $analysis control] \
            @HEADER@ [dict get $settings header] \
            @NETLIST@ [dict get $settings netlist]]
    set text [string map $map $deck_template]

    set map [list \
            @TEMP@ [dict get $settings temp] \
            @VDDA@ [dict get $settings vdda] \
            @VDD_CORE@ [dict get $settings vdd_core]]
    foreach bit {4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? [dict get $settings vdd_core] : 0}]
        lappend map @TRIM$bit@ $level
    }
    return [string map $map $text]
}

# VREF at one code, in its own ngspice run
proc trim::simulate {settings code} {
    set path [file join [dict get $settings folder] [format "%s_code%02d.sp" [dict get $settings stem] $code]]
    set channel [open $path w]
    puts -nonewline $channel [deck $settings $code]
    close $channel
    set output [ngspice::run $path]
    return [ngspice::figure [ngspice::figures $output] vref_sim]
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

# The -analysis option of the trim and drift benches
proc trim::analysis_option {arguments} {
    set analysis tran
    foreach {option value} $arguments {
        switch -- $option {
            -analysis {set analysis $value}
            default {error "unknown option \"$option\"; use -analysis op|tran"}
        }
    }
    if {[llength $arguments] % 2} {
        error "option \"[lindex $arguments end]\" has no value"
    }
    return $analysis
}

proc trim::main {arguments} {
    variable centre
    set analysis [trim::analysis_option $arguments]

    set folder [file join [environment SIGNOFF_DIR] trim]
    set settings [settings $folder analysis $analysis]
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
