source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches match match.tcl]
source [file join $root benches match distribution.tcl]
source [file join $root benches match contributions.tcl]

set work [scratch match]
file mkdir $work
set netlist [file join $root build rfca_ota rfca_ota.spice]
set match_bench [read_text [file join $root benches match match_tb.spice]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc point {end vos cm vdd} {
    return "point vicm $end vos_mv $vos gain_db 76 cm_rel_db $cm vdd_rel_db $vdd"
}

# FIGURES OF ONE SAMPLE
test match-figures "the larger offset with its sign, and the least CMRR and PSRR of both ends, in either order" -body {
    set first [::match::figures [::match::parse "[point 0 -2.5 -80 -90]\n[point 0.35 1.5 -70 -95]"]]
    set second [::match::figures [::match::parse "[point 0 1.5 -70 -95]\n[point 0.35 -2.5 -80 -90]"]]
    list [dict get $first vos_mv] [dict get $first cmrr_db] [dict get $first psrr_db] \
        [dict get $second vos_mv] [dict get $second cmrr_db] [dict get $second psrr_db]
} -result {-2.5 70 90 -2.5 70 90}

test match-figures-positive "a positive offset larger than a negative one keeps its sign" -body {
    dict get [::match::figures [::match::parse "[point 0 -1.5 -80 -90]\n[point 0.35 2.5 -70 -95]"]] vos_mv
} -result 2.5

test match-no-points "a run without point lines fails" -body {
    ::match::parse "Note: nothing\n"
} -returnCodes error -result {the run printed no point lines}

test match-garbled "a point line with nan for a number fails" -body {
    ::match::parse [point 0 nan -80 -90]
} -returnCodes error -match glob -result {garbled point line, vos_mv is not a number:*}

test match-missing "a point line without PSRR fails" -body {
    ::match::parse "point vicm 0 vos_mv 1 gain_db 76 cm_rel_db -80"
} -returnCodes error -match glob -result {point line without vdd_rel_db:*}

test match-twice "two points at one input end fail" -body {
    ::match::parse "[point 0 1 -80 -90]\n[point 0 1 -80 -90]"
} -returnCodes error -result {two points at input end 0 V}

test match-bench-no-netlist "the bench fails when its netlist is missing" -body {
    set folder [file join $work none]
    file mkdir $folder
    set failed [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[file join $work none.spice] \
        SIGNOFF_NETLIST=[file join $work none.spice] SIGNOFF_DIR=$folder \
        [info nameofexecutable] [file join $root benches match match.tcl] 2>@1} message]
    list $failed [regexp -line {^match: } $message]
} -result {1 1}

# THE DISTRIBUTION OVER SAMPLES
# A spec folder of our own with one command log a sample, each printing the figure once.
proc spec_folder {name values} {
    set spec [file join $::work $name]
    file delete -force $spec
    set sample 0
    foreach value $values {
        set folder [file join $spec match tt_sample_[incr sample]]
        file mkdir $folder
        write_text [file join $folder command.log] "trim_code = 7\nvos_mv = $value\ncmrr_db = 80\n"
    }
    return $spec
}

test match-sigma-equal "equal samples have no spread" -body {
    set summary [::distribution::summary [::distribution::samples [spec_folder equal [lrepeat 30 1.5]] match vos_mv 30]]
    list [dict get $summary mean] [dict get $summary sigma]
} -result {1.5 0.0}

test match-sigma-orders "unequal samples give the same mean and sigma in either order, and the worst by magnitude" -body {
    set values [concat [lrepeat 15 1.0] [lrepeat 14 -1.0] -3.0]
    set first [::distribution::summary [::distribution::samples [spec_folder first $values] match vos_mv 30]]
    set second [::distribution::summary [::distribution::samples [spec_folder second [lreverse $values]] match vos_mv 30]]
    set mean [expr {-2.0 / 30}]
    set sigma [expr {sqrt((15 * (1 - $mean) ** 2 + 14 * (-1 - $mean) ** 2 + (-3 - $mean) ** 2) / 29)}]
    list [near [dict get $first mean] $mean 1e-12] [near [dict get $first sigma] $sigma 1e-12] \
        [near [dict get $second sigma] $sigma 1e-12] [dict get $first worst] [dict get $first worst_sample] \
        [dict get $second worst_sample]
} -result {1 1 1 -3.0 30 1}

test match-sigma-failed-sample "a sample whose run left no log fails the distribution" -body {
    set spec [spec_folder failed [lrepeat 30 1.0]]
    file delete -force [file join $spec match tt_sample_17]
    ::distribution::samples $spec match vos_mv 30
} -returnCodes error -match glob -result {sample 17 has no log *}

test match-sigma-no-figure "a sample whose log lacks the figure fails" -body {
    set spec [spec_folder no_figure [lrepeat 30 1.0]]
    write_text [file join $spec match tt_sample_9 command.log] "trim_code = 7\nmatch: ngspice failed\n"
    ::distribution::samples $spec match vos_mv 30
} -returnCodes error -result {sample 9 printed no vos_mv}

test match-sigma-garbled "a sample that printed a word fails" -body {
    ::distribution::samples [spec_folder garbled [concat [lrepeat 3 1.0] nan [lrepeat 26 1.0]]] match vos_mv 30
} -returnCodes error -result {sample 4 printed vos_mv = nan, not a number}

test match-sigma-twice "a sample that printed the figure twice fails" -body {
    set spec [spec_folder twice [lrepeat 30 1.0]]
    write_text [file join $spec match tt_sample_2 command.log] "vos_mv = 1.0\nvos_mv = 2.0\n"
    ::distribution::samples $spec match vos_mv 30
} -returnCodes error -result {sample 2 printed vos_mv more than once}

# THE BENCH AT ONE MISMATCH SAMPLE
# Sample 5 (signoff's header of sample 3 with the seed set to 5) has an offset of several mV on the
# schematic, so that a swapped sign shows.
set header [header_of tt_sample_3]
foreach {pattern replacement} {{^\* tt sample 3$} {* tt sample 5} {^\.option seed=3\s*$} {.option seed=5}} {
    set header [edit_line $header $pattern $replacement]
}
write_text [file join $work header.spice] $header
set run [file join $work sample]
file mkdir $run
set status [catch {exec env SIGNOFF_CORNER=tt_sample_5 SIGNOFF_HEADER=[file join $work header.spice] \
    SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$run [info nameofexecutable] [file join $root benches match match.tcl] 2>@1} output]
set figures [read_figures $output]
set code [expr {[dict exists $figures trim_code] ? [dict get $figures trim_code] : -1}]
set points [expr {$status ? {} : [::match::parse [read_text [file join $run match_deck.log]]]}]
set worst_end [lindex [lsort -real -decreasing -index 1 [lmap {end values} $points {list $end [expr {abs([dict get $values vos_mv])}]}]] 0 0]

test match-bench-runs "the bench prints its three figures, its code and its wall time" -body {
    list $status [lsort [dict keys $figures]]
} -result {0 {cmrr_db match_wall_s psrr_db trim_code vos_mv}}

test match-bench-code "the bench ran at a code from the floor up, with its trim pins at that code" -body {
    set ran [read_text [file join $run match_deck.spice]]
    expr {$code >= [calibrate::floor_code tt] && [calibrate::set_code $ran $code] eq $ran}
} -result 1

test match-sample-offset "the sample has an offset of over 1 mV, so that its sign is seen" -body {
    expr {abs([dict get $figures vos_mv]) > 1}
} -result 1

# A deck of the bench's with its control block replaced, at the bench's code, with the sample's
# header and the netlist included as signoff includes them.
proc sample_deck {name text control} {
    set path [file join $::work $name.source.spice]
    write_text $path [with_control $text $control]
    return [::calibrate::bench_deck $path [file join $::work header.spice] $::netlist $::code]
}

# SECOND SIMULATION: THE OFFSET BY A DC SWEEP
# The loop opened: the inputs take INP - INN from a source of their own, swept in 1 uV steps, and
# the offset is the input at which the differential output crosses zero. At over 70 dB of gain the
# outputs leave their range within 0.1 mV of the crossing, and the sweep does not converge across
# the rails, so it spans 50 uV either side of the bench's offset; a bench offset far off leaves
# the crossing outside, and the measure fails. The bench's value must match within 1 % and 10 uV,
# which a factor of 2 or a swapped sign would not.
set sweep_deck [edit_line $match_bench {^Ep INN CMI YP YN 0.5$} "Ep INN CMI VID 0 -0.5"]
set sweep_deck [edit_line $sweep_deck {^En INP CMI YN YP 0.5$} "En INP CMI VID 0 0.5\nVid VID 0 0"]
set centre [expr {$status ? 0 : [dict get $points $worst_end vos_mv] / 1000.0}]
set sweep_control [join [list .control {set num_threads=1} "alter vcmi dc = $worst_end" \
    [format "dc vid %.7f %.7f 1e-6" [expr {$centre - 50e-6}] [expr {$centre + 50e-6}]] \
    {let vod = v(outp) - v(outn)} {meas dc vos_cross when vod=0} \
    {let vos_sweep_mv = 1000*vos_cross} {print vos_sweep_mv} .endc] \n]
set sweep [figures offset_sweep [sample_deck offset_sweep $sweep_deck $sweep_control]]

proc offset_held {bench swept} {
    expr {abs($bench - $swept) <= max(0.01, 0.01 * abs($swept))}
}

test match-offset-sweep "the bench's offset matches the zero crossing of the open loop's DC sweep" -body {
    offset_held [dict get $points $worst_end vos_mv] [dict get $sweep vos_sweep_mv]
} -result 1

test match-offset-catch "the offset check refuses the offset doubled and with its sign swapped" -body {
    set vos [dict get $points $worst_end vos_mv]
    list [offset_held [expr {2 * $vos}] [dict get $sweep vos_sweep_mv]] [offset_held [expr {-$vos}] [dict get $sweep vos_sweep_mv]]
} -result {0 0}

# SECOND SIMULATION: CMRR AND PSRR OF THE OPEN LOOP
# The feedback opened at DC (1 GH from the E sources) and the inputs coupled through 1 F to their
# own sources: one input driven alone, both together and the supply give the three gains at 10 Hz,
# and CMRR and PSRR follow as ratios. Driving INP alone adds half a volt of common mode, which at
# over 60 dB of CMRR moves the differential gain by under 0.01 dB. Each must match the bench within 1 dB at both input ends, which a
# factor of 2 (6 dB) or a ratio read upside down would not.
set open_deck [edit_line $match_bench {^Ep INN CMI YP YN 0.5$} "Ep FN CMI YP YN 0.5\nLn FN INN 1e9\nCn INN ACN 1\nVacn ACN 0 DC 0 AC 0"]
set open_deck [edit_line $open_deck {^En INP CMI YN YP 0.5$} "En FP CMI YN YP 0.5\nLp FP INP 1e9\nCp INP ACP 1\nVacp ACP 0 DC 0 AC 0"]
set open_deck [edit_line $open_deck {^Vpp YP OUTP DC 0 AC 1$} "Vpp YP OUTP DC 0"]
set open_deck [edit_line $open_deck {^Vpn YN OUTN DC 0 AC 1 180$} "Vpn YN OUTN DC 0"]
set open_lines [list .control {set num_threads=1}]
foreach end [dict keys $points] {
    lappend open_lines "alter vcmi dc = $end" \
        {alter @vacp[acmag] = 1} {alter @vacn[acmag] = 0} {alter @vdd[acmag] = 0} \
        {ac lin 1 10 10} {let dm_mag = mag(v(outp) - v(outn))} {set dm_mag = $&dm_mag} \
        {alter @vacn[acmag] = 1} \
        {ac lin 1 10 10} {let cm_mag = mag(v(outp) - v(outn))} {set cm_mag = $&cm_mag} \
        {alter @vacp[acmag] = 0} {alter @vacn[acmag] = 0} {alter @vdd[acmag] = 1} \
        {ac lin 1 10 10} {let dd_mag = mag(v(outp) - v(outn))} {set dd_mag = $&dd_mag} \
        "echo open vicm $end dm \$dm_mag cm \$cm_mag dd \$dd_mag" {destroy all}
}
lappend open_lines .endc
set open_output [checked_run open_loop [sample_deck open_loop $open_deck [join $open_lines \n]]]
set open [dict create]
foreach {- end dm cm dd} [regexp -all -inline -line {^open vicm (\S+) dm (\S+) cm (\S+) dd (\S+)$} $open_output] {
    dict set open $end [dict create cmrr_db [expr {20 * log10($dm / $cm)}] psrr_db [expr {20 * log10($dm / $dd)}]]
}

proc ratio_held {bench open} {
    expr {abs($bench - $open) <= 1}
}

test match-open-loop "CMRR and PSRR match the open loop's within 1 dB at both input ends" -body {
    lmap {end values} $points {
        list [ratio_held [expr {-[dict get $values cm_rel_db]}] [dict get $open $end cmrr_db]] \
            [ratio_held [expr {-[dict get $values vdd_rel_db]}] [dict get $open $end psrr_db]]
    }
} -result {{1 1} {1 1}}

test match-open-loop-catch "the check refuses CMRR and PSRR halved (6 dB) or read upside down" -body {
    lmap {end values} $points {
        set cmrr [expr {-[dict get $values cm_rel_db]}]
        set psrr [expr {-[dict get $values vdd_rel_db]}]
        list [ratio_held [expr {$cmrr - 20 * log10(2)}] [dict get $open $end cmrr_db]] \
            [ratio_held [expr {-$cmrr}] [dict get $open $end cmrr_db]] \
            [ratio_held [expr {$psrr - 20 * log10(2)}] [dict get $open $end psrr_db]] \
            [ratio_held [expr {-$psrr}] [dict get $open $end psrr_db]]
    }
} -result {{0 0 0 0} {0 0 0 0}}

# EACH GROUP'S SHARE OF THE OFFSET
# Made-up runs: an NMOS and a PMOS whose thresholds both print 1 mV higher in the sample, each
# weighing 0.5 mV of offset a mV of delvto. The PMOS's printed threshold is a magnitude, so its
# share counts against its weight.
set made_devices {{x1 nfet_01v8 fold} {x2 pfet_01v8 quad}}
set made_sample [dict create {@m.xdut.x1.msky130_fd_pr__nfet_01v8[vth]} 0.501 {@m.xdut.x2.msky130_fd_pr__pfet_01v8[vth]} 0.951 vos 0]
set made_nominal [dict create {@m.xdut.x1.msky130_fd_pr__nfet_01v8[vth]} 0.500 {@m.xdut.x2.msky130_fd_pr__pfet_01v8[vth]} 0.950]
set made_weights [dict create vos0 0.1 s0 0.6 s1 0.6]

test match-shares-signs "an NMOS share follows its weight and a PMOS share goes against it" -body {
    set shares [::contributions::shares $made_devices $made_sample $made_nominal $made_weights]
    list [near [dict get $shares fold] 0.5 1e-9] [near [dict get $shares quad] -0.5 1e-9]
} -result {1 1}

test match-shares-missing "a device whose threshold the sample run did not print fails" -body {
    ::contributions::shares $made_devices [dict remove $made_sample {@m.xdut.x2.msky130_fd_pr__pfet_01v8[vth]}] \
        $made_nominal $made_weights
} -returnCodes error -result {the run printed no @m.xdut.x2.msky130_fd_pr__pfet_01v8[vth]}

test match-shares-garbled "a run that printed a word for a number fails" -body {
    ::contributions::values "vos = 1.0\ns0 = nan\n"
} -returnCodes error -result {s0 = nan is not a number}

test match-shares-closure "shares 1.04 mV off a 10 mV offset close, 1.06 mV off do not" -body {
    list [::contributions::closed {quad 9.0 fold 2.04} 10.0] \
        [catch {::contributions::closed {quad 9.0 fold 2.06} 10.0} message] $message
} -result {11.04 1 {the groups' shares add up to 11.060 mV against the measured 10.000 mV}}

test match-shares-sample "at the sample, the shares add up to the bench's offset, the quad's the largest" -body {
    set result [::contributions::run [file join $work header.spice] $netlist $code $worst_end [file join $work shares]]
    set shares [dict get $result shares]
    set largest [lindex [lsort -real -decreasing -index 1 [lmap {group share} $shares {list $group [expr {abs($share)}]}]] 0 0]
    list $largest [near [dict get $result measured] [dict get $points $worst_end vos_mv] 0.001]
} -result {quad 1}

cleanupTests
