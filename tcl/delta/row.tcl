namespace eval ::delta::row {}

# Fingers and strips along one row. Strip k lies left of finger k. Each device finger turns so
# that the strip it shares with its left neighbour carries a net of both; where the neighbours
# have no net in common the diffusion is broken, and the break is a finger slot of its own
# (kind break). Breaks also stand before the device fingers listed in breaks. Devices map a
# letter to {gate NET source NET drain NET}. Returns the fingers {kind letter gate}, the strips
# and the device fingers before which a break was needed, dummies included at both ends. A wide
# break is two break slots around an empty strip (net ""), for gates shorter than the spacing
# of two diffusions.
proc ::delta::row::nets {sequence devices dummies {breaks {}} {wide 0}} {
    set best {}
    foreach first {drain source} {
        set row [scan $sequence $devices $breaks $first $wide]
        if {$best eq "" || [llength [dict get $row needed]] < [llength [dict get $best needed]]} {
            set best $row
        }
    }
    set fingers [dict get $best fingers]
    set strips [dict get $best strips]

    # DUMMIES
    for {set i 0} {$i < $dummies} {incr i} {
        set fingers [linsert $fingers 0 {dummy - B}]
        lappend fingers {dummy - B}
        set strips [linsert $strips 0 B]
        lappend strips B
    }
    return [dict create fingers $fingers strips $strips needed [dict get $best needed]]
}

# One pass along the row with the first finger's drain or source on its left.
proc ::delta::row::scan {sequence devices breaks first {wide 0}} {
    set fingers {}
    set strips {}
    set needed {}
    set right ""
    set k 0
    foreach letter $sequence {
        set device [dict get $devices $letter]
        set source [dict get $device source]
        set drain [dict get $device drain]
        if {$k == 0} {
            set left [expr {$first eq "drain" ? $drain : $source}]
            lappend strips $left
        } else {
            set broken [expr {$k in $breaks}]
            if {!$broken && $right ni [list $source $drain]} {
                set broken 1
                lappend needed $k
            }
            if {$broken} {
                set left [expr {$right in [list $source $drain] ? $right : $source}]
                lappend fingers {break - -}
                if {$wide} {
                    lappend strips ""
                    lappend fingers {break - -}
                }
                lappend strips $left
            } else {
                set left $right
            }
        }
        set right [expr {$left eq $source ? $drain : $source}]
        lappend fingers [list device $letter [dict get $device gate]]
        lappend strips $right
        incr k
    }
    return [dict create fingers $fingers strips $strips needed $needed]
}

# Sizes that follow from the kit's rules, in internal units. The routing stack is local (the
# layer contacts land on), cut, low, via and high; a cut or via is drawn as its cut grown by
# its border, as Magic draws it.
proc ::delta::row::sizes {rules} {
    dict with rules {}
    set cut_area [expr {$cut + 2 * $cut_border}]
    set via_area [expr {$via + 2 * $via_border}]
    set local_column [expr {max($cont, $cut_area + 2 * max(0, $local_cut_enc_long - $cut_border))}]
    set low_column [expr {max($cut_area + 2 * max(0, $low_cut_enc_long - $cut_border), \
        $via_area + 2 * max(0, $low_via_enc - $via_border))}]
    set pad_local_w [expr {max($cont, $cut_area + 2 * max(0, $local_cut_enc - $cut_border))}]
    set pad_local_h [expr {max($cont + 2 * $local_cont_enc_long, \
        $cut_area + 2 * max(0, $local_cut_enc_long - $cut_border), \
        ($local_area + $pad_local_w - 1) / $pad_local_w)}]
    set pad_local_h [expr {$pad_local_h + ($pad_local_h - $cont) % 2}]
    set strap_h [expr {max($cut_area + 2 * max(0, $low_cut_enc - $cut_border), $via_area, $low_width)}]
    set strap_h [expr {$strap_h + ($strap_h - $cont) % 2}]
    return [dict create cut_area $cut_area via_area $via_area local_column $local_column \
        low_column $low_column pad_local_w $pad_local_w pad_local_h $pad_local_h strap_h $strap_h \
        local_low [expr {$diff_cont_enc - $local_cont_enc_long}]]
}

# Widths of the local and low columns on a strip of height W, widened where the column
# would stay under its layer's minimum area. A widened column keeps the parity of its base
# width, so that it stays centred on the strip.
proc ::delta::row::columns {rules W} {
    set sizes [sizes $rules]
    set height [expr {$W - 2 * [dict get $sizes local_low]}]
    if {$height <= 0} {
        error "a strip of height $W grid units holds no column"
    }
    set out [dict create]
    foreach {column area} {local_column local_area low_column low_area} {
        set base [dict get $sizes $column]
        set width [expr {max($base, ([dict get $rules $area] + $height - 1) / $height)}]
        dict set out $column [expr {$width + ($width - $base) % 2}]
    }
    return $out
}

# The narrowest finger whose strip carries its whole stack: the diffusion contact, the local
# column, the cut, the low column and the via up to the high layer, each with its enclosures.
# Returns {width rules}, the rules being those of the stack that binds.
proc ::delta::row::min_finger {rules} {
    set sizes [sizes $rules]
    dict with rules {}
    dict with sizes {}
    set cut_inset [expr {max(0, max($low_cut_enc, $local_cut_enc) - $cut_border)}]
    set stacks [list \
        [expr {$cont + 2 * $diff_cont_enc}] {cont diff_cont_enc} \
        [expr {2 * $local_low + $local_width}] {local_width diff_cont_enc local_cont_enc_long} \
        [expr {2 * ($local_low + $cut_inset) + $cut_area}] {cut low_cut_enc local_cut_enc} \
        [expr {2 * $local_low + $low_width}] {low_width diff_cont_enc local_cont_enc_long} \
        [expr {2 * ($local_low + $low_via_enc_long - $via_border) + $via_area}] {via low_via_enc_long}]
    set best 0
    set binding {}
    foreach {width names} $stacks {
        if {$width > $best} {
            set best $width
            set binding $names
        }
    }
    return [list $best $binding]
}

# Strip width: a contact column between gates, widened where neighbouring gate pads or the
# metal over neighbouring strips would come closer than their spacing.
proc ::delta::row::geometry {rules W L} {
    set sizes [sizes $rules]
    set columns [columns $rules $W]
    dict with rules {}
    dict with sizes {}
    dict with columns {}
    set pad_w [expr {max($L, $cont + 2 * $poly_cont_enc)}]
    set strip [expr {max($cont + 2 * max($cont_gate, $diff_cont_enc_long), $pad_w + $poly_space - $L, \
        $local_column + $local_space - $L, $pad_local_w + $local_space - $L, \
        $low_column + $low_space - $L, $via_area + $high_space - $L)}]
    return [dict create strip $strip pitch [expr {$strip + $L}] pad_w $pad_w \
        local_column $local_column low_column $low_column]
}

proc ::delta::row::rect {layer x0 y0 x1 y1} {
    return [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# A rectangle of the given width centred on x.
proc ::delta::row::centred {layer x width y0 y1} {
    set x0 [expr {$x - $width / 2}]
    return [rect $layer $x0 $y0 [expr {$x0 + $width}] $y1]
}

# Diffusion, gates and contact columns of one row; the row's diffusion spans y = 0 .. W.
proc ::delta::row::draw {rules polarity row W L {gate ""}} {
    if {$gate eq ""} {
        set gate ${polarity}fet
    }
    set sizes [sizes $rules]
    dict with rules {}
    set geometry [geometry $rules $W $L]
    dict with geometry {}
    set count [llength [dict get $row fingers]]
    set local_low [dict get $sizes local_low]
    set shapes {}

    # One diffusion island between breaks; a break leaves a gap of L between the strips, a wide
    # one a gap of two gates and the empty strip between them.
    set x0 0
    set index 0
    set strips [dict get $row strips]
    foreach finger [dict get $row fingers] {
        if {[lindex $finger 0] eq "break"} {
            if {[lindex $strips $index] ne ""} {
                lappend shapes [rect ${polarity}diff $x0 0 [expr {$index * $pitch + $strip}] $W]
            }
            set x0 [expr {($index + 1) * $pitch}]
        }
        incr index
    }
    lappend shapes [rect ${polarity}diff $x0 0 [expr {$count * $pitch + $strip}] $W]
    set index 0
    foreach net $strips {
        if {$net eq ""} {
            incr index
            continue
        }
        set centre [strip_centre $rules $W $L $index]
        lappend shapes [centred ${polarity}dcont $centre $cont $diff_cont_enc [expr {$W - $diff_cont_enc}]]
        lappend shapes [centred local $centre $local_column $local_low [expr {$W - $local_low}]]
        incr index
    }
    set index 0
    foreach finger [dict get $row fingers] {
        set x0 [expr {$index * $pitch + $strip}]
        if {[lindex $finger 0] ne "break"} {
            lappend shapes [rect poly $x0 [expr {-$poly_endcap}] [expr {$x0 + $L}] [expr {$W + $poly_endcap}]]
            lappend shapes [rect $gate $x0 0 [expr {$x0 + $L}] $W]
        }
        incr index
    }
    return $shapes
}

# Centre of strip k's contact column.
proc ::delta::row::strip_centre {rules W L k} {
    set geometry [geometry $rules $W $L]
    set cont [dict get $rules cont]
    set x0 [expr {$k * [dict get $geometry pitch] + ([dict get $geometry strip] - $cont) / 2}]
    return [expr {$x0 + $cont / 2}]
}

proc ::delta::row::gate_span {rules W L k} {
    set geometry [geometry $rules $W $L]
    set x0 [expr {$k * [dict get $geometry pitch] + [dict get $geometry strip]}]
    return [list $x0 [expr {$x0 + $L}]]
}
