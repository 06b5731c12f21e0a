namespace eval ::delta {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {grid kit spec row ring route fingers pair mirror array cascode bank resistor emit check place wire} {
    source [file join $::delta::home $part.tcl]
}

package provide delta 0.1
