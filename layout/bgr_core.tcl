# bgr_core layout, drawn from the device list in cells/bgr_core.cir

# The resistor groups sit side by side at the bottom, then a band of Metal5
# lines, then the npn array. Metal4 trunks run over the left dummy column of
# the array and the groups lie to its right, so no Metal4 line from below
# meets one from above.

set cir [expr {[info exists env(BGR_CIR)] ? $env(BGR_CIR) : "cells/bgr_core.cir"}]
set out [expr {[info exists env(BGR_GDS)] ? $env(BGR_GDS) : "build/layout/bgr_core_magic.gds"}]

# Resistor groups that must match, with the segment length aimed at (um)
set groups {
    loads {RL1 RL2} 41
    divider {RA RB} 43
    core {R1 R2 RNL} 25
}
set npn_pitch {5.8 6.21} ;# the kit cell's substrate rings overlap
set track 0.52           ;# Metal2 to Metal4 lines are 0.3 wide at this pitch
set ground VSS

proc g {value} {
    # Magic's internal grid is 5 nm
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# A wire of width 0.3 from (x1, y1) to (x2, y2), horizontal or vertical, with
# 0.15 beyond each end so that a via there is enclosed.
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc via {name x y} {
    rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal 'from' up to metal 'to' at one point, with pads of 0.3 by 0.5
# on the metals between (their least area).
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        if {$m > $from} {
            rect metal$m [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        via via$m $x $y
    }
}

# A port: its label and pin on a 0.3 um square of metal, numbered in the
# order of the calls
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name center $layer
    port make
}

# Substrate tie along a line: contacts on p+ active under Metal1
proc tie {x1 y1 x2 y2 {active 0}} {
    if {$active} {
        rect psd [expr {min($x1, $x2) - 0.25}] [expr {min($y1, $y2) - 0.25}] \
            [expr {max($x1, $x2) + 0.25}] [expr {max($y1, $y2) + 0.25}]
    }
    rect psc [expr {min($x1, $x2) - 0.08}] [expr {min($y1, $y2) - 0.08}] \
        [expr {max($x1, $x2) + 0.08}] [expr {max($y1, $y2) + 0.08}]
    wire metal1 $x1 $y1 $x2 $y2
}

# {name {count N nets {n1 n2 ...} model M w W l L}} from the device list,
# sizes in um
proc read_cir {path} {
    set devices {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {![regexp -nocase {^X(\w+)(?:\*(\d+))?\s+(.*)$} $line -> name count rest]} {
            continue
        }
        set words {}
        set entry [dict create count [expr {$count eq "" ? 1 : $count}]]
        foreach word $rest {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                set key [string tolower $key]
                if {$key in {w l} && [regexp -nocase {^([0-9.eE+-]+)(u?)$} $value -> number micro]} {
                    set value [expr {$micro ne "" ? double($number) : $number * 1e6}]
                }
                dict set entry $key $value
            } else {
                lappend words $word
            }
        }
        dict set entry model [string tolower [lindex $words end]]
        dict set entry nets [lrange $words 0 end-1]
        dict set devices $name $entry
    }
    close $file
    return $devices
}

# Positions of an s x s array, from the centre outwards as point-symmetric
# pairs: {{i j} {-i -j}} ..., the centre alone first.
proc pairs {s} {
    set h [expr {($s - 1) / 2}]
    set found {}
    for {set i [expr {-$h}]} {$i <= $h} {incr i} {
        for {set j [expr {-$h}]} {$j <= $h} {incr j} {
            if {$i > 0 || ($i == 0 && $j >= 0)} {
                lappend found [list [expr {$i * $i + $j * $j}] [expr {atan2($j, $i)}] $i $j]
            }
        }
    }
    set result {}
    foreach one [lsort -integer -index 0 [lsort -real -index 1 $found]] {
        lassign $one - - i j
        lappend result [expr {$i == 0 && $j == 0 ? [list {0 0}] : [list [list $i $j] [list [expr {-$i}] [expr {-$j}]]]}]
    }
    return $result
}

# The next of names to place: the one with the largest share still to place
# among those with at least 'need' left (an odd number left for need 1).
proc pick {left total need} {
    set best {}
    foreach name [dict keys $left] {
        set count [dict get $left $name]
        set share [expr {double($count) / [dict get $total $name]}]
        if {$count >= $need && ($need > 1 || $count % 2) && ($best eq "" || $share > $bestshare)} {
            set best $name
            set bestshare $share
        }
    }
    return $best
}

# Unit names of the array, {i j} -> device or "" for a dummy. The largest
# device fills, the second is spread as a lattice, the others sit round the
# centre; spare places at the far corners become dummies.
proc array_plan {units} {
    set names [lsort -command {apply {{a b} {
        expr {[lindex $b 1] - [lindex $a 1]}
    }} } [lmap {name count} $units {list $name $count}]]
    set total [tcl::mathop::+ {*}[dict values $units]]
    set s 1
    while {$s * $s < $total} {
        incr s 2
    }
    set plan {}
    set order [pairs $s]
    # spares
    set spare [expr {$s * $s - $total}]
    foreach pair [lreverse $order] {
        if {$spare >= [llength $pair]} {
            foreach place $pair { dict set plan $place "" }
            incr spare -[llength $pair]
        }
    }
    if {$spare} {
        error "cannot leave $spare spare places in point-symmetric pairs"
    }
    # the second largest device on a k x m lattice
    lassign [lindex $names 1] spread count
    set k [expr {int(round(sqrt($count)))}]
    while {$count % $k} {
        incr k -1
    }
    set m [expr {$count / $k}]
    foreach {a n} [list $k i $m j] {
        set $n {}
        for {set b 0} {$b < $a} {incr b} {
            set x [expr {($b - ($a - 1) / 2.0) * $s / double($a)}]
            lappend $n [expr {int($x < 0 ? -floor(-$x + 0.5) : floor($x + 0.5))}]
        }
    }
    foreach x $i {
        foreach y $j {
            if {[dict exists $plan [list $x $y]]} {
                error "the lattice of $spread meets a spare place at $x $y"
            }
            dict set plan [list $x $y] $spread
        }
    }
    # the small devices from the centre out, the largest fills the rest
    set left {}
    foreach one [lrange $names 2 end] {
        dict set left {*}$one
    }
    set total $left
    set fill [lindex $names 0 0]
    foreach pair $order {
        if {[dict exists $plan [lindex $pair 0]]} {
            continue
        }
        set name [pick $left $total [llength $pair]]
        if {$name eq ""} {
            set name $fill
        } else {
            dict incr left $name -[llength $pair]
        }
        foreach place $pair {
            dict set plan $place $name
        }
    }
    dict for {name count} $left {
        if {$count} {
            error "$count units of $name find no point-symmetric place"
        }
    }
    return [list $s $plan]
}

# Slots of a resistor group, left to right: {name ...} with "" for a dummy.
# Mirrored from the centre out, so that each resistor's centroid is central.
proc group_plan {counts} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set left $counts
    set half {}
    set centre {}
    if {$total % 2} {
        foreach {name count} $counts {
            if {$count % 2} {
                set centre $name
                dict incr left $name -1
                break
            }
        }
    }
    for {set n 0} {$n < $total / 2} {incr n} {
        set name [pick $left $counts 2]
        if {$name ne ""} {
            dict incr left $name -2
            lappend half [list $name $name]
        } else {
            # two resistors with an odd count share a mirrored pair
            set a [pick $left $counts 1]
            dict incr left $a -1
            set b [pick $left $counts 1]
            dict incr left $b -1
            lappend half [list $a $b]
        }
    }
    set slots [list ""]
    foreach pair [lreverse $half] {
        lappend slots [lindex $pair 0]
    }
    if {$centre ne ""} {
        lappend slots $centre
    }
    foreach pair $half {
        lappend slots [lindex $pair 1]
    }
    lappend slots ""
    return $slots
}

# --- the npn array -----------------------------------------------------------

# Draws the array with its lower left unit's centre at (0, 0). Returns
# {net {x y}} for the lower end of each Metal4 line down to the band (the
# trunks and two from the substrate lines), and the array's box. All of them
# lie over the left dummy column, so that nothing that comes up from the
# resistors crosses them.
proc draw_array {devices} {
    global npn_pitch track ground
    lassign $npn_pitch px py
    set units {}
    foreach {name entry} $devices {
        if {[dict get $entry model] eq "npn13g2"} {
            dict set units $name [dict get $entry count]
        }
    }
    lassign [array_plan $units] s plan
    set n [expr {$s + 2}]
    set h [expr {($s - 1) / 2}]
    # nets of each role and the Metal3 track of each (unit-relative y)
    set emitters {}
    set bases {}
    set collectors {}
    foreach name [dict keys $units] {
        lassign [dict get $devices $name nets] c b e
        lappend collectors {*}[expr {$c in $collectors ? "" : $c}]
        lappend bases {*}[expr {$b in $bases ? "" : $b}]
        lappend emitters {*}[expr {$e in $emitters ? "" : $e}]
    }
    if {[llength $emitters] > 3 || [llength $bases] > 1} {
        error "the array has room for three emitter nets and one base net"
    }
    foreach net $emitters y {0 1 -1} {
        dict set slot $net [expr {$y * $track}]
    }
    dict set slot [lindex $bases 0] [expr {-3 * $track}]
    # trunks over the left dummy column
    set trunk {}
    set nets [concat $collectors $emitters $bases]
    if {[llength $nets] > 9} {
        error "the left dummy column has room for nine trunks"
    }
    foreach net $nets k [lsearch -all $nets *] {
        dict set trunk $net [expr {($k - ([llength $nets] - 1) / 2.0) * $track}]
    }
    set reach {}
    for {set r 0} {$r < $n} {incr r} {
        set y0 [expr {$r * $py}]
        set row {}
        for {set c 0} {$c < $n} {incr c} {
            set x0 [expr {$c * $px}]
            box [g $x0]um [g $y0]um [g $x0]um [g $y0]um
            getcell npn13G2 child 0 0
            set place [list [expr {$c - $h - 1}] [expr {$r - $h - 1}]]
            set name [expr {[dict exists $plan $place] ? [dict get $plan $place] : ""}]
            if {$name eq ""} {
                # dummy: collector, base and emitter on one Metal2 piece,
                # tied to the nearer substrate line
                rect metal2 [expr {$x0 + 0.45}] [expr {$y0 - 1.24}] [expr {$x0 + 0.75}] [expr {$y0 + 1.23}]
                set side [expr {$c < $n / 2 ? -1 : 1}]
                wire metal2 [expr {$x0 + $side * 0.9}] $y0 [expr {$x0 + $side * $px / 2}] $y0
                via via1 [expr {$x0 + 0.6}] [expr {$y0 + 1.13}]
                via via1 [expr {$x0 + 0.6}] [expr {$y0 - 1.14}]
                via via1 [expr {$x0 + $side * $px / 2}] $y0
                continue
            }
            lassign [dict get $devices $name nets] cnet bnet enet
            dict lappend row $cnet $x0
            dict lappend row $enet $x0
            dict lappend row $bnet $x0
            # emitter: a via on the emitter pad under its track
            via via2 [expr {$x0 - 0.5}] [expr {$y0 + [dict get $slot $enet]}]
            # base: down to its track
            via via1 [expr {$x0 + 0.6}] [expr {$y0 - 1.14}]
            rect metal2 [expr {$x0 + 0.45}] [expr {$y0 + [dict get $slot $bnet] - 0.15}] \
                [expr {$x0 + 0.75}] [expr {$y0 - 1.04}]
            via via2 [expr {$x0 + 0.6}] [expr {$y0 + [dict get $slot $bnet]}]
            # collector: up to the track of its row (set below)
            via via1 [expr {$x0 + 0.6}] [expr {$y0 + 1.13}]
        }
        # collector tracks of this row
        set k 3
        foreach net [dict keys $row] {
            if {$net in $collectors} {
                if {$k > 6} {
                    error "row $r needs more than four collector tracks"
                }
                dict set slot $net [expr {$k * $track}]
                incr k
            }
        }
        dict for {net xs} $row {
            set y [expr {$y0 + [dict get $slot $net]}]
            set x [dict get $trunk $net]
            if {$net in $collectors} {
                foreach xu $xs {
                    rect metal2 [expr {$xu + 0.45}] [expr {$y0 + 1.03}] [expr {$xu + 0.75}] [expr {$y + 0.15}]
                    via via2 [expr {$xu + 0.6}] $y
                }
            }
            wire metal3 [expr {min($x, [tcl::mathfunc::min {*}$xs] - 0.5)}] $y \
                [expr {max($x, [tcl::mathfunc::max {*}$xs] + 0.6)}] $y
            via via3 $x $y
            dict lappend reach $net $y
        }
    }
    # substrate lines on the shared rings, contacted all along
    set bottom [expr {-2.88}]
    set top [expr {($n - 1) * $py + 3.33}]
    for {set c 0} {$c <= $n} {incr c} {
        tie [expr {($c - 0.5) * $px}] $bottom [expr {($c - 0.5) * $px}] $top
    }
    tie [expr {-0.5 * $px}] $bottom [expr {($n - 0.5) * $px}] $bottom
    tie [expr {-0.5 * $px}] $top [expr {($n - 0.5) * $px}] $top
    # trunks from the band (below) to their top track
    set result {}
    dict for {net x} $trunk {
        set ys [dict get $reach $net]
        wire metal4 $x [expr {$bottom - 1}] $x [tcl::mathfunc::max {*}$ys]
        lappend result $net [list $x [expr {$bottom - 1}]]
    }
    foreach x [list [expr {-0.5 * $px}] [expr {0.5 * $px}]] {
        stack $x $bottom 1 4
        wire metal4 $x $bottom $x [expr {$bottom - 1}]
        lappend result $ground [list $x [expr {$bottom - 1}]]
    }
    return [list $result [list -3.35 -3.33 [expr {($n - 1) * $px + 3.35}] [expr {$top + 0.45}]]]
}

# --- resistor groups -----------------------------------------------------------

# Draws a group with its lower left corner at (x0, ytop - height) under ytop.
# Returns {{net {x y}} ...} for the Metal4 lines up to the band, and its box.
proc draw_group {devices group names target x0 ytop} {
    global track ground
    set counts {}
    set width {}
    foreach name $names {
        set entry [dict get $devices $name]
        if {[dict get $entry model] ne "rppd"} {
            error "$name is no rppd"
        }
        dict set counts $name [expr {max(1, int(round([dict get $entry l] / double($target))))}]
        lappend width [dict get $entry w]
    }
    if {[llength [lsort -unique -real $width]] != 1} {
        error "the resistors of $group differ in width"
    }
    set w [lindex $width 0]
    set pitch [expr {$w + 0.82}]
    set slots [group_plan $counts]
    set length {}
    foreach name $names {
        dict set length $name [expr {[dict get $devices $name l] / [dict get $counts $name]}]
    }
    set longest [tcl::mathfunc::max {*}[dict values $length]]
    dict set length "" $longest
    # heights: tracks over and under the heads, ring round the bodies
    set half [expr {$longest / 2 + 0.61}]
    set ntop 4
    set yc [expr {$ytop - 1.2 - $ntop * $track - $half}]
    set ring_x [list [expr {$x0 + 0.25}] [expr {$x0 + 2.65 + $w + ([llength $slots] - 1) * $pitch}]]
    set ring_y [list [expr {$yc - $half - 1.0}] [expr {$yc + $half + 1.0}]]
    set first [expr {[lindex $ring_x 0] + 1.2 + $w / 2}]
    # segments
    foreach name $slots k [lsearch -all $slots *] {
        set l [format %.2f [dict get $length $name]]
        set x [expr {$first + $k * $pitch}]
        set llx [g [expr {$x - $w / 2}]]um
        set lly [g [expr {$yc - $l / 2 - 0.43}]]um
        box $llx $lly $llx $lly
        magic::gencell sg13g2::rppd ${group}_$k w $w l $l nx 1 guard 0 bar 0
        foreach side {1 -1} {
            set y [expr {$yc + $side * ($l / 2 + 0.24)}]
            # Metal2 of a narrow head is under the least area
            rect metal2 [expr {$x - min(0.18, $w / 2 - 0.07)}] [expr {$y - 0.25}] [expr {$x + min(0.18, $w / 2 - 0.07)}] [expr {$y + 0.25}]
            dict set head $k $side [list $x $y]
            if {$name eq ""} {
                set ring [lindex $ring_x [expr {$k > 0}]]
                rect metal1 $ring [expr {$y - 0.145}] $x [expr {$y + 0.145}]
            }
        }
    }
    # series links over (side 1) and under (side -1) the segments
    set ends {}
    set links {1 {} -1 {}}
    foreach name $names {
        set own [lsearch -all $slots $name]
        set nets [dict get $devices $name nets]
        lappend ends [list [lindex $nets 0] [lindex $own 0] 1]
        for {set n 1} {$n < [llength $own]} {incr n} {
            set side [expr {$n % 2 ? -1 : 1}]
            dict lappend links $side [list [lindex $own [expr {$n - 1}]] [lindex $own $n]]
        }
        lappend ends [list [lindex $nets 1] [lindex $own end] [expr {[llength $own] % 2 ? -1 : 1}]]
    }
    foreach side {1 -1} {
        # each track holds links that do not overlap, lowest track first
        set free [lrepeat $ntop -1]
        foreach link [lsort -integer -index 0 [dict get $links $side]] {
            lassign $link a b
            set t 0
            while {$t < $ntop && [lindex $free $t] >= $a} {
                incr t
            }
            if {$t >= $ntop} {
                error "$group needs more than $ntop tracks"
            }
            lset free $t $b
            set y [expr {$yc + $side * ($half + 0.6 + $t * $track)}]
            foreach k $link {
                lassign [dict get $head $k $side] x yh
                rect metal2 [expr {$x - 0.15}] [expr {min($y, $yh) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yh) + 0.15}]
                via via2 $x $y
            }
            lassign [dict get $head $a $side] xa
            lassign [dict get $head $b $side] xb
            wire metal3 $xa $y $xb $y
        }
    }
    # ends: Metal4 up to the band, from under a head or beside it
    set result {}
    foreach end $ends {
        lassign $end net k side
        lassign [dict get $head $k $side] x y
        stack $x $y 2 [expr {$side > 0 ? 4 : 3}]
        if {$side < 0} {
            set x [expr {$x + $pitch / 2}]
            wire metal3 [expr {$x - $pitch / 2}] $y $x $y
            via via3 $x $y
        }
        lappend result $net [list $x $y]
    }
    # substrate ring, tied to the band at its upper left corner
    lassign $ring_x xl xr
    lassign $ring_y yb yt
    foreach {a b c d} [list $xl $yb $xr $yb $xl $yt $xr $yt $xl $yb $xl $yt $xr $yb $xr $yt] {
        tie $a $b $c $d 1
    }
    stack $xl $yt 1 4
    lappend result $ground [list $xl $yt]
    set bottom [expr {$yc - $half - 1.2 - $ntop * $track}]
    return [list $result [list $x0 $bottom [expr {$xr + 0.25}] $ytop]]
}

# --- top -----------------------------------------------------------------------

proc main {cir out} {
    global groups
    set devices [read_cir $cir]
    foreach {group names target} $groups {
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "$cir has no X$name for the resistor group $group"
            }
        }
    }
    drc off
    snap internal
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    load bgr_core -silent
    lassign [draw_array $devices] downs box
    set xmin [lindex $box 0]
    set file [open $cir]
    if {![regexp -nocase -line {^\.subckt\s+bgr_core\s+(.*)$} [read $file] -> ports]} {
        error "$cir has no .subckt bgr_core"
    }
    close $file
    # band lines in the order of the ports, then the inner nets
    set band {}
    foreach port $ports {
        dict lappend band $port
    }
    foreach {net xy} $downs {
        dict lappend band $net $xy
    }
    foreach {group names target} $groups {
        foreach name $names {
            foreach net [lrange [dict get $devices $name nets] 0 1] {
                dict lappend band $net
            }
        }
    }
    set lines [dict keys $band]
    set pitch 0.6
    set ytop [expr {-3.33 - 1.5}]
    set ybottom [expr {$ytop - [llength $lines] * $pitch}]
    # resistor groups side by side under the band, clear of the array's lines
    set x [expr {0.5 * [lindex $::npn_pitch 0] + 0.7}]
    set ups {}
    foreach {group names target} $groups {
        lassign [draw_group $devices $group $names $target $x [expr {$ybottom - 1.0}]] found gbox
        lappend ups {*}$found
        set x [expr {[lindex $gbox 2] + 1.0}]
        set xmin [expr {min($xmin, [lindex $gbox 0])}]
    }
    foreach {net xy} $ups {
        dict lappend band $net $xy
    }
    # band: one Metal5 line a net, ports reaching the left side with their label
    foreach net $lines k [lsearch -all $lines *] {
        set y [expr {$ytop - ($k + 0.5) * $pitch}]
        set xs {}
        foreach xy [dict get $band $net] {
            lassign $xy xv yv
            wire metal4 $xv $yv $xv $y
            via via4 $xv $y
            lappend xs $xv
        }
        if {$net in $ports} {
            lappend xs $xmin
        }
        if {[llength $xs] < 2} {
            error "net $net has nothing to join in the band"
        }
        rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.18}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.18}]
        if {$net in $ports} {
            port_label $net metal5 [expr {$xmin + 0.1}] $y
        }
    }
    select top cell
    gds write $out
}

if {[catch {main $cir $out} problem]} {
    puts stderr "bgr_core.tcl: $problem"
    exit 1
}
puts "bgr_core.tcl: wrote $out"
quit -noprompt
