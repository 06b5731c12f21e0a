# Each group's share of one mismatch sample's input offset: tclsh benches/match/contributions.tcl
# HEADER NETLIST CODE END WORK, with HEADER the sample's signoff header. Every transistor's
# threshold shift is its threshold in the sample less that in the same netlist without mismatch,
# and its weight is the offset that 1 mV of delvto on it alone gives in the nominal run; a group's
# share is the sum of shift times weight over its devices. The shares must add up to the sample's
# own offset.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. blocks rfca_ota calibrate.tcl]
source [file join $here .. noise noise.tcl]

namespace eval ::contributions {
    variable here [file dirname [file normalize [info script]]]
    variable step_v 0.001
    variable closure 0.10               ;# the shares may miss the measured offset by this fraction
    variable closure_mv 0.05            ;# and this much more
}

# The kit transistors of the block as {path model group}.
proc ::contributions::transistors {netlist} {
    set text [::calibrate::read_text $netlist]
    set groups [::noise::device_groups $text]
    set out {}
    foreach device [::calibrate::devices $text rfca_ota] {
        lassign $device path model
        if {[regexp {^[np]fet_} $model]} {
            lappend out [list $path $model [dict get $groups $path]]
        }
    }
    return $out
}

proc ::contributions::instance {path model} {
    return "@m.xdut.$path.msky130_fd_pr__$model"
}

# "name = value" lines of a run as a dict; a value that is not a number fails.
proc ::contributions::values {output} {
    set out [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\S+) = (\S+)\s*$} $output] {
        if {![::calibrate::is_number $value]} {
            error "$name = $value is not a number"
        }
        dict set out $name $value
    }
    return $out
}

proc ::contributions::value {values name} {
    if {![dict exists $values $name]} {
        error "the run printed no $name"
    }
    return [dict get $values $name]
}

# The shares from the three runs' values. A PMOS threshold prints as a magnitude while delvto adds
# to the signed threshold, so a PMOS shift counts against its weight.
proc ::contributions::shares {devices sample nominal weights} {
    variable step_v
    set base [value $weights vos0]
    set out [dict create]
    set index 0
    foreach device $devices {
        lassign $device path model group
        set key "[instance $path $model]\[vth\]"
        set shift [expr {[value $sample $key] - [value $nominal $key]}]
        if {[string match p* $model]} {
            set shift [expr {-$shift}]
        }
        set weight [expr {([value $weights s$index] - $base) / ($step_v * 1000)}]
        if {![dict exists $out $group]} {
            dict set out $group 0.0
        }
        dict set out $group [expr {[dict get $out $group] + 1000 * $shift * $weight}]
        incr index
    }
    return $out
}

# The shares must add up to the measured offset.
proc ::contributions::closed {shares measured} {
    variable closure
    variable closure_mv
    set sum 0.0
    dict for {group share} $shares {
        set sum [expr {$sum + $share}]
    }
    if {abs($sum - $measured) > $closure * abs($measured) + $closure_mv} {
        error [format "the groups' shares add up to %.3f mV against the measured %.3f mV" $sum $measured]
    }
    return $sum
}

proc ::contributions::deck {work header netlist code control} {
    variable here
    set source [::calibrate::read_text [file join $here match_tb.spice]]
    regsub {\.control.*\.endc} $source [string map {\\ \\\\ & \\&} $control] source
    set path [file join $work contributions_source.spice]
    ::calibrate::write_text $path $source
    return [::calibrate::bench_deck $path $header $netlist $code]
}

proc ::contributions::run {header netlist code end work} {
    variable step_v
    file mkdir $work
    set devices [transistors $netlist]
    set nominal_header [file join $work nominal_header.spice]
    set text [::calibrate::read_text $header]
    if {[regsub -line {^\.param MC_MM_SWITCH=1$} $text {.param MC_MM_SWITCH=0} text] != 1} {
        error "$header holds no line .param MC_MM_SWITCH=1"
    }
    ::calibrate::write_text $nominal_header $text

    set lines [list .control {set num_threads=1} "alter vcmi dc = $end" op {let vos = 1000*(v(inp) - v(inn))} {print vos}]
    foreach device $devices {
        lassign $device path model
        lappend lines "print [instance $path $model]\[vth\]"
    }
    lappend lines .endc
    set sample [values [::calibrate::run_deck $work contributions_sample [deck $work $header $netlist $code [join $lines \n]]]]
    set nominal [values [::calibrate::run_deck $work contributions_nominal [deck $work $nominal_header $netlist $code [join $lines \n]]]]

    set lines [list .control {set num_threads=1} "alter vcmi dc = $end" op {let vos0 = 1000*(v(inp) - v(inn))} {print vos0}]
    set index 0
    foreach device $devices {
        lassign $device path model
        set name [instance $path $model]
        lappend lines "alter $name\[delvto\] = $step_v" op "let s$index = 1000*(v(inp) - v(inn))" "print s$index" \
            "alter $name\[delvto\] = 0"
        incr index
    }
    lappend lines .endc
    set weights [values [::calibrate::run_deck $work contributions_weights [deck $work $nominal_header $netlist $code [join $lines \n]]]]

    set shares [shares $devices $sample $nominal $weights]
    set measured [value $sample vos]
    set sum [closed $shares $measured]
    return [dict create measured $measured sum $sum shares $shares]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv header netlist code end work
        if {$work eq ""} {
            error "usage: tclsh benches/match/contributions.tcl HEADER NETLIST CODE END WORK"
        }
        set result [::contributions::run [file normalize $header] [file normalize $netlist] $code $end [file normalize $work]]
        dict for {group share} [dict get $result shares] {
            puts [format "share_%s_mv = %.4f" $group $share]
        }
        puts [format "sum_mv = %.4f" [dict get $result sum]]
        puts [format "vos_mv = %.4f" [dict get $result measured]]
    } message]} {
        puts stderr "contributions: $message"
        exit 1
    }
}
