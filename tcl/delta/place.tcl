namespace eval ::delta::place {
    # Magic's orientation names: N as drawn, FN mirrored about a vertical line (Magic's h), FS
    # upside down (v), S turned by 180 degrees. Each maps to the matrix {a b d e} of x' = a x + b y,
    # y' = d x + e y.
    variable orients {N {1 0 0 1 0} FN {-1 0 0 1 h} FS {1 0 0 -1 v} S {-1 0 0 -1 180}}
}

# CELLS
# A built cell as the block needs it, from its .mag file: its abutment box, the rectangles of each
# port by layer, its n-well, and all its rectangles by Magic layer. Lengths are internal units.
proc ::delta::place::read_cell {path} {
    if {![file readable $path]} {
        error "cell file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {^magic\n} $text]} {
        error "$path: not a Magic cell (no 'magic' first line)"
    }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x0 y0 x1 y1]} {
        error "$path: no FIXED_BBOX, so the cell has no abutment box"
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$path: FIXED_BBOX $x0 $y0 $x1 $y1 is empty"
    }

    set ports [dict create]
    set lines [split $text \n]
    set count 0
    foreach line $lines next [lrange $lines 1 end] {
        if {![string match "rlabel *" $line] || ![string match "port *" $next]} continue
        if {![regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer lx0 ly0 lx1 ly1 name]} {
            error "$path: label line '$line' is garbled"
        }
        dict lappend ports $name [list $layer $lx0 $ly0 $lx1 $ly1]
        incr count
    }
    if {$count == 0} {
        error "$path: the cell has no ports"
    }

    set rects [dict create]
    set layer {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[string match "rect *" $line]} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> rx0 ry0 rx1 ry1]} {
                error "$path: $layer line '$line' is garbled"
            }
            dict lappend rects $layer [list $rx0 $ry0 $rx1 $ry1]
        }
    }
    set wells [expr {[dict exists $rects nwell] ? [dict get $rects nwell] : {}}]
    return [dict create name [file rootname [file tail $path]] box [list $x0 $y0 $x1 $y1] \
        ports $ports wells $wells rects $rects]
}

# TRANSFORMS
proc ::delta::place::matrix {orient} {
    variable orients
    if {![dict exists $orients $orient]} {
        error "orientation '$orient' is not one of [join [dict keys $orients] {, }]"
    }
    return [lrange [dict get $orients $orient] 0 3]
}

# A rectangle {x0 y0 x1 y1} under the instance's transform {a b c d e f}.
proc ::delta::place::apply {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# PLACEMENT
# An instance of a read cell whose abutment box, after the orientation, has its lower left
# corner at (x, y) um. Nets maps the cell's ports to the block's nets; the n-well, when the cell
# has one, is on the net of port B.
proc ::delta::place::instance {cell name x y orient nets} {
    set ux [::delta::grid::units $x "instance $name: x"]
    set uy [::delta::grid::units $y "instance $name: y"]
    lassign [matrix $orient] a b d e
    set turned [apply [list $a $b 0 $d $e 0] [dict get $cell box]]
    set transform [list $a $b [expr {$ux - [lindex $turned 0]}] $d $e [expr {$uy - [lindex $turned 1]}]]
    foreach port [dict keys [dict get $cell ports]] {
        if {![dict exists $nets $port]} {
            error "instance $name: port $port of [dict get $cell name] has no net"
        }
    }
    foreach port [dict keys $nets] {
        if {![dict exists $cell ports $port]} {
            error "instance $name: [dict get $cell name] has no port $port"
        }
    }
    set well_net {}
    if {[llength [dict get $cell wells]]} {
        set well_net [dict get $nets B]
    }
    return [dict create name $name cell [dict get $cell name] orient $orient transform $transform \
        box [apply $transform [dict get $cell box]] \
        wells [lmap rect [dict get $cell wells] {apply $transform $rect}] \
        well_net $well_net nets $nets ports [dict get $cell ports]]
}

# An instance whose abutment box abuts that of instance other on the given side (left, right,
# above, below), with the lower or left edges aligned.
proc ::delta::place::abut {other side cell name orient nets {kit {}}} {
    lassign [dict get $other box] x0 y0 x1 y1
    lassign [dict get $cell box] cx0 cy0 cx1 cy1
    lassign [matrix $orient] a b d e
    lassign [apply [list $a $b 0 $d $e 0] [dict get $cell box]] tx0 ty0 tx1 ty1
    set width [expr {$tx1 - $tx0}]
    set height [expr {$ty1 - $ty0}]
    switch -- $side {
        right {set at [list $x1 $y0]}
        left {set at [list [expr {$x0 - $width}] $y0]}
        above {set at [list $x0 $y1]}
        below {set at [list $x0 [expr {$y0 - $height}]]}
        default {error "side '$side' is not one of left, right, above, below"}
    }
    set step $::delta::grid::step_um
    set placed [instance $cell $name [expr {[lindex $at 0] * $step}] [expr {[lindex $at 1] * $step}] $orient $nets]
    if {$kit ne ""} {
        set problems [well_problems $kit [list $other $placed]]
        if {[llength $problems]} {
            error [lindex $problems 0]
        }
    }
    return $placed
}

# WELLS
# How far an instance's n-well reaches past its abutment box, the most on any side.
proc ::delta::place::overhang {instance} {
    lassign [dict get $instance box] x0 y0 x1 y1
    set most 0
    foreach well [dict get $instance wells] {
        lassign $well wx0 wy0 wx1 wy1
        set most [expr {max($most, $x0 - $wx0, $y0 - $wy0, $wx1 - $x1, $wy1 - $y1)}]
    }
    return $most
}

# Gap between two boxes: the larger of the x and y gaps, negative when they overlap.
proc ::delta::place::gap {one two} {
    lassign $one ax0 ay0 ax1 ay1
    lassign $two bx0 by0 bx1 by1
    return [expr {max($bx0 - $ax1, $ax0 - $bx1, $by0 - $ay1, $ay0 - $by1)}]
}

# Every pair of instances whose n-wells are on different nets and whose boxes stand closer than
# the kit's well spacing plus both overhangs, one line a pair naming both cells and nets.
proc ::delta::place::well_problems {kit instances} {
    set space [::delta::grid::units [dict get [::delta::kit::get $kit] block well_space] "well_space"]
    set problems {}
    set count [llength $instances]
    for {set i 0} {$i < $count} {incr i} {
        set one [lindex $instances $i]
        if {[dict get $one well_net] eq ""} continue
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set two [lindex $instances $j]
            if {[dict get $two well_net] eq "" || [dict get $two well_net] eq [dict get $one well_net]} continue
            set need [expr {$space + [overhang $one] + [overhang $two]}]
            set gap [gap [dict get $one box] [dict get $two box]]
            if {$gap < $need} {
                lappend problems [format "%s (%s, n-well on %s) and %s (%s, n-well on %s) stand %s um apart, under the %s um that wells on different nets need" \
                    [dict get $one name] [dict get $one cell] [dict get $one well_net] \
                    [dict get $two name] [dict get $two cell] [dict get $two well_net] \
                    [::delta::grid::show [expr {$gap * $::delta::grid::step_um}]] \
                    [::delta::grid::show [expr {$need * $::delta::grid::step_um}]]]
            }
        }
    }
    return $problems
}

# PORTS
# The rectangles of an instance's port on one layer, in the block's coordinates.
proc ::delta::place::port {instance name layer} {
    if {![dict exists $instance ports $name]} {
        error "instance [dict get $instance name]: [dict get $instance cell] has no port $name"
    }
    set out {}
    foreach rect [dict get $instance ports $name] {
        if {[lindex $rect 0] eq $layer} {
            lappend out [apply [dict get $instance transform] [lrange $rect 1 4]]
        }
    }
    if {![llength $out]} {
        error "instance [dict get $instance name]: port $name has no rectangle on layer $layer"
    }
    return $out
}

# MAGIC
# The Magic commands that place the instances in the cell being edited.
proc ::delta::place::magic_commands {instances} {
    variable orients
    set lines {}
    foreach instance $instances {
        lassign [dict get $instance transform] a b c d e f
        set code [lindex [dict get $orients [dict get $instance orient]] 4]
        lappend lines "box values 0 0 0 0" \
            "getcell [dict get $instance cell] $code child 0 0 parent $c $f" \
            "identify [dict get $instance name]"
    }
    return $lines
}
