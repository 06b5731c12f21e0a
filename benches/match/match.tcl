# The match bench. benches/match/match_tb.spice reads the input offset from the operating point of
# the unity-gain loop, and CMRR and PSRR from AC runs at 10 Hz, at both ends of the input
# common-mode range, at the trim code that the calibration picks for the sample. signoff runs this
# once for each corner and mismatch sample with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. blocks rfca_ota calibrate.tcl]

namespace eval ::match {
    variable names {vos_mv gain_db cm_rel_db vdd_rel_db}
}

# POINTS
# One "point vicm V vos_mv X gain_db G cm_rel_db C vdd_rel_db D" line for each input end; a dict
# end -> name -> value.
proc ::match::parse {output} {
    variable names
    set table [dict create]
    foreach line [split $output \n] {
        if {![string match "point *" $line]} {
            continue
        }
        set values [::calibrate::point_values $line [list vicm {*}$names]]
        set end [dict get $values vicm]
        if {[dict exists $table $end]} {
            error "two points at input end $end V"
        }
        dict set table $end [dict remove $values vicm]
    }
    if {[dict size $table] == 0} {
        error "the run printed no point lines"
    }
    return $table
}

# FIGURES
# The offset of the input end where it is larger, with its sign; CMRR and PSRR, the least of both
# ends.
proc ::match::figures {table} {
    set vos ""
    set cmrr ""
    set psrr ""
    dict for {end values} $table {
        set each [dict get $values vos_mv]
        if {$vos eq "" || abs($each) > abs($vos)} {
            set vos $each
        }
        set each [expr {-[dict get $values cm_rel_db]}]
        if {$cmrr eq "" || $each < $cmrr} {
            set cmrr $each
        }
        set each [expr {-[dict get $values vdd_rel_db]}]
        if {$psrr eq "" || $each < $psrr} {
            set psrr $each
        }
    }
    return [dict create vos_mv $vos cmrr_db $cmrr psrr_db $psrr]
}

proc ::match::report {table} {
    set lines {}
    dict for {end values} $table {
        dict with values {
            lappend lines [format "input end %s V: offset %.4f mV, loop gain %.2f dB, CMRR %.2f dB, PSRR %.2f dB" \
                $end $vos_mv $gain_db [expr {-$cm_rel_db}] [expr {-$vdd_rel_db}]]
        }
    }
    dict for {name value} [figures $table] {
        lappend lines [format "%s = %.4f" $name $value]
    }
    return $lines
}

proc ::match::main {} {
    global here
    set start [clock milliseconds]
    foreach line [report [parse [::calibrate::run_bench [file join $here match_tb.spice] match_deck]]] {
        puts $line
    }
    puts [::calibrate::wall_line match $start]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::match::main message]} {
        puts stderr "match: $message"
        exit 1
    }
}
