namespace eval ::slew {
    variable least_step_v 1e-3
    variable band 0.01 ;# settling band, fraction of the differential step
    variable order {sr_pos_vus sr_neg_vus sr_min_vus sr_ratio cm_excursion_mv peak_vus own_vus
        settle_ns vd_settle_ns}
}

# NUMBERS
proc ::slew::finite {text} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# WAVEFORM FILE
proc ::slew::read_wrdata {path names} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set lines [split [string trimright $text] \n]
    set expected [linsert $names 0 time]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "$path line 1: header '[join $header]' is not '[join $expected]'"
    }

    # ngspice can write the same time twice, at a breakpoint or when two points are closer than
    # the printed digits. The repeated row is dropped and the first kept, since a slope over no
    # time has no meaning. A time that goes back is an error.
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "$path line $number: [llength $fields] fields, expected [llength $expected]"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$path line $number: '$field' is not a finite number"
            }
        }
        set row [lmap field $fields {expr {double($field)}}]
        if {[llength $rows]} {
            set previous [lindex $rows end 0]
            if {[lindex $row 0] < $previous} {
                error "$path line $number: time [lindex $fields 0] s goes back from $previous s"
            }
            if {[lindex $row 0] == $previous} {
                continue
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        error "$path: [llength $rows] rows of data, at least 3 needed"
    }
    return $rows
}

# WAVEFORM HELPERS
# First time at which values reach level going the way of direction, or "" if never.
proc ::slew::crossing {times values level direction} {
    set sign [expr {$direction < 0 ? -1.0 : 1.0}]
    set index 0
    foreach t $times v $values {
        if {$sign * ($v - $level) >= 0} {
            if {$index == 0} {
                return $t
            }
            set t1 [lindex $times $index-1]
            set v1 [lindex $values $index-1]
            return [expr {$t1 + ($level - $v1) * ($t - $t1) / ($v - $v1)}]
        }
        incr index
    }
    return ""
}

proc ::slew::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times $low] || $t > [lindex $times $high]} {
        error "time $t s is outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t1 [lindex $times $low]
    set t2 [lindex $times $high]
    set v1 [lindex $values $low]
    set v2 [lindex $values $high]
    if {$t2 == $t1} {
        return $v1
    }
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# 10 % to 90 % slope of a waveform's own step, first sample to last, as a magnitude
proc ::slew::own_vus {name times values} {
    variable least_step_v
    set start [lindex $values 0]
    set step [expr {[lindex $values end] - $start}]
    if {abs($step) < $least_step_v} {
        error "slew edge: $name moves [format %.4g [expr {$step * 1e3}]] mV after t0, under 1 mV"
    }
    set t10 [crossing $times $values [expr {$start + 0.1 * $step}] $step]
    set t90 [crossing $times $values [expr {$start + 0.9 * $step}] $step]
    if {$t90 <= $t10} {
        error "slew edge: $name has no time between its own 10 % and 90 % points"
    }
    return [expr {0.8 * abs($step) / ($t90 - $t10) * 1e-6}]
}

proc ::slew::peak_vus {times values} {
    set peak 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        set peak [expr {max($peak, abs($v2 - $v1) / ($t2 - $t1))}]
    }
    return [expr {$peak * 1e-6}]
}

# Time after t0 at which the waveform enters the band around final for the last time
proc ::slew::settle_ns {name times values final band t0} {
    set last -1
    set index 0
    foreach v $values {
        if {abs($v - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $values] - 1} {
        error "slew edge: $name ends [format %.4g [expr {([lindex $values end] - $final) * 1e3}]] mV\
            from its final value $final V, outside the settling band of\
            [format %.4g [expr {$band * 1e3}]] mV"
    }
    set t1 [lindex $times $last]
    set t2 [lindex $times $last+1]
    set v1 [lindex $values $last]
    set v2 [lindex $values $last+1]
    set edge [expr {$v1 > $final ? $final + $band : $final - $band}]
    return [expr {($t1 + ($edge - $v1) * ($t2 - $t1) / ($v2 - $v1) - $t0) * 1e9}]
}

# ONE EDGE
proc ::slew::edge {rows t0 from to vcm} {
    variable least_step_v
    variable band
    foreach name {t0 from to vcm} {
        if {![finite [set $name]]} {
            error "slew edge: $name '[set $name]' is not a finite number"
        }
        set $name [expr {double([set $name])}]
    }
    set step [expr {$to - $from}]
    if {abs($step) < $least_step_v} {
        error "slew edge: the step from $from V to $to V is under 1 mV"
    }

    # Samples from t0
    set times {}
    set outp {}
    set outn {}
    foreach row $rows {
        if {[llength $row] < 3} {
            error "slew edge: row '$row' lacks t, vp and vn"
        }
        foreach value [lrange $row 0 2] {
            if {![finite $value]} {
                error "slew edge: '$value' in row '$row' is not a finite number"
            }
        }
        lassign [lmap value [lrange $row 0 2] {expr {double($value)}}] t vp vn
        if {$t < $t0} {
            continue
        }
        if {[llength $times] && $t <= [lindex $times end]} {
            error "slew edge: time $t s does not rise from [lindex $times end] s"
        }
        lappend times $t
        lappend outp $vp
        lappend outn $vn
    }
    if {[llength $times] < 2} {
        error "slew edge: [llength $times] rows from t0 = $t0 s, at least 2 needed"
    }
    set vd [lmap p $outp n $outn {expr {$p - $n}}]

    # Window of vd
    set t10 [crossing $times $vd [expr {$from + 0.1 * $step}] $step]
    if {$t10 eq ""} {
        error "slew edge: vd never reaches 10 % of the step from $from V to $to V"
    }
    set t90 [crossing $times $vd [expr {$from + 0.9 * $step}] $step]
    if {$t90 eq ""} {
        error "slew edge: vd never reaches 90 % of the step from $from V to $to V"
    }
    if {$t90 <= $t10} {
        error "slew edge: vd is already past 90 % of the step at $t10 s, so the window is empty"
    }

    # Rising and falling outputs
    set moves [dict create]
    foreach name {outp outn} values [list $outp $outn] {
        dict set moves $name [expr {[value_at $times $values $t90] - [value_at $times $values $t10]}]
    }
    if {[dict get $moves outp] > 0 && [dict get $moves outn] < 0} {
        lassign {outp outn} rising falling
    } elseif {[dict get $moves outn] > 0 && [dict get $moves outp] < 0} {
        lassign {outn outp} rising falling
    } else {
        error "slew edge: outp moves [format %.4g [expr {[dict get $moves outp] * 1e3}]] mV and\
            outn [format %.4g [expr {[dict get $moves outn] * 1e3}]] mV from t10 to t90,\
            so one output does not rise while the other falls"
    }
    set window [expr {$t90 - $t10}]
    set result [dict create t10_s $t10 t90_s $t90 rising $rising falling $falling \
        rise_vus [expr {[dict get $moves $rising] / $window * 1e-6}] \
        fall_vus [expr {-[dict get $moves $falling] / $window * 1e-6}]]

    # Each output
    set width [expr {$band * abs($step)}]
    foreach name {outp outn} values [list $outp $outn] {
        dict set result $name [dict create \
            own_vus [own_vus $name $times $values] \
            peak_vus [peak_vus $times $values] \
            settle_ns [settle_ns $name $times $values [lindex $values end] $width $t0]]
    }

    # Differential settling and common mode
    dict set result vd_settle_ns [settle_ns vd $times $vd $to $width $t0]
    set excursion 0.0
    foreach p $outp n $outn {
        set excursion [expr {max($excursion, abs(($p + $n) / 2.0 - $vcm))}]
    }
    dict set result cm_excursion_mv [expr {$excursion * 1e3}]
    return $result
}

# FIGURES OVER EDGES
proc ::slew::field {edge index args} {
    if {![dict exists $edge {*}$args]} {
        error "slew figures: edge $index has no [join $args /]"
    }
    set value [dict get $edge {*}$args]
    if {![finite $value]} {
        error "slew figures: [join $args /] of edge $index is '$value', not a finite number"
    }
    return [expr {double($value)}]
}

proc ::slew::figures {edges} {
    if {![llength $edges]} {
        error "slew figures: no edges"
    }
    foreach name {rise fall excursion peak own settle vd_settle} {
        set $name {}
    }
    set index 0
    foreach edge $edges {
        incr index
        lappend rise [field $edge $index rise_vus]
        lappend fall [field $edge $index fall_vus]
        lappend excursion [field $edge $index cm_excursion_mv]
        lappend vd_settle [field $edge $index vd_settle_ns]
        foreach output {outp outn} {
            lappend peak [field $edge $index $output peak_vus]
            lappend own [field $edge $index $output own_vus]
            lappend settle [field $edge $index $output settle_ns]
        }
    }

    set positive [tcl::mathfunc::min {*}$rise]
    set negative [tcl::mathfunc::min {*}$fall]
    if {$positive <= 0 || $negative <= 0} {
        error "slew figures: a slew rate is not positive ($positive V/us rising, $negative V/us falling)"
    }
    return [dict create \
        sr_pos_vus $positive \
        sr_neg_vus $negative \
        sr_min_vus [expr {min($positive, $negative)}] \
        sr_ratio [expr {$negative / $positive}] \
        cm_excursion_mv [tcl::mathfunc::max {*}$excursion] \
        peak_vus [tcl::mathfunc::max {*}$peak] \
        own_vus [tcl::mathfunc::min {*}$own] \
        settle_ns [tcl::mathfunc::max {*}$settle] \
        vd_settle_ns [tcl::mathfunc::max {*}$vd_settle]]
}

proc ::slew::print {figures} {
    variable order
    set lines {}
    foreach name $order {
        if {![dict exists $figures $name]} {
            error "slew print: no figure $name"
        }
        lappend lines [format "%s = %.4g" $name [dict get $figures $name]]
    }
    return [join $lines \n]
}

# HAND CHECK
# Slope (V/us, signed) of one output over window_ns from the time vd passes 10 % of its step,
# before the common-mode loop has had time to react.
proc ::slew::start_vus {rows t0 from to output window_ns} {
    set column [dict get {outp 1 outn 2} $output]
    set times {}
    set values {}
    set vd {}
    foreach row $rows {
        if {[llength $row] < 3 || ![finite [lindex $row 0]] || ![finite [lindex $row $column]]} {
            error "slew start: row '$row' is not t, vp and vn"
        }
        if {[lindex $row 0] < $t0} continue
        lappend times [lindex $row 0]
        lappend values [lindex $row $column]
        lappend vd [expr {[lindex $row 1] - [lindex $row 2]}]
    }
    set step [expr {$to - $from}]
    if {abs($step) < 1e-3} {
        error "slew start: the step from $from V to $to V is under 1 mV"
    }
    set start [crossing $times $vd [expr {$from + 0.1 * $step}] $step]
    if {$start eq ""} {
        error "slew start: vd never reaches 10 % of its step"
    }
    set stop [expr {$start + $window_ns * 1e-9}]
    if {$stop > [lindex $times end]} {
        error "slew start: the waveform ends before the window does"
    }
    return [expr {1000.0 * ([value_at $times $values $stop] - [value_at $times $values $start]) / $window_ns}]
}

# The measured slope against the expected one, within a fraction: a list of problems.
proc ::slew::hand_problems {measured expected fraction} {
    foreach name {measured expected fraction} {
        if {![finite [set $name]]} {
            error "slew hand check: $name '[set $name]' is not a finite number"
        }
    }
    if {$expected <= 0} {
        error "slew hand check: expected slope $expected V/us is not positive"
    }
    if {abs($measured / $expected - 1) > $fraction} {
        return [list [format "%.3f V/us against %.3f V/us, %.1f %% apart" $measured $expected \
            [expr {100 * ($measured / $expected - 1)}]]]
    }
    return {}
}
