source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches slew slew.tcl]

set work [scratch slew]
file mkdir $work
set netlist [file join $root build rfca_ota rfca_ota.spice]
set slew_bench [read_text [file join $root benches slew slew_tb.spice]]

# THE BENCH AT TT
# One run of the command as signoff makes it.
write_text [file join $work header.spice] [header_of tt]
set run [file join $work tt]
file mkdir $run
set status [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_HEADER=[file join $work header.spice] \
    SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$run [info nameofexecutable] [file join $root benches slew slew.tcl] 2>@1} output]
set figures [read_figures $output]
set code [expr {[dict exists $figures trim_code] ? [dict get $figures trim_code] : -1}]

test slew-bench-runs "the bench prints its row's figures, the extra ones, the SR- bounds and its wall time" -body {
    list $status [lmap name {trim_code sr_pos_vus sr_neg_vus sr_min_vus sr_ratio cm_excursion_mv peak_vus own_vus
        settle_ns vd_settle_ns sr_neg_low_vus sr_neg_high_vus slew_wall_s} {dict exists $figures $name}]
} -result {0 {1 1 1 1 1 1 1 1 1 1 1 1 1}}

test slew-bench-code "the bench ran at a code from the floor up, with its trim pins at that code" -body {
    set ran [read_text [file join $run slew_deck.spice]]
    expr {$code >= [calibrate::floor_code tt] && [calibrate::set_code $ran $code] eq $ran}
} -result 1

test slew-bench-no-netlist "the bench fails when its netlist is missing" -body {
    set folder [file join $work none]
    file mkdir $folder
    set failed [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_HEADER=[file join $work header.spice] \
        SIGNOFF_NETLIST=[file join $work none.spice] SIGNOFF_DIR=$folder \
        [info nameofexecutable] [file join $root benches slew slew.tcl] 2>@1} message]
    list $failed [regexp -line {^slew: } $message]
} -result {1 1}

# SECOND SIMULATION: THE CURRENT AND THE CAPACITANCE
# I_D8 of the operating point before the rising edge, in the same netlist at the same code, and
# the output's own capacitance from an AC run with both outputs held and CL left out.
proc fingers_of {netlist cell letter} {
    lmap line [::delta::check::subckt_lines $netlist $cell] {
        set name [lindex $line 0]
        expr {[regexp "^X${letter}\\d+$" $name] ? [string tolower $name] : [continue]}
    }
}
set terms [lmap finger [fingers_of $netlist rfca_pcas B] {string cat "@m.xdut.xpcas.$finger.msky130_fd_pr__pfet_01v8\[id\]"}]

set op_control [join [list .control {set num_threads=1} "alter vcmi dc = 0" op \
    "let id8_ua = 1e6*abs([join $terms +])" {print id8_ua} .endc] \n]
set op_deck [with_control [calibrate::set_code $slew_bench $code] $op_control]
set id8 [dict get [figures id8 [corner_deck $op_deck $netlist tt 27]] id8_ua]

set cap_deck [join [list "* rfca_ota output capacitance" \
    "xdut INP INN OUTP OUTN VCM IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS rfca_ota" \
    "Vdd VDD 0 1.8" "Vss VSS 0 0" "Vcm VCM 0 0.9" "Ib IBIAS 0 10u" "Vinp INP 0 0" "Vinn INN 0 0" \
    {*}[lmap bit {0 1 2 3} {string cat "Vt$bit TRIM$bit 0 " [expr {($code >> $bit) & 1 ? 1.8 : 0}]}] \
    "Voutp OUTP 0 DC 0.9 AC 1" "Voutn OUTN 0 DC 0.9" \
    .control {set num_threads=1} {ac lin 1 100meg 100meg} \
    {let cout_ff = 1e15*abs(imag(i(voutp)))/(2*pi*100e6)} {print cout_ff} .endc .end] \n]
set cout [dict get [figures cout [corner_deck $cap_deck $netlist tt 27]] cout_ff]
set expected [expr {$id8 * 1e-6 / (2e-12 + $cout * 1e-15) / 1e6}]

# The rising edge at the 0 V input end, and the rising output's slope over the first 3 ns.
set rows [::slew::read_wrdata [file join $run slew_0] {v(outp) v(outn)}]
lassign [::slewbench::edges $rows 0.9] rising falling
lassign [lindex [::slewbench::spans $rows] 0] edge_start - from to
set start [::slew::start_vus $rows $edge_start $from $to outp 3]
set start_falling [::slew::start_vus $rows $edge_start $from $to outn 3]
puts [format "tt, code %d: I_D8 %.2f uA, C_out %.1f fF, I_D8 / (CL + C_out) %.2f V/us; start %.2f V/us,\
    window %.2f V/us, peak %.2f V/us; SR- %.2f V/us between %.2f and %.2f V/us" $code $id8 $cout $expected \
    $start [dict get $rising rise_vus] [dict get $rising outp peak_vus] [dict get $figures sr_neg_vus] \
    [dict get $figures sr_neg_low_vus] [dict get $figures sr_neg_high_vus]]

# HAND CHECK
test slew-hand-check "at tt the rising output's first 3 ns slope is I_D8 / (CL + C_out) within 10 %" -body {
    ::slew::hand_problems $start $expected 0.10
} -result {}

test slew-hand-swapped "the falling output's first slope in its place fails the hand check" -body {
    llength [::slew::hand_problems [expr {abs($start_falling)}] $expected 0.10]
} -result 1

test slew-hand-doubled "twice the current fails the hand check" -body {
    llength [::slew::hand_problems $start [expr {2 * $expected}] 0.10]
} -result 1

test slew-window-between "the row's window slope lies between the first slope and the peak" -body {
    set window [dict get $rising rise_vus]
    set peak [dict get $rising outp peak_vus]
    expr {$window >= min($start, $peak) && $window <= max($start, $peak)}
} -result 1

test slew-edges-unswapped "the rising edge's rising output is OUTP, and the falling edge's OUTN" -body {
    list [dict get $rising rising] [dict get $falling rising]
} -result {outp outn}

cleanupTests
