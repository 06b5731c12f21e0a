source [file join [file dirname [file normalize [info script]]] helpers.tcl]

source [file join $root blocks rfca_ota size.tcl]
source [file join $root blocks rfca_ota sizes.tcl]
set work [scratch size]
file mkdir $work
set rho [dict get $plan rho]
set ::size::floor_codes [dict get $plan floor_codes]
set codes [dict get $plan codes]
set result [::size::evaluate $design $rho $codes [dict get $::size::targets vcm_in_low]]
set checks [::size::checks $design $result]

proc value_of {name} {
    foreach check $::checks {
        if {[lindex $check 0] eq $name} {
            return [lindex $check 1]
        }
    }
    error "no check $name"
}

# THE COMMITTED SIZES
test size-committed-met "the committed design meets every budget of the plan" -body {
    ::size::failed $checks
} -result {}

test size-committed-predictions "sizes.tcl holds what the script predicts for its design" -body {
    set problems {}
    dict for {corner entry} $result {
        foreach {key figure} {code code gbw_mhz gbw_mhz gain_db gain_db pm_deg pm_deg} {
            set now [expr {$key eq "code" ? [dict get $entry code] : [dict get $entry small $figure]}]
            set written [dict get $predicted $corner $key]
            if {abs($now - $written) > 0.01} {
                lappend problems "$corner $key $now against $written"
            }
        }
    }
    set problems
} -result {}

# BUDGETS JUST PAST THEIR LIMITS
# Each case changes one figure of the committed result and expects the one check to fail.
proc checks_with {path value} {
    set changed $::result
    dict set changed {*}$path $value
    return [::size::failed [::size::checks $::design $changed]]
}

test size-budget-idd "a mid-code current of 300.1 uA fails" -body {
    set changed [dict replace $design fixed_ua [expr {[dict get $design fixed_ua] + (300.1 - [::size::idd_ua $design 8]) / 2}]]
    list [format %.1f [::size::idd_ua $changed 8]] \
        [lmap failure [::size::failed [::size::checks $changed $result]] {lindex $failure 0}]
} -result {300.1 idd_mid_ua}

test size-budget-floor "a chosen code whose tail lies under the floor at one corner fails" -body {
    set entry [dict get $result ff_m40]
    set small [dict get $entry small]
    set load [expr {2e-12 + [dict get $small cout_f] + [dict get $small cin_f]}]
    lmap failure [checks_with {ff_m40 point i11_ua} [expr {[::size::floor_ua $load] - 0.01}]] {lindex $failure 0}
} -result tail_above_floor_ua

test size-budget-pm "a predicted phase margin of 64.9 degrees fails" -body {
    lmap failure [checks_with {sf small pm_deg} 64.9] {lindex $failure 0}
} -result pm_deg

test size-budget-bias "a bias-cell margin of 79 mV fails, on either side" -body {
    list [lmap failure [checks_with {tt top margins M3} 0.079] {lindex $failure 0}] \
        [lmap failure [checks_with {fs top margins M9} 0.079] {lindex $failure 0}]
} -result {bias_n_margin_mv bias_p_margin_mv}

test size-budget-code "code 14 needed at ss_125 fails" -body {
    lmap failure [checks_with {ss_125 code} 14] {lindex $failure 0}
} -result code_ss_125

test size-budget-gain "65.9 dB at ss_125 and code 15 fails" -body {
    lmap failure [checks_with {ss_125 small_top gain_db} 65.9] {lindex $failure 0}
} -result gain_db

test size-budget-at-limits "figures exactly at their limits pass" -body {
    list [lindex [::size::check pm_deg 65 65 min] 4] [lindex [::size::check idd_mid_ua 300 300 max] 4]
} -result {1 1}

# WORST CORNER
test size-worst-orders "the worst corner is found with unequal values in both orders" -body {
    list [::size::worst {tt 66.5 ss_125 65.1} min] [::size::worst {tt 65.1 ss_125 66.5} min] \
        [::size::worst {tt 280 fs 290} max] [::size::worst {tt 290 fs 280} max]
} -result {{ss_125 65.1} {tt 65.1} {fs 290} {tt 290}}

test size-worst-empty "no values is an error" -body {
    ::size::worst {} min
} -returnCodes error -result {worst: no values}

test size-check-garbled "a figure that is not a number is an error" -body {
    ::size::check gain_db n/a 66 min
} -returnCodes error -result {check gain_db: value 'n/a' is not a number}

# TABLES
set saved_home $::gmid::home
proc with_tables {folder script} {
    set ::gmid::home $folder
    set ::gmid::tables [dict create]
    set ::gmid::curves [dict create]
    set code [catch {uplevel 1 $script} out]
    set ::gmid::home $::saved_home
    set ::gmid::tables [dict create]
    set ::gmid::curves [dict create]
    return -code $code $out
}

test size-table-missing "a missing table names the device and corner" -body {
    with_tables [file join $work empty] {::gmid::load sky130A nfet_01v8 tt}
} -returnCodes error -match glob -result {*missing (no table of device nfet_01v8 at corner tt on sky130A)}

test size-table-unknown "an unknown device has no table" -body {
    ::gmid::load sky130A nokit_fet tt
} -returnCodes error -match glob -result {*missing (no table of device nokit_fet at corner tt on sky130A)}

test size-table-garbled "a row with a field missing is refused with its line" -body {
    set folder [file join $work garbled sky130A]
    file mkdir $folder
    set lines [split [read_text [file join $saved_home sky130A nfet_01v8_tt.tsv]] \n]
    lset lines 5 [join [lrange [split [lindex $lines 5] \t] 0 end-1] \t]
    write_text [file join $folder nfet_01v8_tt.tsv] [join $lines \n]
    with_tables [file join $work garbled] {::gmid::load sky130A nfet_01v8 tt}
} -returnCodes error -match glob -result {*nfet_01v8_tt.tsv:6: 11 fields, not 12}

test size-table-outside "a length the tables do not hold is refused" -body {
    ::gmid::at sky130A nfet_01v8 tt 0.8 0.5 0 10
} -returnCodes error -match glob -result {*L 0.8 um is not one of*}

test size-junction-missing "a missing junction table names the device and corner" -body {
    with_tables [file join $work empty] {::gmid::junction sky130A pfet_01v8 ss 0.5}
} -returnCodes error -match glob -result {*missing (no junction table of device pfet_01v8 at corner ss on sky130A)}

test size-junction-garbled "a junction row with a word for a number is refused with its line" -body {
    set folder [file join $work garbled_junction sky130A]
    file mkdir $folder
    set lines [split [read_text [file join $saved_home sky130A junction_nfet_01v8_tt.tsv]] \n]
    lset lines 4 [string map {0.2 zero} [lindex $lines 4]]
    write_text [file join $folder junction_nfet_01v8_tt.tsv] [join $lines \n]
    with_tables [file join $work garbled_junction] {::gmid::junction sky130A nfet_01v8 tt 0.3}
} -returnCodes error -match glob -result {*junction_nfet_01v8_tt.tsv:5: 'zero' is not a number}

test size-junction-outside "a bias under the table's first row is refused" -body {
    ::gmid::junction sky130A nfet_01v8 tt 0.05
} -returnCodes error -match glob -result {*junction bias 0.05 outside 0.1 to 1.8}

# Halfway between two rows of the tt table, by hand.
test size-junction-hand "the junction of 2 um2, 10 um and 3 um of gate edge at 0.925 V is the mean of its rows" -body {
    set rows {}
    foreach line [lrange [split [string trim [read_text [file join $saved_home sky130A junction_nfet_01v8_tt.tsv]]] \n] 2 end] {
        set fields [split $line \t]
        if {[lindex $fields 0] in {0.9 0.95}} {
            lappend rows $fields
        }
    }
    lassign $rows low high
    set hand 0
    foreach index {1 2 3} size {2 7 3} {
        set hand [expr {$hand + $size * ([lindex $low $index] + [lindex $high $index]) / 2}]
    }
    within [::gmid::junction_ff sky130A nfet_01v8 tt 0.925 2 10 3] $hand 1e-9
} -result 1

test size-junction-gate "a gate edge longer than the perimeter is refused" -body {
    ::gmid::junction_ff sky130A nfet_01v8 tt 0.9 2 3 3.5
} -returnCodes error -match glob -result {*gate edge 3.5 um is longer than the perimeter 3 um}

# The larger side of each pair stands for the node, whichever side it is.
test size-junction-larger "the larger junction of X and Y is the folding node's, in both orders" -body {
    set p [::size::point $design tt 8 0.0]
    rename ::size::diffusion ::size::saved_diffusion
    set out {}
    foreach {x y} {1 3 3 1} {
        proc ::size::diffusion {design} [list return [dict create \
            X [dict create nfet_01v8 [list $x 10 5]] Y [dict create nfet_01v8 [list $y 10 5]] \
            A [dict create nfet_01v8 {1 5 2}] AA [dict create nfet_01v8 {1 5 2}] \
            OUTN [dict create pfet_01v8 {1 5 2}] OUTP [dict create pfet_01v8 {1 5 2}]]]
        set ::size::junctions [dict create]
        lappend out [format %.4f [dict get [::size::node_junction $design $p] b]]
    }
    rename ::size::diffusion {}
    rename ::size::saved_diffusion ::size::diffusion
    set ::size::junctions [dict create]
    set larger [::gmid::junction_ff sky130A nfet_01v8 tt [dict get $p nodes x] 3 10 5]
    list [expr {[lindex $out 0] eq [lindex $out 1]}] [within [lindex $out 0] $larger 1e-4]
} -result {1 1}

# SLEW FLOOR FROM THE OUTPUT CURRENT
# 2 pF and 100 fF at 21 V/us (20 V/us and 5 %) need 44.1 uA.
test size-slew-floor "the floor is the least code whose current slews the load at 21 V/us, 0.01 uA either side" -body {
    set need [expr {21e6 * 2.1e-12 * 1e6}]
    list [::size::slew_floor [list 40 [expr {$need - 0.01}] [expr {$need + 0.01}] 60] 2.1e-12] \
        [::size::slew_floor [list 40 [expr {$need + 0.01}] 60] 2.1e-12]
} -result {2 1}

test size-slew-floor-none "a load that no code slews has no floor" -body {
    ::size::slew_floor {10 20 30} 2.1e-12
} -result -1

test size-output-current "the sized core's simulated I_D8 at tt is under half the tail and within 15 % of it at every code" -body {
    set currents [::size::output_currents $design tt $work]
    set problems {}
    set code 0
    foreach current $currents {
        set half [expr {([dict get $design fixed_ua] + $code * [dict get $design unit_ua]) / 2.0}]
        if {$current >= $half || $current < 0.85 * $half} {
            lappend problems "code $code: $current uA against $half uA"
        }
        incr code
    }
    list [llength $currents] $problems
} -result {16 {}}

test size-output-floors "sizes.tcl's floor codes are the ones that the sized core's currents give" -body {
    set floors [::size::output_floors $design $result $work]
    dict map {corner entry} $floors {expr {[dict get $entry floor_code] == [dict get $plan floor_codes $corner]}}
} -result {tt 1 ss_125 1 ff_m40 1 sf 1 fs 1}

# PREDICTIONS AGAINST SIMULATION AT TT
# Each device of sizes.tcl's operating list, finger by finger, with its drain and source at the
# predicted voltages and its gate driven until it carries the predicted current. The operating
# point is found by source stepping alone, because gmin stepping fails on the stiff feedback
# sources at some sizes and ngspice then prints a failure before it steps the sources.
test size-op "gm, gds and Vdsat from .op of the input, mirror and cascode at their currents within 10 % of the tables" -body {
    set lines [list "* sized devices at their predicted currents" [::delta::kit::model_section tt] ".temp 27" \
        {.option noopiter gminsteps=0}]
    set prints {}
    foreach {name type sign} {M1 pfet_01v8 -1 M3 nfet_01v8 1 M5 nfet_01v8 1} {
        set op [dict get $operating $name]
        set entry [dict get $sizes $name]
        set node [string tolower $name]
        set current [expr {[dict get $op id_ua] * 1e-6}]
        lappend lines "V${node}d ${node}d ${node}s [expr {$sign * [dict get $op vds]}]" \
            "V${node}s ${node}s 0 [expr {$sign * [dict get $op vsb]}]" \
            "B${node}g ${node}g ${node}s V = [expr {$sign * [dict get $op vgs]}] + [expr {$sign * 2e5}]*($current - abs(i(v${node}d)))"
        set gm {}
        set gds {}
        for {set n 1} {$n <= [dict get $entry fingers]} {incr n} {
            lappend lines "X${node}_$n ${node}d ${node}g ${node}s 0 sky130_fd_pr__$type w=[dict get $entry finger_W] l=[dict get $entry L]"
            lappend gm "@m.x${node}_$n.msky130_fd_pr__$type\[gm\]"
            lappend gds "@m.x${node}_$n.msky130_fd_pr__$type\[gds\]"
        }
        lappend prints "let ${node}_gm_us = 1e6*([join $gm +])" "let ${node}_gds_us = 1e6*([join $gds +])" \
            "let ${node}_vdsat = @m.x${node}_1.msky130_fd_pr__$type\[vdsat\]" \
            "let ${node}_id_ua = 1e6*abs(i(v${node}d))" \
            "print ${node}_gm_us ${node}_gds_us ${node}_vdsat ${node}_id_ua"
    }
    lappend lines .control {set num_threads=1} op {*}$prints .endc .end
    set values [::size::simulate $work op [join $lines \n]\n]
    set problems {}
    foreach name {M1 M3 M5} {
        set node [string tolower $name]
        set op [dict get $operating $name]
        foreach {key simulated fraction} [list id_ua ${node}_id_ua 0.01 gm_us ${node}_gm_us 0.10 \
                gds_us ${node}_gds_us 0.10 vdsat ${node}_vdsat 0.10] {
            set ok [within [dict get $values $simulated] [dict get $op $key] $fraction]
            if {$ok ne "1"} {
                lappend problems "$name $key: $ok"
            }
        }
    }
    set problems
} -result {}

test size-crossover "the predicted GBW is the crossover of an AC run of the sized core within 3 %" -body {
    set code [dict get $codes tt]
    set crossover [dict get [::size::simulate $work open [::size::core_deck $design tt $code open]] crossover_mhz]
    within $crossover [dict get $predicted tt gbw_open_mhz] 0.03
} -result 1

test size-simulate-failure "a deck that ngspice cannot run is an error, never a figure" -body {
    ::size::simulate $work broken "* broken\nX1 a b nosuchmodel\n.control\nop\nprint v(a)\n.endc\n.end\n"
} -returnCodes error -match glob -result {simulate broken*}

cleanupTests
