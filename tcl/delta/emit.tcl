namespace eval ::delta::emit {}

# Writes under a temporary name and renames, so a failure leaves no partial file.
proc ::delta::emit::write_file {path text} {
    set temporary $path.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# One instance a finger, dummies included, each with the finger's width. Terminals are
# drain, gate, source and body; the source is the strip on B where there is one, else on S.
proc ::delta::emit::spice {cell spec source} {
    set kit [dict get $spec kit]
    set device [::delta::kit::device $kit [dict get $spec device]]
    set model [dict get $device model]
    set row [::delta::row::nets [dict get $spec sequence] [dict get $spec dummies]]
    set strips [dict get $row strips]
    set size "w=[::delta::grid::show [dict get $spec finger_W]] l=[::delta::grid::show [dict get $spec L]]"

    set lines [list "* $cell: [dict get $spec primitive] on $kit, written by delta from $source" \
        ".subckt $cell $::delta::pair::ports"]
    set k 0
    set serial [dict create]
    foreach finger [dict get $row fingers] {
        lassign $finger kind letter gate
        set left [lindex $strips $k]
        set right [lindex $strips $k+1]
        foreach rail {B S} {
            if {$left eq $rail && $right ne $rail} {
                lassign [list $right $left] left right
                break
            }
            if {$right eq $rail} break
        }
        set name [expr {$kind eq "dummy" ? "DUM" : $letter}]
        dict incr serial $name
        set index [dict get $serial $name]
        lappend lines "X$name$index $left $gate $right B $model $size"
        incr k
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# xschem symbol with the pins in port order: gates left, drains right, source top, body bottom.
proc ::delta::emit::symbol {cell ports} {
    set places {
        DA {60 -20 l} DB {60 20 l} GA {-60 -20 r} GB {-60 20 r}
        S {0 -60 t} B {0 60 b}
    }
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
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

# Paints a layout dict into the open Magic cell. Runs inside Magic only.
proc ::delta::emit::magic_cell {kit layout} {
    set layers [dict get [::delta::kit::get $kit] layers]
    ::magic::units internal
    ::magic::snap internal
    foreach shape [dict get $layout shapes] {
        lassign $shape role x0 y0 x1 y1
        ::magic::box values $x0 $y0 $x1 $y1
        ::magic::paint [dict get $layers $role]
    }
    set labels [dict create]
    foreach label [dict get $layout labels] {
        dict set labels [lindex $label 0] [lrange $label 1 end]
    }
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
    ::magic::property FIXED_BBOX [join [dict get $layout box] " "]
}
