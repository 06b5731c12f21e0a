namespace eval ::delta::pair {
    variable ports {DA DB GA GB S B}
}

# Layout of a one-row pair: A gates are contacted above the row and B gates below, and every
# track above has its mirror image below, so DA and DB see the same wiring.
proc ::delta::pair::layout {spec} {
    set kit [dict get $spec kit]
    set rules [::delta::kit::rules $kit]
    set device [::delta::kit::device $kit [dict get $spec device]]
    set polarity [dict get $device polarity]
    set W [::delta::grid::units [dict get $spec finger_W] W]
    set L [::delta::grid::units [dict get $spec L] L]
    set dummies [dict get $spec dummies]
    set row [::delta::row::nets [dict get $spec sequence] $dummies]
    set fingers [dict get $row fingers]
    set strips [dict get $row strips]
    set count [llength $fingers]
    set first $dummies
    set last [expr {[llength $strips] - 1 - $dummies}]
    dict with rules {}

    set shapes [::delta::row::draw $rules $polarity $row $W $L]
    set labels {}

    # GATES
    set above {}
    set below {}
    set k 0
    foreach finger $fingers {
        lassign $finger kind letter net
        switch -- $net {
            GA { lappend above {*}[::delta::route::pad $rules $W $L $k 1] }
            GB { lappend below {*}[::delta::route::pad $rules $W $L $k 1] }
            default { lappend above {*}[::delta::route::pad $rules $W $L $k 0] }
        }
        incr k
    }
    set strap_a [::delta::route::strap $rules $W $L $first $last]
    set strap_b [lindex [::delta::route::mirror [list $strap_a] $W] 0]
    lappend above $strap_a
    lappend shapes {*}$above {*}[::delta::route::mirror $below $W] $strap_b
    lappend labels [list GA {*}$strap_a] [list GB {*}$strap_b]

    # SOURCE AND DRAIN TRACKS
    set rows [::delta::route::track_rows $rules $W 2]
    set k 0
    foreach net $strips {
        switch -- $net {
            S {
                lappend shapes {*}[::delta::route::strip_via $rules $W $L $k]
                set riser [::delta::route::riser $rules $W $L $k [lindex $rows 0]]
                lappend shapes {*}$riser {*}[::delta::route::mirror $riser $W]
            }
            DA {
                lappend shapes {*}[::delta::route::strip_via $rules $W $L $k]
                lappend shapes {*}[::delta::route::riser $rules $W $L $k [lindex $rows 1]]
            }
            DB {
                lappend shapes {*}[::delta::route::strip_via $rules $W $L $k]
                lappend shapes {*}[::delta::route::mirror \
                    [::delta::route::riser $rules $W $L $k [lindex $rows 1]] $W]
            }
        }
        incr k
    }
    set source [::delta::route::track $rules $L [lindex $rows 0] $first $last]
    set drain [::delta::route::track $rules $L [lindex $rows 1] $first $last]
    lappend shapes $source $drain {*}[::delta::route::mirror [list $source $drain] $W]
    lappend labels [list S {*}$source] [list DA {*}$drain] \
        [list DB {*}[lindex [::delta::route::mirror [list $drain] $W] 0]]

    # DUMMIES TO THE RING
    set diff_x1 [lindex [lindex $shapes 0] 3]
    set inner_x0 [expr {-$diff_tap}]
    set inner_x1 [expr {$diff_x1 + $diff_tap}]
    set li_low [expr {$diff_cont_enc - $li_cont_enc_long}]
    set pad_y0 [expr {[::delta::route::pad_base $rules $W] - $li_cont_enc_long}]
    set pad_y1 [expr {$pad_y0 + $cont + 2 * $li_cont_enc_long}]
    set reach_left [expr {[::delta::row::strip_centre $rules $L [expr {$first - 1}]] + $cont / 2}]
    set reach_right [expr {[::delta::row::strip_centre $rules $L [expr {$last + 1}]] - $cont / 2}]
    lappend shapes [list li $inner_x0 $li_low $reach_left [expr {$W - $li_low}]]
    lappend shapes [list li $reach_right $li_low $inner_x1 [expr {$W - $li_low}]]
    lassign [::delta::row::gate_span $rules $L [expr {$first - 1}]] gx0 gx1
    lappend shapes [list li $inner_x0 $pad_y0 [expr {$gx0 + $L / 2 - $cont / 2 + $cont}] $pad_y1]
    lassign [::delta::row::gate_span $rules $L [expr {$count - $dummies}]] gx0 gx1
    lappend shapes [list li [expr {$gx0 + $L / 2 - $cont / 2}] $pad_y0 $inner_x1 $pad_y1]

    # RING
    set inner_y1 [expr {[lindex $rows 1 1] + $ring_clearance}]
    set box [list $inner_x0 [expr {$W - $inner_y1}] $inner_x1 $inner_y1]
    set ring [dict get $spec ring]
    if {$ring eq "none"} {
        set outer $box
    } else {
        set drawn [::delta::ring::draw $rules $ring $box]
        lappend shapes {*}[dict get $drawn shapes]
        lappend labels [list B {*}[dict get $drawn label]]
        set outer [dict get $drawn outer]
    }

    return [dict create shapes $shapes labels $labels box $outer ports [set [namespace current]::ports]]
}
