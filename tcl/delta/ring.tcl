namespace eval ::delta::ring {}

# A closed tap band outside the box {x0 y0 x1 y1}, contacted on li and m1 along every side.
# Contacts stop one contact short of each corner to keep the cut spacing at the corners. They
# sit half a cut spacing in from the band's edges, so two rings abutted side by side keep it.
proc ::delta::ring::draw {rules kind box} {
    dict with rules {}
    lassign $box x0 y0 x1 y1
    set margin [expr {max($diff_cont_enc, $m1_mcon_enc, ($mcon_space + 1) / 2, ($cont_space + 1) / 2)}]
    set w [expr {$cont + 2 * $margin}]
    set X0 [expr {$x0 - $w}]
    set Y0 [expr {$y0 - $w}]
    set X1 [expr {$x1 + $w}]
    set Y1 [expr {$y1 + $w}]
    set across $margin
    set shapes {}
    foreach layer [list $kind li m1] {
        lappend shapes [list $layer $X0 $Y0 $X1 $y0] [list $layer $X0 $y1 $X1 $Y1]
        lappend shapes [list $layer $X0 $Y0 $x0 $Y1] [list $layer $x1 $Y0 $X1 $Y1]
    }
    set sides [list \
        [list [expr {$x0 + $cont}] [expr {$Y0 + $across}] [expr {$x1 - $cont}] [expr {$y0 - $across}]] \
        [list [expr {$x0 + $cont}] [expr {$y1 + $across}] [expr {$x1 - $cont}] [expr {$Y1 - $across}]] \
        [list [expr {$X0 + $across}] [expr {$y0 + $cont}] [expr {$x0 - $across}] [expr {$y1 - $cont}]] \
        [list [expr {$x1 + $across}] [expr {$y0 + $cont}] [expr {$X1 - $across}] [expr {$y1 - $cont}]]]
    foreach side $sides {
        lappend shapes [list ${kind}cont {*}$side] [list mcon {*}$side]
    }
    if {$kind eq "ntap"} {
        lappend shapes [list well [expr {$X0 - $well_enc}] [expr {$Y0 - $well_enc}] \
            [expr {$X1 + $well_enc}] [expr {$Y1 + $well_enc}]]
    }
    return [dict create shapes $shapes outer [list $X0 $Y0 $X1 $Y1] \
        label [list m1 $X0 $Y0 $X1 $y0]]
}
