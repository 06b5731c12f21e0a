namespace eval ::delta::resistor {}

# MODEL
# Resistance in ohm of segments in series, each l um long, from the constants of the device
# entry. Every segment carries its two heads.
proc ::delta::resistor::resistance {kit device l segments} {
    set info [::delta::kit::device $kit $device]
    dict with info {}
    lassign $crowding shrink below
    set width [expr {$W - $dw - $shrink * max($below - $W, 0)}]
    set heads [expr {2 * $end / ($width + $end_w)}]
    return [expr {$segments * ($heads + $sheet * ($l - $dl) / $width)}]
}

# The segment length, to 0.01 um so that the body's half stays on the grid, at which segments in
# series equal one device of length L.
proc ::delta::resistor::segment_length {kit device L segments} {
    set info [::delta::kit::device $kit $device]
    set dl [dict get $info dl]
    set one [resistance $kit $device [expr {$dl + 1}] 1]
    set heads [resistance $kit $device $dl 1]
    set per_um [expr {$one - $heads}]
    set exact [expr {$dl + (($L - $dl) - ($segments - 1) * $heads / $per_um) / $segments}]
    return [expr {round($exact * 100) / 100.0}]
}

# LINKS
# Each resistor runs from its first segment to its last, joined head to head, alternately over
# the top and the bottom. Segment positions count from the left dummy at 0. Every link gets the
# lowest track level on its side that no overlapping link holds. The links of one resistor on one
# side never overlap, so two levels are the most, and both fit on a head.
proc ::delta::resistor::links {sequence} {
    set places [dict create]
    set index 1
    foreach letter $sequence {
        dict lappend places $letter $index
        incr index
    }
    set links {}
    dict for {letter positions} $places {
        for {set j 0} {$j < [llength $positions] - 1} {incr j} {
            set side [expr {$j % 2 == 0 ? "top" : "bottom"}]
            lappend links [list $letter $side [lindex $positions $j] [lindex $positions $j+1]]
        }
    }
    set out {}
    foreach side {top bottom} {
        set ends {}
        foreach link [lsort -integer -index 2 [lsearch -all -inline -index 1 $links $side]] {
            lassign $link letter - from to
            set level 0
            while {$level < [llength $ends] && [lindex $ends $level] >= $from} {
                incr level
            }
            if {$level == [llength $ends]} {
                lappend ends $to
            } else {
                lset ends $level $to
            }
            lappend out [list $letter $side $from $to $level]
        }
    }
    return $out
}

proc ::delta::resistor::ports {spec} {
    return {PA MA PB MB B}
}

# Segments of one letter in order, from its P end to its M end.
proc ::delta::resistor::chain {spec letter} {
    return [lsearch -all [dict get $spec sequence] $letter]
}

# Top terminal first, as Magic extracts the segment.
proc ::delta::resistor::instances {spec} {
    set kit [dict get $spec kit]
    set model [dict get [::delta::kit::device $kit [dict get $spec device]] model]
    set size "l=[::delta::grid::show [dict get $spec segment_L]][dict get [::delta::kit::get $kit] size_suffix]"
    set lines [list "XD1 B B B $model $size"]
    foreach letter [dict get $spec letters] {
        set count [llength [chain $spec $letter]]
        for {set j 0} {$j < $count} {incr j} {
            set near [expr {$j == 0 ? "P$letter" : "$letter$j"}]
            set far [expr {$j + 1 == $count ? "M$letter" : "$letter[expr {$j + 1}]"}]
            set ends [expr {$j % 2 == 0 ? [list $far $near] : [list $near $far]}]
            lappend lines "XR$letter[expr {$j + 1}] [join $ends { }] B $model $size"
        }
    }
    lappend lines "XD2 B B B $model $size"
    return $lines
}

# LAYOUT
# The segments are centred on y = 0 and drawn in Magic by the kit's generator; this dict holds
# their centres, and the ring, straps, pads and tracks as shapes.
proc ::delta::resistor::layout {spec} {
    set kit [dict get $spec kit]
    set info [::delta::kit::device $kit [dict get $spec device]]
    set rules [::delta::kit::rules $kit]
    dict with rules {}
    set u ::delta::grid::units

    set pitch [$u [expr {[dict get $info W] + [dict get $info spacing]}]]
    set half_w [$u [expr {[dict get $info W] / 2.0}]]
    set body [expr {[$u [dict get $spec segment_L]] / 2 - [$u [dict get $info trim]]}]
    set top [expr {$body + [$u [dict get $info head]]}]
    set clear [$u [dict get $info tap_clearance]]
    lassign [lmap value [dict get $info head_metal] {$u $value}] metal_half metal_from metal_to
    set count [expr {[llength [dict get $spec sequence]] + 2}]

    # via pads on the heads
    set pad [expr {$via + 2 * max($low_via_enc_long, $high_via_enc_long)}]
    set level_pitch [expr {$pad + $high_space}]
    set first [expr {$metal_from + $pad / 2}]

    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {($k + 1) * $pitch}]
    }
    set left [lindex $centres 0]
    set right [lindex $centres end]
    set box [list [expr {$left - $half_w - $clear}] [expr {-$top - $clear}] \
        [expr {$right + $half_w + $clear}] [expr {$top + $clear}]]
    set ring [::delta::ring::draw $rules [dict get $spec ring] $box]
    set shapes [dict get $ring shapes]

    # dummies to the ring
    foreach sign {1 -1} {
        set y0 [expr {$sign * ($body + $metal_from)}]
        set y1 [expr {$sign * ($body + $metal_to)}]
        lappend shapes [list low [lindex $box 0] [expr {min($y0, $y1)}] [expr {$left + $metal_half}] [expr {max($y0, $y1)}]]
        lappend shapes [list low [expr {$right - $metal_half}] [expr {min($y0, $y1)}] [lindex $box 2] [expr {max($y0, $y1)}]]
    }

    # TRACKS
    set p [expr {$pad / 2}]
    set v [expr {$via / 2 + $via_border}]
    foreach link [dict get $spec links] {
        lassign $link letter side from to level
        set sign [expr {$side eq "top" ? 1 : -1}]
        set y [expr {$sign * ($body + $first + $level * $level_pitch)}]
        set x0 [lindex $centres $from]
        set x1 [lindex $centres $to]
        foreach x [list $x0 $x1] {
            lappend shapes [list low [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]]
            lappend shapes [list via [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]]
        }
        lappend shapes [list high [expr {$x0 - $p}] [expr {$y - $p}] [expr {$x1 + $p}] [expr {$y + $p}]]
    }

    # PORTS
    # P on the bottom head of the first segment, M on the free head of the last.
    set labels {}
    foreach letter [dict get $spec letters] {
        set chain [chain $spec $letter]
        set count_letter [llength $chain]
        set last_side [expr {$count_letter % 2 == 0 ? -1 : 1}]
        foreach {port k sign} [list P$letter [lindex $chain 0] -1 M$letter [lindex $chain end] $last_side] {
            set x [lindex $centres [expr {$k + 1}]]
            set y0 [expr {$sign * ($body + $metal_from)}]
            set y1 [expr {$sign * ($body + $metal_to)}]
            lappend labels [list $port low [expr {$x - $metal_half}] [expr {min($y0, $y1)}] \
                [expr {$x + $metal_half}] [expr {max($y0, $y1)}]]
        }
    }
    lappend labels [list B {*}[dict get $ring label]]

    set params [list w [dict get $info W] l [dict get $spec segment_L] nx 1 m 1 guard 0]
    set segments [lmap x $centres {list $x 0}]
    return [dict create shapes $shapes labels $labels box [dict get $ring outer] ports [ports $spec] \
        generator [list [dict get $info generator] $params] segments $segments \
        footprint [list [expr {-$half_w}] [expr {-$top}] $half_w $top]]
}
