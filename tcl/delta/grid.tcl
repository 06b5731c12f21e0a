namespace eval ::delta::grid {
    # Both kits use magscale 1 2, so one internal unit is 5 nm.
    variable step_um 0.005
}

# Micrometres to internal units. A length off the grid is an error, never rounded.
proc ::delta::grid::units {um {what length}} {
    variable step_um
    if {![string is double -strict $um]} {
        error "$what: value '$um': not a number"
    }
    set steps [expr {$um / $step_um}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "$what: value $um um: off the 5 nm grid"
    }
    return $whole
}

# An area in um2 to square internal units, rounded up.
proc ::delta::grid::area_units {um2} {
    variable step_um
    return [expr {int(ceil($um2 / ($step_um * $step_um) - 1e-6))}]
}

proc ::delta::grid::on_grid {um} {
    variable step_um
    set steps [expr {$um / $step_um}]
    return [expr {abs($steps - round($steps)) <= 1e-6}]
}

# A length in um as written in netlists: 2, 0.42, 0.155.
proc ::delta::grid::show {um} {
    set text [string trimright [format %.3f $um] 0]
    return [string trimright $text .]
}
