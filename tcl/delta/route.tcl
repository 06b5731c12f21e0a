namespace eval ::delta::route {}

# Height of the gate contacts of pad level 0 above the diffusion edge at y = W.
proc ::delta::route::pad_base {rules W {level 0}} {
    dict with rules {}
    set li_top [expr {$W - ($diff_cont_enc - $li_cont_enc_long)}]
    set base [expr {max($W + $polycont_diff, $li_top + $li_space + $li_cont_enc_long)}]
    return [expr {$base + $level * [level_pitch $rules]}]
}

# Gate pads of different devices sit at different levels, one strap a level.
proc ::delta::route::level_pitch {rules} {
    dict with rules {}
    return [expr {max($cont + 2 * $li_cont_enc_long + $li_space, $cont + 2 * [strap_margin $rules] + $m1_space)}]
}

# Poly pad, contact and li on the top end of gate k. A device pad also gets an mcon.
proc ::delta::route::pad {rules W L k level with_mcon} {
    dict with rules {}
    lassign [::delta::row::gate_span $rules $L $k] gx0 gx1
    set centre [expr {$gx0 + $L / 2}]
    set px0 [expr {$centre - $cont / 2}]
    set px1 [expr {$px0 + $cont}]
    set py0 [pad_base $rules $W $level]
    set py1 [expr {$py0 + $cont}]
    set shapes {}
    lappend shapes [::delta::row::rect poly [expr {min($gx0, $px0 - $poly_cont_enc)}] \
        [expr {$py0 - $poly_cont_enc_long}] [expr {max($gx1, $px1 + $poly_cont_enc)}] \
        [expr {$py1 + $poly_cont_enc_long}]]
    lappend shapes [::delta::row::rect poly $gx0 $W $gx1 $py0]
    lappend shapes [::delta::row::rect polycont $px0 $py0 $px1 $py1]
    lappend shapes [::delta::row::rect li $px0 [expr {$py0 - $li_cont_enc_long}] $px1 \
        [expr {$py1 + $li_cont_enc_long}]]
    if {$with_mcon} {
        lappend shapes [::delta::row::rect mcon $px0 $py0 $px1 $py1]
    }
    return $shapes
}

# Gate strap on m1 over the pads of one level, from x0 to x1. It is as tall as a via, so that
# a bus can land on it.
proc ::delta::route::strap {rules W level x0 x1} {
    dict with rules {}
    set margin [strap_margin $rules]
    set py0 [pad_base $rules $W $level]
    return [::delta::row::rect m1 $x0 [expr {$py0 - $margin}] $x1 [expr {$py0 + $cont + $margin}]]
}

proc ::delta::route::strap_margin {rules} {
    dict with rules {}
    return [expr {max($m1_mcon_enc, ($via1 + 2 * $via1_border - $cont + 1) / 2)}]
}

# m1 and via1 on strip k, within the diffusion's height.
proc ::delta::route::strip_via {rules W L k} {
    dict with rules {}
    set centre [::delta::row::strip_centre $rules $L $k]
    set li_low [expr {$diff_cont_enc - $li_cont_enc_long}]
    set half_m1 [expr {$cont / 2 + $m1_mcon_enc_long}]
    set half_via [expr {$via1 / 2 + $via1_border}]
    set shapes {}
    lappend shapes [::delta::row::rect mcon [expr {$centre - $cont / 2}] [expr {$li_low + $m1_mcon_enc}] \
        [expr {$centre - $cont / 2 + $cont}] [expr {$W - $li_low - $m1_mcon_enc}]]
    lappend shapes [::delta::row::rect m1 [expr {$centre - $half_m1}] $li_low \
        [expr {$centre + $half_m1}] [expr {$W - $li_low}]]
    lappend shapes [::delta::row::rect via1 [expr {$centre - $half_via}] \
        [expr {$li_low + $m1_via_enc_long - $via1_border}] [expr {$centre + $half_via}] \
        [expr {$W - $li_low - $m1_via_enc_long + $via1_border}]]
    return $shapes
}

# Track rows above the straps of the given number of pad levels, lowest first: {y0 y1} each.
proc ::delta::route::track_rows {rules W levels count} {
    dict with rules {}
    set y [expr {[pad_base $rules $W [expr {$levels - 1}]] + $cont + [strap_margin $rules] + $m1_space}]
    set height [expr {$via1 + 2 * $via1_border}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + $m1_space}]
    }
    return $rows
}

# m2 from the via on strip k up to track row {y0 y1}, with the via there.
proc ::delta::route::riser {rules W L k row} {
    dict with rules {}
    lassign $row y0 y1
    set centre [::delta::row::strip_centre $rules $L $k]
    set half [expr {$via1 / 2 + $via1_border}]
    set li_low [expr {$diff_cont_enc - $li_cont_enc_long}]
    set bottom [expr {$li_low + $m1_via_enc_long - $m2_via_enc_long}]
    set top [expr {$y1 - $via1_border + $m2_via_enc_long}]
    return [list \
        [::delta::row::rect m2 [expr {$centre - $half}] $bottom [expr {$centre + $half}] $top] \
        [::delta::row::rect via1 [expr {$centre - $half}] $y0 [expr {$centre + $half}] $y1]]
}

# x span of a track whose vias sit at strips k0 to k1.
proc ::delta::route::span {rules L k0 k1} {
    dict with rules {}
    set reach [expr {$via1 / 2 + $m1_via_enc_long}]
    return [list [expr {[::delta::row::strip_centre $rules $L $k0] - $reach}] \
        [expr {[::delta::row::strip_centre $rules $L $k1] + $reach}]]
}

# m1 track on row {y0 y1} from x0 to x1.
proc ::delta::route::track {row x0 x1} {
    lassign $row y0 y1
    return [::delta::row::rect m1 $x0 $y0 $x1 $y1]
}

# m2 bus centred on x from y0 to y1, with a via onto each m1 rectangle in crossings.
proc ::delta::route::bus {rules x y0 y1 crossings} {
    dict with rules {}
    set half [expr {$via1 / 2 + $via1_border}]
    set shapes [list [::delta::row::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]]
    foreach rect $crossings {
        lassign $rect layer - ry0 - ry1
        set middle [expr {($ry0 + $ry1) / 2}]
        lappend shapes [::delta::row::rect via1 [expr {$x - $half}] [expr {$middle - $half}] \
            [expr {$x + $half}] [expr {$middle - $half + 2 * $half}]]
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
