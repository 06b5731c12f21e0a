# Usage: tclsh blocks/rfca_ota/layout.tcl CELL_FOLDER OUT_FOLDER
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require delta
source [file join $here groups.tcl]

proc stop {message} {
    puts stderr "layout: $message"
    exit 1
}

if {[llength $argv] != 2} {
    stop "usage: tclsh blocks/rfca_ota/layout.tcl CELL_FOLDER OUT_FOLDER"
}
lassign $argv cells out
set kit sky130A
set step $::delta::grid::step_um

proc units {um} {
    return [::delta::grid::units $um]
}

# RULES
# Internal units, from the kit table. The access stack lands on a cell's met1 bus: via1, met2,
# via2 and a met3 pad, from which a met3 wire runs vertically to the net's met4 trunk. Magic's via1
# region already holds the least overlap, so the bus reaches past it by the rest of the larger one.
set cell_rules [::delta::kit::rules $kit]
set block [dict get [::delta::kit::get $kit] block]
proc block_units {path} {
    return [units [tcl::mathfunc::max {*}[dict get $::block {*}$path]]]
}
set via_border [dict get $cell_rules via_border]
set rule [dict create \
    m1_space [dict get $cell_rules low_space] \
    m2_space [block_units {layers met2 space}] m3_space [block_units {layers met3 space}] \
    m4_space [block_units {layers met4 space}] \
    via1 [expr {[dict get $cell_rules via] + 2 * $via_border}] \
    via1_enc [expr {max([dict get $cell_rules low_via_enc_long], [dict get $cell_rules high_via_enc_long]) - $via_border}] \
    via2 [block_units {vias met2 size}] via2_enc [block_units {vias met2 below}] \
    via3 [block_units {vias met3 size}] \
    m3_width [block_units {layers met3 width}] m4_width [block_units {layers met4 width}] \
    supply_width [units 1.0]]
set pad3 [lindex [lsearch -inline -index 0 [::delta::wire::stack $kit met2 met3 0 0] met3] 3]
set reach3 [expr {max($pad3, [lindex [lsearch -inline -index 0 [::delta::wire::stack $kit met3 met4 0 0] met3] 3])}]
dict set rule pad3 $reach3

# CELLS AND NETS
set instances_nets [concat $::rfca::placed $::rfca::others]
set library [dict create]
foreach {name cell nets} $instances_nets {
    if {![dict exists $library $cell]} {
        if {[catch {::delta::place::read_cell [file join $cells $cell.mag]} info]} {
            stop $info
        }
        dict set library $cell $info
    }
}

# FLOORPLAN
# Rows from the bottom, each centred on the axis x = 0: the NMOS groups, the NMOS bias and CMFB
# cells with the resistors, the small PMOS cells with the quad and the followers, the tail and
# the trim with its switches, then the PMOS cascodes and the top sources. Each entry is an
# instance and its orientation; gaps keep wells on different nets apart.
set rows {
    {xfolda N xncas N xfoldb FN}
    {xbn N xcmfix N xcmpair N xres N xcmtail N xnbias N}
    {xcmd N xfp N xfr N xquad N xfn N xcmdc N xbp N}
    {xswn N xtail N xtrim N xswp N}
    {xpcas N}
    {xsrc N}
}
set gap_x [units 4]
set gap_y [units 3.2]

set nets_of [dict create]
foreach {name cell nets} $instances_nets {
    dict set nets_of $name [list $cell $nets]
}
set placed {}
set y 0
foreach row $rows {
    set width 0
    set height 0
    foreach {name orient} $row {
        lassign [dict get $library [lindex [dict get $nets_of $name] 0] box] x0 y0 x1 y1
        incr width [expr {$x1 - $x0}]
        set height [expr {max($height, $y1 - $y0)}]
    }
    incr width [expr {$gap_x * ([llength $row] / 2 - 1)}]
    set x [expr {-$width / 2}]
    foreach {name orient} $row {
        lassign [dict get $nets_of $name] cell nets
        set info [dict get $library $cell]
        lappend placed [::delta::place::instance $info $name [expr {$x * $step}] [expr {$y * $step}] $orient $nets]
        lassign [dict get $info box] x0 y0 x1 y1
        incr x [expr {$x1 - $x0 + $gap_x}]
    }
    incr y [expr {$height + $gap_y}]
}
set problems [::delta::place::well_problems $kit $placed]
if {[llength $problems]} {
    stop [join $problems \n]
}

# OBSTACLES
# Cell shapes on met1 and met2 in block coordinates, by instance; the block's own shapes by layer
# with their nets.
set cell_shapes [dict create]
foreach instance $placed {
    set rects [dict get $library [dict get $instance cell] rects]
    set transform [dict get $instance transform]
    foreach {layer names} {m1 {metal1 via1 viali} m2 {metal2 via1}} {
        set list {}
        foreach name $names {
            if {[dict exists $rects $name]} {
                foreach rect [dict get $rects $name] {
                    lappend list [::delta::place::apply $transform $rect]
                }
            }
        }
        dict set cell_shapes [dict get $instance name] $layer $list
        if {$layer eq "m2"} {
            dict set cell_shapes [dict get $instance name] via1 [lmap rect [expr {[dict exists $rects via1] ? [dict get $rects via1] : {}}] {::delta::place::apply $transform $rect}]
        }
    }
}
set own [dict create m1 {} m2 {} m3 {} m4 {}]

# Distance between two rectangles, the larger of the x and y gaps; 0 when they touch and
# negative when they overlap.
proc apart {one two} {
    return [::delta::place::gap $one $two]
}

proc touches {one two} {
    return [expr {[apart $one $two] <= 0}]
}

# A block shape clears the block's shapes of other nets on its layer, and touches or clears
# those of its own net, since the spacing rules hold within a net as well.
proc clear_own {layer rect net space} {
    foreach item [dict get $::own $layer] {
        lassign $item other shape
        set gap [apart $shape $rect]
        if {$gap < $space && ($other ne $net || $gap > 0)} {
            return 0
        }
    }
    return 1
}

# ACCESS
# The shapes that bring one port of an instance up to a met3 pad at (x, y), for every place where
# they fit: an existing via1 of the port's bus, a new via1 on the bus, or, for a bus with neither,
# a met2 exit through the ring to one side of the cell.
proc centred {x y half_x half_y} {
    return [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

proc upper {x y} {
    global rule
    set half2 [expr {[dict get $rule via2] / 2}]
    set pad2 [centred $x $y $half2 [expr {$half2 + [dict get $rule via2_enc]}]]
    return [list [list m2 $pad2] [list via2 [centred $x $y $half2 $half2]] \
        [list m3 [centred $x $y [dict get $rule pad3] [dict get $rule pad3]]]]
}

proc stack_fits {instance shapes own_rects} {
    global rule cell_shapes
    set name [dict get $instance name]
    lassign $own_rects bus site kind
    foreach item $shapes {
        lassign $item layer rect
        if {$layer eq "m1"} {
            foreach other [dict get $cell_shapes $name m1] {
                if {[touches $other $bus]} continue
                if {[apart $other $rect] < [dict get $rule m1_space]} {
                    return 0
                }
            }
        } elseif {$layer eq "m2"} {
            foreach other [dict get $cell_shapes $name m2] {
                if {$kind eq "existing" && [touches $other $site]} continue
                if {[apart $other $rect] < [dict get $rule m2_space]} {
                    return 0
                }
            }
            foreach cell_instance $::placed {
                if {[dict get $cell_instance name] eq $name} continue
                if {[apart [dict get $cell_instance box] $rect] < [dict get $rule m2_space]} {
                    return 0
                }
            }
        }
    }
    return 1
}

# The accesses of a port that clear the cells, computed once.
proc fitting {instance port} {
    global fitting_cache
    set key [list [dict get $instance name] $port]
    if {![dict exists $fitting_cache $key]} {
        set list {}
        foreach access [accesses $instance $port] {
            lassign $access x y stack own_rects
            if {[stack_fits $instance $stack $own_rects]} {
                lappend list $access
            }
        }
        dict set fitting_cache $key $list
    }
    return [dict get $fitting_cache $key]
}
set fitting_cache [dict create]

# Candidate accesses of a port: {x y shapes}, x and y the met3 pad's centre.
proc accesses {instance port} {
    global rule cell_shapes
    set name [dict get $instance name]
    set bus [lindex [::delta::place::port $instance $port metal1] 0]
    lassign $bus bx0 by0 bx1 by1
    set out {}
    set via1 [dict get $rule via1]
    set half1 [expr {$via1 / 2}]
    set enc1 [dict get $rule via1_enc]

    # Existing via1 sites of the bus
    foreach site [dict get $cell_shapes $name via1] {
        lassign $site sx0 sy0 sx1 sy1
        if {$sx1 - $sx0 != $via1 || $sy1 - $sy0 != $via1} continue
        if {$sx0 < $bx0 || $sx1 > $bx1 || $sy0 < $by0 || $sy1 > $by1} continue
        set x [expr {($sx0 + $sx1) / 2}]
        set y [expr {($sy0 + $sy1) / 2}]
        lappend out [list $x $y [upper $x $y] [list $bus $site existing]]
    }

    # New via1 along the bus
    set along_x [expr {$bx1 - $bx0 >= $by1 - $by0}]
    if {$along_x} {
        set y [expr {($by0 + $by1) / 2}]
        for {set x [expr {$bx0 + $half1 + $enc1}]} {$x <= $bx1 - $half1 - $enc1} {incr x 20} {
            set site [centred $x $y $half1 $half1]
            set patch [centred $x $y [expr {$half1 + $enc1}] $half1]
            lappend out [list $x $y [concat [list [list m1 $patch] [list via1 $site]] [upper $x $y]] [list $bus $site new]]
        }
    } else {
        set x [expr {($bx0 + $bx1) / 2}]
        for {set y [expr {$by0 + $half1 + $enc1}]} {$y <= $by1 - $half1 - $enc1} {incr y 20} {
            set site [centred $x $y $half1 $half1]
            set patch [centred $x $y $half1 [expr {$half1 + $enc1}]]
            lappend out [list $x $y [concat [list [list m1 $patch] [list via1 $site]] [upper $x $y]] [list $bus $site new]]
        }
    }

    # Exits through the ring on met2, at the bus's height
    if {!$along_x} {
        return $out
    }
    lassign [dict get $instance box] cx0 cy0 cx1 cy1
    set y [expr {($by0 + $by1) / 2}]
    set half2 [expr {[dict get $rule via2] / 2 + [dict get $rule via2_enc]}]
    foreach side {left right} {
        for {set inset 0} {$inset < [units 1.2]} {incr inset 10} {
            if {$side eq "left"} {
                set vx [expr {$bx0 - $enc1 - $half1 - $inset}]
                set ext [list [expr {$vx - $half1 - $enc1}] $by0 $bx0 $by1]
                set px [expr {$cx0 - [units 0.6]}]
                set wire [list $px $by0 [expr {$vx + $half1 + $enc1}] $by1]
            } else {
                set vx [expr {$bx1 + $enc1 + $half1 + $inset}]
                set ext [list $bx1 $by0 [expr {$vx + $half1 + $enc1}] $by1]
                set px [expr {$cx1 + [units 0.6]}]
                set wire [list [expr {$vx - $half1 - $enc1}] $by0 $px $by1]
            }
            set site [centred $vx $y $half1 $half1]
            lappend out [list $px $y [concat [list [list m1 $ext] [list via1 $site] [list m2 $wire]] [upper $px $y]] [list $bus $site exit]]
        }
    }
    return $out
}

# ROUTING
# Every net gets met4 trunks and every port a met3 wire from its access up or down to one of
# them. A supply has a trunk in every gap between rows, and the trunks are joined at both ends of
# the block; a signal has one trunk, as near the middle of its ports as fits.
set ports_of [dict create]
foreach instance $placed {
    dict for {port net} [dict get $instance nets] {
        dict lappend ports_of $net [list $instance $port]
    }
}
set supplies {VDD VSS}

lassign {1e9 1e9 -1e9 -1e9} block_x0 block_y0 block_x1 block_y1
foreach instance $placed {
    lassign [dict get $instance box] x0 y0 x1 y1
    set block_x0 [expr {min($block_x0, $x0)}]
    set block_y0 [expr {min($block_y0, $y0)}]
    set block_x1 [expr {max($block_x1, $x1)}]
    set block_y1 [expr {max($block_y1, $y1)}]
}

proc add {layer net rect} {
    dict lappend ::own $layer [list $net $rect]
}

# A vertical met3 wire and the via3 at its trunk end clear every other net.
proc vertical_shapes {x y_from y_to net} {
    global rule
    set half [expr {[dict get $rule m3_width] / 2}]
    set pad [dict get $rule pad3]
    # Two pads closer than the spacing would leave a notch beside the wire, so the wire takes
    # their width.
    if {abs($y_to - $y_from) < 2 * $pad + [dict get $rule m3_space]} {
        set half $pad
    }
    return [list \
        [list m3 [list [expr {$x - $half}] [expr {min($y_from, $y_to)}] [expr {$x + $half}] [expr {max($y_from, $y_to)}]]] \
        [list m3 [centred $x $y_to $pad $pad]] \
        [list via3 [centred $x $y_to [expr {[dict get $rule via3] / 2}] [expr {[dict get $rule via3] / 2}]]] \
        [list m4 [centred $x $y_to $pad $pad]]]
}

proc shapes_clear {shapes net} {
    global rule
    foreach item $shapes {
        lassign $item layer rect
        if {$layer in {m2 m3 m4} && ![clear_own $layer $rect $net [dict get $rule ${layer}_space]]} {
            return 0
        }
    }
    return 1
}

proc commit {shapes net} {
    foreach item $shapes {
        lassign $item layer rect
        dict lappend ::paint $layer [list $net $rect]
        if {$layer in {m1 m2 m3 m4}} {
            add $layer $net $rect
        }
    }
}
set paint [dict create]

# One port onto a trunk at y: the first access, nearest the preferred x, whose stack and wire
# fit. Returns the shapes and the wire's x, or nothing.
proc connect {instance port net trunks prefer} {
    set options {}
    foreach access [fitting $instance $port] {
        lassign $access x y stack own_rects
        foreach trunk $trunks {
            lappend options [list [expr {abs($y - $trunk) + abs($x - $prefer) / 4}] $access $trunk]
        }
    }
    foreach option [lsort -real -index 0 $options] {
        lassign $option cost access trunk
        lassign $access x y stack own_rects
        set wire [vertical_shapes $x $y $trunk $net]
        if {![shapes_clear [concat $stack $wire] $net]} continue
        return [list $x $trunk [concat $stack $wire]]
    }
    return {}
}

proc trunk_shapes {net y x0 x1 width} {
    set half [expr {$width / 2}]
    return [list [list m4 [list $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]]]
}

# Supplies: a trunk of each in every gap between rows, joined at the ends by met3 columns.
set sorted_rows {}
foreach row $rows {
    set low 1e9
    set high -1e9
    foreach {name orient} $row {
        foreach instance $placed {
            if {[dict get $instance name] eq $name} {
                set low [expr {min($low, [lindex [dict get $instance box] 1])}]
                set high [expr {max($high, [lindex [dict get $instance box] 3])}]
            }
        }
    }
    lappend sorted_rows [list $low $high]
}
set trunk_y [dict create VDD {} VSS {}]
set supply_half [expr {[dict get $rule supply_width] / 2}]
for {set i 0} {$i <= [llength $sorted_rows]} {incr i} {
    set below [expr {$i == 0 ? $block_y0 - $gap_y : [lindex $sorted_rows [expr {$i - 1}] 1]}]
    set above [expr {$i == [llength $sorted_rows] ? $block_y1 + $gap_y : [lindex $sorted_rows $i 0]}]
    set middle [expr {($below + $above) / 2}]
    dict lappend trunk_y VSS [expr {$middle - [units 0.8]}]
    dict lappend trunk_y VDD [expr {$middle + [units 0.8]}]
}
set column_x [dict create VSS [expr {$block_x0 - [units 2]}] VDD [expr {$block_x1 + [units 2]}]]
foreach net $supplies {
    set x [dict get $column_x $net]
    set ys [dict get $trunk_y $net]
    foreach y $ys {
        commit [trunk_shapes $net $y [expr {$block_x0 - [units 3]}] [expr {$block_x1 + [units 3]}] [dict get $rule supply_width]] $net
        set pad [dict get $rule pad3]
        commit [list [list m3 [centred $x $y $pad $supply_half]] [list via3 [centred $x $y [expr {[dict get $rule via3] / 2}] [expr {[dict get $rule via3] / 2}]]]] $net
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    commit [list [list m3 [list [expr {$x - $supply_half}] $low [expr {$x + $supply_half}] $high]]] $net
}

set failures {}
foreach instance $placed {
    foreach port [dict keys [dict get $instance nets]] {
        if {![llength [fitting $instance $port]]} {
            lappend failures "[dict get $instance name].$port: no access clears the cell"
        }
    }
}
if {[llength $failures]} {
    stop "unreachable ports:\n[join $failures \n]"
}
# Signals: nets with the fewest accesses first, each on one trunk at the first height that
# takes every port.
set signals {}
foreach net [dict keys $ports_of] {
    if {$net in $supplies} continue
    set fewest 1e9
    foreach pair [dict get $ports_of $net] {
        set fewest [expr {min($fewest, [llength [fitting {*}$pair]])}]
    }
    lappend signals [list $net $fewest]
}
set signals [lmap item [lsort -integer -index 1 [lsort -index 0 $signals]] {lindex $item 0}]

# One signal on one trunk at the first height, from the middle of its ports outwards, that takes
# every port. Returns the trunk, or nothing.
proc route_signal {net} {
    global ports_of rule own paint
    set pairs [dict get $ports_of $net]
    set ys {}
    set xs {}
    foreach pair $pairs {
        lassign $pair instance port
        lassign [lindex [::delta::place::port $instance $port metal1] 0] x0 y0 x1 y1
        lappend ys [expr {($y0 + $y1) / 2}]
        lappend xs [expr {($x0 + $x1) / 2}]
    }
    set centre_y [lindex [lsort -integer $ys] [expr {[llength $ys] / 2}]]
    set centre_x [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0)}]
    for {set offset 0} {$offset < [units 40]} {incr offset [units 0.35]} {
        foreach sign {1 -1} {
            set y [expr {$centre_y + $sign * $offset}]
            set saved_own $own
            set saved_paint $paint
            set ok 1
            set wires {}
            foreach pair $pairs {
                lassign $pair instance port
                set result [connect $instance $port $net [list $y] $centre_x]
                if {![llength $result]} {
                    set ok 0
                    break
                }
                commit [lindex $result 2] $net
                lappend wires [lindex $result 0]
            }
            if {$ok} {
                set pad [dict get $rule pad3]
                set x0 [expr {[tcl::mathfunc::min {*}$wires] - $pad}]
                set x1 [expr {[tcl::mathfunc::max {*}$wires] + $pad}]
                set trunk [trunk_shapes $net $y $x0 $x1 [dict get $rule m4_width]]
                if {[shapes_clear $trunk $net]} {
                    commit $trunk $net
                    return [lindex $trunk 0 1]
                }
            }
            set own $saved_own
            set paint $saved_paint
            if {$offset == 0} break
        }
    }
    return {}
}

# Signals that fail move to the front of the order and the routing starts again from the
# supplies' trunks, a fixed number of times. A supply port that the signals' wiring has shut off
# is connected before the signals in the next attempt.
proc supply_port {item} {
    lassign $item net pair
    return "$net: [dict get [lindex $pair 0] name].[lindex $pair 1]"
}

proc connect_supply {net pair} {
    lassign $pair instance port
    set result [connect $instance $port $net [dict get $::trunk_y $net] 0]
    if {![llength $result]} {
        return 0
    }
    commit [lindex $result 2] $net
    return 1
}

set start_own $own
set start_paint $paint
set order $signals
set early {}
for {set attempt 1} {$attempt <= 6} {incr attempt} {
    set own $start_own
    set paint $start_paint
    set labelled [dict create]
    set failed {}
    set shut {}
    foreach item $early {
        if {![connect_supply {*}$item]} {
            lappend shut $item
        }
    }
    foreach net $order {
        set trunk [route_signal $net]
        if {[llength $trunk]} {
            dict set labelled $net $trunk
        } else {
            lappend failed $net
        }
    }
    foreach net $supplies {
        foreach pair [dict get $ports_of $net] {
            if {[list $net $pair] in $early} continue
            if {![connect_supply $net $pair]} {
                lappend shut [list $net $pair]
            }
        }
    }
    if {![llength $failed] && ![llength $shut]} break
    puts "attempt $attempt: [join [concat $failed [lmap item $shut {supply_port $item}]] {, }] unrouted"
    set order [concat $failed [lmap net $order {expr {$net in $failed ? [continue] : $net}}]]
    foreach item $shut {
        if {$item ni $early} {
            lappend early $item
        }
    }
}
foreach net $failed {
    lappend failures "$net: no trunk height takes every port"
}
foreach item $shut {
    lappend failures [supply_port $item]
}

if {[llength $failures]} {
    stop "unrouted:\n[join $failures \n]"
}
puts "placed [llength $placed] instances and routed [llength $signals] signals and [llength $supplies] supplies"

# LABELS
# Every net is named on its met4 trunk, so that the extracted netlist keeps the schematic's names;
# the symbol's pins are ports in its order.
set pins {INP INN OUTP OUTN VCM IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS}
foreach net $supplies {
    set y [lindex [dict get $trunk_y $net] 0]
    dict set labelled $net [list $block_x0 [expr {$y - $supply_half}] [expr {$block_x0 + [units 2]}] [expr {$y + $supply_half}]]
}

# MAGIC
set magic_layers {m1 metal1 via1 via1 m2 metal2 via2 via2 m3 metal3 via3 via3 m4 metal4}
set lines [list "drc off" "addpath [file normalize $cells]" "load rfca_ota -silent" "units internal" "snap internal"]
lappend lines {*}[::delta::place::magic_commands $placed]
foreach {layer magic} $magic_layers {
    if {![dict exists $paint $layer]} continue
    foreach item [dict get $paint $layer] {
        lassign [lindex $item 1] x0 y0 x1 y1
        lappend lines "box values $x0 $y0 $x1 $y1" "paint $magic"
    }
}
set index 1
foreach net [concat $pins [lsort [lmap net [dict keys $labelled] {expr {$net in $pins ? [continue] : $net}}]]] {
    if {![dict exists $labelled $net]} {
        stop "net $net has no trunk to label"
    }
    lassign [dict get $labelled $net] x0 y0 x1 y1
    lappend lines "box values $x0 $y0 $x1 $y1" "label $net c metal4"
    if {$net in $pins} {
        lappend lines "port $net make $index"
        incr index
    }
}
lappend lines "select top cell" "save rfca_ota" "gds write rfca_ota.gds" "quit -noprompt"

# Magic would load an earlier rfca_ota.mag and paint over it, so the folder starts empty.
file delete -force $out
file mkdir $out
set script [file join $out rfca_ota_layout.tcl]
set channel [open $script w]
puts $channel [join $lines \n]
close $channel
set rcfile [file join $env(PDK_ROOT) $kit [dict get [::delta::kit::get $kit] magicrc]]
set here_dir [pwd]
cd $out
set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile [file tail $script] >& magic.log < /dev/null}]
cd $here_dir
if {$failed || ![file exists [file join $out rfca_ota.gds]]} {
    stop "Magic did not write the layout (see [file join $out magic.log])"
}
lassign [list [expr {($block_x1 - $block_x0) * $step}] [expr {($block_y1 - $block_y0) * $step}]] width height
puts [format "wrote %s: %.1f um by %.1f um" [file join $out rfca_ota.gds] $width $height]
