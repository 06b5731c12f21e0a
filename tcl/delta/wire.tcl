namespace eval ::delta::wire {}

# Block routing between placed cells: straight wires, via stacks and mirrored routes. A shape is
# {layer x0 y0 x1 y1} in internal units, the layer one of the kit's block layers or, for a via
# region, "via:" and the layer below it.

proc ::delta::wire::table {kit} {
    set table [::delta::kit::get $kit]
    if {![dict exists $table block]} {
        error "kit $kit has no block routing table"
    }
    return [dict get $table block]
}

proc ::delta::wire::layer {kit name} {
    set layers [dict get [table $kit] layers]
    if {![dict exists $layers $name]} {
        error "layer '$name' is not a block layer of kit $kit ([join [dict keys $layers] {, }])"
    }
    return [dict get $layers $name]
}

# A figure of a block layer or via in internal units.
proc ::delta::wire::units {value what} {
    return [::delta::grid::units $value $what]
}

# A point {x y} stands for itself and a rectangle for its centre.
proc ::delta::wire::centre {end} {
    switch -- [llength $end] {
        2 {return $end}
        4 {
            lassign $end x0 y0 x1 y1
            if {($x0 + $x1) % 2 || ($y0 + $y1) % 2} {
                error "rectangle $end has its centre off the grid"
            }
            return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        }
        default {error "'$end' is neither a point {x y} nor a rectangle {x0 y0 x1 y1}"}
    }
}

# WIRES
# A straight wire of the given width (um; the layer's least when empty) from one end to the other,
# each a point or a port rectangle, reaching half its width past both ends.
proc ::delta::wire::straight {kit name from to {width {}}} {
    set entry [layer $kit $name]
    set least [dict get $entry width]
    if {$width eq ""} {
        set width $least
    }
    if {![string is double -strict $width] || $width < $least} {
        error "a wire of $width um on $name is narrower than the layer's least width, $least um ([lindex [dict get $entry rules] 0])"
    }
    set w [units $width "wire width"]
    if {$w % 2} {
        error "a wire of $width um has its edges off the grid about its centre line; take an even number of 5 nm steps"
    }
    lassign [centre $from] fx fy
    lassign [centre $to] tx ty
    set half [expr {$w / 2}]
    if {$fy == $ty} {
        return [list $name [expr {min($fx, $tx) - $half}] [expr {$fy - $half}] [expr {max($fx, $tx) + $half}] [expr {$fy + $half}]]
    }
    if {$fx == $tx} {
        return [list $name [expr {$fx - $half}] [expr {min($fy, $ty) - $half}] [expr {$fx + $half}] [expr {max($fy, $ty) + $half}]]
    }
    error "a wire on $name from ($fx, $fy) to ($tx, $ty) is not straight"
}

# VIAS
# The vias and metal pads that join layer from to layer to at the point (x, y). Each pad covers its
# via region with the larger overlap on every side and holds the layer's least area.
proc ::delta::wire::stack {kit from to x y} {
    set table [table $kit]
    set names [dict keys [dict get $table layers]]
    set low [lsearch -exact $names $from]
    set high [lsearch -exact $names $to]
    foreach {end index} [list $from $low $to $high] {
        if {$index < 0} {
            error "layer '$end' is not a block layer of kit $kit ([join $names {, }])"
        }
    }
    if {$low >= $high} {
        error "a via stack runs up from $from to $to, not down or nowhere"
    }
    set pads [dict create]
    set shapes {}
    for {set i $low} {$i < $high} {incr i} {
        set below [lindex $names $i]
        set above [lindex $names [expr {$i + 1}]]
        set via [dict get $table vias $below]
        set size [units [dict get $via size] "via size"]
        set half [expr {$size / 2}]
        lappend shapes [list via:$below [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        foreach {metal key} [list $below below $above above] {
            set reach [expr {$half + [units [tcl::mathfunc::max {*}[dict get $via $key]] "via overlap"]}]
            set old [expr {[dict exists $pads $metal] ? [dict get $pads $metal] : 0}]
            dict set pads $metal [expr {max($old, $reach)}]
        }
    }
    dict for {metal reach} $pads {
        set area [::delta::grid::area_units [dict get [layer $kit $metal] area]]
        while {4 * $reach * $reach < $area} {
            incr reach
        }
        lappend shapes [list $metal [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]]
    }
    return $shapes
}

# MIRROR
# Shapes reflected about the vertical line x = axis (internal units).
proc ::delta::wire::mirror {shapes axis} {
    return [lmap shape $shapes {
        lassign $shape name x0 y0 x1 y1
        list $name [expr {2 * $axis - $x1}] $y0 [expr {2 * $axis - $x0}] $y1
    }]
}

# MAGIC
proc ::delta::wire::magic_layer {kit name} {
    set table [table $kit]
    if {[string match via:* $name]} {
        set below [string range $name 4 end]
        if {![dict exists $table vias $below]} {
            error "no via above layer $below in kit $kit"
        }
        return [dict get $table vias $below magic]
    }
    return [dict get [layer $kit $name] magic]
}

proc ::delta::wire::magic_commands {kit shapes} {
    set lines {}
    foreach shape $shapes {
        lassign $shape name x0 y0 x1 y1
        lappend lines "box values $x0 $y0 $x1 $y1" "paint [magic_layer $kit $name]"
    }
    return $lines
}
