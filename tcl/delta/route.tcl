namespace eval ::delta::route {}

# Height of the gate contacts of pad level k above the diffusion edge at y = W.
proc ::delta::route::pad_base {rules W {level 0}} {
    set sizes [::delta::row::sizes $rules]
    dict with rules {}
    set local_top [expr {$W - [dict get $sizes local_low]}]
    set below [expr {([dict get $sizes pad_local_h] - $cont) / 2}]
    set base [expr {max($W + $polycont_diff, $local_top + $local_space_wide + $below)}]
    return [expr {$base + $level * [level_pitch $rules]}]
}

# Gate pads of different devices sit at different levels, one strap a level. The NPC that the
# kit grows around the pads of two levels must stand apart by its spacing: closer, it is bridged
# across the staggered pads of neighbouring gates, and at some L the bridge leaves a notch under
# its least width.
proc ::delta::route::level_pitch {rules} {
    set sizes [::delta::row::sizes $rules]
    dict with rules {}
    return [expr {max([dict get $sizes pad_local_h] + $local_space, [dict get $sizes strap_h] + $low_space, \
        $cont + 2 * $npc_enc + $npc_space)}]
}

# Poly pad, contact and local pad on the top end of gate k. A device pad also gets a cut.
proc ::delta::route::pad {rules W L k level with_cut} {
    set sizes [::delta::row::sizes $rules]
    dict with rules {}
    lassign [::delta::row::gate_span $rules $W $L $k] gx0 gx1
    set centre [expr {$gx0 + $L / 2}]
    set px0 [expr {$centre - $cont / 2}]
    set px1 [expr {$px0 + $cont}]
    set py0 [pad_base $rules $W $level]
    set py1 [expr {$py0 + $cont}]
    set middle [expr {$py0 + $cont / 2}]
    set height [dict get $sizes pad_local_h]
    set shapes {}
    lappend shapes [::delta::row::rect poly [expr {min($gx0, $px0 - $poly_cont_enc)}] \
        [expr {$py0 - $poly_cont_enc_long}] [expr {max($gx1, $px1 + $poly_cont_enc)}] \
        [expr {$py1 + $poly_cont_enc_long}]]
    lappend shapes [::delta::row::rect poly $gx0 $W $gx1 $py0]
    lappend shapes [::delta::row::rect polycont $px0 $py0 $px1 $py1]
    lappend shapes [::delta::row::centred local $centre [dict get $sizes pad_local_w] \
        [expr {$middle - $height / 2}] [expr {$middle - $height / 2 + $height}]]
    if {$with_cut} {
        set area [dict get $sizes cut_area]
        lappend shapes [::delta::row::centred cut $centre $area \
            [expr {$middle - $area / 2}] [expr {$middle - $area / 2 + $area}]]
    }
    return $shapes
}

# Extent of the local pad of level 0 above W, as {y0 y1}.
proc ::delta::route::pad_local_span {rules W} {
    set height [dict get [::delta::row::sizes $rules] pad_local_h]
    set middle [expr {[pad_base $rules $W] + [dict get $rules cont] / 2}]
    return [list [expr {$middle - $height / 2}] [expr {$middle - $height / 2 + $height}]]
}

# Gate strap on the low layer over the pads of one level, from x0 to x1. It is at least as tall
# as a via, so that a bus can land on it.
proc ::delta::route::strap {rules W level x0 x1} {
    set height [dict get [::delta::row::sizes $rules] strap_h]
    set middle [expr {[pad_base $rules $W $level] + [dict get $rules cont] / 2}]
    return [::delta::row::rect low $x0 [expr {$middle - $height / 2}] $x1 \
        [expr {$middle - $height / 2 + $height}]]
}

# Cut column, low strap and via on strip k, within the diffusion's height.
proc ::delta::route::strip_via {rules W L k} {
    set sizes [::delta::row::sizes $rules]
    dict with rules {}
    dict with sizes {}
    set centre [::delta::row::strip_centre $rules $W $L $k]
    set low_column [dict get [::delta::row::columns $rules $W] low_column]
    set cut_inset [expr {max(0, max($low_cut_enc, $local_cut_enc) - $cut_border)}]
    set shapes {}
    lappend shapes [::delta::row::centred cut $centre $cut_area [expr {$local_low + $cut_inset}] \
        [expr {$W - $local_low - $cut_inset}]]
    lappend shapes [::delta::row::centred low $centre $low_column $local_low [expr {$W - $local_low}]]
    lappend shapes [::delta::row::centred via $centre $via_area \
        [expr {$local_low + $low_via_enc_long - $via_border}] \
        [expr {$W - $local_low - $low_via_enc_long + $via_border}]]
    return $shapes
}

# Track rows above the straps of the given number of pad levels, lowest first: {y0 y1} each.
proc ::delta::route::track_rows {rules W levels count} {
    set sizes [::delta::row::sizes $rules]
    dict with rules {}
    lassign [strap $rules $W [expr {$levels - 1}] 0 0] - - - - top
    set y [expr {$top + $low_space}]
    set height [dict get $sizes via_area]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + $low_space}]
    }
    return $rows
}

# High riser from the via on strip k up to track row {y0 y1}, with the via there.
proc ::delta::route::riser {rules W L k row} {
    set sizes [::delta::row::sizes $rules]
    dict with rules {}
    lassign $row y0 y1
    set centre [::delta::row::strip_centre $rules $W $L $k]
    set area [dict get $sizes via_area]
    set local_low [dict get $sizes local_low]
    set bottom [expr {$local_low + $low_via_enc_long - $high_via_enc_long}]
    set top [expr {$y1 - $via_border + $high_via_enc_long}]
    return [list [::delta::row::centred high $centre $area $bottom $top] \
        [::delta::row::centred via $centre $area $y0 $y1]]
}

# x span of a track whose vias sit at strips k0 to k1.
proc ::delta::route::span {rules W L k0 k1} {
    dict with rules {}
    set reach [expr {$via / 2 + $low_via_enc_long}]
    return [list [expr {[::delta::row::strip_centre $rules $W $L $k0] - $reach}] \
        [expr {[::delta::row::strip_centre $rules $W $L $k1] + $reach}]]
}

# High bus centred on x from y0 to y1, with a via onto each low rectangle in crossings.
proc ::delta::route::bus {rules x y0 y1 crossings} {
    set area [dict get [::delta::row::sizes $rules] via_area]
    set shapes [list [::delta::row::centred high $x $area $y0 $y1]]
    foreach rect $crossings {
        lassign $rect layer - ry0 - ry1
        set middle [expr {($ry0 + $ry1) / 2}]
        lappend shapes [::delta::row::centred via $x $area [expr {$middle - $area / 2}] \
            [expr {$middle - $area / 2 + $area}]]
    }
    return $shapes
}

# Mirror shapes about the row's axis y = W / 2.
proc ::delta::route::mirror {shapes W} {
    set out {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        lappend out [::delta::row::rect $layer $x0 [expr {$W - $y0}] $x1 [expr {$W - $y1}]]
    }
    return $out
}
