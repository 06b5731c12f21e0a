namespace eval ::delta::row {}

# Nets of fingers and strips along one row, dummies included. Strip k lies left of finger k.
# A change of device falls on a source strip; the other strips are drains of their device.
proc ::delta::row::nets {sequence dummies} {
    set count [llength $sequence]
    set parity 1
    for {set strip 1} {$strip < $count} {incr strip} {
        if {[lindex $sequence $strip-1] ne [lindex $sequence $strip]} {
            set parity [expr {$strip % 2}]
            break
        }
    }
    set strips {}
    for {set strip 0} {$strip <= $count} {incr strip} {
        if {$strip % 2 == $parity} {
            lappend strips S
        } else {
            set finger [expr {$strip < $count ? $strip : $strip - 1}]
            lappend strips D[lindex $sequence $finger]
        }
    }
    set fingers {}
    foreach letter $sequence {
        lappend fingers [list device $letter G$letter]
    }

    # DUMMIES
    for {set i 0} {$i < $dummies} {incr i} {
        set fingers [linsert $fingers 0 {dummy - B}]
        lappend fingers {dummy - B}
        set strips [linsert $strips 0 B]
        lappend strips B
    }
    return [dict create fingers $fingers strips $strips]
}

# Strip width: a contact column between gates, widened where neighbouring gate pads would
# otherwise come closer than the poly spacing.
proc ::delta::row::geometry {rules L} {
    dict with rules {}
    set pad_w [expr {max($L, $cont + 2 * $poly_cont_enc)}]
    set strip [expr {max($cont + 2 * max($cont_gate, $diff_cont_enc_long), $pad_w + $poly_space - $L)}]
    return [dict create strip $strip pitch [expr {$strip + $L}] pad_w $pad_w]
}

proc ::delta::row::rect {layer x0 y0 x1 y1} {
    return [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# Diffusion, gates and contact columns of one row; the row's diffusion spans y = 0 .. W.
proc ::delta::row::draw {rules polarity row W L} {
    dict with rules {}
    set geometry [geometry $rules $L]
    dict with geometry {}
    set count [llength [dict get $row fingers]]
    set shapes {}

    lappend shapes [rect ${polarity}diff 0 0 [expr {$count * $pitch + $strip}] $W]
    set li_low [expr {$diff_cont_enc - $li_cont_enc_long}]
    set index 0
    foreach net [dict get $row strips] {
        set x0 [expr {$index * $pitch + ($strip - $cont) / 2}]
        set x1 [expr {$x0 + $cont}]
        lappend shapes [rect ${polarity}dcont $x0 $diff_cont_enc $x1 [expr {$W - $diff_cont_enc}]]
        lappend shapes [rect li $x0 $li_low $x1 [expr {$W - $li_low}]]
        incr index
    }
    set index 0
    foreach finger [dict get $row fingers] {
        set x0 [expr {$index * $pitch + $strip}]
        lappend shapes [rect poly $x0 [expr {-$poly_endcap}] [expr {$x0 + $L}] [expr {$W + $poly_endcap}]]
        lappend shapes [rect ${polarity}fet $x0 0 [expr {$x0 + $L}] $W]
        incr index
    }
    return $shapes
}

# Centre of strip k's contact column.
proc ::delta::row::strip_centre {rules L k} {
    set geometry [geometry $rules $L]
    set cont [dict get $rules cont]
    set x0 [expr {$k * [dict get $geometry pitch] + ([dict get $geometry strip] - $cont) / 2}]
    return [expr {$x0 + $cont / 2}]
}

proc ::delta::row::gate_span {rules L k} {
    set geometry [geometry $rules $L]
    set x0 [expr {$k * [dict get $geometry pitch] + [dict get $geometry strip]}]
    return [list $x0 [expr {$x0 + $L}]]
}
