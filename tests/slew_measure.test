source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches slew measure.tcl]

set work [scratch slew_measure]
file mkdir $work

# WAVEFORMS
# Value of a piecewise-linear wave {t_ns v t_ns v ...} at t_ns, flat outside its points.
proc pwl {points t_ns} {
    lassign $points t1 v1
    if {$t_ns <= $t1} {
        return $v1
    }
    foreach {t2 v2} [lrange $points 2 end] {
        if {$t_ns <= $t2} {
            return [expr {$v1 + ($v2 - $v1) * ($t_ns - $t1) / ($t2 - $t1)}]
        }
        set t1 $t2
        set v1 $v2
    }
    return $v1
}

# Rows {t vp vn} sampled every 0.1 ns from 0 to end_ns.
proc waves {outp outn {end_ns 60}} {
    set rows {}
    for {set i 0} {$i <= $end_ns * 10} {incr i} {
        set t_ns [expr {$i / 10.0}]
        lappend rows [list [expr {$i / 1e10}] [pwl $outp $t_ns] [pwl $outn $t_ns]]
    }
    return $rows
}

# The expected values {key-path value ...} that a result misses by more than the fraction; an
# expected 0 is held to 1e-9 absolute.
proc mismatches {result expected fraction} {
    set out {}
    foreach {path value} $expected {
        set got [dict get $result {*}$path]
        set limit [expr {$value == 0 ? 1e-9 : $fraction * abs($value)}]
        if {abs($got - $value) > $limit} {
            lappend out "$path $got against $value"
        }
    }
    return $out
}

# Text as ngspice's wrdata writes it with wr_vecnames and wr_singlescale.
proc wrdata_text {names rows} {
    set lines [list " [join [lmap name [linsert $names 0 time] {format %-15s $name}] { }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.8e $value}] {  }] "
    }
    return [join $lines \n]\n
}

set clean [waves {0 0.65 5 0.65 25 1.15} {0 1.15 5 1.15 25 0.65}]
set sag [waves {0 0.65 5 0.65 30 1.15} {0 1.15 5 1.15 15 0.65}]
set sag_falling [waves {0 1.15 5 1.15 15 0.65} {0 0.65 5 0.65 30 1.15}]

# ONE EDGE
test slew-clean "a clean ramp of 25 V/us on each output" -body {
    set edge [::slew::edge $clean 5e-9 -0.5 0.5 0.9]
    list [dict get $edge rising] [dict get $edge falling] [mismatches $edge {
        t10_s 7e-9 t90_s 23e-9 rise_vus 25 fall_vus 25 cm_excursion_mv 0
        {outp own_vus} 25 {outp peak_vus} 25 {outp settle_ns} 19.6
        {outn own_vus} 25 {outn peak_vus} 25 {outn settle_ns} 19.6 vd_settle_ns 19.8
    } 1e-6]
} -result {outp outn {}}

# outn falls at 50 V/us for 10 ns and outp rises at 20 V/us for 25 ns, so vd climbs at 70 V/us
# to 10 % at 10/7 ns and at 20 V/us to 90 % at 20 ns. outn falls 3/7 V in that window of 130/7 ns.
test slew-sag "a common-mode sag: the window follows vd and the slopes average over it" -body {
    set edge [::slew::edge $sag 5e-9 -0.5 0.5 0.9]
    list [dict get $edge rising] [dict get $edge falling] [mismatches $edge {
        t10_s 6.428571428571e-9 t90_s 25e-9 rise_vus 20 fall_vus 23.07692307692 cm_excursion_mv 150
        {outp own_vus} 20 {outp peak_vus} 20 {outp settle_ns} 24.5
        {outn own_vus} 50 {outn peak_vus} 50 {outn settle_ns} 9.8 vd_settle_ns 24.5
    } 1e-6]
} -result {outp outn {}}

test slew-falling "on the falling edge outn rises and outp falls" -body {
    set edge [::slew::edge $sag_falling 5e-9 0.5 -0.5 0.9]
    list [dict get $edge rising] [dict get $edge falling] [mismatches $edge {
        t10_s 6.428571428571e-9 t90_s 25e-9 rise_vus 20 fall_vus 23.07692307692 cm_excursion_mv 150
        {outn own_vus} 20 {outp own_vus} 50 {outn peak_vus} 20 {outp peak_vus} 50
    } 1e-6]
} -result {outn outp {}}

test slew-falling-clean "a clean falling ramp" -body {
    set edge [::slew::edge [waves {0 1.15 5 1.15 25 0.65} {0 0.65 5 0.65 25 1.15}] 5e-9 0.5 -0.5 0.9]
    list [dict get $edge rising] [dict get $edge falling] \
        [mismatches $edge {t10_s 7e-9 t90_s 23e-9 rise_vus 25 fall_vus 25 vd_settle_ns 19.8} 1e-6]
} -result {outn outp {}}

test slew-before-t0 "rows before t0 are left out" -body {
    set early [waves {0 1.15 1 0.65 2 0.65 5 0.65 25 1.15} {0 1.15 5 1.15 25 0.65}]
    mismatches [::slew::edge $early 5e-9 -0.5 0.5 0.9] {
        t10_s 7e-9 {outp peak_vus} 25 cm_excursion_mv 0 {outp own_vus} 25
    } 1e-6
} -result {}

# SETTLING
# outp peaks at 1.20 V, dips to 1.10 V and comes back from 1.17 V into 1.15 V +-10 mV at
# 22.5 ns after t0. outn swings from 0.60 V to 0.70 V and enters 0.65 V +-10 mV at 19 ns.
test slew-ringing "an output that overshoots and rings settles when it last enters the band" -body {
    set rows [waves {0 0.65 5 0.65 15 1.20 20 1.10 25 1.17 30 1.15} {0 1.15 5 1.15 16 0.60 20 0.70 25 0.65}]
    mismatches [::slew::edge $rows 5e-9 -0.5 0.5 0.9] {
        {outp settle_ns} 22.5 {outn settle_ns} 19 vd_settle_ns 22.5 {outp peak_vus} 55 {outn peak_vus} 50
    } 1e-6
} -result {}

test slew-inside-band "an output that stays inside the band settles at 0" -body {
    set rows [waves {0 0.895 5 0.895 25 0.9} {0 1.395 5 1.395 25 0.4}]
    mismatches [::slew::edge $rows 5e-9 -0.5 0.5 0.9] {{outp settle_ns} 0 {outp own_vus} 0.25} 1e-6
} -result {}

test slew-vd-unsettled "vd that ends outside 1 % of the step around its final value fails" -body {
    ::slew::edge [waves {0 0.65 5 0.65 25 1.161} {0 1.15 5 1.15 25 0.65}] 5e-9 -0.5 0.5 0.9
} -returnCodes error -match glob -result {*vd ends 11 mV from its final value 0.5 V*}

# LIMITS OF ONE EDGE
test slew-never-90 "vd that stops just short of 90 % of the step fails" -body {
    ::slew::edge [waves {0 0.65 5 0.65 25 1.0495} {0 1.15 5 1.15 25 0.65}] 5e-9 -0.5 0.5 0.9
} -returnCodes error -match glob -result {*never reaches 90 %*}

test slew-never-10 "vd that stops just short of 10 % of the step fails" -body {
    ::slew::edge [waves {0 0.65 5 0.65 25 0.7495} {0 1.15 5 1.15 25 1.15}] 5e-9 -0.5 0.5 0.9
} -returnCodes error -match glob -result {*never reaches 10 %*}

test slew-step-small "a differential step of 0.99 mV fails" -body {
    ::slew::edge $clean 5e-9 0 0.00099 0.9
} -returnCodes error -match glob -result {*under 1 mV}

test slew-step-small-negative "a differential step of -0.99 mV fails" -body {
    ::slew::edge $clean 5e-9 0.00099 0 0.9
} -returnCodes error -match glob -result {*under 1 mV}

test slew-own-limit "an output's own step of 1 mV is measured and one of 0.99 mV fails" -body {
    set edge [::slew::edge [waves {0 0.9 5 0.9 25 0.901} {0 1.4 5 1.4 25 0.4}] 5e-9 -0.5 0.501 0.9]
    list [mismatches $edge {{outp own_vus} 0.05} 1e-6] \
        [catch {::slew::edge [waves {0 0.9 5 0.9 25 0.90099} {0 1.4 5 1.4 25 0.4}] 5e-9 -0.5 0.50099 0.9} message] \
        $message
} -result {{} 1 {slew edge: outp moves 0.99 mV after t0, under 1 mV}}

test slew-same-way-up "both outputs rising fails" -body {
    ::slew::edge [waves {0 0.65 5 0.65 25 1.15} {0 0.65 5 0.65 25 0.75}] 5e-9 0 0.4 0.9
} -returnCodes error -match glob -result {*one output does not rise while the other falls}

test slew-same-way-down "both outputs falling fails" -body {
    ::slew::edge [waves {0 1.15 5 1.15 25 1.05} {0 1.15 5 1.15 25 0.65}] 5e-9 0 0.4 0.9
} -returnCodes error -match glob -result {*one output does not rise while the other falls}

test slew-garbled-argument "a garbled t0 fails" -body {
    ::slew::edge $clean 5ns -0.5 0.5 0.9
} -returnCodes error -result {slew edge: t0 '5ns' is not a finite number}

test slew-garbled-row "a row with a garbled value or too few values fails" -body {
    list [catch {::slew::edge [lreplace $clean 100 100 {1e-8 0.9 x}] 5e-9 -0.5 0.5 0.9} first] $first \
        [catch {::slew::edge [lreplace $clean 100 100 {1e-8 0.9}] 5e-9 -0.5 0.5 0.9} second] $second
} -result {1 {slew edge: 'x' in row '1e-8 0.9 x' is not a finite number} 1 {slew edge: row '1e-8 0.9' lacks t, vp and vn}}

test slew-no-rows "rows that all lie before t0 fail" -body {
    ::slew::edge $clean 70e-9 -0.5 0.5 0.9
} -returnCodes error -match glob -result {*0 rows from t0*}

# FIGURES
# In edge a outp rises faster than outn falls, in edge b outn is the faster. Every least and
# greatest comes from a different edge or output than its neighbour.
set edge_a [dict create rise_vus 30 fall_vus 22 cm_excursion_mv 40 vd_settle_ns 30 \
    outp {own_vus 28 peak_vus 35 settle_ns 25} outn {own_vus 21 peak_vus 26 settle_ns 31}]
set edge_b [dict create rise_vus 24 fall_vus 27 cm_excursion_mv 55 vd_settle_ns 27 \
    outp {own_vus 26 peak_vus 31 settle_ns 33} outn {own_vus 23 peak_vus 40 settle_ns 20}]
set expected_figures {sr_pos_vus 24 sr_neg_vus 22 sr_min_vus 22 sr_ratio 0.9166666666667
    cm_excursion_mv 55 peak_vus 40 own_vus 21 settle_ns 33 vd_settle_ns 30}

proc swapped {edge} {
    set outp [dict get $edge outp]
    dict set edge outp [dict get $edge outn]
    dict set edge outn $outp
    return $edge
}

test slew-figures-order "least and greatest are picked in either order of the edges and the outputs" -body {
    lmap edges [list [list $edge_a $edge_b] [list $edge_b $edge_a] \
            [list [swapped $edge_a] [swapped $edge_b]] [list [swapped $edge_b] [swapped $edge_a]]] {
        mismatches [::slew::figures $edges] $expected_figures 1e-9
    }
} -result {{} {} {} {}}

test slew-figures-min "sr_min_vus is the rising slew when that is the lesser, and the falling otherwise" -body {
    list [dict get [::slew::figures [list $edge_a]] sr_min_vus] [dict get [::slew::figures [list $edge_b]] sr_min_vus]
} -result {22.0 24.0}

test slew-figures-edges "figures of measured edges" -body {
    set edges [list [::slew::edge $sag 5e-9 -0.5 0.5 0.9] [::slew::edge $sag_falling 5e-9 0.5 -0.5 0.9] \
        [::slew::edge $clean 5e-9 -0.5 0.5 0.9]]
    mismatches [::slew::figures $edges] {sr_pos_vus 20 sr_neg_vus 23.07692307692 sr_min_vus 20
        sr_ratio 1.153846153846 cm_excursion_mv 150 peak_vus 50 own_vus 20 settle_ns 24.5 vd_settle_ns 24.5} 1e-6
} -result {}

test slew-figures-empty "figures of no edges fail" -body {
    ::slew::figures {}
} -returnCodes error -result {slew figures: no edges}

test slew-figures-missing "an edge without fall_vus fails" -body {
    ::slew::figures [list $edge_a [dict remove $edge_b fall_vus]]
} -returnCodes error -result {slew figures: edge 2 has no fall_vus}

test slew-figures-garbled "an edge with a garbled own slope fails" -body {
    set garbled $edge_a
    dict set garbled outn own_vus fast
    ::slew::figures [list $garbled $edge_b]
} -returnCodes error -result {slew figures: outn/own_vus of edge 1 is 'fast', not a finite number}

test slew-print "print gives the figures as name = number lines in a fixed order" -body {
    set text [::slew::print [::slew::figures [list $edge_b $edge_a]]]
    list $text [dict keys [read_figures $text]]
} -result [list [join {
    {sr_pos_vus = 24} {sr_neg_vus = 22} {sr_min_vus = 22} {sr_ratio = 0.9167} {cm_excursion_mv = 55}
    {peak_vus = 40} {own_vus = 21} {settle_ns = 33} {vd_settle_ns = 30}
} \n] {sr_pos_vus sr_neg_vus sr_min_vus sr_ratio cm_excursion_mv peak_vus own_vus settle_ns vd_settle_ns}]

test slew-print-missing "print of figures without vd_settle_ns fails" -body {
    ::slew::print [dict remove [::slew::figures [list $edge_a]] vd_settle_ns]
} -returnCodes error -result {slew print: no figure vd_settle_ns}

# WAVEFORM FILES
set names {v(outp) v(outn)}
foreach {name text} [list \
    good [wrdata_text $names [lrange $clean 0 99]] \
    repeated [wrdata_text $names [linsert [lrange $clean 0 9] 5 [lindex $clean 4]]] \
    three [wrdata_text $names [lrange $clean 0 2]] \
    two [wrdata_text $names [lrange $clean 0 1]] \
    two_repeated [wrdata_text $names [concat [lrange $clean 0 1] [list [lindex $clean 1]]]] \
    header [wrdata_text {v(outp) v(out)} [lrange $clean 0 9]] \
    order [wrdata_text {v(outn) v(outp)} [lrange $clean 0 9]] \
    short [string map {" 1.15000000e+00 \n" "\n"} [wrdata_text $names [lrange $clean 0 9]]] \
    garbled [string map {"2.00000000e-10 " "2.00000000e-10x "} [wrdata_text $names [lrange $clean 0 9]]] \
    nan [string map {"6.50000000e-01 " "nan "} [wrdata_text $names [lrange $clean 0 9]]] \
    backwards [wrdata_text $names [linsert [lrange $clean 0 9] 6 [lindex $clean 4]]] \
    empty_line [string map {"\n " "\n\n "} [wrdata_text $names [lrange $clean 0 9]]] \
] {
    set file($name) [file join $work $name.txt]
    write_text $file($name) $text
}

test slew-read-good "a wrdata file reads back as its rows" -body {
    set rows [::slew::read_wrdata $file(good) $names]
    set problems {}
    foreach row $rows expected [lrange $clean 0 99] {
        foreach got $row value $expected {
            if {abs($got - $value) > 1e-8 * abs($value)} {
                lappend problems "$got against $value"
            }
        }
    }
    list [llength $rows] $problems
} -result {100 {}}

test slew-read-repeated "a repeated time is dropped" -body {
    list [llength [::slew::read_wrdata $file(repeated) $names]] [llength [::slew::read_wrdata $file(three) $names]]
} -result {10 3}

test slew-read-missing "a missing file fails" -body {
    ::slew::read_wrdata [file join $work absent.txt] $names
} -returnCodes error -match glob -result "[file join $work absent.txt]: cannot be read*"

test slew-read-few "two rows, or three with one repeated, fail" -body {
    list [catch {::slew::read_wrdata $file(two) $names} first] $first \
        [catch {::slew::read_wrdata $file(two_repeated) $names} second] $second
} -result [list 1 "$file(two): 2 rows of data, at least 3 needed" 1 "$file(two_repeated): 2 rows of data, at least 3 needed"]

test slew-read-header "a header with another vector fails" -body {
    ::slew::read_wrdata $file(header) $names
} -returnCodes error -result "$file(header) line 1: header 'time v(outp) v(out)' is not 'time v(outp) v(outn)'"

test slew-read-order "a header with the vectors swapped fails" -body {
    ::slew::read_wrdata $file(order) $names
} -returnCodes error -match glob -result "$file(order) line 1: header *"

test slew-read-short "a row with a field missing fails" -body {
    ::slew::read_wrdata $file(short) $names
} -returnCodes error -result "$file(short) line 2: 2 fields, expected 3"

test slew-read-garbled "a garbled number fails" -body {
    ::slew::read_wrdata $file(garbled) $names
} -returnCodes error -result "$file(garbled) line 4: '2.00000000e-10x' is not a finite number"

test slew-read-nan "nan fails" -body {
    ::slew::read_wrdata $file(nan) $names
} -returnCodes error -result "$file(nan) line 2: 'nan' is not a finite number"

test slew-read-backwards "a time that goes back fails" -body {
    ::slew::read_wrdata $file(backwards) $names
} -returnCodes error -match glob -result "$file(backwards) line 8: time 4.00000000e-10 s goes back from 5e-10 s"

test slew-read-empty-line "an empty line between rows fails" -body {
    ::slew::read_wrdata $file(empty_line) $names
} -returnCodes error -result "$file(empty_line) line 2: 0 fields, expected 3"

# The header ngspice writes is held to the one read_wrdata expects.
test slew-read-ngspice "a file written by ngspice's wrdata reads and measures" -body {
    set path [file join $work ngspice.txt]
    set deck [join [list "wrdata check" \
        "Vp inp 0 PWL(0 0.65 5n 0.65 25n 1.15)" "Vn inn 0 PWL(0 1.15 5n 1.15 25n 0.65)" \
        "Rp inp outp 1" "Cp outp 0 1p" "Rn inn outn 1" "Cn outn 0 1p" \
        .control {set wr_vecnames} {set wr_singlescale} {tran 0.1n 60n} "wrdata $path v(outp) v(outn)" \
        .endc .end ""] \n]
    checked_run wrdata $deck
    set edge [::slew::edge [::slew::read_wrdata $path $names] 5e-9 -0.5 0.5 0.9]
    list [dict get $edge rising] [mismatches $edge {rise_vus 25 fall_vus 25} 1e-3]
} -result {outp {}}

# HAND CHECK
# On the sag, vd passes 10 % at 5 + 10/7 ns; outp rises at 20 V/us and outn falls at 50 V/us there.
test slew-start-rise "the rising output's slope over 3 ns from the 10 % time is its ramp's" -body {
    list [format %.6f [::slew::start_vus $sag 5e-9 -0.5 0.5 outp 3]] \
        [format %.6f [::slew::start_vus $sag 5e-9 -0.5 0.5 outn 3]]
} -result {20.000000 -50.000000}

test slew-start-falling-edge "on the falling edge outn is the rising output" -body {
    format %.6f [::slew::start_vus $sag_falling 5e-9 0.5 -0.5 outn 3]
} -result 20.000000

test slew-start-short "a waveform that ends inside the window fails" -body {
    ::slew::start_vus $sag 5e-9 -0.5 0.5 outp 60
} -returnCodes error -match glob -result {*ends before the window*}

test slew-start-no-step "a step that vd never starts fails" -body {
    ::slew::start_vus [waves {0 0.65} {0 1.15}] 5e-9 -0.5 0.5 outp 3
} -returnCodes error -match glob -result {*never reaches 10 %*}

test slew-hand-limits "9.995 % apart passes, 10.01 % fails, on either side" -body {
    list [::slew::hand_problems 21.999 20 0.10] [::slew::hand_problems 18.001 20 0.10] \
        [llength [::slew::hand_problems 22.002 20 0.10]] [llength [::slew::hand_problems 17.998 20 0.10]]
} -result {{} {} 1 1}

test slew-hand-factor-two "a current off by a factor of 2 fails both ways" -body {
    list [llength [::slew::hand_problems 20 40 0.10]] [llength [::slew::hand_problems 40 20 0.10]]
} -result {1 1}

test slew-hand-swapped "the falling output's slope in place of the rising one fails" -body {
    llength [::slew::hand_problems [expr {abs([::slew::start_vus $sag 5e-9 -0.5 0.5 outn 3])}] 20 0.10]
} -result 1

test slew-hand-garbled "a garbled or non-positive expected slope fails" -body {
    list [catch {::slew::hand_problems 20 x 0.1}] [catch {::slew::hand_problems 20 0 0.1}]
} -result {1 1}

cleanupTests
