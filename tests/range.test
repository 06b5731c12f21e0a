source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches range range.tcl]

set work [scratch range]
file mkdir $work
set netlist [file join $root build rfca_ota rfca_ota.spice]

# CURVES OF OUR OWN
# Point lines at one input end for a gain curve, a command prefix of the differential output.
# The outputs follow the forcing about 0.9 V, and the cascodes lose half of it on one side each.
proc curve {end gain {span 1.0} {step 0.05} {margins {}}} {
    set lines {}
    set count [expr {round($span / $step)}]
    for {set index -$count} {$index <= $count} {incr index} {
        set vd [expr {$index * $step}]
        set figures [dict create M11 0.3 MTRIM3 0.3 M3 0.3 M4 0.3 M5 [expr {0.4 - $vd / 2}] \
            M6 [expr {0.4 + $vd / 2}] M7 [expr {0.45 + $vd / 2}] M8 [expr {0.45 - $vd / 2}] M9 0.2 M10 0.2]
        set figures [dict merge $figures $margins]
        lappend lines [join [list point vicm $end vd $vd gain_db [{*}$gain $vd] outp [expr {0.9 + $vd / 2}] \
            outn [expr {0.9 - $vd / 2}] {*}$figures]]
    }
    return [join $lines \n]
}

# A gain of top dB at zero output falling as rise * vd^2 above zero output and fall * vd^2 below.
proc parabola {top rise fall vd} {
    expr {$top - ($vd > 0 ? $rise : $fall) * $vd * $vd}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc worst_of {output} {
    lindex [::range::figures [::range::parse $output]] 1
}

# THE SWING SEARCH
test range-symmetric "a curve falling alike both ways ends at its 3 dB points" -body {
    set worst [worst_of [curve 0 {parabola 70 40 40}]]
    list [near [dict get $worst swing_vpp] [expr {2 * sqrt(3 / 40.0)}] 0.003] \
        [near [dict get $worst swing_60db_vpp] [expr {2 * sqrt(10 / 40.0)}] 0.003]
} -result {1 1}

test range-ends-orders "unequal ends give the same swing in either order, each edge on its own side" -body {
    set first [lindex [::range::figures [::range::parse [curve 0 {parabola 70 40 10} 1.2]]] 0]
    set second [lindex [::range::figures [::range::parse [curve 0 {parabola 70 10 40} 1.2]]] 0]
    list [near [dict get $first 0 high_v] [expr {sqrt(3 / 40.0)}] 0.003] \
        [near [dict get $first 0 low_v] [expr {-sqrt(3 / 10.0)}] 0.003] \
        [near [dict get $second 0 high_v] [expr {sqrt(3 / 10.0)}] 0.003] \
        [near [dict get $second 0 low_v] [expr {-sqrt(3 / 40.0)}] 0.003] \
        [near [dict get $first 0 swing_vpp] [dict get $second 0 swing_vpp] 1e-9]
} -result {1 1 1 1 1}

test range-never-falls "a curve that never falls 3 dB inside the steps fails" -body {
    worst_of [curve 0 {parabola 70 0 0}]
} -returnCodes error -match glob -result {the gain stays above 67.00 dB out to 1.0 V*}

test range-one-end "a curve that falls at one end only fails" -body {
    worst_of [curve 0 {parabola 70 40 0}]
} -returnCodes error -match glob -result {the gain stays above 67.00 dB out to -1.0 V*}

proc steps {gains} {
    set lines {}
    foreach vd {-0.1 -0.05 0 0.05 0.1} gain $gains {
        lappend lines "point vicm 0 vd $vd gain_db $gain outp [expr {0.9 + $vd / 2}] outn [expr {0.9 - $vd / 2}] \
M11 0.3 MTRIM3 0.3 M3 0.3 M4 0.3 M5 0.3 M6 0.3 M7 0.3 M8 0.3 M9 0.3 M10 0.3"
    }
    return [join $lines \n]
}

test range-just-past "a step 0.01 dB past the 3 dB drop ends the swing before it, one 0.01 dB short after it" -body {
    set past [dict get [lindex [::range::figures [::range::parse [steps {55 55 70 66.99 55}]]] 0] 0 high_v]
    set short [dict get [lindex [::range::figures [::range::parse [steps {55 55 70 67.01 55}]]] 0] 0 high_v]
    list [expr {$past < 0.05}] [expr {$short > 0.05}] [near $past [expr {0.05 * 3 / 3.01}] 1e-9]
} -result {1 1 1}

test range-under-60 "a gain under 60 dB at zero output gives no 60 dB swing" -body {
    dict get [worst_of [curve 0 {parabola 59 40 40}]] swing_60db_vpp
} -result 0

test range-worst-end "the least swing and the narrowest output range of both input ends, in either order" -body {
    set first [worst_of "[curve 0 {parabola 70 40 40}]\n[curve 0.35 {parabola 70 10 10} 1.2]"]
    set second [worst_of "[curve 0 {parabola 70 10 10} 1.2]\n[curve 0.35 {parabola 70 40 40}]"]
    list [near [dict get $first swing_vpp] [expr {2 * sqrt(3 / 40.0)}] 0.003] \
        [near [dict get $second swing_vpp] [expr {2 * sqrt(3 / 40.0)}] 0.003] \
        [near [dict get $first vout_max_v] [expr {0.9 + sqrt(3 / 40.0) / 2}] 0.003] \
        [near [dict get $second vout_min_v] [expr {0.9 - sqrt(3 / 40.0) / 2}] 0.003]
} -result {1 1 1 1}

test range-least-device "the device of least margin at an edge, with unequal margins in either order" -body {
    set first [dict get [lindex [::range::figures [::range::parse [curve 0 {parabola 70 40 40} 1.0 0.05 {M9 0.05 M10 0.06}]]] 0] 0]
    set second [dict get [lindex [::range::figures [::range::parse [curve 0 {parabola 70 40 40} 1.0 0.05 {M9 0.06 M10 0.05}]]] 0] 0]
    list [lindex [dict get $first least_high] 0] [lindex [dict get $second least_high] 0]
} -result {M9 M10}

test range-least-cascodes "with the other devices far off, the cascodes losing the output are least" -body {
    set figures [dict get [lindex [::range::figures [::range::parse [curve 0 {parabola 70 40 40} 1.0 0.05 \
        {M11 1 MTRIM3 1 M3 1 M4 1 M9 1 M10 1}]]] 0] 0]
    list [lindex [dict get $figures least_high] 0] [lindex [dict get $figures least_low] 0]
} -result {M5 M6}

# MISSING AND GARBLED RUNS
test range-no-points "a run without point lines fails" -body {
    ::range::parse "Note: no points here\n"
} -returnCodes error -result {the run printed no point lines}

test range-garbled "a point line with a word for a number fails" -body {
    ::range::parse [string map {"gain_db 70.0 " "gain_db nan "} [curve 0 {parabola 70 40 40}]]
} -returnCodes error -match glob -result {garbled point line, gain_db is not a number:*}

test range-odd-words "a point line cut short fails" -body {
    ::range::parse "point vicm 0 vd 0 gain_db"
} -returnCodes error -match glob -result {garbled point line:*}

test range-missing-role "a point line without a device's margin fails" -body {
    ::range::parse [regsub -all { M10 \S+} [curve 0 {parabola 70 40 40}] {}]
} -returnCodes error -match glob -result {point line without M10:*}

test range-not-held "an output that does not follow its forcing fails" -body {
    ::range::parse [string map {"outp 0.9 outn 0.9" "outp 0.95 outn 0.9"} [curve 0 {parabola 70 40 40}]]
} -returnCodes error -match glob -result {at input end 0 V the output was forced to 0.0 V but stood at 0.0500 V}

test range-twice "two points at one step fail" -body {
    set text [curve 0 {parabola 70 40 40}]
    ::range::parse "$text\n[lindex [split $text \n] 0]"
} -returnCodes error -match glob -result {two points at -1.0 V at input end 0 V}

test range-no-zero "points without the one at zero output fail" -body {
    worst_of [join [lmap line [split [curve 0 {parabola 70 40 40}] \n] {
        expr {[string match "point vicm 0 vd 0.0 *" $line] ? [continue] : $line}}] \n]
} -returnCodes error -result {no point at zero output}

test range-bench-no-netlist "the bench fails when its netlist is missing" -body {
    set folder [file join $work none]
    file mkdir $folder
    set failed [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[file join $work none.spice] \
        SIGNOFF_NETLIST=[file join $work none.spice] SIGNOFF_DIR=$folder \
        [info nameofexecutable] [file join $root benches range range.tcl] 2>@1} message]
    list $failed [regexp -line {^range: } $message]
} -result {1 1}

# THE BENCH AT TT
write_text [file join $work header.spice] [header_of tt]
set run [file join $work tt]
file mkdir $run
set status [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[file join $work header.spice] \
    SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$run [info nameofexecutable] [file join $root benches range range.tcl] 2>@1} output]
set figures [read_figures $output]
set code [expr {[dict exists $figures trim_code] ? [dict get $figures trim_code] : -1}]
set table [expr {$status ? {} : [::range::parse [read_text [file join $run range_deck.log]]]}]

test range-bench-runs "the bench prints its figures, its code and its wall time" -body {
    list $status [lsort [dict keys $figures]]
} -result {0 {range_wall_s swing_60db_vpp swing_vpp trim_code vout_max_v vout_min_v}}

test range-bench-code "the bench ran at a code from the floor up, with its trim pins at that code" -body {
    set ran [read_text [file join $run range_deck.spice]]
    expr {$code >= [calibrate::floor_code tt] && [calibrate::set_code $ran $code] eq $ran}
} -result 1

# HAND CHECK: THE EDGES THAT THE MARGINS AT ZERO OUTPUT PREDICT
# Forcing vd raises OUTP and lowers OUTN by vd/2 while the cascodes' sources stay put, so the
# upper edge of saturation lies at twice the lesser margin of M8 (above OUTP) and M5 (below
# OUTN), and the lower edge at twice that of M7 and M6. The gain falls 3 dB before a device
# leaves saturation: the schematic at tt ends the swing at 0.61 of the edge (run of 2026-12-26),
# so each end must lie between 0.4 and 1.0 of its edge, which a factor of 2 either way leaves.
proc predicted_edges {points} {
    set zero [lindex [lsearch -inline -exact -real -index 0 $points 0.0] 1]
    dict with zero {
        return [list [expr {-2 * min($M6, $M7)}] [expr {2 * min($M5, $M8)}]]
    }
}

proc edges_held {low high predicted} {
    lassign $predicted low_edge high_edge
    set ratios [list [expr {$low / $low_edge}] [expr {$high / $high_edge}]]
    expr {[tcl::mathfunc::min {*}$ratios] >= 0.4 && [tcl::mathfunc::max {*}$ratios] <= 1.0}
}

# The side that a forcing loads: at the upper edge the least margin of the four cascodes must be
# M5 or M8, and at the lower edge M6 or M7.
proc least_cascode {figures} {
    set found {}
    foreach role {M5 M6 M7 M8} {
        if {$found eq "" || [dict get $figures $role] < [lindex $found 1]} {
            set found [list $role [dict get $figures $role]]
        }
    }
    lindex $found 0
}

proc sense_held {points low high} {
    expr {[least_cascode [::range::at $points $high]] in {M5 M8} && [least_cascode [::range::at $points $low]] in {M6 M7}}
}

test range-hand-edges "each end of the swing lies between 0.4 and 1.0 of the saturation edge at both input ends" -body {
    lmap {end points} $table {
        set each [dict get [lindex [::range::figures [dict create $end $points]] 0] $end]
        edges_held [dict get $each low_v] [dict get $each high_v] [predicted_edges $points]
    }
} -result {1 1}

test range-hand-edges-catch "the edge check refuses the ends doubled or halved" -body {
    lmap {end points} $table {
        set each [dict get [lindex [::range::figures [dict create $end $points]] 0] $end]
        set low [dict get $each low_v]
        set high [dict get $each high_v]
        list [edges_held [expr {2 * $low}] [expr {2 * $high}] [predicted_edges $points]] \
            [edges_held [expr {$low / 2}] [expr {$high / 2}] [predicted_edges $points]]
    }
} -result {{0 0} {0 0}}

test range-hand-sense "the cascodes on the loaded side are least at each end, and not with the ends swapped" -body {
    lmap {end points} $table {
        set each [dict get [lindex [::range::figures [dict create $end $points]] 0] $end]
        list [sense_held $points [dict get $each low_v] [dict get $each high_v]] \
            [sense_held $points [dict get $each high_v] [dict get $each low_v]]
    }
} -result {{1 0} {1 0}}

# SECOND SIMULATION: THE GAIN AT ZERO OUTPUT
# The loop bench's Tian probe at the same code must give the gain of the zero-output step within
# 0.1 dB at both input ends.
test range-gain-loop "the gain at zero output matches the loop bench's DC gain at both input ends" -body {
    set loop [::calibrate::simulate $work loop_at_code [::calibrate::deck [file join $work header.spice] $netlist $code] $code]
    lmap {end points} $table {
        set zero [lindex [lsearch -inline -exact -real -index 0 $points 0.0] 1]
        set key [lsearch -inline -real [dict keys [dict get $loop $code]] $end]
        near [dict get $zero gain_db] [dict get $loop $code $key gain_db] 0.1
    }
} -result {1 1}

cleanupTests
