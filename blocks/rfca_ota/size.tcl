# Usage: tclsh blocks/rfca_ota/size.tcl [--out FILE] [--work FOLDER]
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tables gmid.tcl]
source [file join $here groups.tcl]
lappend auto_path [file join $here .. .. tcl]
package require delta

namespace eval ::size {
    variable kit sky130A
    variable here [file dirname [file normalize [info script]]]
    variable diffusions [dict create]

    # The least code at each corner whose simulated I_D8 slews the output at the target, once
    # measured on the sized design.
    variable floor_codes {tt 0 ss_125 0 ff_m40 0 sf 0 fs 0}

    # Corner names of the specification, with the table's process and the temperature.
    variable corners {
        tt     {process tt temp 27}
        ss_125 {process ss temp 125}
        ff_m40 {process ff temp -40}
        sf     {process sf temp 27}
        fs     {process fs temp 27}
    }

    variable targets {
        vdd 1.8
        cl_pf 2
        k 3
        gbw_mhz 50
        gbw_guard 0.10
        gain_db 66
        gain_search_margin_db 0.5
        gain_corner ss_125
        slew_vus 20
        slew_margin 0.05
        idd_ua 300
        mid_code 8
        pm_deg 65
        wiring_ff {a 54 b 53 out 76}
        wiring_slack_ff 5
        margin_mv 80
        margin_design_mv 100
        headroom_mv 50
        spread_pct 20
        spread_design_pct 15
        reserve_codes 2
        vcm_out 0.9
        vcm_in_low 0.1
        cmfb_ua 30
    }

    # Own choices that the search does not vary: the input length, the tail family and its
    # reference, and the bias cells' currents.
    variable fixed {
        L_in 0.5
        L_tail 1
        tail_gm_id 12
        finger_ua 1.25
        ibias_ua 10
        bias_n_ua 20
        bias_p_ua 5
        finger_max_um 5
    }

    # The CMFB: lvt PMOS followers of OUTP, OUTN and VCM in their own wells, a resistive
    # average of the first two, and an NMOS error pair whose VCM side feeds the cascoded diode
    # MD over M9 and M10. A quarter of the diode's current comes through the error pair and the
    # rest from fixed sinks; both are copies of the folding mirror's input fingers, so that
    # they follow the trim code as M9 and M10 do.
    variable cmfb {
        md_fingers 4
        follower_W 20
        follower_L 0.35
        follower_fingers 3
        pair_W 1
        pair_L 2
        resistor_L 70
        switch_W 1
        switch_L 0.15
    }

    # What the search varies for the folding mirrors, the cascodes and the top sources.
    variable choices {
        L_mirror {1 1.5}
        gm_id_mirror {10 12 14}
        L_cascode {0.7 1 1.5}
        gm_id_cascode {12 14 16}
        L_source {1 1.5 2}
        gm_id_source {10 12 14}
    }
}

# DEVICES
proc ::size::clamp {value low high} {
    return [expr {min($high, max($low, $value))}]
}

# A device of width W (um) carrying current (uA); Vds and Vsb are held inside the tables'
# range, whose ends then stand for the device.
proc ::size::device {type corner L vds vsb W current} {
    variable kit
    variable corners
    set process [dict get $corners $corner process]
    set row [::gmid::biased $kit $type $process $L [clamp $vds 0.3 1.1] [clamp $vsb 0 0.4] $W $current]
    set gm [expr {[dict get $row gm_id] * $current * 1e-6}]
    dict set row gm $gm
    dict set row gds [expr {$gm / [dict get $row gm_gds]}]
    return $row
}

# Width (um) at which the device carries current (uA) at gm/Id at tt.
proc ::size::width {type L vds vsb gm_id current} {
    variable kit
    set row [::gmid::at $kit $type tt $L [clamp $vds 0.3 1.1] [clamp $vsb 0 0.4] $gm_id]
    return [expr {$current / [dict get $row id_w]}]
}

# Gate voltage of a device whose gate voltage sets its own drain or source, by fixed point:
# the diode's Vds is its Vgs, and a cascode's source follows its gate.
proc ::size::diode {type corner L W current} {
    set vgs 0.7
    for {set step 0} {$step < 30} {incr step} {
        set next [dict get [device $type $corner $L $vgs 0 $W $current] vgs]
        if {abs($next - $vgs) < 1e-5} {
            return $next
        }
        set vgs $next
    }
    return $vgs
}

# Source voltage, counted from the rail of the device's bulk, of a cascode with its gate at
# gate (V from the same rail) and its drain at drain.
proc ::size::cascode_source {type corner L W current gate drain} {
    set source [expr {$gate * 0.4}]
    for {set step 0} {$step < 60} {incr step} {
        set vgs [dict get [device $type $corner $L [expr {$drain - $source}] $source $W $current] vgs]
        set next [expr {0.5 * $source + 0.5 * max(0.0, $gate - $vgs)}]
        if {abs($next - $source) < 1e-5} {
            return $next
        }
        set source $next
    }
    return $source
}

# OPERATING POINT
# One corner and one trim code: node voltages, every device's figures and margins. Voltages of
# PMOS nodes are kept both from ground and from VDD, as their use needs.
proc ::size::point {design corner code vcm_in} {
    variable targets
    set vdd [dict get $targets vdd]
    set k [dict get $targets k]
    set out [dict get $targets vcm_out]
    dict with design {}
    set i11 [expr {$fixed_ua + $code * $unit_ua}]
    set i [expr {$i11 / 4.0}]
    set p [dict create corner $corner code $code i11_ua $i11 i_ua $i vcm_in $vcm_in]

    # Folding node and diode node, each from the NMOS side
    set vcn [diode nfet_01v8 $corner $L_bn $W_bn $bias_n_ua]
    set x [cascode_source nfet_01v8 $corner $L_cascode $W_n [expr {2 * $i}] $vcn $out]
    set a [diode nfet_01v8 $corner $L_mirror $W_mirror $i]

    # Top source drain, from VDD
    set vcp_down [diode pfet_01v8 $corner $L_bp $W_bp $bias_p_ua]
    set c_down [cascode_source pfet_01v8 $corner $L_cascode $W_p [expr {2 * $i}] $vcp_down [expr {$vdd - $out}]]
    set c [expr {$vdd - $c_down}]

    # Input devices and the tail node
    set t [expr {$vcm_in + 1.2}]
    for {set step 0} {$step < 20} {incr step} {
        set main [device pfet_01v8 $corner $L_in [expr {$t - $x}] 0 $W_in $i]
        set next [expr {$vcm_in + [dict get $main vgs]}]
        if {abs($next - $t) < 1e-5} break
        set t $next
    }
    set aux [device pfet_01v8 $corner $L_in [expr {$t - $a}] 0 $W_in $i]

    # Every device
    set devices [dict create]
    dict set devices M1 $main
    dict set devices M1a $aux
    dict set devices M3a [device nfet_01v8 $corner $L_mirror $a 0 $W_mirror $i]
    dict set devices M3 [device nfet_01v8 $corner $L_mirror $x 0 [expr {$k * $W_mirror}] [expr {$k * $i}]]
    dict set devices M5 [device nfet_01v8 $corner $L_cascode [expr {$out - $x}] $x $W_n [expr {2 * $i}]]
    dict set devices M7 [device pfet_01v8 $corner $L_cascode [expr {$c - $out}] $c_down $W_p [expr {2 * $i}]]
    dict set devices M9 [device pfet_01v8 $corner $L_source $c_down 0 $W_source [expr {2 * $i}]]
    dict set devices M11 [device pfet_01v8 $corner $L_tail [expr {$vdd - $t}] 0 $tail_finger_um $finger_ua]
    dict set p devices $devices
    dict set p nodes [dict create t $t x $x a $a c $c vcn $vcn vcp [expr {$vdd - $vcp_down}]]

    # Margins, Vds - Vdsat in V
    set margins [dict create]
    dict set margins M11 [expr {$vdd - $t - [dict get $devices M11 vdsat]}]
    dict set margins M1 [expr {$t - $x - [dict get $devices M1 vdsat]}]
    dict set margins M1a [expr {$t - $a - [dict get $devices M1a vdsat]}]
    dict set margins M3 [expr {$x - [dict get $devices M3 vdsat]}]
    dict set margins M5 [expr {$out - $x - [dict get $devices M5 vdsat]}]
    dict set margins M7 [expr {$c - $out - [dict get $devices M7 vdsat]}]
    dict set margins M9 [expr {$c_down - [dict get $devices M9 vdsat]}]
    dict set p margins $margins
    return $p
}

# GROUP CELLS
# Every placed group of the design as {instance cell ports dict}, the dict as schematic.tcl types
# it out of the same sizes.
proc ::size::group_entries {design} {
    variable kit
    set groups [::rfca::groups [dict create {*}[device_list $design]]]
    set out {}
    foreach {instance cell ports} $::rfca::placed {
        lappend out $instance $cell $ports [dict merge [dict create primitive {} kit $kit] [dict get $groups $cell]]
    }
    return $out
}

# DRAWN DIFFUSION
# Area (um2), perimeter (um, gate edges included) and gate edge (um) of the drawn diffusion on
# every net of one group cell: port -> {area perimeter gate}.
proc ::size::cell_diffusion {entry} {
    set spec [::delta::spec::validate $entry]
    set height [dict get $spec finger_W]
    set out [dict create]
    foreach row [::delta::fingers::rows $spec] shares [::delta::fingers::strip_shares $spec] {
        set fingers [dict get $row fingers]
        set index 0
        foreach net [dict get $row strips] share $shares {
            set touching 0
            foreach side [list [expr {$index - 1}] $index] {
                if {$side >= 0 && $side < [llength $fingers] && [lindex $fingers $side 0] ne "break"} {
                    incr touching
                }
            }
            lassign $share area perimeter
            lassign [expr {[dict exists $out $net] ? [dict get $out $net] : {0 0 0}}] a p g
            dict set out $net [list [expr {$a + $touching * $area}] [expr {$p + $touching * $perimeter}] \
                [expr {$g + $touching * $height}]]
            incr index
        }
    }
    return $out
}

# The drawn diffusion on the core's nets, from the group cells that schematic.tcl types out of
# the same sizes: net -> device -> {area perimeter gate}. Validating a group costs tens of ms,
# so each group dict is read once.
proc ::size::diffusion {design} {
    variable diffusions
    set out [dict create]
    foreach {instance cell ports entry} [group_entries $design] {
        if {![dict exists $diffusions $entry]} {
            dict set diffusions $entry [cell_diffusion $entry]
        }
        set device [dict get $entry device]
        dict for {port sums} [dict get $diffusions $entry] {
            if {![dict exists $ports $port]} continue
            set net [dict get $ports $port]
            set old [expr {[dict exists $out $net $device] ? [dict get $out $net $device] : {0 0 0}}]
            dict set out $net $device [lmap x $old y $sums {expr {$x + $y}}]
        }
    }
    return $out
}

# Junction capacitance (fF) at the diode node A, the folding node B and the outputs, the larger
# of each pair, at the operating point's reverse biases. The input quad's well is on the tail.
proc ::size::node_junction {design p} {
    variable kit
    variable corners
    variable targets
    variable junctions
    set key [list $design [dict get $p corner] [dict get $p nodes]]
    if {[info exists junctions] && [dict exists $junctions $key]} {
        return [dict get $junctions $key]
    }
    set diffusion [diffusion $design]
    set process [dict get $corners [dict get $p corner] process]
    set vdd [dict get $targets vdd]
    set out [dict get $targets vcm_out]
    dict with p nodes {}
    set bias [dict create \
        a [dict create nfet_01v8 $a pfet_01v8 [expr {$t - $a}]] \
        b [dict create nfet_01v8 $x pfet_01v8 [expr {$t - $x}]] \
        out [dict create nfet_01v8 $out pfet_01v8 [expr {$vdd - $out}]]]
    set result [dict create]
    foreach {node nets} {a {A AA} b {X Y} out {OUTN OUTP}} {
        set largest 0
        foreach net $nets {
            set sum 0
            dict for {device sizes} [dict get $diffusion $net] {
                set sum [expr {$sum + [::gmid::junction_ff $kit $device $process \
                    [dict get $bias $node $device] {*}$sizes]}]
            }
            set largest [expr {max($largest, $sum)}]
        }
        dict set result $node $largest
    }
    dict set junctions $key $result
    return $result
}

# WIRING
# Wiring (fF) of the block's extracted layout on A, B and the outputs, the larger of each pair:
# every C element on the net, a coupling counted whole on both of its nets.
proc ::size::block_wiring {path} {
    set wiring [::delta::check::wiring $path rfca_ota]
    set out [dict create]
    foreach {node pair} {a {a aa} b {x y} out {outn outp}} {
        foreach net $pair {
            if {![dict exists $wiring $net]} {
                error "block_wiring: no wiring on net $net"
            }
        }
        dict set out $node [expr {max([dict get $wiring [lindex $pair 0]], [dict get $wiring [lindex $pair 1]])}]
    }
    return $out
}

# Nodes whose allowance falls short of the extracted wiring, or stands more than the slack above
# it, so that the allowance follows the layout when it changes. The output's allowance is also
# the wiring in the output load that sets the tail floor.
proc ::size::wiring_problems {extracted} {
    variable targets
    set slack [dict get $targets wiring_slack_ff]
    set problems {}
    foreach node {a b out} {
        set need [dict get $extracted $node]
        set allowance [dict get $targets wiring_ff $node]
        if {$allowance < $need} {
            lappend problems [format "node %s: allowance %g fF under %.2f fF of extracted wiring" \
                $node $allowance $need]
        } elseif {$allowance > $need + $slack} {
            lappend problems [format "node %s: allowance %g fF more than %g fF over %.2f fF of extracted wiring" \
                $node $allowance $slack $need]
        }
    }
    return $problems
}

# Gate width (um) of the CMFB's sinks on each diode node, at the mirror's length.
proc ::size::cmfb_sinks_um {design} {
    set devices [lindex [cmfb_devices $design] 0]
    return [expr {[dict get $devices MFA W] + [dict get $devices MTA W]}]
}

# SMALL SIGNAL
# Gain, capacitances, poles and the loop's crossover and phase margin at one operating point.
proc ::size::small_signal {design p rho} {
    variable targets
    set k [dict get $targets k]
    set wiring [dict get $targets wiring_ff]
    set junction [node_junction $design $p]
    set sinks [cmfb_sinks_um $design]
    set cl [expr {[dict get $targets cl_pf] * 1e-12}]
    dict with design {}
    set d [dict get $p devices]
    foreach name [dict keys $d] {
        set $name [dict get $d $name]
    }
    set gm_main [dict get $M1 gm]
    set gm_aux [dict get $M1a gm]
    set gm [expr {$gm_main + $k * $gm_aux}]
    set r24 [expr {1.0 / ([dict get $M1 gds] + [dict get $M3 gds])}]
    set rn [expr {[dict get $M5 gm_gds] * $r24}]
    set rp [expr {[dict get $M7 gm_gds] / [dict get $M9 gds]}]
    set rout [expr {$rn * $rp / ($rn + $rp)}]
    set gain [expr {$rho * $gm * $rout}]

    # Capacitances in F; cgg and cdd are fF per um, the junctions and wiring fF a node
    set ca [expr {1e-15 * (([dict get $M3a cgg] + [dict get $M3a cdd]) * $W_mirror + \
        [dict get $M3 cgg] * ($k * $W_mirror + $sinks) + [dict get $M1a cdd] * $W_in + \
        [dict get $junction a] + [dict get $wiring a])}]
    set cb [expr {1e-15 * ([dict get $M1 cdd] * $W_in + [dict get $M3 cdd] * $k * $W_mirror + \
        [dict get $M5 cgg] * $W_n + [dict get $junction b] + [dict get $wiring b])}]
    set cout [expr {1e-15 * ([dict get $M5 cdd] * $W_n + [dict get $M7 cdd] * $W_p + \
        [dict get $junction out] + [dict get $wiring out])}]
    set cin [expr {1e-15 * ([dict get $M1 cgg] + [dict get $M1a cgg]) * $W_in}]
    set load [expr {$cl + $cout + $cin}]
    set wa [expr {[dict get $M3a gm] / $ca}]
    set wb [expr {[dict get $M5 gm] / $cb}]
    set wout [expr {1.0 / ($rout * $load)}]
    set share [expr {$gm_main / $gm}]

    # Crossover of the loop gain in unity feedback
    set wt [crossover $gain $wout $wa $wb $share]
    set pm [expr {180 + [arg_h $wout $wa $wb $share $wt]}]
    set pi [expr {acos(-1)}]

    # The same crossover without the inputs' load, as an open-loop AC run sees it
    set wout_open [expr {1.0 / ($rout * ($cl + $cout))}]
    set wt_open [crossover $gain $wout_open $wa $wb $share]
    return [dict create gm_s $gm gm_main_s $gm_main gm_aux_s $gm_aux rout_ohm $rout \
        gain_db [expr {20 * log10($gain)}] ca_f $ca cb_f $cb cout_f $cout cin_f $cin \
        gbw_eq12_mhz [expr {$rho * $gm / (2 * $pi * $load) / 1e6}] \
        gbw_mhz [expr {$wt / (2 * $pi) / 1e6}] \
        gbw_open_mhz [expr {$wt_open / (2 * $pi) / 1e6}] pm_deg $pm \
        a_over_gbw [expr {$wa / $wt}] b_over_gbw [expr {$wb / $wt}]]
}

# The loop gain of both paths: the main input's current passes the folding node B, and the
# recycled current passes the diode node A and then B, because B is the cascode's source.
proc ::size::abs_h {gain wout wa wb share w} {
    set re 0.0
    set im 0.0
    lassign [path $wout $wa $wb $share $w] re im
    return [expr {$gain * hypot($re, $im)}]
}

proc ::size::arg_h {wout wa wb share w} {
    lassign [path $wout $wa $wb $share $w] re im
    set angle [expr {atan2($im, $re) * 180 / acos(-1)}]
    if {$angle > 0} {
        set angle [expr {$angle - 360}]
    }
    return $angle
}

# Where |H| falls through 1, by bisection on a log scale from the output pole up.
proc ::size::crossover {gain wout wa wb share} {
    set lo $wout
    set hi 1e12
    for {set step 0} {$step < 200} {incr step} {
        set w [expr {sqrt($lo * $hi)}]
        if {[abs_h $gain $wout $wa $wb $share $w] > 1} {
            set lo $w
        } else {
            set hi $w
        }
    }
    return [expr {sqrt($lo * $hi)}]
}

proc ::size::path {wout wa wb share w} {
    lassign [divide 1 0 1 [expr {$w / $wb}]] r1 i1
    lassign [divide 1 0 1 [expr {$w / $wa}]] ra ia
    lassign [multiply $r1 $i1 $ra $ia] r2 i2
    set re [expr {$share * $r1 + (1 - $share) * $r2}]
    set im [expr {$share * $i1 + (1 - $share) * $i2}]
    return [divide $re $im 1 [expr {$w / $wout}]]
}

proc ::size::divide {a b c d} {
    set n [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $n}] [expr {($b * $c - $a * $d) / $n}]]
}

proc ::size::multiply {a b c d} {
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

# CHECKS
# Every check returns {name value limit sense ok}; a limit holds when the value is at or
# above a min, or at or below a max.
proc ::size::check {name value limit sense} {
    if {![string is double -strict $value]} {
        error "check $name: value '$value' is not a number"
    }
    set ok [expr {$sense eq "min" ? $value >= $limit : $value <= $limit}]
    return [list $name $value $limit $sense $ok]
}

# The worst of values by corner, as {corner value}: the least for a min, the greatest for a max.
proc ::size::worst {values sense} {
    set best ""
    dict for {corner value} $values {
        if {$best eq "" || ($sense eq "min" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    if {$best eq ""} {
        error "worst: no values"
    }
    return $best
}

# CURRENTS
# The least code whose GBW reaches the target and whose tail reaches the floor, or -1.
proc ::size::choose_code {gbw_by_code i11_by_code target floor} {
    for {set code 0} {$code < 16} {incr code} {
        if {[lindex $gbw_by_code $code] >= $target && [lindex $i11_by_code $code] >= $floor} {
            return $code
        }
    }
    return -1
}

proc ::size::floor_ua {cload_f} {
    variable targets
    set slew [expr {[dict get $targets slew_vus] * 1e6}]
    return [expr {2 * $slew * $cload_f * 1e6 * (1 + [dict get $targets slew_margin])}]
}

proc ::size::gbw_target {} {
    variable targets
    return [expr {[dict get $targets gbw_mhz] * (1 + [dict get $targets gbw_guard])}]
}

# Total VDD current at a code: the core draws twice the tail, plus the bias cells' currents,
# the current that mirrors them and the CMFB's allowance. The reference current is the bench's.
proc ::size::idd_ua {design code} {
    variable targets
    dict with design {}
    set i11 [expr {$fixed_ua + $code * $unit_ua}]
    return [expr {2 * $i11 + $bias_n_ua + 2 * $bias_p_ua + [dict get $targets cmfb_ua]}]
}

# The CMFB's devices and its VDD current at the mid code. The diode MD is md_fingers fingers of
# M9, cascoded by the same share of M7, so that it carries I9 md_fingers / n9 = I11 md_fingers
# / (2 n9) at the drain voltage of M9. The error pair takes a quarter of that as its tail, half
# of which reaches MD at balance, and the fixed sinks the other three quarters, each sink and
# each tail half being a copy of a folding-mirror input finger, which carries I11 / (4 n3a).
proc ::size::cmfb_devices {design} {
    variable targets
    variable fixed
    variable cmfb
    dict with design {}
    dict with cmfb {}
    lassign [fingers $W_source 2] n9 w9
    lassign [fingers $W_p 2] n7 w7
    lassign [fingers $W_mirror 2] n3a w3a
    set share [expr {double($md_fingers) / $n9}]
    # One finger each: in fingers of a third of a sink, 0.88 um wide, the narrow channel moved
    # the sinks' current so far from the mirror's inputs that the output common mode fell to
    # 0.37 V at fs and code 7 (a loop bench run of 2026-12-25).
    set w_fixed [finger_width [expr {$w3a * 0.75 * $share * $n3a}]]
    set w_tail [finger_width [expr {$w3a * 0.5 * $share * $n3a}]]
    set w_cascode [finger_width [expr {$w7 * double($n7) / $n9}]]
    set finger [dict get $design tail_finger_um]
    set devices [list \
        MD [list device pfet_01v8 W [format %.3f [expr {$md_fingers * $w9}]] L $L_source fingers $md_fingers \
            finger_W $w9 role "CMFB diode, $md_fingers fingers of M9, gate on CMC"] \
        MDC [list device pfet_01v8 W [format %.3f [expr {$md_fingers * $w_cascode}]] L $L_cascode fingers $md_fingers \
            finger_W $w_cascode role "cascode of MD at the share of M7, gate VCP"] \
        MFA [list device nfet_01v8 W $w_fixed L $L_mirror fingers 1 finger_W $w_fixed role "fixed sink of CMC, gate A"] \
        MFB [list device nfet_01v8 W $w_fixed L $L_mirror fingers 1 finger_W $w_fixed role "fixed sink of CMC, gate AA"] \
        MTA [list device nfet_01v8 W $w_tail L $L_mirror fingers 1 finger_W $w_tail role "error pair tail, gate A"] \
        MTB [list device nfet_01v8 W $w_tail L $L_mirror fingers 1 finger_W $w_tail role "error pair tail, gate AA"]]
    # The error pair stays one finger a side: in two fingers of 0.5 um, drawn ABBA, the narrow
    # channel cost the common-mode loop 1.1 dB of its gain at ss_125 (a CMFB bench run of
    # 2026-12-25, 39.9 dB against 41.1 dB).
    foreach {name role} {MEA "error pair, sensed side, drain VDD" MEB "error pair, VCM side, drain CMC"} {
        lappend devices $name [list device nfet_01v8 W $pair_W L $pair_L fingers 1 finger_W $pair_W role $role]
    }
    lassign [fingers $follower_W 1] n_follower w_follower
    foreach {name node} {MFP OUTP MFN OUTN MFR VCM} {
        lappend devices $name [list device pfet_01v8_lvt W [format %.3f [expr {$n_follower * $w_follower}]] \
            L $follower_L fingers $n_follower finger_W $w_follower role "follower of $node in its own n-well"]
    }
    foreach {name node} {MSP OUTP MSN OUTN MSR VCM} {
        lappend devices $name [list device pfet_01v8 W [format %.3f [expr {$follower_fingers * $finger}]] \
            L $L_tail fingers $follower_fingers finger_W $finger \
            role "source of the $node follower, tail family of $finger_ua uA a finger"]
    }
    foreach name {RP RN} {
        lappend devices $name [list device res_xhigh_po_0p35 W 0.35 L $resistor_L fingers 1 finger_W 0.35 \
            role "averaging resistor of the followers"]
    }
    lappend devices MWN [list device nfet_01v8 W $switch_W L $switch_L fingers 1 finger_W $switch_W \
        role "trim switch, bit gate to IBIAS while TRIMi is high; one a bit"]
    lappend devices MWP [list device pfet_01v8 W $switch_W L $switch_L fingers 1 finger_W $switch_W \
        role "trim switch, bit gate to VDD while TRIMi is low; one a bit"]

    set i11 [expr {$fixed_ua + [dict get $targets mid_code] * $unit_ua}]
    set i_md [expr {$i11 / 2 * $share}]
    set current [expr {1.25 * $i_md + 3 * $follower_fingers * $finger_ua}]
    return [list $devices $current]
}

# SIZING
# Widths of the folding mirror, the cascodes and the top sources at the choices' gm/Id, at tt
# and the mid code's current, with the folding node near 0.35 V.
proc ::size::widths {design choice} {
    variable targets
    variable fixed
    dict with fixed {}
    set out [dict get $targets vcm_out]
    set i [expr {([dict get $design fixed_ua] + [dict get $targets mid_code] * [dict get $design unit_ua]) / 4.0}]
    dict with choice {}
    set x 0.35
    set vdd [dict get $targets vdd]
    dict set design L_mirror $L_mirror
    dict set design L_cascode $L_cascode
    dict set design L_source $L_source
    dict set design W_mirror [width nfet_01v8 $L_mirror $x 0 $gm_id_mirror $i]
    dict set design W_n [width nfet_01v8 $L_cascode [expr {$out - $x}] $x $gm_id_cascode [expr {2 * $i}]]
    dict set design W_p [width pfet_01v8 $L_cascode [expr {$vdd - $x - $out}] $x $gm_id_cascode [expr {2 * $i}]]
    dict set design W_source [width pfet_01v8 $L_source $x 0 $gm_id_source [expr {2 * $i}]]
    return $design
}

# The strongest bias diode (the lowest cascode gate, the widest swing) that leaves the source
# under the cascode the design margin at every corner at code 15, where its current is
# greatest. kind is n for the folding node (M3 under M5) and p for the top source (M9 under M7).
# Diodes under 1 um of width lean on the tables' 5 um devices, which leave out the narrow
# channel's higher threshold, so the simulated margin can only come out larger.
# The VCN diode is kept 2 um wide or more, fed bias_n_ua. At 0.5 um the narrow channel put VCN
# 0.13 V above the tables at ss and 125 C but only 0.03 V at ff and -40 C, which left M5 with
# 171 mV at ss_125 and cut the output swing there to 0.39 Vpp.
proc ::size::bias_cell {design kind} {
    variable corners
    variable targets
    set need [expr {[dict get $targets margin_design_mv] / 1000.0}]
    set device [expr {$kind eq "n" ? "M3" : "M9"}]
    set options {}
    foreach W {0.5 0.7 1 1.5 2 3 4 6 8 12} {
        if {$kind eq "n" && $W < 2} continue
        foreach L {1 1.5 2 4} {
            lappend options [list [expr {double($W) / $L}] $W $L]
        }
    }
    # The margin falls as the diode grows stronger, so the options that the tables hold at
    # every corner are bisected.
    set type [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set current [dict get $design bias_${kind}_ua]
    set options [lmap option [lsort -real -index 0 $options] {
        lassign $option strength W L
        set held 1
        foreach corner [dict keys $corners] {
            if {[catch {diode $type $corner $L $W $current}]} {
                set held 0
            }
        }
        expr {$held ? $option : [continue]}
    }]
    set lo -1
    set hi [llength $options]
    while {$hi - $lo > 1} {
        set middle [expr {($lo + $hi) / 2}]
        if {[bias_margin $design $kind [lindex $options $middle]] >= $need} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    if {$lo < 0} {
        error "bias cell $kind: no diode leaves $device [dict get $targets margin_design_mv] mV at code 15"
    }
    lassign [lindex $options $lo] strength W L
    dict set design W_b$kind $W
    dict set design L_b$kind $L
    return $design
}

# The least margin of the source under the cascode over the corners at code 15, with one
# option {strength W L} of the bias diode; a diode outside the tables has none.
proc ::size::bias_margin {design kind option} {
    variable corners
    variable targets
    lassign $option strength W L
    dict set design W_b$kind $W
    dict set design L_b$kind $L
    set device [expr {$kind eq "n" ? "M3" : "M9"}]
    set least 1e9
    foreach corner [dict keys $corners] {
        if {[catch {point $design $corner 15 [dict get $targets vcm_in_low]} p]} {
            return -1e9
        }
        set least [expr {min($least, [dict get $p margins $device])}]
    }
    return $least
}

# gm2 + k gm1a (S) of inputs of width W at current (uA) each, the main one at the full Vds
# and the recycling one across its diode. Results are kept, because the search asks often.
proc ::size::input_gm {design corner W current} {
    variable targets
    variable gm_cache
    set key [list $corner $W $current [dict get $design L_in]]
    if {[info exists gm_cache($key)]} {
        return $gm_cache($key)
    }
    set k [dict get $targets k]
    set L [dict get $design L_in]
    if {[catch {
        set main [device pfet_01v8 $corner $L 1.0 0 $W $current]
        set aux [device pfet_01v8 $corner $L 0.55 0 $W $current]
    }]} {
        return [set gm_cache($key) 0]
    }
    return [set gm_cache($key) [expr {[dict get $main gm] + $k * [dict get $aux gm]}]]
}

# Gate capacitance (F) that the inputs M1 and M1a of width W put on the opposite output in
# unity feedback, at a mid gm/Id of 10.
proc ::size::input_load {design W} {
    variable kit
    set row [::gmid::at $kit pfet_01v8 tt [dict get $design L_in] 0.9 0 10]
    return [expr {2e-15 * [dict get $row cgg] * $W}]
}

# Input width, fixed tail and trim unit, in fingers of the tail family, whose codes meet the
# GBW target and the tail floor at every corner with code 15 - reserve at the slowest and the
# mid code's current within the budget: the least spread, and of spreads within 0.5 % the least
# current at the mid code. cout_f is the outputs' own capacitance.
proc ::size::currents {design rho cout_f} {
    variable corners
    variable targets
    set finger [dict get $design finger_ua]
    # Equation (12) stands for the crossover here; near three times GBW the non-dominant poles
    # bring the crossover some 5 % below it, so the search aims that much higher.
    set target [expr {1.06 * [gbw_target]}]
    set top [expr {15 - [dict get $targets reserve_codes]}]
    set spread_max [expr {[dict get $targets spread_design_pct] / 100.0}]
    set pi [expr {acos(-1)}]
    set cl [expr {[dict get $targets cl_pf] * 1e-12}]
    set best ""
    for {set W 2.0} {$W <= 30.0} {set W [expr {$W + 0.5}]} {
        set load [expr {$cl + $cout_f + [input_load $design $W]}]
        set floor [floor_ua $load]
        set gbw [dict create]
        for {set m 1} {$m <= 400} {incr m} {
            set i [expr {$m * $finger / 4.0}]
            foreach corner [dict keys $corners] {
                dict set gbw $corner $m [expr {[dict get $rho $corner] * [input_gm $design $corner $W $i] / (2 * $pi * $load) / 1e6}]
            }
        }
        for {set n_u 2} {$n_u <= 16} {incr n_u} {
            for {set n_f 20} {$n_f <= 110} {incr n_f} {
                set codes [dict create]
                set values [dict create]
                set ok 1
                foreach corner [dict keys $corners] {
                    set found -1
                    for {set code 0} {$code < 16} {incr code} {
                        set m [expr {$n_f + $code * $n_u}]
                        if {$m * $finger >= $floor && [dict get $gbw $corner $m] >= $target} {
                            set found $code
                            break
                        }
                    }
                    if {$found < 0 || ($corner eq "ss_125" && $found > $top)} {
                        set ok 0
                        break
                    }
                    dict set codes $corner $found
                    dict set values $corner [dict get $gbw $corner [expr {$n_f + $found * $n_u}]]
                }
                if {!$ok} continue
                set d [dict merge $design [dict create fixed_ua [expr {$n_f * $finger}] unit_ua [expr {$n_u * $finger}]]]
                set idd [idd_ua $d [dict get $targets mid_code]]
                if {$idd > [dict get $targets idd_ua]} continue
                set spread 0
                dict for {corner value} $values {
                    set spread [expr {max($spread, abs($value / [dict get $values tt] - 1))}]
                }
                if {$spread > $spread_max} continue
                if {$best ne ""} {
                    set better [expr {$spread < [dict get $best spread] - 0.005}]
                    set equal [expr {abs($spread - [dict get $best spread]) <= 0.005}]
                    if {!$better && !($equal && $idd < [dict get $best idd_ua])} continue
                }
                set best [dict create W_in $W fixed_ua [dict get $d fixed_ua] unit_ua [dict get $d unit_ua] \
                    n_f $n_f n_u $n_u idd_ua $idd spread $spread codes $codes floor_ua $floor]
            }
        }
    }
    if {$best eq ""} {
        error "currents: no input width, fixed tail and trim unit meet the GBW target at every corner within [dict get $targets idd_ua] uA at code [dict get $targets mid_code], with code $top at ss_125 and a spread of [dict get $targets spread_design_pct] %"
    }
    return $best
}

# EVALUATION
# Every corner at its chosen code and at code 15: figures and margins. A corner's code is the
# least whose GBW reaches the target and whose tail reaches the floor, found from the search's
# code by the full model; a corner where no code does gets code -1 and is judged at code 15.
proc ::size::evaluate {design rho codes vcm_in} {
    variable corners
    set result [dict create]
    foreach corner [dict keys $corners] {
        set r [dict get $rho $corner]
        set code [dict get $codes $corner]
        while {$code < 16 && ![lindex [at_code $design $corner $code $vcm_in $r] 0]} {
            incr code
        }
        while {$code > 0 && $code < 16 && [lindex [at_code $design $corner [expr {$code - 1}] $vcm_in $r] 0]} {
            incr code -1
        }
        lassign [at_code $design $corner [expr {min($code, 15)}] $vcm_in $r] - chosen small
        set top [point $design $corner 15 $vcm_in]
        set small_top [small_signal $design $top $r]
        dict set result $corner [dict create code [expr {$code < 16 ? $code : -1}] point $chosen \
            small $small top $top small_top $small_top]
    }
    return $result
}

# One code at one corner: {meets point small}, where meets is 1 when the GBW reaches the target
# and the tail the floor for the loop's load.
proc ::size::at_code {design corner code vcm_in rho} {
    variable targets
    set p [point $design $corner $code $vcm_in]
    set small [small_signal $design $p $rho]
    set floor [floor_ua [expr {[dict get $targets cl_pf] * 1e-12 + [dict get $small cout_f] + [dict get $small cin_f]}]]
    variable floor_codes
    set meets [expr {[dict get $small gbw_mhz] >= [gbw_target] && [dict get $p i11_ua] >= $floor
        && $code >= [dict get $floor_codes $corner]}]
    return [list $meets $p $small]
}

proc ::size::checks {design result} {
    variable targets
    set out {}
    set pms [dict create]
    set gbws [dict create]
    set floors [dict create]
    set n_margins [dict create]
    set p_margins [dict create]
    dict for {corner entry} $result {
        dict set pms $corner [dict get $entry small pm_deg]
        dict set gbws $corner [dict get $entry small gbw_mhz]
        set small [dict get $entry small]
        set load [expr {[dict get $targets cl_pf] * 1e-12 + [dict get $small cout_f] + [dict get $small cin_f]}]
        dict set floors $corner [expr {[dict get $entry point i11_ua] - [floor_ua $load]}]
        dict set n_margins $corner [expr {1000 * [dict get $entry top margins M3]}]
        dict set p_margins $corner [expr {1000 * [dict get $entry top margins M9]}]
    }
    set gain [dict get $result [dict get $targets gain_corner] small_top gain_db]
    set code_ss [dict get $result ss_125 code]
    if {$code_ss < 0} {
        set code_ss 16
    }
    set missing [llength [lmap entry [dict values $result] {expr {[dict get $entry code] < 0 ? 1 : [continue]}}]]
    set spread 0
    dict for {corner value} $gbws {
        set spread [expr {max($spread, 100 * abs($value / [dict get $gbws tt] - 1))}]
    }
    lappend out [check corners_without_code $missing 0 max]
    lappend out [check idd_mid_ua [idd_ua $design [dict get $targets mid_code]] [dict get $targets idd_ua] max]
    lappend out [check cmfb_ua [lindex [cmfb_devices $design] 1] [dict get $targets cmfb_ua] max]
    lappend out [check tail_above_floor_ua [lindex [worst $floors min] 1] 0 min]
    lappend out [check pm_deg [lindex [worst $pms min] 1] [dict get $targets pm_deg] min]
    lappend out [check gbw_mhz [lindex [worst $gbws min] 1] [gbw_target] min]
    lappend out [check gbw_spread_pct $spread [dict get $targets spread_pct] max]
    lappend out [check gain_db $gain [dict get $targets gain_db] min]
    lappend out [check code_ss_125 $code_ss [expr {15 - [dict get $targets reserve_codes]}] max]
    lappend out [check bias_n_margin_mv [lindex [worst $n_margins min] 1] [dict get $targets margin_mv] min]
    lappend out [check bias_p_margin_mv [lindex [worst $p_margins min] 1] [dict get $targets margin_mv] min]
    return $out
}

# The largest loop load of all corners at their chosen codes, in F.
proc ::size::load_of {result} {
    variable targets
    set cl [expr {[dict get $targets cl_pf] * 1e-12}]
    set load 0
    dict for {corner entry} $result {
        set small [dict get $entry small]
        set load [expr {max($load, $cl + [dict get $small cout_f] + [dict get $small cin_f])}]
    }
    return $load
}

proc ::size::failed {checks} {
    return [lmap c $checks {expr {[lindex $c 4] ? [continue] : $c}}]
}

# The widths and bias cells of one choice at the plan's currents.
proc ::size::design_for {base plan choice} {
    set design [dict merge $base [dict filter $plan key W_in fixed_ua unit_ua]]
    set design [rounded [widths $design $choice]]
    set design [bias_cell $design n]
    return [bias_cell $design p]
}

proc ::size::base {} {
    variable fixed
    set design [dict merge $fixed [dict create W_in 8 fixed_ua 60 unit_ua 7.5 W_bn 2 L_bn 1 W_bp 4 L_bp 1]]
    dict set design tail_finger_um [width pfet_01v8 [dict get $fixed L_tail] 0.3 0 [dict get $fixed tail_gm_id] [dict get $fixed finger_ua]]
    return $design
}

# The least-area choice whose design passes every check: the currents are planned for the
# outputs' capacitance, every choice is sized and judged at them, and the plan is made again
# for the best choice's capacitance until it stays. Returns the best with its design, plan and
# result, or the reasons of the choice that failed fewest checks.
proc ::size::search {rho} {
    variable choices
    variable targets
    set base [base]
    set cout 0.1e-12
    set best ""
    for {set round 0} {$round < 4} {incr round} {
        set plan [currents $base $rho $cout]
        set best ""
        set nearest ""
        foreach choice [combinations $choices] {
            # A choice that drives a device outside the tables is no candidate.
            if {[catch {design_for $base $plan $choice} design]} continue
            if {[catch {evaluate $design $rho [dict get $plan codes] [dict get $targets vcm_in_low]} result]} continue
            set failures [failed [checks $design $result]]
            set gain [dict get $result [dict get $targets gain_corner] small_top gain_db]
            if {$gain < [dict get $targets gain_db] + [dict get $targets gain_search_margin_db]} {
                lappend failures [check gain_search_db $gain [expr {[dict get $targets gain_db] + [dict get $targets gain_search_margin_db]}] min]
            }
            if {[llength $failures]} {
                if {$nearest eq "" || [llength $failures] < [llength [dict get $nearest failures]]} {
                    set nearest [dict create choice $choice failures $failures]
                }
                continue
            }
            set area [area $design]
            if {$best eq "" || $area < [dict get $best area]} {
                set best [dict create area $area choice $choice design $design plan $plan result $result]
            }
        }
        if {$best eq ""} {
            return [dict create failed $nearest plan $plan]
        }
        set next [dict get $best result tt small cout_f]
        if {abs($next - $cout) < 0.002e-12} break
        set cout $next
    }
    return $best
}

# Every combination of the choices' values, as dicts.
proc ::size::combinations {choices} {
    set out [list [dict create]]
    dict for {key values} $choices {
        set grown {}
        foreach partial $out {
            foreach value $values {
                lappend grown [dict merge $partial [dict create $key $value]]
            }
        }
        set out $grown
    }
    return $out
}

# Gate area of the core and its bias, in um2.
proc ::size::area {design} {
    variable targets
    dict with design {}
    set k [dict get $targets k]
    set tail [expr {($fixed_ua + 15 * $unit_ua) / $finger_ua * $tail_finger_um * $L_tail}]
    return [expr {4 * $W_in * $L_in + 2 * (1 + $k) * $W_mirror * $L_mirror + \
        2 * ($W_n + $W_p) * $L_cascode + 2 * $W_source * $L_source + $tail}]
}

# FINGERS
# Every device as the layout will draw it: a finger count and a finger width on the 5 nm grid,
# fingers of at most finger_max_um, counts that the primitives' patterns can hold (four inputs
# of a quad in steps of four, mirror inputs and pairs in steps of two).
proc ::size::fingers {W step} {
    variable fixed
    set count [expr {max($step, $step * int(ceil($W / ($step * [dict get $fixed finger_max_um]) - 1e-9)))}]
    return [list $count [finger_width [expr {$W / $count}]]]
}

# A finger width on the 5 nm grid, at least the device minimum.
proc ::size::finger_width {width} {
    return [format %.3f [expr {max(0.42, round($width / 0.005) * 0.005)}]]
}

# Rounds the design's widths to whole fingers.
proc ::size::rounded {design} {
    foreach {key step} {W_in 4 W_mirror 2 W_n 2 W_p 2 W_source 2} {
        lassign [fingers [dict get $design $key] $step] count finger
        dict set design $key [expr {$count * $finger}]
    }
    dict set design tail_finger_um [format %.3f [expr {round([dict get $design tail_finger_um] / 0.005) * 0.005}]]
    return $design
}

# SIMULATION
# The fingers of the core's groups as their cells emit them, with drawn diffusion and dummies,
# each named after its group instance, on the block's nets renamed by renames. The trim array is
# left out, as the decks feed the tail from a current source.
proc ::size::group_instances {design renames} {
    variable emitted
    set lines {}
    foreach {instance cell ports entry} [group_entries $design] {
        if {$cell eq "rfca_trim"} continue
        if {![info exists emitted] || ![dict exists $emitted $entry]} {
            dict set emitted $entry [::delta::fingers::instances [::delta::spec::validate $entry]]
        }
        foreach line [dict get $emitted $entry] {
            set words [split $line]
            set nets [lmap port [lrange $words 1 4] {
                set net [dict get $ports $port]
                expr {[dict exists $renames $net] ? [dict get $renames $net] : $net}
            }]
            lappend lines [join [list X${instance}_[string range [lindex $words 0] 1 end] {*}$nets \
                {*}[lrange $words 5 end]]]
        }
    }
    return $lines
}

# The core at one corner and code with ideal bias: the tail as a current source, the cascode
# gates and the top sources' gate at the operating point's voltages. kind gm holds both outputs
# at the output common mode, so the deck measures the differential short-circuit current; kind
# open loads them with CL and holds their common mode by an ideal loop on the top sources.
proc ::size::core_deck {design corner code kind} {
    variable corners
    variable targets
    dict with design {}
    set k [dict get $targets k]
    set vdd [dict get $targets vdd]
    set out [dict get $targets vcm_out]
    set vcm_in [dict get $targets vcm_in_low]
    set p [point $design $corner $code $vcm_in]
    set nodes [dict get $p nodes]
    set vg [expr {$vdd - [dict get $p devices M9 vgs]}]
    set lines [list "* rfca core, $kind, $corner, code $code, written by blocks/rfca_ota/size.tcl" \
        [::delta::kit::model_section [dict get $corners $corner process]] ".temp [dict get $corners $corner temp]" \
        "Vdd VDD 0 $vdd" "Itail VDD T [format %.6g [dict get $p i11_ua]]u" \
        "Vinp INP 0 DC $vcm_in AC 0.5" "Vinn INN 0 DC $vcm_in AC 0.5 180" \
        "Vcn VCN 0 [format %.6g [dict get $nodes vcn]]" "Vcp VCP 0 [format %.6g [dict get $nodes vcp]]"]
    lappend lines {*}[group_instances $design {CMC VG VSS 0}]
    dict for {node nets} {a {A AA} b {X Y} out {OUTN OUTP}} {
        foreach net $nets {
            lappend lines "Cwire$net $net 0 [dict get $targets wiring_ff $node]f"
        }
    }
    if {$kind eq "id8"} {
        # The outputs' common mode held by a stiff ideal loop, the tail stepped through every code
        set terms [dict create A {} B {}]
        foreach line $lines {
            if {[regexp {^Xxpcas_([AB])(\d+) } $line -> letter number]} {
                dict lappend terms $letter "@m.xxpcas_[string tolower $letter]$number.msky130_fd_pr__pfet_01v8\[id\]"
            }
        }
        if {[llength [dict get $terms A]] == 0 || [llength [dict get $terms B]] == 0} {
            error "core_deck: no finger of the PMOS cascodes"
        }
        set start {}
        foreach {net node} {X x Y x A a AA a T t CN c CP c} {
            lappend start "v($net)=[format %.4f [dict get $nodes $node]]"
        }
        lappend lines "Bcm VG 0 V = [format %.6g $vg] + 1000*((v(outp) + v(outn))/2 - $out)" \
            ".nodeset [join $start] v(OUTP)=$out v(OUTN)=$out v(VG)=[format %.4f $vg]" \
            .control {set num_threads=1}
        for {set step 0} {$step < 16} {incr step} {
            set tail [expr {[dict get $design fixed_ua] + $step * [dict get $design unit_ua]}]
            lappend lines "alter itail dc = [format %.6g $tail]u" op \
                "let id7 = 1e6*abs([join [dict get $terms A] +])" \
                "let id8 = 1e6*abs([join [dict get $terms B] +])" \
                "echo output_current code $step id7_ua \$&id7 id8_ua \$&id8"
        }
        lappend lines .endc .end
    } elseif {$kind eq "gm"} {
        lappend lines "Vg VG 0 [format %.6g $vg]" "Voutp OUTP 0 $out" "Voutn OUTN 0 $out" \
            .control {set num_threads=1} {ac lin 1 100k 100k} \
            {let gm_us = 1e6*real(i(voutp) - i(voutn))} {print gm_us} .endc .end
    } else {
        set cl [dict get $targets cl_pf]
        lappend lines "Bcm VG 0 V = [format %.6g $vg] + 20*((v(outp) + v(outn))/2 - $out)" \
            "Clp OUTP 0 ${cl}p" "Cln OUTN 0 ${cl}p" \
            .control {set num_threads=1} {ac dec 200 1meg 1g} \
            {let gain = abs(v(outp) - v(outn))} \
            {meas ac crossover_hz when gain=1 fall=1} \
            {let crossover_mhz = crossover_hz/1e6} {print crossover_mhz} .endc .end
    }
    return [join $lines \n]\n
}

# Runs a deck with ngspice in the work folder and returns its output. A failed run or an error
# line is an error.
proc ::size::simulate_text {work name text} {
    if {[auto_execok ngspice] eq ""} {
        error "simulate: ngspice is not on PATH"
    }
    file mkdir $work
    set path [file join $work $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set old [pwd]
    cd $work
    set code [catch {exec ngspice -b $path 2>@1} output]
    cd $old
    if {$code} {
        error "simulate $name: ngspice failed (see $path)"
    }
    if {[regexp -nocase -line {^.*\m(error|failed)\M.*$} $output line]} {
        error "simulate $name: $line"
    }
    return $output
}

# Runs a deck with ngspice in the work folder and returns its "name = number" figures. A
# failed run, an error line or no figure at all is an error.
proc ::size::simulate {work name text} {
    set output [simulate_text $work $name $text]
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $output] {
        if {[string is double -strict $value]} {
            dict set values $key $value
        }
    }
    if {[dict size $values] == 0} {
        error "simulate $name: no figure in the output"
    }
    return $values
}

# Effective Gm over the Gm of equation (12) from the tables, at tt and ss_125 at their codes;
# the fast and skewed corners take the tt ratio.
proc ::size::gm_ratio {design codes work} {
    variable corners
    set rho [dict create]
    foreach corner {tt ss_125} {
        set code [dict get $codes $corner]
        set measured [dict get [simulate $work gm_$corner [core_deck $design $corner $code gm]] gm_us]
        set p [point $design $corner $code [dict get $::size::targets vcm_in_low]]
        set predicted [dict get [small_signal $design $p 1.0] gm_s]
        dict set rho $corner [expr {$measured * 1e-6 / $predicted}]
    }
    foreach corner [dict keys $corners] {
        if {![dict exists $rho $corner]} {
            dict set rho $corner [dict get $rho tt]
        }
    }
    return $rho
}

# OUTPUT CURRENT
# The lesser of I_D7 and I_D8 (uA) at every code, from operating points of the sized core at one
# corner, as a list from code 0.
proc ::size::output_currents {design corner work} {
    set output [simulate_text $work id8_$corner [core_deck $design $corner 8 id8]]
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        if {![regexp -line "^output_current code $code id7_ua (\\S+) id8_ua (\\S+)\\s*\$" $output -> id7 id8]} {
            error "output_currents: no current at code $code at $corner"
        }
        if {![string is double -strict $id7] || ![string is double -strict $id8] || min($id7, $id8) <= 0} {
            error "output_currents: '$id7' and '$id8' at code $code at $corner are no currents"
        }
        lappend currents [expr {min($id7, $id8)}]
    }
    return $currents
}

# The least code whose output current slews CL and the output's own capacitance at the target
# plus the margin, from a list of currents (uA) from code 0; -1 when no code does.
proc ::size::slew_floor {currents load_f} {
    variable targets
    set need [expr {[dict get $targets slew_vus] * (1 + [dict get $targets slew_margin])}]
    set code 0
    foreach current $currents {
        if {$current * 1e-6 / $load_f / 1e6 >= $need} {
            return $code
        }
        incr code
    }
    return -1
}

# Every corner's output currents, the share of I_D11 / 2 at the chosen code and the floor code.
proc ::size::output_floors {design result work} {
    variable targets
    set out [dict create]
    dict for {corner entry} $result {
        set currents [output_currents $design $corner $work]
        # A corner without a code is judged at code 15, as evaluate does.
        set code [expr {[dict get $entry code] < 0 ? 15 : [dict get $entry code]}]
        set load [expr {[dict get $targets cl_pf] * 1e-12 + [dict get $entry small cout_f]}]
        dict set out $corner [dict create currents $currents \
            share [expr {[lindex $currents $code] / ([dict get $entry point i11_ua] / 2.0)}] \
            floor_code [slew_floor $currents $load]]
    }
    return $out
}

# INPUT COMMON MODE
# The input common-mode range that leaves the headroom on the tail and on both input devices at
# a corner's operating point, as {low high}.
proc ::size::input_range {p} {
    variable targets
    set vdd [dict get $targets vdd]
    set room [expr {[dict get $targets headroom_mv] / 1000.0}]
    set d [dict get $p devices]
    set n [dict get $p nodes]
    set vsg [expr {[dict get $n t] - [dict get $p vcm_in]}]
    set high [expr {$vdd - $room - [dict get $d M11 vdsat] - $vsg}]
    set low [expr {max([dict get $n x] + [dict get $d M1 vdsat], [dict get $n a] + [dict get $d M1a vdsat]) + $room - $vsg}]
    return [list $low $high]
}

# The stated range: the intersection over the corners at their codes, on a 50 mV grid, and
# never below ground.
proc ::size::stated_range {result} {
    set low -1e9
    set high 1e9
    dict for {corner entry} $result {
        lassign [input_range [dict get $entry point]] l h
        set low [expr {max($low, $l)}]
        set high [expr {min($high, $h)}]
    }
    return [list [format %.2f [expr {max(0.0, ceil($low / 0.05 - 1e-9) * 0.05)}]] \
        [format %.2f [expr {floor($high / 0.05 + 1e-9) * 0.05}]]]
}

# REPORT
proc ::size::report {design plan rho result} {
    variable targets
    set k [dict get $targets k]
    set cl [expr {[dict get $targets cl_pf] * 1e-12}]
    set lines {}
    lappend lines [format "%-7s %4s %7s %7s %7s %7s %7s %7s %7s %7s %6s %6s %6s" corner code i11_ua \
        gbw_mhz gain_db gain15 pm_deg sr_pos sr_neg2 sr_neg5 a/gbw b/gbw rho]
    dict for {corner entry} $result {
        set p [dict get $entry point]
        set small [dict get $entry small]
        set i11 [expr {[dict get $p i11_ua] * 1e-6}]
        set load [expr {$cl + [dict get $small cout_f]}]
        lappend lines [format "%-7s %4d %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f %6.2f %6.2f %6.3f" \
            $corner [dict get $entry code] [dict get $p i11_ua] [dict get $small gbw_mhz] \
            [dict get $small gain_db] [dict get $entry small_top gain_db] [dict get $small pm_deg] \
            [expr {$i11 / 2 / $load / 1e6}] [expr {($k + 1) * $i11 / 4 / $cl / 1e6}] \
            [expr {(3 * $k + 1) * $i11 / 4 / $cl / 1e6}] [dict get $small a_over_gbw] \
            [dict get $small b_over_gbw] [dict get $rho $corner]]
    }
    lappend lines "" "Vds - Vdsat (mV) at the chosen code and at code 15, input common mode [dict get $targets vcm_in_low] V:"
    dict for {corner entry} $result {
        set row [format "%-7s" $corner]
        dict for {device margin} [dict get $entry point margins] {
            append row [format " %s %4.0f/%4.0f" $device [expr {1000 * $margin}] [expr {1000 * [dict get $entry top margins $device]}]]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# THE SIZES FILE
# Every device of the core and its bias as sizes.tcl lists it, the CMFB apart.
proc ::size::device_list {design} {
    variable targets
    dict with design {}
    set k [dict get $targets k]
    set finger [dict get $design tail_finger_um]
    set n_f [expr {round($fixed_ua / $finger_ua)}]
    set n_u [expr {round($unit_ua / $finger_ua)}]
    set devices {}
    foreach {names type W L step role} [list \
        {M1 M2 M1a M2a} pfet_01v8 $W_in $L_in 4 "input quad, own n-well on the tail node" \
        {M3a M4a} nfet_01v8 $W_mirror $L_mirror 2 "recycling mirror inputs (diodes)" \
        {M3 M4} nfet_01v8 [expr {$k * $W_mirror}] $L_mirror [expr {2 * $k}] "recycling mirror outputs, k times the inputs" \
        {M5 M6} nfet_01v8 $W_n $L_cascode 2 "NMOS cascodes, gate VCN" \
        {M7 M8} pfet_01v8 $W_p $L_cascode 2 "PMOS cascodes, gate VCP" \
        {M9 M10} pfet_01v8 $W_source $L_source 2 "top sources, gate from the CMFB" \
        MBN nfet_01v8 $W_bn $L_bn 1 "bias diode of VCN, fed $bias_n_ua uA" \
        MBP pfet_01v8 $W_bp $L_bp 1 "bias diode of VCP, drained $bias_p_ua uA"] {
        lassign [fingers $W $step] count width
        foreach name $names {
            lappend devices $name [list device $type W [format %.3f [expr {$count * $width}]] L $L \
                fingers $count finger_W $width role $role]
        }
    }
    foreach {name count role} [list \
        MREF [expr {round($ibias_ua / $finger_ua)}] "reference diode on IBIAS" \
        M11 $n_f "fixed tail" \
        MTRIM $n_u "trim unit; bit i has 2^i units" \
        MPN [expr {round($bias_n_ua / $finger_ua)}] "source of the VCN diode" \
        MPP [expr {round($bias_p_ua / $finger_ua)}] "source of the NMOS reference of the VCP sink"] {
        lappend devices $name [list device pfet_01v8 W [format %.3f [expr {$count * $finger}]] L $L_tail \
            fingers $count finger_W $finger role "$role, tail family of $finger_ua uA a finger"]
    }
    set sink_W [width nfet_01v8 1 0.3 0 10 $bias_p_ua]
    # Two fingers each, so that the reference and the sink can be drawn in a common centroid.
    lassign [fingers $sink_W 2] count width
    foreach {name role} {MNR "NMOS reference diode" MNS "sink of the VCP diode"} {
        lappend devices $name [list device nfet_01v8 W [format %.3f [expr {$count * $width}]] L 1 \
            fingers $count finger_W $width role $role]
    }
    return $devices
}

proc ::size::sizes_text {design plan rho result} {
    variable targets
    dict with design {}
    set finger [dict get $design tail_finger_um]
    set n_f [expr {round($fixed_ua / $finger_ua)}]
    set n_u [expr {round($unit_ua / $finger_ua)}]
    set devices [device_list $design]
    lassign [cmfb_devices $design] cmfb_list cmfb_current
    lappend devices {*}$cmfb_list

    variable floors
    set codes [dict map {corner entry} $result {dict get $entry code}]
    set predicted [dict map {corner entry} $result {
        dict create code [dict get $entry code] i11_ua [dict get $entry point i11_ua] \
            gbw_mhz [format %.2f [dict get $entry small gbw_mhz]] \
            gbw_eq12_mhz [format %.2f [dict get $entry small gbw_eq12_mhz]] \
            gbw_open_mhz [format %.2f [dict get $entry small gbw_open_mhz]] \
            gain_db [format %.2f [dict get $entry small gain_db]] \
            gain_code15_db [format %.2f [dict get $entry small_top gain_db]] \
            pm_deg [format %.2f [dict get $entry small pm_deg]] \
            cout_ff [format %.1f [expr {1e15 * [dict get $entry small cout_f]}]] \
            cin_ff [format %.1f [expr {1e15 * [dict get $entry small cin_f]}]] \
            id8_ua [format %.2f [lindex [dict get $floors $corner currents] [dict get $entry code]]] \
            sr_pos_vus [format %.2f [expr {[lindex [dict get $floors $corner currents] [dict get $entry code]] * 1e-12 / \
                ([dict get $targets cl_pf] * 1e-12 + [dict get $entry small cout_f])}]] \
            nodes [dict map {n v} [dict get $entry point nodes] {format %.4f $v}]
    }]
    set p [dict get $result tt point]
    set operating [dict create]
    foreach {device vds vsb} [list M1 [expr {[dict get $p nodes t] - [dict get $p nodes x]}] 0 \
            M3 [dict get $p nodes x] 0 \
            M5 [expr {[dict get $targets vcm_out] - [dict get $p nodes x]}] [dict get $p nodes x]] {
        set d [dict get $p devices $device]
        set current [expr {[dict get $d gm] / [dict get $d gm_id] * 1e6}]
        dict set operating $device [dict create vgs [format %.4f [dict get $d vgs]] vds [format %.4f $vds] \
            vsb [format %.4f $vsb] id_ua [format %.4f $current] gm_us [format %.3f [expr {1e6 * [dict get $d gm]}]] \
            gds_us [format %.5f [expr {1e6 * [dict get $d gds]}]] vdsat [format %.4f [dict get $d vdsat]]]
    }
    set plan_out [dict create ibias_ua $ibias_ua finger_ua $finger_ua fixed_fingers $n_f unit_fingers $n_u \
        fixed_ua $fixed_ua unit_ua $unit_ua floor_codes $::size::floor_codes \
        target_mhz [format %.2f [gbw_target]] vcm_out [dict get $targets vcm_out] \
        vcm_in [stated_range $result] cmfb_allowance_ua [dict get $targets cmfb_ua] \
        cmfb_ua [format %.2f $cmfb_current] \
        idd_mid_ua [idd_ua $design [dict get $targets mid_code]] codes $codes \
        rho [dict map {c r} $rho {format %.4f $r}]]

    set lines [list "# generated by blocks/rfca_ota/size.tcl (make sizes) from the gm/Id tables of tables/sky130A; do not edit"]
    lappend lines "set sizes \{"
    foreach {name entry} $devices {
        lappend lines "    $name [list $entry]"
    }
    lappend lines "\}" "set plan [list $plan_out]" "set predicted \{"
    dict for {corner entry} $predicted {
        lappend lines "    $corner [list $entry]"
    }
    lappend lines "\}" "set operating \{"
    dict for {device entry} $operating {
        lappend lines "    $device [list $entry]"
    }
    lappend lines "\}" "set design [list $design]"
    return [join $lines \n]\n
}

# MAIN
proc ::size::main {argv} {
    variable here
    variable targets
    set out [file join $here sizes.tcl]
    set work [file join $here .. .. build size]
    foreach {option value} $argv {
        switch -- $option {
            --out { set out $value }
            --work { set work $value }
            default { error "usage: tclsh blocks/rfca_ota/size.tcl \[--out FILE\] \[--work FOLDER\]" }
        }
    }
    # The Gm ratio is measured on the design that the search found with the previous ratio,
    # until the design meets every budget with the ratio measured on itself.
    set rho {tt 0.92 ss_125 0.92 ff_m40 0.92 sf 0.92 fs 0.92}
    for {set round 0} {$round < 6} {incr round} {
        set best [search $rho]
        if {[dict exists $best failed]} {
            set nearest [dict get $best failed]
            if {$nearest eq ""} {
                puts stderr "size: no choice is a candidate; each drives a device outside the tables"
                exit 1
            }
            puts stderr "size: no choice meets the plan; the nearest, [dict get $nearest choice], fails:"
            foreach failure [dict get $nearest failures] {
                puts stderr "  [lindex $failure 0] = [lindex $failure 1] against [lindex $failure 3] [lindex $failure 2]"
            }
            exit 1
        }
        set codes [dict map {corner entry} [dict get $best result] {dict get $entry code}]
        set rho [gm_ratio [dict get $best design] $codes $work]
        dict with best {}
        set result [evaluate $design $rho [dict get $plan codes] [dict get $targets vcm_in_low]]

        # Every corner's floor code from the simulated I_D8, which the codes must reach
        set floors [output_floors $design $result $work]
        set ::size::floors $floors
        set ::size::floor_codes [dict map {corner entry} $floors {dict get $entry floor_code}]
        set result [evaluate $design $rho [dict get $plan codes] [dict get $targets vcm_in_low]]
        set checks [checks $design $result]
        lappend checks [check corners_without_floor [llength [lmap c [dict values $::size::floor_codes] \
            {expr {$c < 0 ? 1 : [continue]}}]] 0 max]
        if {[llength [failed $checks]] == 0} break
    }
    puts "choice: $choice"
    puts [report $design $plan $rho $result]
    puts "input common mode: [join [stated_range $result] { to }] V"
    puts "floor codes from the simulated I_D8: $::size::floor_codes"
    puts "I_D8 / (I_D11 / 2) at the codes where it was simulated: [dict map {corner entry} $::size::floors {format %.4f [dict get $entry share]}]"
    foreach c $checks {
        puts [format "%-24s %10.3f %-3s %8.3f %s" [lindex $c 0] [lindex $c 1] [lindex $c 3] [lindex $c 2] \
            [expr {[lindex $c 4] ? "met" : "NOT MET"}]]
    }
    if {[llength [failed $checks]]} {
        puts stderr "size: the sized design misses a budget; sizes.tcl is not written"
        exit 1
    }
    set channel [open $out.part w]
    puts -nonewline $channel [sizes_text $design $plan $rho $result]
    close $channel
    file rename -force $out.part $out
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::size::main $argv} message]} {
        puts stderr "size: $message"
        exit 1
    }
}
