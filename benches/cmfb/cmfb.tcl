# The CMFB bench. The common-mode loop closes inside the block, from the CMFB's output CMC to
# the gates of M9 and M10, so a copy of the netlist is made in which those gates sit on a net
# of their own, CMG, and both nets are ports (subcircuit rfca_ota_cm). benches/cmfb/cmfb_tb.spice
# then breaks the loop between them with Tian's probe, at the trim code that the calibration
# picks at the same corner, found by search. signoff runs this once for each corner and sample,
# with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. blocks rfca_ota calibrate.tcl]

# A node of one of the nets, in any case and as a piece of an extraction with resistance.
proc piece_of {node args} {
    return [expr {[::calibrate::net_of $node] in $args}]
}

# The block's subcircuit with the gates of M9 and M10 moved from CMC to CMG. In a netlist of
# primitives they are the gate ports of the source pair rfca_src; in a flat extracted netlist,
# the devices whose gate is on CMC and whose drain or source is on CN or CP. Anything else on CMC
# stays.
proc split_cmc {text} {
    set out {}
    set inside 0
    set moved 0
    set found 0
    set lines [split [string map [list "\n+" " "] $text] \n]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq "rfca_ota"} {
            set inside 1
            set found 1
            lappend out ".subckt rfca_ota_cm [lrange $words 2 end] CMC CMG"
            continue
        }
        if {$inside && [string match .ends* $head]} {
            set inside 0
            lappend out $line
            continue
        }
        if {$inside && [string match x* $head]} {
            set ports [lrange $words 1 end]
            set name [lindex $ports [::calibrate::cell_at $ports]]
            if {$name eq "rfca_src" && [lrange $ports 2 3] eq {CMC CMC}} {
                set line [join [list [lindex $words 0] {*}[lreplace $ports 2 3 CMG CMG]] " "]
                incr moved 2
            } elseif {[string match *fet* $name] && [piece_of [lindex $ports 1] CMC]
                    && ([piece_of [lindex $ports 0] CN CP] || [piece_of [lindex $ports 2] CN CP])} {
                set line [join [list [lindex $words 0] {*}[lreplace $ports 1 1 CMG]] " "]
                incr moved
            }
        }
        lappend out $line
    }
    if {!$found} {
        error "the netlist holds no subcircuit rfca_ota"
    }
    if {$moved < 2} {
        error "no gate of M9 or M10 found on CMC in subcircuit rfca_ota"
    }
    return [join $out \n]
}

# The figures of an ngspice run: the last value printed under each name.
proc figures {output} {
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $output] {
        if {[string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc main {} {
    global env here
    set start [clock milliseconds]
    ::calibrate::bench_env
    set work $env(SIGNOFF_DIR)
    ::calibrate::write_text [file join $work rfca_ota_cm.spice] [split_cmc [::calibrate::read_text $env(SIGNOFF_NETLIST)]]

    set code [::calibrate::bench_code $work $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]

    set deck [::calibrate::bench_deck [file join $here cmfb_tb.spice] $env(SIGNOFF_HEADER) \
        [file join $work rfca_ota_cm.spice] $code]
    set output [::calibrate::run_deck $work cmfb_deck $deck]
    set values [figures $output]
    foreach name {dc_gain_db ugf_mhz pm_deg} {
        if {![dict exists $values $name]} {
            puts $output
            error "the run printed no $name"
        }
        puts "$name = [dict get $values $name]"
    }
    puts [::calibrate::wall_line cmfb $start]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "cmfb: $message"
        exit 1
    }
}
