# The slew bench. benches/slew/slew_tb.spice steps the OTA's differential output by 1 V and back in
# unity-gain feedback at both ends of the input common-mode range, at the trim code that the
# calibration picks at the same corner, found by search. signoff runs this once for each corner
# with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. blocks rfca_ota calibrate.tcl]
source [file join $here measure.tcl]

namespace eval ::slewbench {
    variable rise_ns 20                 ;# the step rises here
    variable fall_ns 320                ;# and falls here
    variable ends {0 0.35}
    variable cl_pf 2
    variable k 3
}

# The spans of one input end's waveform: the rising edge, then the falling one, each from its own
# start to the last row before the next edge, as {start rows from to} with the differential
# output before and after it.
proc ::slewbench::spans {rows} {
    variable rise_ns
    variable fall_ns
    set out {}
    foreach {start stop} [list [expr {$rise_ns * 1e-9}] [expr {$fall_ns * 1e-9}] \
            [expr {$fall_ns * 1e-9}] [lindex $rows end 0]] {
        set part [lmap row $rows {expr {[lindex $row 0] >= $start - 1e-15 && [lindex $row 0] <= $stop ? $row : [continue]}}]
        set before [lmap row $rows {expr {[lindex $row 0] <= $start + 1e-15 ? $row : [continue]}}]
        if {[llength $part] < 3 || [llength $before] == 0} {
            error "the waveform does not cover the edge at [expr {$start * 1e9}] ns"
        }
        lassign [lindex $before end] - vp vn
        set from [expr {$vp - $vn}]
        lassign [lindex $part end] - vp vn
        lappend out [list $start $part $from [expr {$vp - $vn}]]
    }
    return $out
}

proc ::slewbench::edges {rows vcm} {
    return [lmap span [spans $rows] {
        lassign $span start part from to
        ::slew::edge $part $start $from $to $vcm
    }]
}

# Bounds of SR- for the tail at a code: the tail split evenly between M2 and M2a, and all of it
# in M2a, as equation (14) assumes.
proc ::slewbench::sr_neg_bounds {code} {
    variable cl_pf
    variable k
    set plan [::calibrate::plan]
    set tail [expr {[dict get $plan fixed_ua] + $code * [dict get $plan unit_ua]}]
    return [list [expr {($k + 1) * $tail / (4 * $cl_pf)}] [expr {(3 * $k + 1) * $tail / (4 * $cl_pf)}]]
}

proc ::slewbench::main {} {
    global env here
    variable ends
    set start [clock milliseconds]
    ::calibrate::bench_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
    set work $env(SIGNOFF_DIR)

    set code [::calibrate::bench_code $work $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set deck [::calibrate::bench_deck [file join $here slew_tb.spice] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code]

    # ngspice writes the waveforms into the folder it runs in.
    foreach end $ends {
        file delete -force [file join $work slew_$end]
    }
    ::calibrate::run_deck $work slew_deck $deck

    set vcm [expr {$env(SIGNOFF_VDD) / 2.0}]
    set edges {}
    foreach end $ends {
        set rows [::slew::read_wrdata [file join $work slew_$end] {v(outp) v(outn)}]
        lappend edges {*}[edges $rows $vcm]
    }
    puts [::slew::print [::slew::figures $edges]]
    lassign [sr_neg_bounds $code] low high
    puts [format "sr_neg_low_vus = %.4g" $low]
    puts [format "sr_neg_high_vus = %.4g" $high]
    puts [::calibrate::wall_line slew $start]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::slewbench::main message]} {
        puts stderr "slew: $message"
        exit 1
    }
}
