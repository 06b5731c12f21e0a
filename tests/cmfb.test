source [file join [file dirname [file normalize [info script]]] helpers.tcl]

source [file join $root benches cmfb cmfb.tcl]
set work [scratch cmfb]
file mkdir $work
cd $work
set netlist [file join $root build rfca_ota rfca_ota.spice]
set cmfb_bench [read_text [file join $root benches cmfb cmfb_tb.spice]]
set loop_bench [read_text [file join $root benches loop loop_tb.spice]]

proc case_text {name} {
    read_text [file join $::cases cmfb $name.spice]
}

# Lines of the split subcircuit that carry CMG.
proc on_cmg {text} {
    lmap line [split $text \n] {expr {[regexp {\mCMG\M} $line] ? [lindex $line 0] : [continue]}}
}

# THE SPLIT OF CMC
test cmfb-split-primitives "in a netlist of primitives the source pair's gates move to CMG" -body {
    set text [split_cmc [case_text hier]]
    list [on_cmg $text] [regexp -line {^\.subckt rfca_ota_cm .* VSS CMC CMG$} $text] \
        [regexp -line {^XMD CMR CMC } $text] [regexp -line {^XMFA CMC } $text]
} -result {{.subckt xsrc} 1 1 1}

test cmfb-split-flat "in a flat netlist the fingers on CN and CP move, either end first, and MD stays" -body {
    set text [split_cmc [case_text flat]]
    list [on_cmg $text] [regexp -line {^X3 CMR CMC } $text] [regexp -line {^C0 CMC VSS} $text]
} -result {{.subckt X0 X1 X2} 1 1}

test cmfb-split-no-block "a netlist without rfca_ota fails" -body {
    split_cmc [case_text no_block]
} -returnCodes error -result {the netlist holds no subcircuit rfca_ota}

test cmfb-split-no-gates "a block whose M9 and M10 are not on CMC fails" -body {
    split_cmc [case_text no_gates]
} -returnCodes error -result {no gate of M9 or M10 found on CMC in subcircuit rfca_ota}

test cmfb-bench-missing-netlist "the bench fails when its netlist is missing" -body {
    set code [catch {exec env SIGNOFF_HEADER=[file join $work none.spice] \
        SIGNOFF_NETLIST=[file join $work none.spice] SIGNOFF_DIR=$work \
        [info nameofexecutable] [file join $root benches cmfb cmfb.tcl] 2>@1} output]
    list $code [regexp -line {^cmfb: } $output]
} -result {1 1}

# THE BENCH AT TT, AND A SECOND SIMULATION AND A HAND CALCULATION OF ITS FIGURES
write_text [file join $work header.spice] "[::delta::kit::model_section tt]\n.param vdd=1.8\n.temp 27\n"
set bench_code [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[file join $work header.spice] SIGNOFF_NETLIST=$netlist \
    SIGNOFF_DIR=$work [info nameofexecutable] [file join $root benches cmfb cmfb.tcl] 2>@1} bench_output]
set bench [read_figures $bench_output]
set split [file join $work rfca_ota_cm.spice]

test cmfb-bench-runs "the bench prints its three figures, its code and its wall time at tt" -body {
    list $bench_code [lsort [dict keys $bench]]
} -result {0 {cmfb_wall_s dc_gain_db pm_deg trim_code ugf_mhz}}

test cmfb-bench-code "the bench ran with its trim pins at the code it printed" -body {
    set ran [read_text [file join $work cmfb_deck.spice]]
    set code [dict get $bench trim_code]
    expr {$code >= [calibrate::floor_code tt] && [calibrate::set_code $ran $code] eq $ran}
} -result 1

# The second simulations below run at the bench's code.
set cmfb_bench [calibrate::set_code $cmfb_bench [dict get $bench trim_code]]

# At DC the gates of M9 and M10 draw no current, so a DC step on the probe's source gives the loop
# gain exactly: T = -dV(CMC) / dV(CMG).
set dc_control {.control
set num_threads=1
foreach vicm 0 0.35
  alter vcmi dc = $vicm
  alter vpc dc = 0
  op
  let cmc0 = v(cmc)
  let cmg0 = v(cmg)
  set before = $curplot
  alter vpc dc = 1m
  op
  let step_gain_db = 20*log10(abs(({$before}.cmc0 - v(cmc))/(v(cmg) - {$before}.cmg0)))
  print step_gain_db
end
.endc}

proc least {output name} {
    tcl::mathfunc::min {*}[series $output $name]
}

set dc_output [checked_run cmfb_dc [corner_deck [with_control $cmfb_bench $dc_control] $split tt 27]]

test cmfb-dc-gain-second "the bench's DC loop gain is a DC step's within 1 dB" -body {
    set step [least $dc_output step_gain_db]
    expr {abs([dict get $bench dc_gain_db] - $step) <= 1 ? 1 : "[dict get $bench dc_gain_db] dB against $step dB"}
} -result 1

# By hand: a change d of the output common mode moves the sensed average by the followers' gain
# a = gm / (gm + gds + gds of the source), the error pair's VCM side by gm_a gm_b / (gm_a + gm_b)
# times that, and M9 and M10 by gm9 / gm_MD times the pair's current, into CL and the outputs'
# own capacitance: ugf = a gm_pair (gm9 / gm_MD) / (2 pi C). The second pole is the control
# node's, gm_MD over the gates of M9, M10 and MD, and the margin is 90 degrees less its phase.
set hand_control {.control
set num_threads=1
foreach vicm 0 0.35
  alter vcmi dc = $vicm
  op
  let a = @m.xdut.xfp.xa1.msky130_fd_pr__pfet_01v8_lvt[gm]/(@m.xdut.xfp.xa1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xfp.xa1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xtail.xe1.msky130_fd_pr__pfet_01v8[gds]*3/4)
  let gma = @m.xdut.xcmpair.xa1.msky130_fd_pr__nfet_01v8[gm]
  let gmb = @m.xdut.xcmpair.xb1.msky130_fd_pr__nfet_01v8[gm]
  let gmd = @m.xdut.xcmd.xa1.msky130_fd_pr__pfet_01v8[gm]*4
  let gm9 = @m.xdut.xsrc.xa1.msky130_fd_pr__pfet_01v8[gm]*18
  let cgate = @m.xdut.xsrc.xa1.msky130_fd_pr__pfet_01v8[cgg]*36 + @m.xdut.xcmd.xa1.msky130_fd_pr__pfet_01v8[cgg]*4
  let hand_ugf_mhz = a*gma*gmb/(gma + gmb)*gm9/gmd/(2*pi*2.044e-12)/1e6
  let hand_pole_mhz = gmd/(2*pi*cgate)/1e6
  let hand_pm_deg = 90 - 180/pi*atan(hand_ugf_mhz/hand_pole_mhz)
  print hand_ugf_mhz hand_pole_mhz hand_pm_deg
end
.endc}

set hand_output [checked_run cmfb_hand [corner_deck [with_control $cmfb_bench $hand_control] $split tt 27]]

test cmfb-ugf-hand "the bench's unity-gain frequency is the hand calculation's within 10 %" -body {
    within [dict get $bench ugf_mhz] [least $hand_output hand_ugf_mhz] 0.10
} -result 1

test cmfb-pm-hand "the bench's phase margin is the two-pole hand calculation's within 5 degrees" -body {
    set hand [least $hand_output hand_pm_deg]
    expr {abs([dict get $bench pm_deg] - $hand) <= 5 ? 1 : "[dict get $bench pm_deg] deg against $hand deg"}
} -result 1

puts [format "tt: bench %.2f dB, %.3f MHz, %.2f deg; DC step %.2f dB; hand %.3f MHz, %.2f deg" \
    [dict get $bench dc_gain_db] [dict get $bench ugf_mhz] [dict get $bench pm_deg] \
    [least $dc_output step_gain_db] \
    [least $hand_output hand_ugf_mhz] [least $hand_output hand_pm_deg]]

# FINDING S3: LINEAR RANGE OVER THE SWING, AND THE COST IN DIFFERENTIAL GAIN
# The loop bench with its probe sources offset, which holds the outputs apart by vd, from 0 to
# 0.8 V (a swing of 1.6 Vpp, 0.4 V on each output). The sensed average CMS against the VCM
# follower's SR must follow the output common mode, so its departure from the output common
# mode's own change is the sensing's error.
set range_control {.control
set num_threads=1
alter vcmi dc = 0
foreach vd 0 0.2 0.4 0.6 0.8
  alter vpp dc = -$vd/2
  alter vpn dc = $vd/2
  op
  let vod = v(outp) - v(outn)
  let voc = (v(outp) + v(outn))/2
  let sensed = v(xdut.cms) - v(xdut.sr)
  print vod voc sensed
end
.endc}

set corners {tt {tt 27} ss_125 {ss 125} ff_m40 {ff -40} sf {sf 27} fs {fs 27}}
set range [dict create]
dict for {corner place} $corners {
    lassign $place section temp
    set output [checked_run range_$corner [corner_deck [with_control $loop_bench $range_control] $netlist $section $temp]]
    foreach name {vod voc sensed} {
        dict set range $corner $name [series $output $name]
    }
}

test cmfb-range-held "at every corner the outputs are held apart by 0 to 0.8 V within 5 %" -body {
    set problems {}
    dict for {corner values} $range {
        foreach want {0 0.2 0.4 0.6 0.8} got [dict get $values vod] {
            if {$got eq "" || abs($got - $want) > 0.05 * max($want, 0.2)} {
                lappend problems "$corner $got V against $want V"
            }
        }
    }
    set problems
} -result {}

test cmfb-range-sensing "at every corner the sensed common mode follows the output's within 5 mV over 1.6 Vpp" -body {
    set problems {}
    dict for {corner values} $range {
        set voc [dict get $values voc]
        set sensed [dict get $values sensed]
        foreach v $voc s $sensed {
            set error [expr {($s - [lindex $sensed 0]) - ($v - [lindex $voc 0])}]
            if {abs($error) > 0.005} {
                lappend problems [format "%s %.1f mV" $corner [expr {1000 * $error}]]
            }
        }
    }
    set problems
} -result {}

# The cost: the open-loop differential gain with the CMFB against the same OTA whose followers
# see VCM instead of the outputs and whose M9 and M10 are held by an ideal common-mode loop.
set open_control {.control
set num_threads=1
alter vcmi dc = 0
ac dec 20 1 100
let a = (v(outp) - v(outn))/(v(inp) - v(inn))
let am = mag(a)
meas ac a_dc find am at=10
let open_gain_db = 20*log10(a_dc)
print open_gain_db
.endc}
set real_deck [open_loop_deck $loop_bench $open_control]
set ideal_text [read_text $split]
set ideal_text [edit_line $ideal_text {^xfp OUTP } {xfp VCM }]
set ideal_text [edit_line $ideal_text {^xfn OUTN } {xfn VCM }]
write_text [file join $work ideal.spice] $ideal_text
set ideal_deck [edit_line $real_deck {^xdut (.*) rfca_ota$} \
    "xdut \\1 CMC CMG rfca_ota_cm\nBcm CMG 0 V = v(cmc) + 100*((v(outp) + v(outn))/2 - v(vcm))"]
# CMC is a port of rfca_ota_cm, so its node set is named from outside.
set ideal_deck [string map {v(xdut.cmc) v(cmc)} $ideal_deck]
set cost [dict create]
dict for {corner place} $corners {
    lassign $place section temp
    set with [read_figures [checked_run real_$corner [corner_deck $real_deck $netlist $section $temp]]]
    set ideal [read_figures [checked_run ideal_$corner [corner_deck $ideal_deck [file join $work ideal.spice] $section $temp]]]
    dict set cost $corner [expr {[dict get $ideal open_gain_db] - [dict get $with open_gain_db]}]
}

test cmfb-gain-cost "at every corner the CMFB costs at most 1 dB of differential gain" -body {
    set problems {}
    dict for {corner value} $cost {
        if {$value > 1} {
            lappend problems [format "%s %.2f dB" $corner $value]
        }
    }
    set problems
} -result {}

# The common-mode loop at full swing: the CMFB bench with the outputs held 0.8 V apart.
set swing_bench [edit_line $cmfb_bench {^Ep INN CMI OUTP OUTN 0.5$} "Ep INN CMI OUTP OFS 0.5\nVofs OFS OUTN 0.8"]
set swing_bench [edit_line $swing_bench {^En INP CMI OUTN OUTP 0.5$} "En INP CMI OFS OUTP 0.5"]
set swing_bench [string map {"foreach vicm 0 0.35" "foreach vicm 0"} $swing_bench]
# The outputs are left out of the node set, which holds them together: from there, and from a
# start 0.8 V apart, dynamic gmin stepping failed at ss_125 before ngspice found the point.
set swing_bench [string map {"v(outp)=0.91 v(outn)=0.91 " ""} $swing_bench]
set swing [dict create]
dict for {corner place} $corners {
    lassign $place section temp
    set output [checked_run swing_$corner [corner_deck $swing_bench $split $section $temp]]
    dict set swing $corner [dict get [read_figures $output] dc_gain_db]
}

test cmfb-swing-loop "at every corner the common-mode loop keeps 10 dB of gain with the outputs 0.8 V apart" -body {
    set problems {}
    dict for {corner value} $swing {
        if {$value < 10} {
            lappend problems [format "%s %.1f dB" $corner $value]
        }
    }
    set problems
} -result {}

# The figures for the design review, in the test's log.
dict for {corner values} $range {
    puts [format "%-7s output common mode %s V at vd 0 to 0.8 V; gain cost %.3f dB; CM loop %.1f dB at 0.8 V" \
        $corner [join [lmap v [dict get $values voc] {format %.4f $v}] " "] [dict get $cost $corner] \
        [dict get $swing $corner]]
}

cleanupTests
