namespace eval ::delta::ring {}

# A closed tap band outside the box {x0 y0 x1 y1}, contacted on the local and low layers along
# every side; with fewer sides, bars on those sides alone. Contacts stop one contact short of
# each end of a side to keep the cut spacing at the corners. Contacts and cuts sit at least half
# their spacing in from the band's edges, so two rings abutted side by side keep it. The label
# lies on the first side's low band.
proc ::delta::ring::draw {rules kind box {sides {bottom top left right}}} {
    set cut_area [dict get [::delta::row::sizes $rules] cut_area]
    dict with rules {}
    lassign $box x0 y0 x1 y1
    set w [width $rules]
    set X0 [expr {"left" in $sides ? $x0 - $w : $x0}]
    set Y0 [expr {"bottom" in $sides ? $y0 - $w : $y0}]
    set X1 [expr {"right" in $sides ? $x1 + $w : $x1}]
    set Y1 [expr {"top" in $sides ? $y1 + $w : $y1}]
    set bands [dict create bottom [list $X0 $Y0 $X1 $y0] top [list $X0 $y1 $X1 $Y1] \
        left [list $X0 $Y0 $x0 $Y1] right [list $x1 $Y0 $X1 $Y1]]
    set shapes {}
    foreach side $sides {
        foreach layer [list $kind local low] {
            lappend shapes [list $layer {*}[dict get $bands $side]]
        }
    }
    foreach {layer size} [list ${kind}cont $cont cut $cut_area] {
        set across [expr {($w - $size) / 2}]
        set far [expr {$w - $across - $size}]
        set rows [dict create \
            bottom [list [expr {$x0 + $cont}] [expr {$Y0 + $across}] [expr {$x1 - $cont}] [expr {$y0 - $far}]] \
            top [list [expr {$x0 + $cont}] [expr {$y1 + $far}] [expr {$x1 - $cont}] [expr {$Y1 - $across}]] \
            left [list [expr {$X0 + $across}] [expr {$y0 + $cont}] [expr {$x0 - $far}] [expr {$y1 - $cont}]] \
            right [list [expr {$x1 + $far}] [expr {$y0 + $cont}] [expr {$X1 - $across}] [expr {$y1 - $cont}]]]
        foreach side $sides {
            lappend shapes [list $layer {*}[dict get $rows $side]]
        }
    }
    if {$kind eq "ntap"} {
        lappend shapes [list well [expr {$X0 - $well_enc}] [expr {$Y0 - $well_enc}] \
            [expr {$X1 + $well_enc}] [expr {$Y1 + $well_enc}]]
    }
    return [dict create shapes $shapes outer [list $X0 $Y0 $X1 $Y1] \
        label [list low {*}[dict get $bands [lindex $sides 0]]]]
}

# Width of a band, in internal units.
proc ::delta::ring::width {rules} {
    set cut_area [dict get [::delta::row::sizes $rules] cut_area]
    dict with rules {}
    return [expr {max($cont + 2 * max($diff_cont_enc, ($cont_space + 1) / 2), \
        $cut_area + 2 * max($low_cut_enc - $cut_border, $local_cut_enc - $cut_border, \
        ($cut_space - 2 * $cut_border + 1) / 2))}]
}

proc ::delta::ring::ports {spec} {
    return B
}

proc ::delta::ring::instances {spec} {
    return {}
}

# Layout of a standalone guard ring around an empty box of the dict's width and height.
proc ::delta::ring::layout {spec} {
    set rules [::delta::kit::rules [dict get $spec kit]]
    set width [::delta::grid::units [dict get $spec width] width]
    set height [::delta::grid::units [dict get $spec height] height]
    set drawn [draw $rules [dict get $spec ring] [list 0 0 $width $height]]
    return [dict create shapes [dict get $drawn shapes] labels [list [list B {*}[dict get $drawn label]]] \
        box [dict get $drawn outer] ports B]
}
