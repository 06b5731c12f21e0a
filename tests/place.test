source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# CELLS AND NETS
set built [file join $root build rfca_ota sky130A]
set follow [::delta::place::read_cell [file join $built rfca_follow.mag]]
set sink [::delta::place::read_cell [file join $built rfca_bn.mag]]
set work [scratch place]
file mkdir $work

proc follow_nets {well} {
    return [list G INP S $well D OUTP B $well]
}

set sink_nets {G BN S VSS B VSS}

proc um {units} {
    return [expr {$units * $::delta::grid::step_um}]
}

proc size {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# A box relative to the lower left corner of another
proc relative {box frame} {
    lassign $box x0 y0 x1 y1
    lassign $frame fx fy
    return [list [expr {$x0 - $fx}] [expr {$y0 - $fy}] [expr {$x1 - $fx}] [expr {$y1 - $fy}]]
}

# The words of a list that a line leaves out
proc missing {line words} {
    return [lmap word $words {
        if {[string first $word $line] >= 0} continue
        set word
    }]
}

# A small cell with a port off its centre line and an n-well 20 units past its box. The garbled
# cells are edits of it.
set small_text [join {
    magic
    {tech sky130A}
    {magscale 1 2}
    {timestamp 0}
    {<< nwell >>}
    {rect -20 -20 120 70}
    {<< metal1 >>}
    {rect 10 10 20 20}
    {rect 60 10 70 20}
    {<< labels >>}
    {rlabel metal1 10 10 20 20 0 A}
    {port 1 nsew}
    {rlabel metal1 60 10 70 20 0 B}
    {port 2 nsew}
    {<< properties >>}
    {string FIXED_BBOX 0 0 100 50}
    {<< end >>}
    {}
} \n]

proc cell_file {name text} {
    set path [file join $::work $name.mag]
    write_text $path $text
    return $path
}

proc edited {name pattern replacement} {
    set text $::small_text
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "'$pattern' matched nothing in the small cell"
    }
    return [cell_file $name $text]
}

set small [::delta::place::read_cell [cell_file small $small_text]]

# READING CELLS
test place-read-built "a built PMOS cell gives its box, ports G S D B and an n-well 0.18 um past the box" -body {
    set one [::delta::place::instance $follow XA 0 0 N [follow_nets SP]]
    list [dict get $follow name] [dict get $follow box] [lsort [dict keys [dict get $follow ports]]] \
        [::delta::place::overhang $one] [llength [dict get $sink wells]]
} -result {rfca_follow {-126 -373 952 1373} {B D G S} 36 0}

test place-read-small "the small cell reads back as written" -body {
    list [dict get $small box] [dict get $small ports] [dict get $small wells]
} -result {{0 0 100 50} {A {{metal1 10 10 20 20}} B {{metal1 60 10 70 20}}} {{-20 -20 120 70}}}

test place-read-missing "a cell file that is missing fails" -body {
    ::delta::place::read_cell [file join $work absent.mag]
} -returnCodes error -match glob -result {*absent.mag*missing*}

test place-read-not-magic "a file without the 'magic' first line fails" -body {
    ::delta::place::read_cell [edited not_magic {^magic$} {# magic}]
} -returnCodes error -match glob -result {*not_magic.mag*magic*}

test place-read-no-box "a cell without a FIXED_BBOX line fails" -body {
    ::delta::place::read_cell [edited no_box {^string FIXED_BBOX.*$} {string GDS_FILE small.gds}]
} -returnCodes error -match glob -result {*no_box.mag*FIXED_BBOX*}

test place-read-empty-box "a cell whose FIXED_BBOX is empty fails" -body {
    ::delta::place::read_cell [edited empty_box {^string FIXED_BBOX .*$} {string FIXED_BBOX 0 50 100 50}]
} -returnCodes error -match glob -result {*empty_box.mag*empty*}

test place-read-label-word "an rlabel line with a word for a number, followed by a port line, fails" -body {
    ::delta::place::read_cell [edited label_word {^rlabel metal1 10 10 20 20 0 A$} {rlabel metal1 10 ten 20 20 0 A}]
} -returnCodes error -match glob -result {*label_word.mag*ten*garbled*}

test place-read-no-ports "a cell with labels but no port lines fails" -body {
    ::delta::place::read_cell [edited no_ports {^port \d+ nsew$} {}]
} -returnCodes error -match glob -result {*no_ports.mag*no ports*}

test place-read-well-garbled "a garbled nwell rect line fails" -body {
    ::delta::place::read_cell [edited well_garbled {^rect -20 -20 120 70$} {rect -20 -20 120 seventy}]
} -returnCodes error -match glob -result {*well_garbled.mag*nwell*seventy*}

# PLACEMENT
test place-orient-corner "in N, FN, FS and S the box's lower left corner is at (x, y) and the box is the cell's size" -body {
    set problems {}
    foreach orient {N FN FS S} {
        set box [dict get [::delta::place::instance $follow XA 2.345 -1.25 $orient [follow_nets SP]] box]
        if {[lrange $box 0 1] ne {469 -250} || [size $box] ne [size [dict get $follow box]]} {
            lappend problems "$orient: $box"
        }
    }
    set problems
} -result {}

test place-orient-ports "a port moves with the orientation: FN mirrors it across the box, FS turns it upside down" -body {
    lmap orient {N FN FS S} {
        set one [::delta::place::instance $small XA 1 2 $orient {A NA B NB}]
        relative [lindex [::delta::place::port $one A metal1] 0] [dict get $one box]
    }
} -result {{10 10 20 20} {80 10 90 20} {10 30 20 40} {80 30 90 40}}

test place-orient-unknown "an orientation other than N, FN, FS and S fails" -body {
    ::delta::place::instance $follow XA 0 0 E [follow_nets SP]
} -returnCodes error -match glob -result {*'E'*}

test place-off-grid "a position off the 5 nm grid fails" -body {
    ::delta::place::instance $follow XA 1.002 0 N [follow_nets SP]
} -returnCodes error -match glob -result {*XA*1.002*grid*}

test place-nets-short "nets that leave out a port of the cell fail" -body {
    ::delta::place::instance $follow XA 0 0 N {G INP S SP B SP}
} -returnCodes error -match glob -result {*XA*port D*}

test place-nets-extra "nets that name a port the cell lacks fail" -body {
    ::delta::place::instance $follow XA 0 0 N [concat [follow_nets SP] {Q OUTQ}]
} -returnCodes error -match glob -result {*XA*rfca_follow*port Q*}

# ABUTMENT
test place-abut-sides "abut on every side touches the other's box edge exactly, with no well problem on one net" -body {
    set one [::delta::place::instance $follow XA 10 20 N [follow_nets SP]]
    lassign [dict get $one box] ax0 ay0 ax1 ay1
    set problems {}
    foreach side {right left above below} {
        set two [::delta::place::abut $one $side $follow XB N [follow_nets SP] sky130A]
        lassign [dict get $two box] bx0 by0 bx1 by1
        set touch [dict get [list right [expr {$bx0 == $ax1 && $by0 == $ay0}] \
            left [expr {$bx1 == $ax0 && $by0 == $ay0}] above [expr {$by0 == $ay1 && $bx0 == $ax0}] \
            below [expr {$by1 == $ay0 && $bx0 == $ax0}]] $side]
        if {!$touch || [size [dict get $two box]] ne [size [dict get $one box]]
                || [::delta::place::gap [dict get $one box] [dict get $two box]] != 0
                || [llength [::delta::place::well_problems sky130A [list $one $two]]]} {
            lappend problems "$side: [dict get $two box]"
        }
    }
    set problems
} -result {}

test place-abut-wells-apart "abut with a kit refuses two n-wells on different nets, naming both nets" -body {
    set one [::delta::place::instance $follow XA 0 0 N [follow_nets SP]]
    ::delta::place::abut $one right $follow XB N [follow_nets SN] sky130A
} -returnCodes error -match glob -result {*XA*SP*XB*SN*}

test place-abut-wells-shared "abut with a kit accepts two n-wells on one net" -body {
    set one [::delta::place::instance $follow XA 0 0 N [follow_nets SP]]
    dict get [::delta::place::abut $one right $follow XB FN [follow_nets SP] sky130A] box
} -result {1078 0 2156 1746}

test place-abut-side-unknown "abut on a side other than left, right, above and below fails" -body {
    set one [::delta::place::instance $follow XA 0 0 N [follow_nets SP]]
    ::delta::place::abut $one beside $follow XB N [follow_nets SP]
} -returnCodes error -match glob -result {*beside*}

# WELL SPACING
# Instance XA of the follower on SP at the origin and XB on SN with its box offset by (dx, dy)
# units from XA's box corner.
proc followers {dx dy {well SN}} {
    set one [::delta::place::instance $::follow XA 0 0 N [follow_nets SP]]
    set two [::delta::place::instance $::follow XB [um $dx] [um $dy] N [follow_nets $well]]
    return [list $one $two]
}

set need [expr {[::delta::grid::units [dict get [::delta::kit::get sky130A] block well_space]] \
    + 2 * [::delta::grid::units 0.18]}]
lassign [size [dict get $follow box]] width height

# The well problems of a pair in both orders
proc both_orders {pair} {
    return [list [::delta::place::well_problems sky130A $pair] \
        [::delta::place::well_problems sky130A [lreverse $pair]]]
}

# For each order, the number of lines and the names they leave out
proc named {pair} {
    set lines {}
    foreach problems [both_orders $pair] {
        lappend lines [llength $problems] [missing [join $problems] {XA XB rfca_follow SP SN}]
    }
    return $lines
}

test place-well-exact-x "wells on SP and SN side by side at well spacing plus both overhangs pass in either order" -body {
    both_orders [followers [expr {$width + $need}] 0]
} -result {{} {}}

test place-well-short-x "side by side one grid step closer gives one line naming both instances, cells and nets in either order" -body {
    named [followers [expr {$width + $need - 1}] 0]
} -result {1 {} 1 {}}

test place-well-exact-y "wells on SP and SN stacked at well spacing plus both overhangs pass in either order" -body {
    both_orders [followers 0 [expr {$height + $need}]]
} -result {{} {}}

test place-well-short-y "stacked one grid step closer gives one line naming both instances, cells and nets in either order" -body {
    named [followers 0 [expr {$height + $need - 1}]]
} -result {1 {} 1 {}}

test place-well-message "the line gives the gap and the spacing that is needed in um" -body {
    ::delta::place::well_problems sky130A [followers [expr {$width + $need - 1}] 0]
} -result {{XA (rfca_follow, n-well on SP) and XB (rfca_follow, n-well on SN) stand 1.625 um apart, under the 1.63 um that wells on different nets need}}

test place-well-shared "two n-wells on one net at zero gap pass in either order" -body {
    both_orders [followers $width 0 SP]
} -result {{} {}}

test place-well-nmos "an NMOS cell without n-well next to a PMOS cell at zero gap passes" -body {
    set one [::delta::place::instance $follow XA 0 0 N [follow_nets SP]]
    set two [::delta::place::instance $sink XN [um $width] 0 N $sink_nets]
    list [dict get $two well_net] [::delta::place::overhang $two] \
        [::delta::place::well_problems sky130A [list $one $two]] \
        [::delta::place::well_problems sky130A [list $two $one]]
} -result {{} 0 {} {}}

# GAPS
test place-gap-unequal "unequal x and y gaps give the larger, whichever box comes first" -body {
    set one {0 0 100 100}
    set two {150 120 200 200}
    list [::delta::place::gap $one $two] [::delta::place::gap $two $one]
} -result {50 50}

test place-gap-overlap "overlapping boxes give a negative gap" -body {
    set one {0 0 100 100}
    set two {80 20 200 60}
    list [::delta::place::gap $one $two] [::delta::place::gap $two $one]
} -result {-20 -20}

# PORTS
test place-port-unknown "a port the cell lacks fails" -body {
    set one [::delta::place::instance $follow XA 0 0 N [follow_nets SP]]
    ::delta::place::port $one Q metal1
} -returnCodes error -match glob -result {*XA*port Q*}

test place-port-layer "a port on a layer it has no rectangle on fails" -body {
    set one [::delta::place::instance $follow XA 0 0 N [follow_nets SP]]
    ::delta::place::port $one G metal2
} -returnCodes error -match glob -result {*XA*G*metal2*}

# MAGIC COMMANDS OF PLACE
test place-magic-n "an N instance is got with code 0 and the transform's offsets" -body {
    set one [::delta::place::instance $follow XA 1 2 N [follow_nets SP]]
    lassign [dict get $one transform] - - c - - f
    list [expr {[::delta::place::magic_commands [list $one]] eq [list {box values 0 0 0 0} \
        "getcell rfca_follow 0 child 0 0 parent $c $f" {identify XA}]}] $c $f
} -result {1 326 773}

test place-magic-fn "an FN instance is got with code h" -body {
    set one [::delta::place::instance $follow XA 1 2 FN [follow_nets SP]]
    lassign [dict get $one transform] - - c - - f
    list [expr {[lindex [::delta::place::magic_commands [list $one]] 1] eq \
        "getcell rfca_follow h child 0 0 parent $c $f"}] $c $f
} -result {1 1152 773}

# WIRES
test wire-least "a wire at the layer's least width passes, and no width means the least" -body {
    list [::delta::wire::straight sky130A met3 {100 200} {900 200} 0.3] \
        [::delta::wire::straight sky130A met3 {100 200} {100 900}]
} -result {{met3 70 170 930 230} {met3 70 170 130 930}}

test wire-narrow "a wire of 0.295 um on met3, whose least is 0.3 um, fails" -body {
    ::delta::wire::straight sky130A met3 {100 200} {900 200} 0.295
} -returnCodes error -match glob -result {*0.295*met3*0.3*}

test wire-not-straight "a wire between ends that differ in both x and y fails" -body {
    ::delta::wire::straight sky130A met3 {100 200} {900 210}
} -returnCodes error -match glob -result {*met3*not straight*}

test wire-port-end "a port rectangle as an end stands for its centre" -body {
    set one [::delta::place::instance $follow XA 0 0 N [follow_nets SP]]
    set gate [lindex [::delta::place::port $one G metal1] 0]
    list $gate [::delta::wire::straight sky130A met3 $gate {539 2000}]
} -result {{251 1422 827 1474} {met3 509 1418 569 2030}}

test wire-layer-unknown "a wire on a layer that is not a block layer fails" -body {
    ::delta::wire::straight sky130A metal9 {100 200} {900 200}
} -returnCodes error -match glob -result {*metal9*}

test wire-kit-unknown "a wire in a kit that does not exist fails" -body {
    ::delta::wire::straight nokit met3 {100 200} {900 200}
} -returnCodes error -match glob -result {*nokit*}

# VIA STACKS
# Every way the stack from one layer to another at (x, y) departs from the kit's block table.
proc stack_problems {kit from to x y} {
    set table [dict get [::delta::kit::get $kit] block]
    set names [dict keys [dict get $table layers]]
    set metals [lrange $names [lsearch -exact $names $from] [lsearch -exact $names $to]]
    set shapes [::delta::wire::stack $kit $from $to $x $y]
    set problems {}
    if {[llength $shapes] != 2 * [llength $metals] - 1} {
        lappend problems "[llength $shapes] shapes"
    }

    # via regions
    set enclosures [dict create]
    foreach below [lrange $metals 0 end-1] above [lrange $metals 1 end] {
        set via [dict get $table vias $below]
        set half [expr {[::delta::grid::units [dict get $via size]] / 2}]
        set region [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        set found [lsearch -all -inline -exact -index 0 $shapes via:$below]
        if {$found ne [list [concat via:$below $region]]} {
            lappend problems "via above $below: $found"
        }
        dict lappend enclosures $below [list $region [tcl::mathfunc::max {*}[dict get $via below]]]
        dict lappend enclosures $above [list $region [tcl::mathfunc::max {*}[dict get $via above]]]
    }

    # metal pads
    foreach metal $metals {
        set found [lsearch -all -inline -exact -index 0 $shapes $metal]
        if {[llength $found] != 1} {
            lappend problems "$metal: [llength $found] pads"
            continue
        }
        lassign [lindex $found 0] - px0 py0 px1 py1
        set area [::delta::grid::area_units [dict get $table layers $metal area]]
        if {($px1 - $px0) * ($py1 - $py0) < $area} {
            lappend problems "$metal: pad [lindex $found 0] under the least area"
        }
        foreach enclosure [dict get $enclosures $metal] {
            lassign $enclosure region overlap
            lassign $region vx0 vy0 vx1 vy1
            set o [::delta::grid::units $overlap]
            if {$px0 > $vx0 - $o || $py0 > $vy0 - $o || $px1 < $vx1 + $o || $py1 < $vy1 + $o} {
                lappend problems "$metal: pad [lindex $found 0] covers $region by less than $overlap um"
            }
        }
    }
    return $problems
}

test wire-stack-sky130A "a stack from met2 to met4 on sky130A: via regions of the table's size, pads of least area that cover them" -body {
    stack_problems sky130A met2 met4 1000 -2000
} -result {}

test wire-stack-ihp "a stack from metal3 to metal5 on ihp-sg13g2: via regions of the table's size, pads of least area that cover them" -body {
    stack_problems ihp-sg13g2 metal3 metal5 -600 400
} -result {}

test wire-stack-one "a stack of one via on sky130A passes the same checks" -body {
    stack_problems sky130A met3 met4 0 0
} -result {}

test wire-stack-from-unknown "a stack from a layer that is not a block layer fails" -body {
    ::delta::wire::stack sky130A metal9 met4 0 0
} -returnCodes error -match glob -result {*metal9*}

test wire-stack-to-unknown "a stack to a layer that is not a block layer fails" -body {
    ::delta::wire::stack sky130A met2 metal9 0 0
} -returnCodes error -match glob -result {*metal9*}

test wire-stack-down "a stack that runs down fails" -body {
    ::delta::wire::stack sky130A met4 met2 0 0
} -returnCodes error -match glob -result {*met4*met2*}

test wire-stack-nowhere "a stack from a layer to itself fails" -body {
    ::delta::wire::stack sky130A met3 met3 0 0
} -returnCodes error -match glob -result {*met3*met3*}

# MIRRORED ROUTES
set route [list [::delta::wire::straight sky130A met3 {100 200} {900 200}] \
    [::delta::wire::straight sky130A met4 {900 200} {900 1200} 0.4] \
    {*}[::delta::wire::stack sky130A met3 met4 900 200]]

test wire-mirror "every mirrored shape is the original reflected about the axis" -body {
    set axis 1500
    set problems {}
    foreach shape $route image [::delta::wire::mirror $route $axis] {
        lassign $shape layer x0 y0 x1 y1
        if {$image ne [list $layer [expr {2 * $axis - $x1}] $y0 [expr {2 * $axis - $x0}] $y1]} {
            lappend problems "$shape to $image"
        }
    }
    list [llength $route] $problems
} -result {5 {}}

test wire-mirror-twice "mirroring twice gives back the route exactly" -body {
    expr {[::delta::wire::mirror [::delta::wire::mirror $route 1500] 1500] eq $route}
} -result 1

# MAGIC COMMANDS OF WIRE
test wire-magic "shapes paint Magic's layers, a via region its via" -body {
    ::delta::wire::magic_commands sky130A [list {met3 0 0 60 400} {via:met2 -28 -28 28 28} {via:met3 -32 -32 32 32}]
} -result {{box values 0 0 60 400} {paint metal3} {box values -28 -28 28 28} {paint via2} {box values -32 -32 32 32} {paint via3}}

test wire-magic-no-via "a via region above the top layer fails" -body {
    ::delta::wire::magic_layer sky130A via:met4
} -returnCodes error -match glob -result {*met4*}

cleanupTests
