# The range bench. benches/range/range_tb.spice forces the differential output in steps out from
# zero at both ends of the input common-mode range, at the trim code that the calibration picks,
# and reads the open-loop differential gain at each step. signoff runs this once for each corner
# with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. blocks rfca_ota calibrate.tcl]

namespace eval ::range {
    variable drop_db 3                  ;# the swing ends where the gain falls this far from zero output
    variable floor_db 60                ;# and, as a second figure, where it falls under this
    variable held_v 0.01                ;# the forced and measured differential outputs may differ this much
    variable roles {M11 MTRIM3 M3 M4 M5 M6 M7 M8 M9 M10}
}

# POINTS
# One "point vicm V vd V gain_db G outp V outn V ROLE margin ..." line for each step; a dict
# input end -> list of {vd figures}, in rising vd.
proc ::range::parse {output} {
    variable roles
    variable held_v
    set table [dict create]
    foreach line [split $output \n] {
        if {![string match "point *" $line]} {
            continue
        }
        set values [::calibrate::point_values $line [list vicm vd gain_db outp outn {*}$roles]]
        set end [dict get $values vicm]
        set vd [dict get $values vd]
        set measured [expr {[dict get $values outp] - [dict get $values outn]}]
        if {abs($measured - $vd) > $held_v} {
            error [format "at input end %s V the output was forced to %s V but stood at %.4f V" $end $vd $measured]
        }
        dict lappend table $end [list [expr {abs($vd) < 1e-9 ? 0.0 : double($vd)}] [dict remove $values vicm vd]]
    }
    if {[dict size $table] == 0} {
        error "the run printed no point lines"
    }
    dict for {end points} $table {
        set points [lsort -real -index 0 $points]
        foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
            if {[lindex $after 0] - [lindex $before 0] < 1e-9} {
                error "two points at [lindex $after 0] V at input end $end V"
            }
        }
        dict set table $end $points
    }
    return $table
}

# EDGES
# The differential output, walking from zero in the sense given (1 or -1), at which the gain
# first falls under level, interpolated between the two steps around it; zero when the gain at
# zero output is under it already. A walk that never falls under it, or points without the one
# at zero, fails.
proc ::range::edge {points level sense} {
    set walk [lmap point $points {expr {[lindex $point 0] * $sense >= 0 ? $point : [continue]}}]
    if {$sense < 0} {
        set walk [lreverse $walk]
    }
    if {[llength $walk] == 0 || [lindex $walk 0 0] != 0} {
        error "no point at zero output"
    }
    lassign [lindex $walk 0] before figures
    set gain_before [dict get $figures gain_db]
    if {$gain_before < $level} {
        return 0.0
    }
    foreach point [lrange $walk 1 end] {
        lassign $point vd figures
        set gain [dict get $figures gain_db]
        if {$gain < $level} {
            set fraction [expr {($gain_before - $level) / ($gain_before - $gain)}]
            return [expr {$before + $fraction * ($vd - $before)}]
        }
        set before $vd
        set gain_before $gain
    }
    error [format "the gain stays above %.2f dB out to %s V of differential output" $level $before]
}

# Every figure of a step interpolated at a differential output between two steps.
proc ::range::at {points vd} {
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        lassign $before low figures
        lassign $after high upper
        if {$vd >= $low && $vd <= $high} {
            set fraction [expr {($vd - $low) / ($high - $low)}]
            set out [dict create]
            dict for {name value} $figures {
                dict set out $name [expr {$value + $fraction * ([dict get $upper $name] - $value)}]
            }
            return $out
        }
    }
    error "$vd V lies outside the steps"
}

# The role whose Vds - Vdsat is least, and that margin, in a step's figures.
proc ::range::least {figures} {
    variable roles
    set found ""
    foreach role $roles {
        set margin [dict get $figures $role]
        if {$found eq "" || $margin < [lindex $found 1]} {
            set found [list $role $margin]
        }
    }
    return $found
}

# FIGURES OF ONE INPUT END
proc ::range::end_figures {points} {
    variable drop_db
    variable floor_db
    set zero [lsearch -exact -real -index 0 $points 0.0]
    if {$zero < 0} {
        error "no point at zero output"
    }
    set top [dict get [lindex $points $zero 1] gain_db]
    set high [edge $points [expr {$top - $drop_db}] 1]
    set low [edge $points [expr {$top - $drop_db}] -1]
    set out [dict create gain_db $top high_v $high low_v $low swing_vpp [expr {$high - $low}]]
    if {$top < $floor_db} {
        dict set out swing_60db_vpp 0
    } else {
        dict set out swing_60db_vpp [expr {[edge $points $floor_db 1] - [edge $points $floor_db -1]}]
    }
    set upper [at $points $high]
    set lower [at $points $low]
    dict set out vout_max_v [expr {min([dict get $upper outp], [dict get $lower outn])}]
    dict set out vout_min_v [expr {max([dict get $upper outn], [dict get $lower outp])}]
    dict set out cm_high_v [expr {([dict get $upper outp] + [dict get $upper outn]) / 2}]
    dict set out cm_low_v [expr {([dict get $lower outp] + [dict get $lower outn]) / 2}]
    dict set out least_high [least $upper]
    dict set out least_low [least $lower]
    return $out
}

# The figures of every input end and the worst of them: the least swing, the narrowest output
# range.
proc ::range::figures {table} {
    set ends [dict create]
    dict for {end points} $table {
        dict set ends $end [end_figures $points]
    }
    set worst [dict create]
    foreach {name pick} {swing_vpp min swing_60db_vpp min vout_max_v min vout_min_v max} {
        dict set worst $name [::tcl::mathfunc::$pick {*}[lmap {end figures} $ends {dict get $figures $name}]]
    }
    return [list $ends $worst]
}

proc ::range::report {table} {
    lassign [figures $table] ends worst
    set lines {}
    dict for {end figures} $ends {
        dict with figures {
            lappend lines [format "input end %s V: gain %.2f dB at zero output, 3 dB edges at %.3f V and %.3f V" \
                $end $gain_db $low_v $high_v]
            lappend lines [format "  output common mode %.3f V at the upper edge, %.3f V at the lower edge" \
                $cm_high_v $cm_low_v]
            lappend lines [format "  least margin %s %.1f mV at the upper edge, %s %.1f mV at the lower edge" \
                [lindex $least_high 0] [expr {1000 * [lindex $least_high 1]}] \
                [lindex $least_low 0] [expr {1000 * [lindex $least_low 1]}]]
        }
    }
    dict for {name value} $worst {
        lappend lines [format "%s = %.4f" $name $value]
    }
    return $lines
}

proc ::range::main {} {
    global here
    set start [clock milliseconds]
    foreach line [report [parse [::calibrate::run_bench [file join $here range_tb.spice] range_deck]]] {
        puts $line
    }
    puts [::calibrate::wall_line range $start]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::range::main message]} {
        puts stderr "range: $message"
        exit 1
    }
}
