namespace eval ::delta::fingers {}

# A cell of finger rows, drawn for every primitive made of MOS fingers. Its dict holds, beside
# the primitive's own keys, devices (letter -> {gate NET source NET drain NET}), rows (letter
# sequences, first row on top), breaks (device fingers before which every row's diffusion is
# cut) and finger_W.

# Gate nets, in the order of the device letters, go alternately above and below the row, each
# on its own pad level. A net that every device of the row touches (the common source) gets a
# track on both sides; every other strip net gets one on the side of its device's gate.
proc ::delta::fingers::plan {devices sequence} {
    set present [lmap letter [dict keys $devices] {expr {$letter in $sequence ? $letter : [continue]}}]
    set gates [dict create]
    set levels [dict create top 0 bottom 0]
    set index 0
    foreach letter $present {
        set net [dict get $devices $letter gate]
        if {[dict exists $gates $net]} continue
        set side [expr {$index % 2 ? "bottom" : "top"}]
        dict set gates $net [list $side [dict get $levels $side]]
        dict incr levels $side
        incr index
    }
    set common {}
    foreach net [lmap end {source drain} {dict get $devices [lindex $present 0] $end}] {
        set everywhere 1
        foreach letter $present {
            if {$net ni [list [dict get $devices $letter source] [dict get $devices $letter drain]]} {
                set everywhere 0
            }
        }
        if {$everywhere} {
            lappend common $net
        }
    }
    set tracks [dict create top $common bottom $common]
    foreach letter $present {
        set side [lindex [dict get $gates [dict get $devices $letter gate]] 0]
        foreach end {drain source} {
            set net [dict get $devices $letter $end]
            if {$net ni [concat [dict get $tracks top] [dict get $tracks bottom]]} {
                dict lappend tracks $side $net
            }
        }
    }
    return [dict create gates $gates levels $levels common $common tracks $tracks]
}

# One row at y = 0 .. W with its pads, straps, risers and track rows. Returns the shapes and
# the low-layer lines as {net side y0 y1}, whose x span is set by the caller.
proc ::delta::fingers::unit {rules polarity row plan W L {gate ""}} {
    set strips [dict get $row strips]
    set shapes [::delta::row::draw $rules $polarity $row $W $L $gate]
    set common [dict get $plan common]
    set above {}
    set below {}
    set lines {}

    # GATES
    set k 0
    foreach finger [dict get $row fingers] {
        lassign $finger kind letter net
        if {$kind eq "dummy"} {
            lappend above {*}[::delta::route::pad $rules $W $L $k 0 0]
        } elseif {$kind eq "device"} {
            lassign [dict get $plan gates $net] side level
            lappend [expr {$side eq "top" ? "above" : "below"}] \
                {*}[::delta::route::pad $rules $W $L $k $level 1]
        }
        incr k
    }
    foreach side {top bottom} {
        dict for {net place} [dict get $plan gates] {
            lassign $place where level
            if {$where ne $side} continue
            lassign [::delta::route::strap $rules $W $level 0 0] - - y0 - y1
            lappend lines [list $net $side $y0 $y1]
        }
    }

    # SOURCE AND DRAIN TRACKS
    # A side without straps keeps the room of one, so that its tracks clear the row's columns.
    set rows [dict create]
    foreach side {top bottom} {
        set nets [dict get $plan tracks $side]
        dict set rows $side [::delta::route::track_rows $rules $W \
            [expr {max(1, [dict get $plan levels $side])}] [llength $nets]]
    }
    foreach net $common {
        foreach side {top bottom} {
            lappend lines [list $net $side {*}[track $rows $plan $side $net]]
        }
    }
    foreach side {top bottom} {
        foreach net [dict get $plan tracks $side] {
            if {$net ni $common} {
                lappend lines [list $net $side {*}[track $rows $plan $side $net]]
            }
        }
    }
    set k 0
    foreach net $strips {
        if {$net ni {B ""}} {
            lappend shapes {*}[::delta::route::strip_via $rules $W $L $k]
            if {$net in $common} {
                lappend above {*}[::delta::route::riser $rules $W $L $k [track $rows $plan top $net]]
                lappend below {*}[::delta::route::riser $rules $W $L $k [track $rows $plan bottom $net]]
            } elseif {$net in [dict get $plan tracks top]} {
                lappend above {*}[::delta::route::riser $rules $W $L $k [track $rows $plan top $net]]
            } else {
                lappend below {*}[::delta::route::riser $rules $W $L $k [track $rows $plan bottom $net]]
            }
        }
        incr k
    }
    lappend shapes {*}$above {*}[::delta::route::mirror $below $W]

    # Bottom lines are mirrored about the row's axis.
    set placed {}
    foreach line $lines {
        lassign $line net side y0 y1
        if {$side eq "bottom"} {
            lassign [list [expr {$W - $y1}] [expr {$W - $y0}]] y0 y1
        }
        lappend placed [list $net $side $y0 $y1]
    }
    # A side whose only line is a gate strap has its local pads reach past the strap, so the
    # extent takes in the local shapes as well.
    set extent {}
    foreach {side pick end} {bottom min 2 top max 3} {
        set ys [lmap line $placed {expr {[lindex $line 1] eq $side ? [lindex $line $end] : [continue]}}]
        if {[llength $ys] == 0} {
            set ys [lmap shape $shapes {lindex $shape [expr {$end == 2 ? 2 : 4}]}]
        }
        lappend ys {*}[lmap shape $shapes {
            expr {[lindex $shape 0] eq "local" ? [lindex $shape [expr {$end == 2 ? 2 : 4}]] : [continue]}
        }]
        lappend extent [tcl::mathfunc::$pick {*}$ys]
    }
    set diffusion [lmap shape $shapes {expr {[lindex $shape 0] eq "${polarity}diff" ? [lindex $shape 3] : [continue]}}]
    return [dict create shapes $shapes lines $placed strips [llength $strips] extent $extent \
        diff_x1 [tcl::mathfunc::max {*}$diffusion]]
}

proc ::delta::fingers::track {rows plan side net} {
    return [lindex [dict get $rows $side] [lsearch -exact [dict get $plan tracks $side] $net]]
}

proc ::delta::fingers::shift {shapes dy} {
    return [lmap shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        list $layer $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]
    }]
}

# The rows of the dict, stacked with the first row on top, as the shapes of every row.
# Breaks are wide where the gate is shorter than the spacing of two diffusions.
proc ::delta::fingers::rows {spec} {
    set rules [::delta::kit::rules [dict get $spec kit]]
    set wide [expr {[::delta::grid::units [dict get $spec L] L] < [dict get $rules diff_tap]}]
    set out {}
    foreach sequence [dict get $spec rows] {
        lappend out [::delta::row::nets $sequence [dict get $spec devices] [dict get $spec dummies] \
            [dict get $spec breaks] $wide]
    }
    return $out
}

# True for a common-centroid cell in which the letters of a matched group are spread over the
# rows unlike each other, so that their centroids hold only with the rows at one pitch.
proc ::delta::fingers::one_pitch {spec} {
    if {![::delta::check::common_centroid $spec]} {
        return 0
    }
    foreach group [dict get $spec groups] {
        set shares [lmap letter $group {
            set counts [lmap sequence [dict get $spec rows] {llength [lsearch -all -exact $sequence $letter]}]
            set total [tcl::mathop::+ {*}$counts]
            lmap count $counts {expr {double($count) / $total}}
        }]
        if {[llength [lsort -unique $shares]] > 1} {
            return 1
        }
    }
    return 0
}

# Layout of the cell, with a tap strip between two rows wherever a row would lie past the
# latch-up distance of the taps around it. Going down from the top row, the first row out of
# reach gets a strip below it, then one above it; a row still out of reach with strips on both
# sides is left so, for validation to refuse. A cell whose rows must keep one pitch takes a strip
# in every gap or in none.
proc ::delta::fingers::layout {spec ports} {
    set limit [dict get [::delta::kit::rules [dict get $spec kit]] latchup]
    set gaps [expr {[llength [dict get $spec rows]] - 1}]
    set taps [lrepeat $gaps 0]
    while 1 {
        set drawn [draw $spec $ports $taps]
        set far ""
        set index 0
        foreach reach [dict get $drawn reaches] {
            if {$reach >= $limit} {
                set far $index
                break
            }
            incr index
        }
        if {$far eq ""} break
        if {$far < $gaps && ![lindex $taps $far]} {
            lset taps $far 1
        } elseif {$far > 0 && ![lindex $taps $far-1]} {
            lset taps [expr {$far - 1}] 1
        } else {
            break
        }
    }
    if {1 in $taps && 0 in $taps && [one_pitch $spec]} {
        set drawn [draw $spec $ports [lrepeat $gaps 1]]
    }
    return [dict get $drawn layout]
}

# One drawing of the cell, with tap strips in the gaps flagged in taps (gap i lies below row
# i). Returns the layout and the latch-up reach of every row. Nets whose lines the rows do not
# join themselves are joined by buses on the high layer beside the rows: nets with lines above a
# row on the left, nets with lines below it on the right, and nets with both on both sides.
proc ::delta::fingers::draw {spec ports taps} {
    set kit [dict get $spec kit]
    set rules [::delta::kit::rules $kit]
    set device [::delta::kit::device $kit [dict get $spec device]]
    set polarity [dict get $device polarity]
    set gate [expr {[dict exists $device gate] ? [dict get $device gate] : ""}]
    set W [::delta::grid::units [dict get $spec finger_W] W]
    set L [::delta::grid::units [dict get $spec L] L]
    set dummies [dict get $spec dummies]
    set devices [dict get $spec devices]
    dict with rules {}

    # ROWS
    set units {}
    set plans {}
    foreach sequence [dict get $spec rows] row [rows $spec] {
        set plan [plan $devices $sequence]
        lappend plans $plan
        lappend units [unit $rules $polarity $row $plan $W $L $gate]
    }
    # Risers overhang their track's via, so rows keep the high spacing between facing risers.
    set overhang [expr {$high_via_enc_long - $via_border}]
    set gap [expr {max($low_space, $high_space + 2 * $overhang)}]
    set extents [lmap unit $units {dict get $unit extent}]

    # Rows whose pitch sets the centroids are stacked at one pitch, each as tall as the tallest
    # reach of any row's lines below and above it, so that the centroids counted by row index
    # hold as drawn.
    if {[one_pitch $spec]} {
        set low [tcl::mathfunc::min {*}[lmap extent $extents {lindex $extent 0}]]
        set high [tcl::mathfunc::max {*}[lmap extent $extents {lindex $extent 1}]]
        set extents [lrepeat [llength $extents] [list $low $high]]
    }
    set offsets [stack $extents $taps $gap [strip_gap $rules]]
    set count [llength $units]
    set first $dummies
    set last [expr {[dict get [lindex $units 0] strips] - 1 - $dummies}]
    set shapes {}
    set lines {}
    set index 0
    foreach unit $units dy $offsets {
        lappend shapes {*}[shift [dict get $unit shapes] $dy]
        foreach line [dict get $unit lines] {
            lassign $line net side y0 y1
            lappend lines [list $net $side [expr {$y0 + $dy}] [expr {$y1 + $dy}] $index]
        }
        incr index
    }

    # LINES AND BUSES
    lassign [::delta::route::span $rules $W $L $first $last] span_x0 span_x1
    lassign [buses $plans $lines] left right
    set bus_width [expr {$via + 2 * $via_border}]
    set bus_pitch [expr {$bus_width + $high_space}]
    set reach [expr {$via / 2 + $low_via_enc_long}]
    set centre_first [::delta::row::strip_centre $rules $W $L $first]
    set centre_last [::delta::row::strip_centre $rules $W $L $last]
    set rects [dict create]
    set placed {}
    foreach line $lines {
        lassign $line net side y0 y1 row
        set x0 $span_x0
        set x1 $span_x1
        set both [expr {$net in $left && $net in $right}]
        if {$net in $left && ($both || $side eq "top")} {
            set x0 [expr {$centre_first - (1 + [lsearch $left $net]) * $bus_pitch - $reach}]
        }
        if {$net in $right && ($both || $side eq "bottom")} {
            set x1 [expr {$centre_last + (1 + [lsearch $right $net]) * $bus_pitch + $reach}]
        }
        set rect [list low $x0 $y0 $x1 $y1]
        lappend shapes $rect
        dict lappend rects $net $rect
        lappend placed [list $net $side $row $rect]
    }
    foreach {nets sign centre} [list $left -1 $centre_first $right 1 $centre_last] {
        set index 1
        foreach net $nets {
            set crossing [dict get $rects $net]
            set y0 [expr {[tcl::mathfunc::min {*}[lmap r $crossing {lindex $r 2}]] - $overhang}]
            set y1 [expr {[tcl::mathfunc::max {*}[lmap r $crossing {lindex $r 4}]] + $overhang}]
            # A bus between a strap and the track next to it can stay under the high layer's
            # minimum area (M3.d on ihp-sg13g2), so it is lengthened about its middle.
            set short [expr {($high_area + $bus_width - 1) / $bus_width - ($y1 - $y0)}]
            if {$short > 0} {
                set y0 [expr {$y0 - ($short + 1) / 2}]
                set y1 [expr {$y1 + ($short + 1) / 2}]
            }
            set x [expr {$centre + $sign * $index * $bus_pitch}]
            set landed [lmap r $crossing {
                expr {[lindex $r 1] <= $x - $reach && [lindex $r 3] >= $x + $reach ? $r : [continue]}
            }]
            lappend shapes {*}[::delta::route::bus $rules $x $y0 $y1 $landed]
            incr index
        }
    }

    # LABELS, ON THE TOP ROW WHERE THE NET IS THERE
    # Ports come first, then the inner nets, which are labelled but not ports.
    set labels {}
    set inner [lsort -unique [lmap line $placed {
        expr {[lindex $line 0] in $ports ? [continue] : [lindex $line 0]}
    }]]
    foreach net [concat [lsearch -all -inline -not -exact $ports B] $inner] {
        set found {}
        foreach rank {0 1 2} {
            foreach line $placed {
                lassign $line name side row rect
                if {$name ne $net} continue
                if {$rank == 0 && ($row != 0 || $side ne "top")} continue
                if {$rank == 1 && $row != 0} continue
                set found $rect
                break
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            error "port $net has no line in the layout"
        }
        lappend labels [list $net {*}$found]
    }

    # RING OR END BARS, AND DUMMIES TO THEM
    set all_x [concat [lmap s $shapes {lindex $s 1}] [lmap s $shapes {lindex $s 3}]]
    set diff_x1 [tcl::mathfunc::max {*}[lmap unit $units {dict get $unit diff_x1}]]
    set inner_x0 [expr {min(-$diff_tap, [tcl::mathfunc::min {*}$all_x] - $ring_clearance)}]
    set inner_x1 [expr {max($diff_x1 + $diff_tap, [tcl::mathfunc::max {*}$all_x] + $ring_clearance)}]
    set sizes [::delta::row::sizes $rules]
    set local_low [dict get $sizes local_low]
    set column [dict get [::delta::row::columns $rules $W] local_column]
    set pad_width [dict get $sizes pad_local_w]
    lassign [::delta::route::pad_local_span $rules $W] pad_y0 pad_y1
    set reach_left [expr {[::delta::row::strip_centre $rules $W $L [expr {$first - 1}]] - $column / 2 + $column}]
    set reach_right [expr {[::delta::row::strip_centre $rules $W $L [expr {$last + 1}]] - $column / 2}]
    set fingers [expr {[dict get [lindex $units 0] strips] - 1}]
    lassign [::delta::row::gate_span $rules $W $L [expr {$first - 1}]] gx0 gx1
    set pad_left [expr {$gx0 + $L / 2 - $pad_width / 2 + $pad_width}]
    lassign [::delta::row::gate_span $rules $W $L [expr {$fingers - $dummies}]] gx0 gx1
    set pad_right [expr {$gx0 + $L / 2 - $pad_width / 2}]
    # A dummy strap past the kit's wide-metal width would need the wide spacing to the pad strap
    # beside it, so it is kept to that width about the row's middle.
    set strap_y0 $local_low
    set strap_y1 [expr {$W - $local_low}]
    if {[info exists local_huge] && $strap_y1 - $strap_y0 > $local_huge} {
        set strap_y0 [expr {($W - $local_huge) / 2}]
        set strap_y1 [expr {$strap_y0 + $local_huge}]
    }
    foreach dy $offsets {
        lappend shapes [list local $inner_x0 [expr {$strap_y0 + $dy}] $reach_left [expr {$strap_y1 + $dy}]]
        lappend shapes [list local $reach_right [expr {$strap_y0 + $dy}] $inner_x1 [expr {$strap_y1 + $dy}]]
        lappend shapes [list local $inner_x0 [expr {$pad_y0 + $dy}] $pad_left [expr {$pad_y1 + $dy}]]
        lappend shapes [list local $pad_right [expr {$pad_y0 + $dy}] $inner_x1 [expr {$pad_y1 + $dy}]]
    }
    lassign [dict get [lindex $units end] extent] y_bottom
    lassign [dict get [lindex $units 0] extent] - y_top
    set box [list $inner_x0 [expr {$y_bottom - $ring_clearance}] $inner_x1 \
        [expr {[lindex $offsets 0] + $y_top + $ring_clearance}]]
    # Without a ring the body is tapped by bars above and below the rows, which keeps every
    # row within the latch-up distance of a tap whatever its length. Local straps at both
    # sides join the dummies to the bars.
    set ring [dict get $spec ring]
    if {$ring eq "none"} {
        lassign $box x0 y0 x1 y1
        set box [list [expr {$x0 - $local_width}] $y0 [expr {$x1 + $local_width}] $y1]
        set drawn [::delta::ring::draw $rules [dict get $device body] $box {bottom top}]
        lassign [dict get $drawn outer] X0 Y0 X1 Y1
        lappend shapes [list local $X0 $Y0 $x0 $Y1] [list local $x1 $Y0 $X1 $Y1]
    } else {
        set drawn [::delta::ring::draw $rules $ring $box]
    }
    lappend shapes {*}[dict get $drawn shapes]
    set kind [expr {$ring eq "none" ? [dict get $device body] : $ring}]
    foreach y0 [strips $rules $extents $offsets $taps] {
        set top [expr {$y0 + [::delta::ring::width $rules]}]
        set strip [::delta::ring::draw $rules $kind [list [lindex $box 0] $top [lindex $box 2] $top] bottom]
        lappend shapes {*}[dict get $strip shapes]
    }
    lappend labels [list B {*}[dict get $drawn label]]
    check_wide $kit $shapes

    # LATCH-UP REACH OF EVERY ROW
    set contacts [lmap shape $shapes {
        expr {[lindex $shape 0] in {ptapcont ntapcont} ? [lrange $shape 1 end] : [continue]}
    }]
    set reaches {}
    foreach unit $units dy $offsets {
        set worst 0
        foreach shape [shift [dict get $unit shapes] $dy] {
            if {[lindex $shape 0] eq "${polarity}diff"} {
                set worst [expr {max($worst, [reach [lrange $shape 1 end] $contacts])}]
            }
        }
        lappend reaches $worst
    }
    return [dict create reaches $reaches \
        layout [dict create shapes $shapes labels $labels box [dict get $drawn outer] ports $ports]]
}

# The drawing keeps every metal rectangle within the width past which the kit's wide-metal
# spacing applies, because no spacing in the layout allows for it.
proc ::delta::fingers::check_wide {kit shapes} {
    set rules [::delta::kit::rules $kit]
    foreach shape $shapes {
        lassign $shape role x0 y0 x1 y1
        if {![dict exists $rules ${role}_huge]} continue
        set limit [dict get $rules ${role}_huge]
        if {$x1 - $x0 > $limit && $y1 - $y0 > $limit} {
            set step $::delta::grid::step_um
            error "a $role rectangle of [::delta::grid::show [expr {($x1 - $x0) * $step}]] by [::delta::grid::show [expr {($y1 - $y0) * $step}]] um is wider than [::delta::grid::show [expr {$limit * $step}]] um, past which $kit needs the wide spacing ([join [::delta::kit::sources $kit ${role}_huge] {, }])"
        }
    }
}

# The nets that get a bus on the left and on the right, in bus order: per row, common nets,
# then the other tracks, then the gate straps. A net needs a bus when its lines lie in more than
# one row, or when its lines in one row are not just the tracks of a common net, which the
# risers join.
proc ::delta::fingers::buses {plans lines} {
    set order {top {} bottom {}}
    foreach plan $plans {
        foreach side {top bottom} {
            set gates [lmap {net place} [dict get $plan gates] {
                expr {[lindex $place 0] eq $side ? $net : [continue]}
            }]
            foreach net [concat [dict get $plan tracks $side] $gates] {
                if {$net ni [dict get $order $side]} {
                    dict lappend order $side $net
                }
            }
        }
    }
    set left {}
    set right {}
    foreach {side out} {top left bottom right} {
        foreach net [dict get $order $side] {
            set mine [lmap line $lines {expr {[lindex $line 0] eq $net ? $line : [continue]}}]
            set rows [lsort -unique [lmap line $mine {lindex $line 4}]]
            if {[llength $mine] < 2} continue
            if {[llength $rows] == 1} {
                set plan [lindex $plans [lindex $rows 0]]
                if {$net in [dict get $plan common] && ![dict exists $plan gates $net]} continue
            }
            if {$side in [lmap line $mine {lindex $line 1}]} {
                lappend $out $net
            }
        }
    }
    return [list $left $right]
}

# One instance a finger, dummies included, each with the finger's width and its share of the
# drawn strips. Terminals are drain, gate, source and body; a dummy's source is its strip on B.
proc ::delta::fingers::instances {spec} {
    set kit [dict get $spec kit]
    set table [::delta::kit::get $kit]
    set model [dict get [::delta::kit::device $kit [dict get $spec device]] model]
    set suffix [dict get $table size_suffix]
    set size "w=[::delta::grid::show [dict get $spec finger_W]]$suffix l=[::delta::grid::show [dict get $spec L]]$suffix"
    set devices [dict get $spec devices]
    set lines {}
    set serial [dict create]
    foreach row [rows $spec] shares [strip_shares $spec] {
        set strips [dict get $row strips]
        set k 0
        foreach finger [dict get $row fingers] {
            lassign $finger kind letter gate
            set left [lindex $strips $k]
            set right [lindex $strips $k+1]
            set drain [lindex $shares $k]
            set source [lindex $shares $k+1]
            incr k
            if {$kind eq "break"} continue
            set source_net [expr {$kind eq "dummy" ? "B" : [dict get $devices $letter source]}]
            if {$left eq $source_net && ($right ne $source_net || $kind eq "device")} {
                lassign [list $right $left] left right
                lassign [list $source $drain] drain source
            }
            set name [expr {$kind eq "dummy" ? "DUM" : $letter}]
            dict incr serial $name
            lassign $drain ad pd
            lassign $source as ps
            lappend lines [format "X%s%d %s %s %s B %s %s ad=%s%s as=%s%s pd=%s%s ps=%s%s" \
                $name [dict get $serial $name] $left $gate $right $model $size \
                [number $ad] [dict get $table area_suffix] [number $as] [dict get $table area_suffix] \
                [number $pd] $suffix [number $ps] $suffix]
        }
    }
    return $lines
}

# DRAWN DIFFUSION
# Every strip of a row is drawn strip wide and W high. Its area and perimeter, the gate edges
# included, are split equally between the fingers on either side of it, so that a device of nf
# fingers alone in a row gets the whole strips that the kit's symbols count for nf. Returns, a
# row, the share {area um2, perimeter um} of a finger on each strip.
proc ::delta::fingers::strip_shares {spec} {
    set rules [::delta::kit::rules [dict get $spec kit]]
    set W [::delta::grid::units [dict get $spec finger_W] W]
    set L [::delta::grid::units [dict get $spec L] L]
    set width [expr {[dict get [::delta::row::geometry $rules $W $L] strip] * $::delta::grid::step_um}]
    set height [dict get $spec finger_W]
    set out {}
    foreach row [rows $spec] {
        set fingers [dict get $row fingers]
        set shares {}
        for {set k 0} {$k < [llength [dict get $row strips]]} {incr k} {
            set touching 0
            foreach index [list [expr {$k - 1}] $k] {
                if {$index >= 0 && $index < [llength $fingers] && [lindex $fingers $index 0] ne "break"} {
                    incr touching
                }
            }
            if {$touching == 0} {
                lappend shares {0 0}
            } else {
                lappend shares [list [expr {$width * $height / $touching}] \
                    [expr {2 * ($width + $height) / $touching}]]
            }
        }
        lappend out $shares
    }
    return $out
}

# A value as netlists write it, to six decimals.
proc ::delta::fingers::number {value} {
    set text [format %.6f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# ROWS AND TAP STRIPS
# Offsets of the rows, the last at 0, with a tap strip in every gap i (below row i) whose flag
# in taps is set.
proc ::delta::fingers::stack {extents taps gap strip_gap} {
    set count [llength $extents]
    set offsets [lrepeat $count 0]
    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        lassign [lindex $extents $index] y_bottom
        lassign [lindex $extents $index+1] - y_top
        set space [expr {[lindex $taps $index] ? $strip_gap : $gap}]
        lset offsets $index [expr {[lindex $offsets $index+1] + $y_top - $y_bottom + $space}]
    }
    return $offsets
}

# A strip keeps the ring's clearance to the rows on both sides.
proc ::delta::fingers::strip_gap {rules} {
    return [expr {2 * [dict get $rules ring_clearance] + [::delta::ring::width $rules]}]
}

# Lower edges of the strips.
proc ::delta::fingers::strips {rules extents offsets taps} {
    set out {}
    foreach tap $taps offset [lrange $offsets 1 end] extent [lrange $extents 1 end] {
        if {$tap} {
            lappend out [expr {$offset + [lindex $extent 1] + [dict get $rules ring_clearance]}]
        }
    }
    return $out
}

# Largest distance from a point of the diffusion {x0 y0 x1 y1} to the nearest tap contact, where
# contact rows span the diffusion across and contact columns span it along its height, as the
# sides of a ring, bars and strips do. Rows and columns are judged apart, because the worst
# point lies at the worst height and the worst x at once.
proc ::delta::fingers::reach {diffusion contacts} {
    lassign $diffusion x0 y0 x1 y1
    set rows {}
    set columns {}
    foreach contact $contacts {
        lassign $contact cx0 cy0 cx1 cy1
        if {$cx0 <= $x0 && $cx1 >= $x1} {
            lappend rows [list $cy0 $cy1]
        } elseif {$cy0 <= $y0 && $cy1 >= $y1} {
            lappend columns [list $cx0 $cx1]
        }
    }
    set across [span_reach $y0 $y1 $rows]
    set along [span_reach $x0 $x1 $columns]
    if {$across eq "" && $along eq ""} {
        error "no tap contact row or column reaches the diffusion from $x0 $y0 to $x1 $y1"
    }
    return [tcl::mathfunc::min {*}[concat $across $along]]
}

# Largest distance from a point of the span a .. b to the nearest contact span outside it, or
# empty when no contact lies on either side.
proc ::delta::fingers::span_reach {a b spans} {
    set below [lmap span $spans {expr {[lindex $span 1] <= $a ? [lindex $span 1] : [continue]}}]
    set above [lmap span $spans {expr {[lindex $span 0] >= $b ? [lindex $span 0] : [continue]}}]
    if {[llength $below] == 0 && [llength $above] == 0} {
        return ""
    } elseif {[llength $below] == 0} {
        return [expr {[tcl::mathfunc::min {*}$above] - $a}]
    } elseif {[llength $above] == 0} {
        return [expr {$b - [tcl::mathfunc::max {*}$below]}]
    }
    set low [tcl::mathfunc::max {*}$below]
    set high [tcl::mathfunc::min {*}$above]
    set middle [expr {min(max(($low + $high) / 2, $a), $b)}]
    return [expr {min($middle - $low, $high - $middle)}]
}

# Largest distance, in internal units, from a point of the cell's diffusion to the nearest tap
# contact.
proc ::delta::fingers::tap_reach {layout} {
    set diffusions {}
    set contacts {}
    foreach shape [dict get $layout shapes] {
        lassign $shape role
        if {$role in {ndiff pdiff}} {
            lappend diffusions [lrange $shape 1 end]
        } elseif {$role in {ptapcont ntapcont}} {
            lappend contacts [lrange $shape 1 end]
        }
    }
    if {[llength $contacts] == 0 || [llength $diffusions] == 0} {
        error "no tap contact or no diffusion to measure the reach between"
    }
    set worst 0
    foreach diffusion $diffusions {
        set worst [expr {max($worst, [reach $diffusion $contacts])}]
    }
    return $worst
}
