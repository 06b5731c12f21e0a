source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches noise noise.tcl]

set work [scratch noise]
file mkdir $work
set netlist [file join $root build rfca_ota rfca_ota.spice]
set noise_bench [read_text [file join $root benches noise noise_tb.spice]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# GROUPS BY NETS
test noise-groups "each kind of device goes to its group by its nets" -body {
    lmap device {
        {pfet_01v8 X INP T} {pfet_01v8 T INN AA} {nfet_01v8 A A VSS} {nfet_01v8 VSS AA X}
        {nfet_01v8 OUTN VCN X} {pfet_01v8 CP VCP OUTP} {pfet_01v8 CN CMC VDD} {pfet_01v8 CMC CMC VDD}
        {nfet_01v8 CMC A VSS} {nfet_01v8 EC AA VSS} {pfet_01v8_lvt VSS OUTP SP} {res_xhigh_po_0p35 SP VSS CMS}
        {pfet_01v8 CMR VCP CMC} {pfet_01v8 T IBIAS VDD} {nfet_01v8 VCN VCN VSS} {pfet_01v8 T T T}
    } {
        lassign $device model drain gate source
        ::noise::group_of $model $drain $gate $source
    }
} -result {quad quad fold fold cascode cascode source cmfb cmfb cmfb cmfb cmfb cmfb bias bias bias}

test noise-owner "a noise source belongs to the longest device path it starts with" -body {
    set devices [dict create xa quad xa.x1 fold xa1 bias]
    list [::noise::owner xa.x1.msky130_fd_pr__nfet_01v8 $devices] [::noise::owner xa1.msky130_fd_pr__nfet_01v8 $devices] \
        [::noise::owner xa.x2.msky130_fd_pr__nfet_01v8 $devices] [::noise::owner xb.msky130_fd_pr__nfet_01v8 $devices]
} -result {xa.x1 xa1 xa {}}

# SHARES OF OUR OWN
# A shares block for devices given as path -> {total thermal}, with the output and input
# densities given.
set devices [dict create x1 quad x2 fold x3 source]
proc block {end inoise onoise parts {frequency 1e6}} {
    set lines [list "begin shares vicm $end" "frequency = $frequency" "inoise_spectrum = $inoise"]
    dict for {path values} $parts {
        lassign $values total thermal
        lappend lines "onoise.m.xdut.$path.msky130_fd_pr__nfet_01v8 = $total" \
            "onoise.m.xdut.$path.msky130_fd_pr__nfet_01v8.id = $thermal" \
            "onoise.m.xdut.$path.msky130_fd_pr__nfet_01v8.1overf = [expr {sqrt($total ** 2 - $thermal ** 2)}]"
    }
    lappend lines "onoise_spectrum = $onoise" "end shares vicm $end"
    return [join $lines \n]
}

test noise-shares "the groups' densities, referred to the input, and their shares of the power" -body {
    set figures [::noise::end_figures [dict get [::noise::parse_shares \
        [block 0 2e-8 1e-8 {x1 {6e-9 3e-9} x2 {8e-9 1e-9}}] $devices] 0] $devices]
    list [near [dict get $figures vn_1mhz_nv] 20 1e-9] [near [dict get $figures vn_quad_nv] 12 1e-9] \
        [near [dict get $figures vn_fold_nv] 16 1e-9] [near [dict get $figures share_quad_pct] 36 1e-9] \
        [near [dict get $figures share_fold_pct] 64 1e-9] [near [dict get $figures vn_quad_thermal_nv] 6 1e-9] \
        [near [dict get $figures share_fold_flicker_pct] 63 1e-9] [dict get $figures share_source_pct]
} -result {1 1 1 1 1 1 1 0.0}

test noise-sum-short "devices that add up to 1.1 % under the total fail" -body {
    ::noise::end_figures [dict get [::noise::parse_shares \
        [block 0 2e-8 [expr {1e-8 / sqrt(1 - 0.011)}] {x1 {6e-9 3e-9} x2 {8e-9 1e-9}}] $devices] 0] $devices
} -returnCodes error -match glob -result {the devices' noise adds up to *}

test noise-sum-held "devices that add up to 0.9 % under the total pass" -body {
    set figures [::noise::end_figures [dict get [::noise::parse_shares \
        [block 0 2e-8 [expr {1e-8 / sqrt(1 - 0.009)}] {x1 {6e-9 3e-9} x2 {8e-9 1e-9}}] $devices] 0] $devices]
    dict exists $figures vn_1mhz_nv
} -result 1

test noise-worst-end "the greater density of both input ends, in either order" -body {
    set low [block 0 2e-8 1e-8 {x1 {6e-9 3e-9} x2 {8e-9 1e-9}}]
    set high [block 0.35 3e-8 1e-8 {x1 {6e-9 3e-9} x2 {8e-9 1e-9}}]
    set band "band vicm 0 vn_int_v 2e-4\nband vicm 0.35 vn_int_v 1e-4"
    list [lindex [::noise::figures "$low\n$high\n$band" $devices] 0] \
        [lindex [::noise::figures "$high\n$low\n$band" $devices] 0] \
        [near [dict get [lindex [::noise::figures "$high\n$low\n$band" $devices] 1] vn_int_uv] 200 1e-9]
} -result {0.35 0.35 1}

test noise-garbled "a shares line that is not a name and a number fails" -body {
    ::noise::parse_shares [string map {"inoise_spectrum = 2e-8" "inoise_spectrum = nan"} \
        [block 0 2e-8 1e-8 {x1 {6e-9 3e-9}}]] $devices
} -returnCodes error -result {shares line not understood: inoise_spectrum = nan}

test noise-unknown-source "a noise source of an unknown kind fails" -body {
    ::noise::parse_shares [string map {"onoise_spectrum" "onoise.d.xdut.x1.d0 = 1e-9\nonoise_spectrum"} \
        [block 0 2e-8 1e-8 {x1 {6e-9 3e-9}}]] $devices
} -returnCodes error -result {noise source not understood: onoise.d.xdut.x1.d0 = 1e-9}

test noise-no-owner "a noise source of no device of the block fails" -body {
    ::noise::parse_shares [block 0 2e-8 1e-8 {x9 {6e-9 3e-9}}] $devices
} -returnCodes error -match glob -result {no device of the block owns the noise source: onoise.m.xdut.x9.*}

test noise-no-total "a device with parts but no total fails" -body {
    set text [join [lmap line [split [block 0 2e-8 1e-8 {x1 {6e-9 3e-9} x2 {8e-9 1e-9}}] \n] {
        expr {[string match "*x2.msky130_fd_pr__nfet_01v8 = *" $line] ? [continue] : $line}}] \n]
    ::noise::end_figures [dict get [::noise::parse_shares $text $devices] 0] $devices
} -returnCodes error -match glob -result {noise source x2 has parts but no total}

test noise-frequency "a shares block at another frequency fails" -body {
    ::noise::parse_shares [block 0 2e-8 1e-8 {x1 {6e-9 3e-9}} 1.1e6] $devices
} -returnCodes error -result {shares block of input end 0 at 1.1e6 Hz}

test noise-not-closed "a shares block that is not closed fails" -body {
    ::noise::parse_shares [join [lrange [split [block 0 2e-8 1e-8 {x1 {6e-9 3e-9}}] \n] 0 end-1] \n] $devices
} -returnCodes error -result {shares block of input end 0 is not closed}

test noise-no-block "a run without a shares block fails" -body {
    ::noise::parse_shares "band vicm 0 vn_int_v 2e-4" $devices
} -returnCodes error -result {the run printed no shares block}

test noise-no-output "a block without its output density fails" -body {
    ::noise::parse_shares [join [lmap line [split [block 0 2e-8 1e-8 {x1 {6e-9 3e-9}}] \n] {
        expr {[string match onoise_spectrum* $line] ? [continue] : $line}}] \n] $devices
} -returnCodes error -result {shares block of input end 0 without its onoise}

test noise-band-garbled "a garbled band line fails" -body {
    ::noise::parse_band "band vicm 0 vn_int_v"
} -returnCodes error -result {garbled band line: band vicm 0 vn_int_v}

test noise-band-missing "a run whose band lines miss an input end fails" -body {
    ::noise::figures "[block 0 2e-8 1e-8 {x1 {6e-9 3e-9}}]\n[block 0.35 2e-8 1e-8 {x1 {6e-9 3e-9}}]\nband vicm 0 vn_int_v 2e-4" $devices
} -returnCodes error -match glob -result {input ends of the shares * and of the band * differ}

test noise-bench-no-netlist "the bench fails when its netlist is missing" -body {
    set folder [file join $work none]
    file mkdir $folder
    set failed [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[file join $work none.spice] \
        SIGNOFF_NETLIST=[file join $work none.spice] SIGNOFF_DIR=$folder \
        [info nameofexecutable] [file join $root benches noise noise.tcl] 2>@1} message]
    list $failed [regexp -line {^noise: } $message]
} -result {1 1}

# THE BENCH AT TT
write_text [file join $work header.spice] [header_of tt]
set run [file join $work tt]
file mkdir $run
set status [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[file join $work header.spice] \
    SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$run [info nameofexecutable] [file join $root benches noise noise.tcl] 2>@1} output]
set figures [read_figures $output]
set code [expr {[dict exists $figures trim_code] ? [dict get $figures trim_code] : -1}]
regexp -line {^groups at 1 MHz at input end (\S+) V$} $output -> worst_end

test noise-bench-runs "the bench prints its figures, the groups, its code and its wall time" -body {
    list $status [lsort [dict keys $figures]]
} -result {0 {noise_wall_s share_bias_pct share_cascode_pct share_cmfb_pct share_fold_flicker_pct share_fold_pct share_quad_pct share_source_pct trim_code vn_1mhz_nv vn_bias_nv vn_cascode_nv vn_cmfb_nv vn_fold_nv vn_int_uv vn_quad_nv vn_quad_thermal_nv vn_source_nv}}

test noise-bench-code "the bench ran at a code from the floor up, with its trim pins at that code" -body {
    set ran [read_text [file join $run noise_deck.spice]]
    expr {$code >= [calibrate::floor_code tt] && [calibrate::set_code $ran $code] eq $ran}
} -result 1

# HAND CHECK: THE TOTAL AGAINST THE GROUPS
test noise-groups-add-up "the groups' densities add up in power to the density at 1 MHz within 1 %" -body {
    set sum 0.0
    foreach group $::noise::groups {
        set sum [expr {$sum + [dict get $figures vn_${group}_nv] ** 2}]
    }
    near [expr {$sum / [dict get $figures vn_1mhz_nv] ** 2}] 1 0.01
} -result 1

# HAND CHECK: THE INPUT QUAD'S CHANNEL NOISE
# Each quad device adds 4kT gamma gm of drain current noise. M1 and M2 reach the folding nodes
# directly and M1a and M2a through the recycling mirror's ratio k, so with a differential input
# split half to each side the quad's input-referred density is
#     vn^2 = 4kT gamma sum(w^2 gm) / (sum(w gm) / 2)^2,  w = 1 or k,
# which is 2 * 4kT gamma / gm * (1 + k^2) / (1 + k)^2 for four equal devices. gamma is taken as 1;
# the schematic at tt gave 1.07 of this in power before the 2 um VCN diode and 0.99 with it (runs of
# 2026-12-26), and the check holds it between 0.7 and 1.43, which a factor of 2 either way leaves.
proc quad_hand_v2 {gms weights temperature_c} {
    set kt4 [expr {4 * 1.380649e-23 * ($temperature_c + 273.15)}]
    set power 0.0
    set signal 0.0
    foreach gm $gms weight $weights {
        set power [expr {$power + $weight ** 2 * $gm}]
        set signal [expr {$signal + $weight * $gm}]
    }
    expr {$kt4 * $power / ($signal / 2) ** 2}
}

proc quad_held {measured_nv hand_v2} {
    set ratio [expr {($measured_nv * 1e-9) ** 2 / $hand_v2}]
    expr {$ratio >= 0.7 && $ratio <= 1.43}
}

set quad {}
foreach device [::calibrate::devices [read_text $netlist] rfca_ota] {
    lassign $device path model drain gate source
    if {[::noise::group_of $model [::calibrate::net_of $drain] [::calibrate::net_of $gate] [::calibrate::net_of $source]] eq "quad"} {
        lappend quad $path [::calibrate::net_of $drain] [::calibrate::net_of $source]
    }
}
set sizes [interp create]
$sizes eval [list source [file join $root blocks rfca_ota sizes.tcl]]
set mirror_k [expr {[dict get [$sizes eval {set sizes}] M3 W] / [dict get [$sizes eval {set sizes}] M3a W]}]
interp delete $sizes
set op_control [join [list .control {set num_threads=1} "alter vcmi dc = $worst_end" op \
    {*}[lmap {path drain source} $quad {string cat "print @m.xdut.$path.msky130_fd_pr__pfet_01v8\[gm\]"}] .endc] \n]
set op_output [checked_run quad_gm [corner_deck [with_control [calibrate::set_code $noise_bench $code] $op_control] $netlist tt 27]]
set gms [lmap {- value} [regexp -all -inline -line {^@m\.xdut\.\S+\[gm\] = (\S+)$} $op_output] {set value}]
set weights [lmap {path drain source} $quad {expr {$drain in {A AA} || $source in {A AA} ? $mirror_k : 1}}]

test noise-quad-devices "the quad has 16 fingers, half of them on the mirror's diodes" -body {
    list [llength $gms] [llength [lmap weight $weights {expr {$weight == 1 ? [continue] : 1}}]] [format %.3f $mirror_k]
} -result {16 8 3.000}

test noise-quad-hand "the quad's channel noise lies within 0.7 to 1.43 of 4kT gm in power" -body {
    quad_held [dict get $figures vn_quad_thermal_nv] [quad_hand_v2 $gms $weights 27]
} -result 1

test noise-quad-catch "the quad check refuses the density doubled or halved in power" -body {
    set hand [quad_hand_v2 $gms $weights 27]
    set measured [dict get $figures vn_quad_thermal_nv]
    list [quad_held [expr {$measured * sqrt(2)}] $hand] [quad_held [expr {$measured / sqrt(2)}] $hand]
} -result {0 0}

# SECOND SIMULATION: THE LOOP OPENED
# With the feedback opened at DC (1 GH from the E sources, the input source coupled through 1 F),
# the same input-referred density must come out within 5 %; the output density of the open loop
# is tens of times larger, so a run that read the output for the input would be caught.
set open_deck [edit_line $noise_bench {^Ep INN DN YP YN 0.5$} "Ep FN CMI YP YN 0.5\nLn FN INN 1e9\nCn INN ACN 1"]
set open_deck [edit_line $open_deck {^En INP DP YN YP 0.5$} "En FP CMI YN YP 0.5\nLp FP INP 1e9\nCp INP ACP 1"]
set open_deck [edit_line $open_deck {^Edn DN CMI DIN 0 -0.5$} "Edn ACN 0 DIN 0 -0.5"]
set open_deck [edit_line $open_deck {^Edp DP CMI DIN 0 0.5$} "Edp ACP 0 DIN 0 0.5"]
set open_control [join [list .control {set num_threads=1} "alter vcmi dc = $worst_end" \
    {noise v(outp,outn) vid lin 1 1meg 1meg} {print inoise_spectrum onoise_spectrum} .endc] \n]
set open [figures open_loop [corner_deck [with_control [calibrate::set_code $open_deck $code] $open_control] $netlist tt 27]]

test noise-open-loop "the open loop gives the bench's input density at 1 MHz within 5 %" -body {
    near [expr {1e9 * [dict get $open inoise_spectrum] / [dict get $figures vn_1mhz_nv]}] 1 0.05
} -result 1

test noise-open-loop-sense "the open loop's output density is over ten times its input density" -body {
    expr {[dict get $open onoise_spectrum] / [dict get $open inoise_spectrum] > 10}
} -result 1

cleanupTests
