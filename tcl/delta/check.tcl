namespace eval ::delta::check {
    variable ext_kinds {
        timestamp version tech style scale resistclasses parameters port node substrate cap
        device merge equiv attr subcap killnode distance
    }
}

proc ::delta::check::read_lines {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# The name a net has in its own cell: flattening prefixes subcell labels with "x1.".
proc ::delta::check::short {name} {
    return [lindex [split $name .] end]
}

# Devices of a flat Magic extraction: a list of {model x y sub gate source drain}.
proc ::delta::check::read_ext {path} {
    variable ext_kinds
    set devices {}
    set tech ""
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {lindex $line 0} kind]} {
            error "$path:$number: unparsed line: $line"
        }
        if {$kind eq "use"} {
            error "$path: hierarchical extraction (a use line); the checks read a flattened copy"
        }
        if {$kind ni $ext_kinds} {
            error "$path:$number: unparsed line: $line"
        }
        switch -- $kind {
            tech { set tech [lindex $line 1] }
            device {
                if {[lindex $line 1] ni {msubckt mosfet}} {
                    error "$path:$number: unparsed device class: $line"
                }
                set words [lrange $line 7 end]
                while {[llength $words] && ([string is double -strict [lindex $words 0]] || \
                        [string match *=* [lindex $words 0]])} {
                    set words [lrange $words 1 end]
                }
                if {[llength $words] < 8} {
                    error "$path:$number: unparsed device line: $line"
                }
                lassign $words sub gate - - first - - second
                lappend devices [list [lindex $line 2] [lindex $line 3] [lindex $line 4] \
                    [short $sub] [short $gate] [short $first] [short $second]]
            }
        }
    }
    if {$tech eq ""} {
        error "$path: no tech line; not a Magic extraction"
    }
    return $devices
}

# Rectangles by type and labels of a flat .mag.
proc ::delta::check::read_mag {path} {
    set rects [dict create]
    set labels {}
    set type ""
    set number 0
    set ended 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            if {$type eq "end"} {
                set ended 1
            }
            continue
        }
        if {[catch {lindex $line 0} kind]} {
            error "$path:$number: unparsed line: $line"
        }
        switch -- $kind {
            magic - tech - magscale - timestamp - port - properties - string - checkpaint {}
            use - transform - box {
                error "$path: holds a subcell; the checks read a flattened copy"
            }
            rect {
                if {[llength $line] != 5 || $type eq ""} {
                    error "$path:$number: unparsed line: $line"
                }
                foreach value [lrange $line 1 4] {
                    if {![string is integer -strict $value]} {
                        error "$path:$number: unparsed line: $line"
                    }
                }
                dict lappend rects $type [lrange $line 1 4]
            }
            rlabel {
                lappend labels [list [short [lindex $line end]] [lindex $line 1] {*}[lrange $line 2 5]]
            }
            flabel {
                lappend labels [list [short [lindex $line end]] [lindex $line 1] {*}[lrange $line 3 6]]
            }
            default {
                error "$path:$number: unparsed line: $line"
            }
        }
    }
    if {!$ended} {
        error "$path: no << end >> line; not a complete Magic layout"
    }
    return [dict create rects $rects labels $labels]
}

# The inventory that a dict states: fingers by gate net, dummies at each row end, rows.
proc ::delta::check::inventory {spec} {
    set rows [llength [dict get $spec rows]]
    set dummies [dict get $spec dummies]
    set gates [dict create B [expr {2 * $dummies * $rows}]]
    foreach sequence [dict get $spec rows] {
        foreach letter $sequence {
            dict incr gates [dict get $spec devices $letter gate]
        }
    }
    return [dict create rows $rows dummies $dummies gates $gates]
}

# The dict's letter of an extracted device, found by its gate and its two diffusion nets.
proc ::delta::check::letter {spec device} {
    lassign $device model x y sub gate first second
    dict for {letter nets} [dict get $spec devices] {
        if {[dict get $nets gate] eq $gate && \
                [lsort [list [dict get $nets source] [dict get $nets drain]]] eq [lsort [list $first $second]]} {
            return $letter
        }
    }
    error "the device at ($x, $y) with gate $gate between $first and $second is no device of the dict"
}

# A device's name in messages: its gate net where no other device shares it, else its drain.
proc ::delta::check::device_name {spec letter} {
    set devices [dict get $spec devices]
    set gate [dict get $devices $letter gate]
    set sharing [llength [lmap nets [dict values $devices] {
        expr {[dict get $nets gate] eq $gate ? 1 : [continue]}
    }]]
    return [expr {$sharing == 1 ? $gate : "drain [dict get $devices $letter drain]"}]
}

proc ::delta::check::count_gates {devices} {
    set counts [dict create]
    foreach device $devices {
        dict incr counts [lindex $device 4]
    }
    return $counts
}

proc ::delta::check::same_counts {found stated} {
    if {[dict size $found] != [dict size $stated]} {
        return 0
    }
    dict for {net count} $stated {
        if {![dict exists $found $net] || [dict get $found $net] != $count} {
            return 0
        }
    }
    return 1
}

# Every row begins and ends in the stated number of dummies, gates on B. Returns problems.
proc ::delta::check::dummies {spec devices} {
    set stated [inventory $spec]
    if {[llength $devices] == 0} {
        return [list "no devices found in the extraction"]
    }
    set problems {}
    set found [count_gates $devices]
    if {![same_counts $found [dict get $stated gates]]} {
        lappend problems "fingers by gate net are {$found}, the dict states {[dict get $stated gates]}"
    }
    set rows [dict create]
    foreach device $devices {
        dict lappend rows [lindex $device 2] $device
    }
    if {[dict size $rows] != [dict get $stated rows]} {
        lappend problems "[dict size $rows] rows found, the dict states [dict get $stated rows]"
    }
    set want [dict get $stated dummies]
    foreach y [lsort -integer [dict keys $rows]] {
        set row [lsort -integer -index 1 [dict get $rows $y]]
        foreach end {left right} {
            set run 0
            foreach device [expr {$end eq "left" ? $row : [lreverse $row]}] {
                if {[lindex $device 4] ne "B"} break
                incr run
            }
            if {$run != $want} {
                lappend problems "row at y = $y: the $end end has $run dummy fingers, the dict states $want"
            }
        }
    }
    return $problems
}

proc ::delta::check::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

proc ::delta::check::find {parent i} {
    upvar $parent up
    while {$up($i) != $i} {
        set up($i) $up($up($i))
        set i $up($i)
    }
    return $i
}

# Shapes joined to the labelled net through the given planes, as a list of shape indices.
proc ::delta::check::net_of {layout planes label_planes name} {
    set shapes {}
    dict for {type rects} [dict get $layout rects] {
        foreach rect $rects {
            lappend shapes [list $type $rect]
        }
    }
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set members [dict create]
    dict for {plane types} $planes {
        set ids {}
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $shapes $i 0] in $types} {
                lappend ids $i
            }
        }
        dict set members $plane $ids
        foreach i $ids {
            foreach j $ids {
                if {$j <= $i} continue
                if {[touch [lindex $shapes $i 1] [lindex $shapes $j 1]]} {
                    set parent([find parent $i]) [find parent $j]
                }
            }
        }
    }
    set roots {}
    foreach label [dict get $layout labels] {
        lassign $label text layer x0 y0 x1 y1
        if {$text ne $name || ![dict exists $label_planes $layer]} continue
        foreach i [dict get $members [dict get $label_planes $layer]] {
            if {[touch [lindex $shapes $i 1] [list $x0 $y0 $x1 $y1]] || \
                    ($x0 >= [lindex $shapes $i 1 0] && $x1 <= [lindex $shapes $i 1 2] && \
                     $y0 >= [lindex $shapes $i 1 1] && $y1 <= [lindex $shapes $i 1 3])} {
                lappend roots [find parent $i]
            }
        }
    }
    set net {}
    for {set i 0} {$i < $count} {incr i} {
        if {[find parent $i] in $roots} {
            lappend net [lindex $shapes $i]
        }
    }
    return $net
}

# Flood fill from outside on the grid compressed to the edges of the taps and of the other
# shapes given. The fill also steps diagonally, so two tap shapes that meet only at a corner do
# not close a ring. Returns the grid lines and the cells reached and blocked.
proc ::delta::check::fill {taps others} {
    set xs {}
    set ys {}
    foreach rect [concat $taps $others] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set i 0
    foreach x $xs { set xi($x) $i; incr i }
    set i 0
    foreach y $ys { set yi($y) $i; incr i }
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    set blocked [dict create]
    foreach rect $taps {
        lassign $rect x0 y0 x1 y1
        for {set i $xi($x0)} {$i < $xi($x1)} {incr i} {
            for {set j $yi($y0)} {$j < $yi($y1)} {incr j} {
                dict set blocked $i,$j 1
            }
        }
    }
    set queue [list {0 0}]
    set seen [dict create 0,0 1]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                if {[dict exists $seen $a,$b] || [dict exists $blocked $a,$b]} continue
                dict set seen $a,$b 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }
    return [dict create xs $xs ys $ys seen $seen blocked $blocked]
}

# True when the fill from outside reaches some cell of the channels.
proc ::delta::check::leaks {taps channels} {
    set grid [fill $taps $channels]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    foreach rect $channels {
        lassign $rect x0 y0 x1 y1
        for {set i [lsearch -exact -integer $xs $x0]} {$i < [lsearch -exact -integer $xs $x1]} {incr i} {
            for {set j [lsearch -exact -integer $ys $y0]} {$j < [lsearch -exact -integer $ys $y1]} {incr j} {
                if {[dict exists [dict get $grid seen] $i,$j]} {
                    return 1
                }
            }
        }
    }
    return 0
}

# Bounding box of the cells that the fill from outside does not reach and no tap covers, or
# an empty list when the taps enclose nothing.
proc ::delta::check::hole {taps} {
    set grid [fill $taps {}]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set box {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {[dict exists [dict get $grid seen] $i,$j] || [dict exists [dict get $grid blocked] $i,$j]} continue
            set cell [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
            if {$box eq ""} {
                set box $cell
            } else {
                set box [list [expr {min([lindex $box 0], [lindex $cell 0])}] \
                    [expr {min([lindex $box 1], [lindex $cell 1])}] \
                    [expr {max([lindex $box 2], [lindex $cell 2])}] \
                    [expr {max([lindex $box 3], [lindex $cell 3])}]]
            }
        }
    }
    return $box
}

# The ring encloses every channel, or for a standalone ring a hole of the stated size, and
# carries contacts to B on each of its four sides.
proc ::delta::check::ring {spec layout devices} {
    set kind [dict get $spec ring]
    if {$kind eq "none"} {
        return [list "the dict states no ring, so there is nothing for the ring test to judge"]
    }
    set saved [dict get [::delta::kit::get [dict get $spec kit]] saved]
    set rects [dict get $layout rects]
    set problems {}

    set standalone [expr {[dict get $spec primitive] eq "ring"}]
    set stated [expr {$standalone ? {} : [dict get [inventory $spec] gates]}]
    set found [count_gates $devices]
    if {![same_counts $found $stated]} {
        lappend problems "fingers by gate net are {$found}, the dict states {$stated}"
    }
    set channels {}
    foreach type [dict get $saved channel] {
        if {[dict exists $rects $type]} {
            lappend channels {*}[dict get $rects $type]
        }
    }
    set taps {}
    foreach type [dict get $saved $kind] {
        if {[dict exists $rects $type]} {
            lappend taps {*}[dict get $rects $type]
        }
    }
    if {[llength $taps] == 0} {
        return [lappend problems "no $kind shape found"]
    }
    if {$standalone} {
        set box [hole $taps]
        if {$box eq ""} {
            return [lappend problems "the $kind ring encloses no hole"]
        }
        lassign $box cx0 cy0 cx1 cy1
        set width [::delta::grid::units [dict get $spec width] width]
        set height [::delta::grid::units [dict get $spec height] height]
        if {$cx1 - $cx0 < $width || $cy1 - $cy0 < $height} {
            lappend problems "the hole is [expr {$cx1 - $cx0}] by [expr {$cy1 - $cy0}] grid units, the dict states $width by $height"
        }
    } else {
        if {[llength $channels] == 0} {
            return [lappend problems "no channel found"]
        }
        if {[leaks $taps $channels]} {
            lappend problems "the $kind ring does not separate the channels from the outside"
        }
        set cx0 [tcl::mathfunc::min {*}[lmap r $channels {lindex $r 0}]]
        set cy0 [tcl::mathfunc::min {*}[lmap r $channels {lindex $r 1}]]
        set cx1 [tcl::mathfunc::max {*}[lmap r $channels {lindex $r 2}]]
        set cy1 [tcl::mathfunc::max {*}[lmap r $channels {lindex $r 3}]]
    }

    # CONTACTS ON EVERY SIDE
    set contact [dict get $saved ${kind}cont]
    set net [net_of $layout [dict get $saved planes] [dict get $saved label_planes] B]
    foreach side {left right bottom top} {
        set joined 0
        foreach shape $net {
            lassign $shape type rect
            if {$type ne $contact} continue
            lassign $rect x0 y0 x1 y1
            set beside [expr {min($y1, $cy1) > max($y0, $cy0)}]
            set above [expr {min($x1, $cx1) > max($x0, $cx0)}]
            switch -- $side {
                left { set on [expr {$x1 <= $cx0 && $beside}] }
                right { set on [expr {$x0 >= $cx1 && $beside}] }
                bottom { set on [expr {$y1 <= $cy0 && $above}] }
                top { set on [expr {$y0 >= $cy1 && $above}] }
            }
            if {$on} {
                incr joined
            }
        }
        if {$joined == 0} {
            lappend problems "the $side side carries no $contact joined to B"
        }
    }
    return $problems
}

# True when the dict's rows put the finger centroids of the devices of every matched group on
# one point, breaks counted as finger slots.
proc ::delta::check::common_centroid {spec} {
    set sx [dict create]
    set sy [dict create]
    set count [dict create]
    set row 0
    foreach drawn [::delta::fingers::rows $spec] {
        set index 0
        foreach finger [dict get $drawn fingers] {
            lassign $finger kind letter
            if {$kind eq "device"} {
                dict incr sx $letter $index
                dict incr sy $letter $row
                dict incr count $letter
            }
            incr index
        }
        incr row
    }
    foreach group [dict get $spec groups] {
        set points [lsort -unique [lmap letter $group {
            list [expr {double([dict get $sx $letter]) / [dict get $count $letter]}] \
                [expr {double([dict get $sy $letter]) / [dict get $count $letter]}]
        }]]
        if {[llength $points] != 1} {
            return 0
        }
    }
    return 1
}

# Area-weighted centroid of each device's channels, as exact sums {area sum_2x sum_2y} in grid
# units, by the dict's letter; the channel of a device is the channel shape under its
# extraction point and all channel shapes of its type that touch it.
proc ::delta::check::centroids {spec layout devices types} {
    set rects [dict get $layout rects]
    set sums [dict create]
    foreach device $devices {
        lassign $device model x y sub gate
        if {$gate eq "B"} continue
        set letter [letter $spec $device]
        set found 0
        foreach type $types {
            if {![dict exists $rects $type]} continue
            set pool [dict get $rects $type]
            foreach rect $pool {
                lassign $rect x0 y0 x1 y1
                if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                    set found 1
                    break
                }
            }
            if {!$found} continue
            set channel [list $rect]
            set grown 1
            while {$grown} {
                set grown 0
                foreach other $pool {
                    if {$other in $channel} continue
                    foreach member $channel {
                        if {[touch $member $other]} {
                            lappend channel $other
                            set grown 1
                            break
                        }
                    }
                }
            }
            break
        }
        if {!$found} {
            error "no channel shape under the device of $gate at ($x, $y)"
        }
        lassign [expr {[dict exists $sums $letter] ? [dict get $sums $letter] : {0 0 0}}] area sx sy
        foreach rect $channel {
            lassign $rect x0 y0 x1 y1
            set a [expr {($x1 - $x0) * ($y1 - $y0)}]
            incr area $a
            set sx [expr {$sx + $a * ($x0 + $x1)}]
            set sy [expr {$sy + $a * ($y0 + $y1)}]
        }
        dict set sums $letter [list $area $sx $sy]
    }
    return $sums
}

# In every matched group, each device's centroid coincides exactly with every other's. Returns
# problems.
proc ::delta::check::centroid {spec layout devices} {
    set saved [dict get [::delta::kit::get [dict get $spec kit]] saved]
    set problems {}
    set stated [dict get [inventory $spec] gates]
    set found [count_gates $devices]
    if {![same_counts $found $stated]} {
        return [list "fingers by gate net are {$found}, the dict states {$stated}"]
    }
    set sums [centroids $spec $layout $devices [dict get $saved channel]]
    foreach group [dict get $spec groups] {
        set named [lsort -index 0 [lmap letter $group {list [device_name $spec $letter] $letter}]]
        lassign [lindex $named 0] reference first
        lassign [dict get $sums $first] area sx sy
        foreach pair [lrange $named 1 end] {
            lassign $pair name letter
            lassign [dict get $sums $letter] other ox oy
            if {$sx * $other != $ox * $area || $sy * $other != $oy * $area} {
                lappend problems [format "centroid of %s at (%.3f, %.3f) differs from %s at (%.3f, %.3f) grid units" \
                    $name [expr {$ox / 2.0 / $other}] [expr {$oy / 2.0 / $other}] \
                    $reference [expr {$sx / 2.0 / $area}] [expr {$sy / 2.0 / $area}]]
            }
        }
    }
    return $problems
}

# DRAWN DIFFUSION AGAINST EXTRACTION
# A SPICE number with its scale suffix, in SI.
proc ::delta::check::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$value * $scale}]
}

# The element lines of subcircuit cell in a netlist, with continuation lines joined.
proc ::delta::check::subckt_lines {path cell} {
    set joined {}
    foreach line [read_lines $path] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set lines {}
    foreach line $joined {
        set words [split [string trim $line]]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && $head eq ".ends"} {
            return $lines
        } elseif {$inside && $line ne "" && ![string match {\**} $line]} {
            lappend lines [string trim $line]
        }
    }
    error "$path: no complete subcircuit $cell"
}

# Drawn diffusion of every net of a cell's netlist, summed over its MOS instances (X lines
# with ad, as, pd and ps): net -> {area um2, perimeter um}. The drain is the first terminal and
# the source the third, and net names are lowered, as SPICE reads them. Lengths are in metres on
# a kit whose netlists write them with u.
proc ::delta::check::diffusion {kit path cell} {
    set metres [expr {[dict get [::delta::kit::get $kit] size_suffix] ne ""}]
    set sums [dict create]
    set count 0
    foreach line [subckt_lines $path $cell] {
        if {![string match -nocase x* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set values [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        foreach key {ad as pd ps} {
            if {![dict exists $values $key]} {
                error "$path: [lindex $words 0] in $cell has no $key"
            }
            if {[catch {spice_number [dict get $values $key]} number]} {
                error "$path: [lindex $words 0] in $cell, $key: $number"
            }
            set scale [expr {$metres ? ([string match a* $key] ? 1e12 : 1e6) : 1}]
            dict set values $key [expr {$number * $scale}]
        }
        foreach {terminal area perimeter} {1 ad pd 3 as ps} {
            set net [string tolower [lindex $words $terminal]]
            lassign [expr {[dict exists $sums $net] ? [dict get $sums $net] : {0 0}}] a p
            dict set sums $net [list [expr {$a + [dict get $values $area]}] \
                [expr {$p + [dict get $values $perimeter]}]]
        }
        incr count
    }
    if {$count == 0} {
        error "$path: no MOS instance in $cell"
    }
    return $sums
}

# Nets whose drawn diffusion differs between two such sums by more than the fraction tolerance
# in area or perimeter, as lines naming the net and both figures.
proc ::delta::check::diffusion_differences {expected found tolerance} {
    set problems {}
    foreach net [lsort -unique [concat [dict keys $expected] [dict keys $found]]] {
        foreach {index what unit} {0 area um2 1 perimeter um} {
            set want [expr {[dict exists $expected $net] ? [lindex [dict get $expected $net] $index] : 0}]
            set got [expr {[dict exists $found $net] ? [lindex [dict get $found $net] $index] : 0}]
            if {abs($got - $want) > $tolerance * max(abs($want), abs($got))} {
                lappend problems [format "net %s: %s %.4f %s where %.4f %s was expected" \
                    $net $what $got $unit $want $unit]
            }
        }
    }
    return $problems
}

# WIRING OF AN EXTRACTED CELL
# Capacitance of the C elements of a cell's extracted netlist on every net, in fF: net -> fF.
# A capacitor between two nets counts on both, as a node held by a low impedance at its far end
# sees it whole. Net names are lowered.
proc ::delta::check::wiring {path cell} {
    set sums [dict create]
    set count 0
    foreach line [subckt_lines $path $cell] {
        if {![string match -nocase c* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "$path: capacitor line '$line' in $cell has no value"
        }
        if {[catch {spice_number [lindex $words 3]} farads]} {
            error "$path: [lindex $words 0] in $cell: $farads"
        }
        if {$farads < 0} {
            error "$path: [lindex $words 0] in $cell is negative"
        }
        foreach net [lsort -unique [string tolower [lrange $words 1 2]]] {
            dict set sums $net [expr {([dict exists $sums $net] ? [dict get $sums $net] : 0) + 1e15 * $farads}]
        }
        incr count
    }
    if {$count == 0} {
        error "$path: no capacitor in $cell"
    }
    return $sums
}
