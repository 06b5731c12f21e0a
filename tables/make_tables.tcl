set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require delta
set out [file join $root tables sky130A]
set work [file join $root build tables]
foreach {option value} $argv {
    switch -- $option {
        -out {set out [file normalize $value]}
        -work {set work [file normalize $value]}
        default {
            puts stderr "usage: tclsh tables/make_tables.tcl ?-out FOLDER? ?-work FOLDER?"
            exit 1
        }
    }
}

proc fail {message} {
    puts stderr "make_tables: $message"
    exit 1
}

# GRID
set devices {nfet_01v8 pfet_01v8}
set corners {tt 27 ss 125 ff -40 sf 27 fs 27}
set width 5
set lengths {0.35 0.5 0.7 1 1.5 2 4}
set drains {0.3 0.5 0.7 0.9 1.1}
set bodies {0 0.2 0.4}
set targets {2 3 4 6 8 10 12 14 16 18 20}
set step 0.005
set points [expr {round(1.8 / $step) + 1}]
set jobs 4
set junction_points [expr {round(1.7 / 0.05) + 1}]
set junction_probes {{0 0} {10 0} {0 15} {0 25}}

set quantities {id gm gds cgg cdd vdsat vth cgso cgdo cgbo}
set columns {L_um vds_v vsb_v gm_id id_w_ua_um gm_gds ft_ghz vdsat_v vgs_v vth_v cgg_w_ff_um cdd_w_ff_um}

if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

# DECKS
# Each deck covers one device, corner and L, with an instance for each drain voltage on a
# shared gate, source and bulk. v(g) and v(b) are written on every row, so the reader does not
# depend on the order in which ngspice nests the two sweeps.
proc deck {device corner temperature length data} {
    set sign [expr {$device eq "nfet_01v8" ? 1 : -1}]
    set model sky130_fd_pr__$device
    set lines [list "* gm/Id sweep of $model at corner $corner, $temperature C, L $length um" \
        [::delta::kit::model_section $corner] ".temp $temperature" ".option seed=1"]
    set saves {v(g) v(b)}
    set vectors {vg vb}
    set lets {{let vg = v(g)} {let vb = v(b)}}
    set index 0
    foreach drain $::drains {
        incr index
        lappend lines "X$index d$index g 0 b $model w=$::width l=$length" \
            "Vd$index d$index 0 [expr {$sign * $drain}]"
        foreach quantity $::quantities {
            set name "@m.x$index.m$model\[$quantity\]"
            lappend saves $name
            lappend lets "let ${quantity}$index = $name"
            lappend vectors $quantity$index
        }
    }
    set gate "Vg 0 [expr {$sign * 1.8}] [expr {$sign * $::step}]"
    set bulk "Vb 0 [expr {-$sign * 0.4}] [expr {-$sign * 0.2}]"
    lappend lines "Vg g 0 0" "Vb b 0 0" .control {set num_threads=1} "save [join $saves]" \
        "dc $gate $bulk" {*}$lets {set wr_vecnames} {set wr_singlescale} {option numdgt=7} \
        "wrdata $data [join $vectors]" .endc .end
    return [list [join $lines \n]\n $vectors]
}

# JUNCTION DECKS
# Four probes a reverse bias from 0.1 V to 1.8 V, all off with gate, source and bulk on ground: no diffusion, an area
# of 10 um2, and perimeters of 15 um and 25 um, which include the 5 um gate edge. Each bias is
# its own operating point, because capbd read during a DC sweep does not follow the sweep. At
# 0 V the device's drain and source are alike and the probes disagree, so the table starts above.
proc junction_deck {device corner temperature} {
    set sign [expr {$device eq "nfet_01v8" ? 1 : -1}]
    set model sky130_fd_pr__$device
    set lines [list "* junction probes of $model at corner $corner, $temperature C, W 5 um, L 1 um" \
        [::delta::kit::model_section $corner] ".temp $temperature" ".option seed=1"]
    set lets {}
    set names {}
    for {set point 0} {$point < $::junction_points} {incr point} {
        set bias [format %.2f [expr {0.1 + 0.05 * $point}]]
        lappend lines "Vd$point d$point 0 [expr {$sign * $bias}]"
        set probe 0
        foreach pair $::junction_probes {
            incr probe
            lassign $pair area perimeter
            lappend lines "Xp${point}k$probe d$point 0 0 0 $model w=5 l=1 ad=$area as=0 pd=$perimeter ps=0"
            lappend lets "let c_${point}_$probe = @m.xp${point}k$probe.m$model\[capbd\]"
            lappend names c_${point}_$probe
        }
    }
    lappend lines .control {set num_threads=1} op {*}$lets
    foreach group [lmap start [lsearch -all $names *_1] {lrange $names $start [expr {$start + 3}]}] {
        lappend lines "print [join $group]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# PARALLEL RUNS
proc launch {} {
    while {$::running < $::jobs && [llength $::queue] > 0 && [llength $::failures] == 0} {
        set run [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        set channel [open |[list ngspice -b [dict get $::runs $run deck] 2>@1] r]
        fconfigure $channel -blocking 0
        set ::output($run) ""
        fileevent $channel readable [list collect $channel $run]
        incr ::running
    }
    if {$::running == 0} {
        set ::finished 1
    }
}

proc collect {channel run} {
    append ::output($run) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel}]
    set log [file rootname [dict get $::runs $run deck]].log
    set handle [open $log w]
    puts -nonewline $handle $::output($run)
    close $handle
    if {$code} {
        lappend ::failures "ngspice failed on $run, see $log"
    } elseif {[regexp -nocase -line {^.*\m(error|failed)\M.*$} $::output($run) line]} {
        lappend ::failures "ngspice on $run: [string trim $line] (see $log)"
    }
    incr ::running -1
    launch
}

# READING
# Returns the rows of a wrdata file as lists of numbers, after checking its column names and
# that every row is complete and finite.
proc read_data {run path vectors} {
    if {[catch {open $path} channel]} {
        fail "ngspice wrote no data for $run ($path)"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lrange [lindex $lines 0] 0 end]
    if {$names ne [list v-sweep {*}$vectors]} {
        fail "$path: unexpected columns $names"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            fail "$path: a row of [llength $line] fields: $line"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "$path: not a number: $value"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] != $::points * [llength $::bodies]} {
        fail "$path: [llength $rows] rows where [expr {$::points * [llength $::bodies]}] were expected"
    }
    return $rows
}

# Table columns after L, vds and vsb at one sweep point. The kit's BSIM4 cgg and cdd leave out
# the overlap capacitances, so cgg takes cgso, cgdo and cgbo, and cdd takes cgdo. The drain's
# junction is left out of cdd: it depends on the drawn diffusion, which the junction tables give
# per um2 of area and per um of edge.
proc point {values vgs where} {
    dict with values {
        set id [expr {abs($id)}]
        set gm [expr {abs($gm)}]
        set gate [expr {$cgg + $cgso + $cgdo + $cgbo}]
        set drain [expr {$cdd + $cgdo}]
        if {$id == 0 || $gds <= 0 || $gate <= 0} {
            fail "$where, vgs $vgs V: Id $id A, gds $gds S, cgg $gate F"
        }
        return [list [expr {$gm / $id}] [expr {1e6 * $id / $::width}] [expr {$gm / $gds}] \
            [expr {1e-9 * $gm / (2 * acos(-1) * $gate)}] [expr {abs($vdsat)}] $vgs \
            [expr {abs($vth)}] [expr {1e15 * $gate / $::width}] [expr {1e15 * $drain / $::width}]]
    }
}

# STRONG INVERSION
# The branch runs from the peak of gm/Id to the top of the sweep, and each target is taken at
# its falling crossing nearest the top. The pfet_01v8 models have a hump of up to about 2 /V in
# gm/Id in moderate inversion, so a target above the top of the hump is found below it, at a
# much lower current density. Every column is interpolated linearly in gm/Id between the two
# points that bracket a target.
proc interpolate {curve where} {
    set peak 0
    for {set index 1} {$index < [llength $curve]} {incr index} {
        if {[lindex $curve $index 0] > [lindex $curve $peak 0]} {
            set peak $index
        }
    }
    set last [expr {[llength $curve] - 1}]
    if {$peak == $last} {
        fail "$where: gm/Id does not fall after its peak, so there is no strong-inversion branch"
    }
    set rows {}
    foreach target $::targets {
        for {set index [expr {$last - 1}]} {$index >= $peak} {incr index -1} {
            set high [lindex $curve $index]
            set low [lindex $curve $index+1]
            if {[lindex $high 0] >= $target && $target >= [lindex $low 0]} {
                set fraction [expr {([lindex $high 0] - $target) / ([lindex $high 0] - [lindex $low 0])}]
                set row [list $target]
                foreach a [lrange $high 1 end] b [lrange $low 1 end] {
                    lappend row [expr {$a + $fraction * ($b - $a)}]
                }
                lappend rows $row
                break
            }
        }
    }
    if {[llength $rows] == 0} {
        fail "$where: the strong-inversion branch reaches no gm/Id of the grid"
    }
    return $rows
}

# RUN
file mkdir $work
set runs [dict create]
foreach device $devices {
    foreach {corner temperature} $corners {
        foreach length $lengths {
            set run ${device}_${corner}_l$length
            set data [file join $work $run.data]
            set path [file join $work $run.spice]
            if {[catch {deck $device $corner $temperature $length $data} result]} {
                fail $result
            }
            lassign $result text vectors
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
            file delete $data
            dict set runs $run [dict create kind gmid device $device corner $corner length $length \
                deck $path data $data vectors $vectors]
        }
    }
}

foreach device $devices {
    foreach {corner temperature} $corners {
        set run junction_${device}_$corner
        set path [file join $work $run.spice]
        set channel [open $path w]
        puts -nonewline $channel [junction_deck $device $corner $temperature]
        close $channel
        dict set runs $run [dict create kind junction device $device corner $corner deck $path]
    }
}

# ngspice writes the BSIM4 parameter warnings into bsim4v5.out in its working folder.
cd $work
set start [clock milliseconds]
set queue [dict keys $runs]
set running 0
set failures {}
launch
vwait finished
if {[llength $failures] > 0} {
    fail [join $failures "\nmake_tables: "]
}

# TABLES
set tables [dict create]
dict for {run entry} $runs {
    if {[dict get $entry kind] ne "gmid"} continue
    dict with entry {}
    set rows [read_data $run $data $vectors]
    set curves [dict create]
    foreach row $rows {
        set vgs [expr {abs([lindex $row 1])}]
        set vsb [format %.1f [expr {abs([lindex $row 2])}]]
        set index 0
        foreach drain $drains {
            incr index
            set first [expr {3 + ($index - 1) * [llength $quantities]}]
            set values [dict create]
            set last [expr {$first + [llength $quantities] - 1}]
            foreach quantity $quantities value [lrange $row $first $last] {
                dict set values $quantity $value
            }
            set where "$run at vds $drain V, vsb $vsb V"
            dict lappend curves [list $drain $vsb] [point $values $vgs $where]
        }
    }
    foreach drain $drains {
        foreach vsb $bodies {
            set key [list $drain [format %.1f $vsb]]
            if {![dict exists $curves $key]} {
                fail "$run: no usable point at vds $drain V, vsb $vsb V"
            }
            set where "$run at vds $drain V, vsb $vsb V"
            foreach row [interpolate [dict get $curves $key] $where] {
                dict lappend tables [list $device $corner] [list $length $drain $vsb {*}$row]
            }
        }
    }
}

file mkdir $out
foreach device $devices {
    foreach {corner temperature} $corners {
        set lines [list "# generated by tables/make_tables.tcl (make tables) from ngspice sweeps\
            of sky130_fd_pr__$device at corner $corner, $temperature C, W $width um; do not edit" \
            [join $columns \t]]
        foreach row [dict get $tables [list $device $corner]] {
            set fields {}
            foreach value $row {
                lappend fields [format %.4g $value]
            }
            lappend lines [join $fields \t]
        }
        set channel [open [file join $out ${device}_$corner.tsv] w]
        puts $channel [join $lines \n]
        close $channel
    }
}
# JUNCTION TABLES
# Area, edge and gate-edge coefficients at each reverse bias, from the printed capbd of the four
# probes. The 15 um and 25 um probes must differ from the bare one in proportion to their edge
# beyond the gate, as the kit counts the gate edge inside pd; a kit that did not would fail here.
proc junction_rows {run log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(c_\d+_\d)\s+=\s+(\S+)$} $text] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$run: $name = $value is not a capacitance (see $log)"
        }
        dict set values $name $value
    }
    if {[dict size $values] != $::junction_points * [llength $::junction_probes]} {
        fail "$run: [dict size $values] capacitances printed, not\
            [expr {$::junction_points * [llength $::junction_probes]}] (see $log)"
    }
    set rows {}
    for {set point 0} {$point < $::junction_points} {incr point} {
        lassign [lmap probe {1 2 3 4} {expr {1e15 * [dict get $values c_${point}_$probe]}}] bare area short long
        set edge [expr {($long - $short) / 10.0}]
        set gate_edge [expr {$bare / 5.0}]
        if {abs(($short - $bare) - 10 * $edge) > 0.02 * ($short - $bare)} {
            fail "$run at [expr {0.1 + 0.05 * $point}] V: the edge does not grow with pd beyond the gate edge"
        }
        lappend rows [list [expr {0.1 + 0.05 * $point}] [expr {($area - $bare) / 10.0}] $edge $gate_edge]
    }
    return $rows
}

dict for {run entry} $runs {
    if {[dict get $entry kind] ne "junction"} continue
    dict with entry {}
    set lines [list "# generated by tables/make_tables.tcl (make tables) from ngspice operating points\
        of sky130_fd_pr__$device at corner $corner, [dict get $corners $corner] C, off, W 5 um, L 1 um;\
        do not edit" [join {vj_v cj_ff_um2 cjsw_ff_um cjswg_ff_um} \t]]
    foreach row [junction_rows $run [file rootname $deck].log] {
        lappend lines [join [lmap value $row {format %.4g $value}] \t]
    }
    set channel [open [file join $out junction_${device}_$corner.tsv] w]
    puts $channel [join $lines \n]
    close $channel
}

puts "make_tables: [dict size $runs] ngspice runs, [expr {([clock milliseconds] - $start) / 1000.0}] s,\
    tables in $out"
