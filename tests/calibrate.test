source [file join [file dirname [file normalize [info script]]] helpers.tcl]

source [file join $root blocks rfca_ota calibrate.tcl]
source [file join $root blocks rfca_ota sizes.tcl]
set work [scratch calibrate]
file mkdir $work
set netlist [file join $root build rfca_ota rfca_ota.spice]
set fixtures [file join $root tests fixtures calibrate]

# A table of points: one GBW list a input end, the other figures fixed.
proc table_of {args} {
    set table [dict create]
    foreach {end values} $args {
        set code 0
        foreach gbw $values {
            dict set table $code $end [dict create gain_db 70 gbw_mhz $gbw pm_deg 70 idd_ua 200 \
                margin_mv 100 vout_cm_v 0.9]
            incr code
        }
    }
    return $table
}

# The report of a table with the code that the calibration picks from it.
proc report_of {table target floor} {
    set gbw [calibrate::worst $table $calibrate::codes gbw_mhz min]
    return [calibrate::report $table [calibrate::pick $gbw $target $floor]]
}

proc rising_from {start step} {
    return [lmap code $::calibrate::codes {expr {$start + $code * $step}}]
}

# PICKING THE CODE
test calibrate-pick-next "a GBW just under the target at one code picks the next" -body {
    set gbw [rising_from 40 2]
    lset gbw 7 54.99
    lset gbw 8 55.50
    calibrate::pick $gbw 55 5
} -result 8

test calibrate-pick-at-target "a GBW exactly at the target is taken" -body {
    set gbw [rising_from 40 2]
    lset gbw 6 55.0
    calibrate::pick $gbw 55 5
} -result 6

test calibrate-pick-none "no code reaches the target: -1" -body {
    calibrate::pick [rising_from 20 2] 55 5
} -result -1

test calibrate-pick-floor "a code under the tail floor that reaches the target is passed over for the floor code" -body {
    calibrate::pick [rising_from 54 2] 55 5
} -result 5

test calibrate-report-none "with no code reaching the target the report prints -1 and a GBW that fails the row" -body {
    set lines [report_of [table_of 0 [rising_from 20 2] 0.35 [rising_from 20 2]] 55 5]
    set figures [read_figures [join $lines \n]]
    list [dict get $figures trim_code] [expr {[dict get $figures gbw_mhz] < $calibrate::gbw_min_mhz}]
} -result {-1 1}

test calibrate-report-worse-end "the chosen code is the least one whose worse end reaches the target" -body {
    set low [rising_from 40 2]
    set high [lmap value $low {expr {$value + 1.5}}]
    set picks {}
    foreach order [list [list 0 $low 0.35 $high] [list 0 $high 0.35 $low]] {
        lappend picks [dict get [read_figures [join [report_of [table_of {*}$order] 55 5] \n]] trim_code]
    }
    set picks
} -result {8 8}

# WORST OF THE INPUT ENDS
test calibrate-worst-both-orders "the figures at a code are the lower gain, GBW, margin and the higher current, whichever end holds them" -body {
    set results {}
    foreach {first second} {0 0.35 0.35 0} {
        set table [table_of 0 [rising_from 40 2] 0.35 [rising_from 40 2]]
        foreach {name value} {gain_db 65 gbw_mhz 50 pm_deg 61 idd_ua 250 margin_mv 60} {
            dict set table 5 $first $name $value
        }
        foreach {name value} {gain_db 66 gbw_mhz 51 pm_deg 62 idd_ua 240 margin_mv 70} {
            dict set table 5 $second $name $value
        }
        lappend results [calibrate::figures_at $table 5]
    }
    lsort -unique $results
} -result {{dc_gain_db 65 gbw_mhz 50 pm_deg 61 idd_ua 250 vds_margin_mv 60}}

# MONOTONIC
test calibrate-monotonic-rising "a GBW rising at every code at both ends is monotonic" -body {
    calibrate::monotonic [table_of 0 [rising_from 40 2] 0.35 [rising_from 41 2]] $calibrate::codes
} -result 1

test calibrate-monotonic-early "a fall between codes 0 and 1 is not monotonic" -body {
    set gbw [rising_from 40 2]
    lset gbw 1 39.5
    calibrate::monotonic [table_of 0 $gbw 0.35 [rising_from 41 2]] $calibrate::codes
} -result 0

test calibrate-monotonic-late "a fall between codes 14 and 15 is not monotonic" -body {
    set gbw [rising_from 40 2]
    lset gbw 15 67.5
    calibrate::monotonic [table_of 0 [rising_from 41 2] 0.35 $gbw] $calibrate::codes
} -result 0

test calibrate-monotonic-equal "equal neighbours are not strictly rising" -body {
    set gbw [rising_from 40 2]
    lset gbw 9 [lindex $gbw 8]
    calibrate::monotonic [table_of 0 $gbw 0.35 [rising_from 41 2]] $calibrate::codes
} -result 0

# SUCCESSIVE APPROXIMATION
proc lookup {gbw code} {
    incr ::lookups
    return [lindex $gbw $code]
}

test calibrate-search-agrees "the search finds the sweep's code for a target crossed at every code and at none, in at most 4 runs from the floor code" -body {
    set problems {}
    foreach crossing [concat $calibrate::codes 16] {
        set gbw [lmap code $calibrate::codes {expr {$code < $crossing ? 50 + $code * 0.1 : 56 + $code * 0.1}}]
        lassign [calibrate::search [list lookup $gbw] 55 5] code found calls
        set want [calibrate::pick $gbw 55 5]
        if {$code != $want || $calls > 4 || ($code >= 0 && $found != [lindex $gbw $code])} {
            lappend problems "crossing $crossing: code $code in $calls runs against $want"
        }
    }
    set problems
} -result {}

# OUTPUT OF THE BENCH
set good "point code 0 vicm 0 gain_db 70 gbw_mhz 40 pm_deg 70 idd_ua 200 margin_mv 100 vout_cm_v 0.9"

test calibrate-parse "a point line is read into the table" -body {
    calibrate::parse_points "noise\n$good\n"
} -result {0 {0 {gain_db 70 gbw_mhz 40 pm_deg 70 idd_ua 200 margin_mv 100 vout_cm_v 0.9}}}

test calibrate-parse-empty "an output without point lines fails" -body {
    calibrate::parse_points "Error: no such vector f_unity\n"
} -returnCodes error -result {the run printed no point lines}

test calibrate-parse-garbled "a value that is no number fails" -body {
    calibrate::parse_points [string map {"gbw_mhz 40" "gbw_mhz $&end_gbw_mhz"} $good]
} -returnCodes error -match glob -result {garbled point line, gbw_mhz is not a number: *}

test calibrate-parse-short "a point line without a figure fails" -body {
    calibrate::parse_points [string map {" margin_mv 100" ""} $good]
} -returnCodes error -match glob -result {point line without margin_mv: *}

test calibrate-parse-twice "two points of one code and end fail" -body {
    calibrate::parse_points "$good\n$good\n"
} -returnCodes error -result {two points for code 0 at 0 V}

test calibrate-missing-code "a sweep that stops before code 15 fails" -body {
    set table [table_of 0 [lrange [rising_from 40 2] 0 14]]
    calibrate::check_table $table $calibrate::codes
} -returnCodes error -result {the run printed no point for code 15}

test calibrate-missing-end "a code run at one input end only fails" -body {
    set table [table_of 0 [rising_from 40 2] 0.35 [rising_from 40 2]]
    dict unset table 9 0.35
    calibrate::check_table $table $calibrate::codes
} -returnCodes error -result {code 9 was run at input ends {0} V, code 0 at {0 0.35} V}

# THE TYPICAL HEADER
test calibrate-typical-header "every corner's header rewritten for tt is signoff's tt header, apart from its title" -body {
    set want [lrange [split [read_text [file join $fixtures header_tt.spice]] \n] 1 end]
    set problems {}
    foreach corner {tt ss_125 ff_m40 sf fs} {
        set got [calibrate::typical_header [read_text [file join $fixtures header_$corner.spice]]]
        if {[lrange [split $got \n] 1 end] ne $want} {
            lappend problems $corner
        }
    }
    set problems
} -result {}

test calibrate-typical-sample "a mismatch sample's header at tt stays as it is, switch and seed included" -body {
    set text [read_text [file join $fixtures header_tt_sample_3.spice]]
    expr {[lrange [split [calibrate::typical_header $text] \n] 1 end] eq [lrange [split $text \n] 1 end]}
} -result 1

test calibrate-typical-supply "a header at another supply is rewritten to the typical 1.8 V" -body {
    set text [read_text [file join $fixtures header_ss_125.spice]]
    set got [calibrate::typical_header [edit_line $text {^\.param vdd=1\.8\n} ".param vdd=1.62\n"]]
    list [regexp -line -all {^\.param vdd=1\.8$} $got] [regexp -all {1\.62} $got]
} -result {1 0}

test calibrate-typical-no-temp "a header without its temperature fails" -body {
    set text [read_text [file join $fixtures header_ss_125.spice]]
    calibrate::typical_header [edit_line $text {^\.temp 125\n} ""]
} -returnCodes error -result {the header must hold one line like ^\.temp \S+$}

test calibrate-typical-unknown "a header line that is neither kept nor rewritten fails" -body {
    set text [read_text [file join $fixtures header_ss_125.spice]]
    calibrate::typical_header "$text.lib /somewhere/models.lib ss\n"
} -returnCodes error -result {header line not understood: .lib /somewhere/models.lib ss}

test calibrate-typical-corner "the typical corner is the specification's tt corner" -body {
    set text [read_text [file join $root signoff rfca_ota.limits.toml]]
    regexp {\[\[corner\]\]\nname = "tt"\nprocess = "(\w+)"\nvdd = (\S+)\ntemp = (\S+)\n} $text -> process vdd temp
    list [expr {$process eq [dict get $calibrate::typical process]}] \
        [expr {$vdd == [dict get $calibrate::typical vdd]}] [expr {$temp == [dict get $calibrate::typical temp]}]
} -result {1 1 1}

# TARGET AND FLOOR
test calibrate-target "the calibration aims at the GBW target that size.tcl sized the trim for" -body {
    expr {abs([calibrate::target_mhz] - [dict get $plan target_mhz]) < 0.005}
} -result 1

test calibrate-floor "each corner takes the floor code that sizes.tcl states for it, a sample its corner's" -body {
    set floors [dict get $plan floor_codes]
    list [expr {[lmap corner {tt ss_125 ff_m40 sf fs} {calibrate::floor_code $corner}] eq
        [lmap corner {tt ss_125 ff_m40 sf fs} {dict get $floors $corner}]}] \
        [expr {[calibrate::floor_code tt_sample_12] == [dict get $floors tt]}]
} -result {1 1}

test calibrate-floor-crossing "a corner that sizes.tcl does not state takes the greatest floor code" -body {
    expr {[calibrate::floor_code ss_27_low] == [tcl::mathfunc::max {*}[dict values [dict get $plan floor_codes]]]}
} -result 1

# The plan read from a copy of sizes.tcl with its floor codes changed.
proc floor_with {floors corner} {
    set copy [file join $::work sizes_copy]
    file mkdir $copy
    set text [read_text [file join $::root blocks rfca_ota sizes.tcl]]
    regsub {floor_codes \{[^\}]*\}} $text "floor_codes {$floors}" text
    write_text [file join $copy sizes.tcl] $text
    set saved $::calibrate::here
    set ::calibrate::here $copy
    set code [catch {calibrate::floor_code $corner} result]
    set ::calibrate::here $saved
    return -code $code $result
}

test calibrate-floor-order "the greatest floor is found with unequal codes in both orders" -body {
    list [floor_with {tt 6 ss_125 9} ss_27_low] [floor_with {tt 9 ss_125 6} ss_27_low]
} -result {9 9}

test calibrate-floor-garbled "a floor code that is no code fails" -body {
    floor_with {tt 6 ss_125 x} tt
} -returnCodes error -result {sizes.tcl: floor code 'x' of ss_125 is no code}

test calibrate-floor-missing "a plan without floor codes fails" -body {
    floor_with {} tt
} -returnCodes error -result {sizes.tcl states no floor_codes}

test calibrate-corner-unset "a bench run without SIGNOFF_CORNER fails" -body {
    set saved [array get ::env SIGNOFF_CORNER]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    set code [catch {calibrate::corner} result]
    array set ::env $saved
    list $code $result
} -result {1 {SIGNOFF_CORNER is not set}}

test calibrate-deck-codes "the bench without its line of codes fails" -body {
    set path [file join $work no_codes.spice]
    write_text $path [edit_line [read_text $calibrate::bench] {^set codes = .*$} ""]
    set saved $calibrate::bench
    set calibrate::bench $path
    catch {calibrate::deck header.spice netlist.spice 8} message
    set calibrate::bench $saved
    set message
} -match glob -result {* has 0 lines 'set codes = ( ... )', not one}

test calibrate-set-code "code 11 puts TRIM0, TRIM1 and TRIM3 at VDD and TRIM2 at 0 V" -body {
    set text [calibrate::set_code [read_text $calibrate::bench] 11]
    lmap pin {0 1 2 3} {regexp -line "^Vt$pin TRIM$pin 0 (\\S+)\$" $text -> value; set value}
} -result {{{vdd}} {{vdd}} 0 {{vdd}}}

test calibrate-set-code-missing "a deck without the source of TRIM2 fails" -body {
    calibrate::set_code [edit_line [read_text $calibrate::bench] {^Vt2 .*$} ""] 3
} -returnCodes error -result {the deck has 0 sources 'Vt2 TRIM2 0 ...', not one}

# THE BENCH AT FF_M40
# One run of the command as signoff makes it, away from tt, so the typical reference is searched.
write_text [file join $work header_ff_m40.spice] [header_of ff_m40]
set run [file join $work ff_m40]
file mkdir $run
set status [catch {exec env SIGNOFF_CORNER=ff_m40 SIGNOFF_HEADER=[file join $work header_ff_m40.spice] SIGNOFF_NETLIST=$netlist \
    SIGNOFF_DIR=$run [info nameofexecutable] [file join $root blocks rfca_ota calibrate.tcl] 2>@1} output]
set figures [read_figures $output]
set sweep [calibrate::parse_points [read_text [file join $run loop_sweep.log]]]

test calibrate-run "the bench at ff_m40 prints every figure of its rows" -body {
    list $status [lmap name {trim_code gbw_mhz dc_gain_db pm_deg gbw_monotonic gbw_spread_pct idd_ua idd_mid_ua vds_margin_mv} {
        dict exists $figures $name}]
} -result {0 {1 1 1 1 1 1 1 1 1}}

test calibrate-run-code "at ff_m40 the code is the floor code or the least reaching the target" -body {
    set code [dict get $figures trim_code]
    set gbw [calibrate::worst $sweep $calibrate::codes gbw_mhz min]
    expr {$code == [calibrate::pick $gbw [calibrate::target_mhz] [calibrate::floor_code ff_m40]] && $code >= 0}
} -result 1

# Each code adds one trim unit to both halves of the tail, a 2 x 8.75 uA step in VDD current.
test calibrate-run-weights "each code step adds two trim units to the supply current at both ends, within 15 %" -body {
    set step [expr {2 * [dict get $plan unit_ua]}]
    set problems {}
    foreach end [calibrate::check_table $sweep $calibrate::codes] {
        foreach code [lrange $calibrate::codes 1 end] {
            set rise [expr {[dict get $sweep $code $end idd_ua] - [dict get $sweep [expr {$code - 1}] $end idd_ua]}]
            if {abs($rise / $step - 1) > 0.15} {
                lappend problems "code $code at $end V: [format %.1f $rise] uA"
            }
        }
    }
    set problems
} -result {}

# SECOND SIMULATION: THE CHOSEN CODE ALONE
# The bench opened for an AC run at ff_m40, its trim pins at the chosen code.
set code [dict get $figures trim_code]
set open_bench [calibrate::set_code [read_text $calibrate::bench] $code]
set open_control {.control
set num_threads=1
foreach vicm 0 0.35
  alter vcmi dc = $vicm
  ac dec 40 1 1g
  let a = (v(outp) - v(outn))/(v(inp) - v(inn))
  let am = mag(a)
  meas ac f_u when am=1 fall=1
  let open_gbw_mhz = f_u/1e6
  print open_gbw_mhz
end
.endc}
set lines [split [open_loop_deck $open_bench $open_control] \n]
set open_deck [join [list [lindex $lines 0] ".include [file join $work header_ff_m40.spice]" \
    ".include $netlist" {*}[lrange $lines 1 end]] \n]
cd $work
set open_output [checked_run open_ff_m40 $open_deck]
puts [format "ff_m40, code %d: bench %.2f MHz; open loop %s MHz" $code [dict get $figures gbw_mhz] \
    [join [series $open_output open_gbw_mhz] " and "]]

test calibrate-open-gbw "at ff_m40 the GBW printed at the chosen code is the open loop's at that code alone, worse end, within 2 %" -body {
    within [dict get $figures gbw_mhz] [tcl::mathfunc::min {*}[series $open_output open_gbw_mhz]] 0.02
} -result 1

# The search's typical code must be the least one: the code below it misses the target at tt.
test calibrate-run-typical "the typical reference is the least code from the floor that reaches the target at tt" -body {
    regexp {typical reference: code (\d+) at (\S+) MHz} $output -> typical gbw
    set header [file join $run typical_header.spice]
    set floor [calibrate::floor_code tt]
    set below [expr {$typical > $floor ? [calibrate::gbw_at $run $header $netlist [expr {$typical - 1}]] : 0}]
    list [expr {$gbw >= [calibrate::target_mhz]}] [expr {$below < [calibrate::target_mhz]}]
} -result {1 1}

# The reference again, with signoff's own tt header in place of the rewritten one.
test calibrate-run-typical-header "the typical GBW is the one that signoff's tt header gives at the same code, within 0.1 %" -body {
    regexp {typical reference: code (\d+) at (\S+) MHz} $output -> typical gbw
    set header [file join $work header_tt.spice]
    write_text $header [header_of tt]
    set folder [file join $work signoff_tt]
    file mkdir $folder
    within [calibrate::gbw_at $folder $header $netlist $typical] $gbw 0.001
} -result 1

test calibrate-run-spread "the spread printed is the ratio of the chosen GBW to the typical one" -body {
    regexp {typical reference: code \d+ at (\S+) MHz} $output -> gbw
    within [dict get $figures gbw_spread_pct] [expr {100 * abs([dict get $figures gbw_mhz] / $gbw - 1)}] 1e-6
} -result 1

# A MISSING OR GARBLED INPUT
test calibrate-no-netlist "the bench on a netlist without rfca_ota exits non-zero and says why" -body {
    write_text [file join $work empty.spice] "* no cell\n"
    set folder [file join $work empty]
    file mkdir $folder
    set code [catch {exec env SIGNOFF_CORNER=ff_m40 SIGNOFF_HEADER=[file join $work header_ff_m40.spice] \
        SIGNOFF_NETLIST=[file join $work empty.spice] SIGNOFF_DIR=$folder \
        [info nameofexecutable] [file join $root blocks rfca_ota calibrate.tcl] 2>@1} message]
    list $code [string match "*calibrate: the netlist holds no subcircuit rfca_ota*" $message]
} -result {1 1}

test calibrate-no-header "the bench without SIGNOFF_HEADER exits non-zero and says why" -body {
    set code [catch {exec env -u SIGNOFF_HEADER SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$work \
        [info nameofexecutable] [file join $root blocks rfca_ota calibrate.tcl] 2>@1} message]
    list $code [string match "calibrate: SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

cleanupTests
