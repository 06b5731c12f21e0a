namespace eval ::delta::emit {}

# Writes under a temporary name and renames, so a failure leaves no partial file.
proc ::delta::emit::write_file {path text} {
    set temporary $path.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc ::delta::emit::ports {spec} {
    return [::delta::[dict get $spec primitive]::ports $spec]
}

# The cell's subcircuit, with the instances its primitive lists.
proc ::delta::emit::spice {cell spec source} {
    set primitive [dict get $spec primitive]
    set lines [list "* $cell: $primitive on [dict get $spec kit], written by delta from $source" \
        ".subckt $cell [ports $spec]" {*}[::delta::${primitive}::instances $spec] ".ends $cell"]
    return [join $lines \n]\n
}

# xschem symbol with the pins in port order: gates and inputs (IN, VC) left, S on top, B at the
# bottom, and drains, OUT and every other net right.
proc ::delta::emit::symbol {cell ports} {
    set left [lsearch -all -inline -regexp $ports {^(G.*|IN|VC)$}]
    set right [lsearch -all -inline -not -regexp $ports {^(G.*|IN|VC|S|B)$}]
    set step [expr {80 / (2 * max(1, [llength $left], [llength $right]))}]
    set places [dict create S {0 -60 t} B {0 60 b}]
    foreach {pins x side} [list $left -60 r $right 60 l] {
        set index 0
        foreach pin $pins {
            dict set places $pin [list $x [expr {-40 + $step * (2 * $index + 1)}] $side]
            incr index
        }
    }
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" \
        "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}"]
    lappend lines "L 4 -40 -40 40 -40 {}" "L 4 40 -40 40 40 {}" "L 4 40 40 -40 40 {}" \
        "L 4 -40 40 -40 -40 {}"
    foreach port $ports {
        lassign [dict get $places $port] x y side
        switch -- $side {
            l { set stub [list 40 $y $x $y] }
            r { set stub [list $x $y -40 $y] }
            t { set stub [list $x $y $x -40] }
            b { set stub [list $x 40 $x $y] }
        }
        lappend lines "L 7 [join $stub { }] {}"
        lappend lines [format "B 5 %.1f %.1f %.1f %.1f {name=%s dir=inout}" \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $port]
        lappend lines "T {$port} [expr {$x > 0 ? 25 : ($x < 0 ? -35 : -5)}] [expr {$y > 30 ? 25 : ($y < -30 ? -35 : $y - 6)}] 0 0 0.15 0.15 {}"
    }
    lappend lines "T {@symname} -35 -5 0 0 0.2 0.2 {}" "T {@name} 45 -55 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

# Port name to its label rectangle {role x0 y0 x1 y1}.
proc ::delta::emit::label_rects {layout} {
    set labels [dict create]
    foreach label [dict get $layout labels] {
        dict set labels [lindex $label 0] [lrange $label 1 end]
    }
    return $labels
}

# Paints a layout dict into the open Magic cell. Runs inside Magic only.
proc ::delta::emit::magic_cell {kit layout} {
    set layers [dict get [::delta::kit::get $kit] layers]
    if {[dict exists $layout generator]} {
        generated $layout
    }
    ::magic::units internal
    ::magic::snap internal
    foreach shape [dict get $layout shapes] {
        lassign $shape role x0 y0 x1 y1
        ::magic::box values $x0 $y0 $x1 $y1
        ::magic::paint [dict get $layers $role]
    }
    set labels [label_rects $layout]
    set index 1
    foreach port [dict get $layout ports] {
        if {![dict exists $labels $port]} {
            error "port $port has no label in the layout"
        }
        lassign [dict get $labels $port] role x0 y0 x1 y1
        ::magic::box values $x0 $y0 $x1 $y1
        ::magic::label $port c [dict get $layers $role]
        ::magic::port $port make $index
        incr index
    }

    # Inner nets are named too, so that an extraction tells the devices apart.
    foreach label [dict get $layout labels] {
        lassign $label net role x0 y0 x1 y1
        if {$net in [dict get $layout ports]} continue
        ::magic::box values $x0 $y0 $x1 $y1
        ::magic::label $net c [dict get $layers $role]
    }
    ::magic::property FIXED_BBOX [join [dict get $layout box] " "]
}

# Devices drawn by the kit's own generator, one call a device. The generator always draws at the
# origin, so each device is drawn there and moved to its place before the next one is drawn; the
# places must keep clear of the origin's footprint.
proc ::delta::emit::generated {layout} {
    lassign [dict get $layout generator] name params
    set params [dict merge [${name}_defaults] $params]
    lassign [dict get $layout footprint] x0 y0 x1 y1
    foreach place [dict get $layout segments] {
        lassign $place x y
        ${name}_draw $params
        ::magic::units internal
        ::magic::snap internal
        ::magic::box values $x0 $y0 $x1 $y1
        ::magic::select area
        ::magic::move to [expr {$x0 + $x}] [expr {$y0 + $y}]
        ::magic::select clear
    }
}

# ABUTTED ARRAY
# Instances x1 to x4 sit on the cell's abutment box, x1 lower left, x2 to its right, x3 above
# x1 and x4 above x2. Every port but B is brought out once an instance, as PORT_N.
namespace eval ::delta::emit {
    variable abut_places {x1 0 0 x2 1 0 x3 0 1 x4 1 1}
}

proc ::delta::emit::abut_ports {ports} {
    variable abut_places
    set out {}
    foreach {instance column row} $abut_places {
        set n [string range $instance 1 end]
        foreach port $ports {
            if {$port ne "B"} {
                lappend out ${port}_$n
            }
        }
    }
    return [concat $out B]
}

proc ::delta::emit::abut_spice {cell ports source} {
    variable abut_places
    set lines [list "* ${cell}_abut: 2 x 2 array of $cell on its abutment box, written by delta from $source" \
        ".subckt ${cell}_abut [abut_ports $ports]"]
    foreach {instance column row} $abut_places {
        set n [string range $instance 1 end]
        set nets [lmap port $ports {expr {$port eq "B" ? "B" : "${port}_$n"}}]
        lappend lines "X$n $nets $cell"
    }
    lappend lines ".ends ${cell}_abut"
    return [join $lines \n]\n
}

# Places the array into the open Magic cell. Runs inside Magic only.
proc ::delta::emit::magic_abut {kit cell layout} {
    variable abut_places
    set layers [dict get [::delta::kit::get $kit] layers]
    lassign [dict get $layout box] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    set labels [label_rects $layout]
    ::magic::units internal
    ::magic::snap internal
    foreach {instance column row} $abut_places {
        set dx [expr {$column * $width}]
        set dy [expr {$row * $height}]
        ::magic::box values 0 0 0 0
        ::magic::getcell $cell child 0 0 parent $dx $dy
        ::magic::identify $instance
        dict set offsets $instance [list $dx $dy]
    }
    set index 1
    foreach name [abut_ports [dict get $layout ports]] {
        if {$name eq "B"} {
            set port B
            set instance x1
        } else {
            regexp {^(.*)_(\d+)$} $name -> port n
            set instance x$n
        }
        lassign [dict get $labels $port] role lx0 ly0 lx1 ly1
        lassign [dict get $offsets $instance] dx dy
        ::magic::box values [expr {$lx0 + $dx}] [expr {$ly0 + $dy}] [expr {$lx1 + $dx}] [expr {$ly1 + $dy}]
        ::magic::label $name c [dict get $layers $role]
        ::magic::port $name make $index
        incr index
    }
    ::magic::property FIXED_BBOX [list $x0 $y0 [expr {$x0 + 2 * $width}] [expr {$y0 + 2 * $height}]]
}
