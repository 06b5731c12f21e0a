source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# AT THE LIMITS
foreach case {good_min good_grid} {
    test spec-pass-$case "$case validates" -body {
        dict get [::delta::spec::validate [::delta::spec::read_file [file join $cases sky130A $case.tcl]]] primitive
    } -result pair
}

test spec-finger-width-derived "finger width is W / fingers" -body {
    dict get [::delta::spec::validate [::delta::spec::read_file [file join $cases sky130A good_grid.tcl]]] finger_W
} -result 2.020

# ONE STEP PAST EACH LIMIT, THROUGH THE BUILD
set bad {
    unknown_key         {key colour: value 'red': not a key of primitive pair}
    missing_key         {key L: value '': missing}
    narrow_finger       {key W: value '0.83': finger width W / fingers = 0.415 um is below the minimum 0.42 um}
    short_L             {key L: value '0.145': below the minimum 0.15 um}
    off_grid_L          {key L: value '0.501': off the 5 nm grid}
    off_grid_finger     {key W: value '4.01': finger width W / fingers = 1.0025 um is off the 5 nm grid}
    pattern_cannot_hold {key fingers: value '3': pattern ABBA holds 2 fingers a device}
    device_not_in_kit   {key device: value 'nfet_g5v0d10v5': not a device of kit sky130A}
    nokit               {key kit: value 'nokit': not a kit of this library}
    pattern_parity      {key pattern: value 'ABAB': sources and drains cannot alternate}
    parity_second_row   {key pattern: value 'ABBA/ABAB': sources and drains cannot alternate in row ABAB}
    rows_differ         {key pattern: value 'ABBA/BA': rows differ in length}
    three_devices       {key pattern: value 'ABC': devices must be A and B, or A, B, C and D}
    unequal_counts      {key pattern: value 'ABB': devices have unequal finger counts}
    no_dummies          {key dummies: value '0': must be a whole number of 1 or more}
    wrong_ring          {key ring: value 'ntap': nfet_01v8 sits in a body tapped by ptap}
    given_twice         {key W: value '8': given twice}
    empty               {key primitive: value '': missing}
    garbled             {not a Tcl dict}
    odd_words           {not a Tcl dict}
    does_not_exist      {not readable}
}
dict for {case message} $bad {
    test spec-fail-$case "$case stops the build with one error and leaves nothing" -body {
        set out [scratch spec-$case]
        lassign [build_case [file join $cases sky130A $case.tcl] $out] code output left
        list $code [string match "*$message*" $output] \
            [llength [regexp -all -inline -line {^delta: } $output]] $left
    } -result {1 1 1 {}}
}

test spec-pass-mirror "the mirrors of the catalogue validate, with the rows and breaks of their form" -body {
    lmap cell {nmos_mirror_x3 pmos_cascode_x1} {
        set spec [::delta::spec::validate [::delta::spec::read_file [file join $root catalogue sky130A $cell.tcl]]]
        list [lmap row [dict get $spec rows] {join $row ""}] [dict get $spec breaks]
    }
} -result {{BBBAABBB {}} {{CDDC ABBA} {1 3}}}

test spec-pass-array "the trim array validates with two rows of fifteen fingers and one group of bits" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $root catalogue sky130A pmos_trim_4b.tcl]]]
    list [lmap row [dict get $spec rows] {join $row ""}] [dict get $spec groups] \
        [dict get $spec devices 3]
} -result {{323132303231323 323132303231323} {{0 1 2 3}} {gate G3 source S drain D}}

test spec-pass-ring-none "a pair without a ring validates in both kits" -body {
    lmap kit {sky130A ihp-sg13g2} {
        dict get [::delta::spec::validate [::delta::spec::read_file [file join $root catalogue $kit pmos_abba_noring.tcl]]] ring
    }
} -result {none none}

# THE SECOND KIT AND THE RING PRIMITIVE
foreach case {good_min ring_good_min} {
    test spec-pass-ihp-$case "ihp-sg13g2 $case validates" -body {
        dict get [::delta::spec::validate [::delta::spec::read_file [file join $cases ihp-sg13g2 $case.tcl]]] kit
    } -result ihp-sg13g2
}

set bad {
    ihp-sg13g2 narrow_finger       {key W: value '0.29': finger width W / fingers = 0.145 um is below the minimum 0.15 um}
    ihp-sg13g2 short_L             {key L: value '0.125': below the minimum 0.13 um}
    ihp-sg13g2 finger_0p325        {key W: value '0.65': finger width W / fingers = 0.325 um is below 0.33 um, the narrowest strip that carries its contact and via stack on ihp-sg13g2 (M2.c1, V2.a)}
    ihp-sg13g2 finger_0p30         {key W: value '0.6': finger width W / fingers = 0.3 um is below 0.33 um}
    ihp-sg13g2 narrow_pair_nmos    {key W: value '0.9': finger width W / fingers = 0.225 um is below 0.33 um}
    ihp-sg13g2 narrow_quad_nmos    {key W: value '0.62': finger width W / fingers = 0.155 um is below 0.33 um}
    ihp-sg13g2 narrow_quad_pmos    {key W: value '0.78': finger width W / fingers = 0.195 um is below 0.33 um}
    ihp-sg13g2 device_of_other_kit {key device: value 'nfet_01v8': not a device of kit ihp-sg13g2}
    ihp-sg13g2 nokit               {key kit: value 'nokit': not a kit of this library}
    ihp-sg13g2 ring_narrow         {key width: value '0.475': below 0.48 um, three contacts}
    sky130A    ring_none           {key ring: value 'none': must be ptap or ntap}
    sky130A    array_bits_zero     {key bits: value '0': must be a whole number from 1 to 6}
    sky130A    array_bits_seven    {key bits: value '7': must be a whole number from 1 to 6}
    sky130A    array_pattern_letters {key pattern: value 'ABBA': must be rows of bit digits, one a finger, separated by /}
    sky130A    array_pattern_missing_bit {key pattern: value '2121': must name every bit from 0 to 3 (found 1, 2)}
    sky130A    array_pattern_weights {key pattern: value '1011': bit 1 holds 3 fingers to 1 of bit 0, not 2 times as many}
    sky130A    mirror_ratio_zero   {key ratio: value '0': must be a whole number of 1 or more}
    sky130A    mirror_ratio_fraction {key ratio: value '2.5': must be a whole number of 1 or more}
    sky130A    mirror_no_ratio     {key ratio: value '': missing; primitive mirror needs it}
    sky130A    mirror_form_unknown {key form: value 'folded': must be plain or cascoded}
    sky130A    mirror_pattern_ratio {key pattern: value 'BBAABB': holds 4 output fingers B to 2 input fingers A, not the ratio 3}
    sky130A    mirror_pattern_letters {key pattern: value 'BBACBB': devices must be A (input) and B (output)}
    sky130A    mirror_pattern_parity {key pattern: value 'BABB': sources and drains cannot alternate in row BABB}
    sky130A    cascode_pattern_letters {key pattern: value 'ABCA': devices must be A and B (found A, B, C)}
    sky130A    cascode_unequal_counts {key pattern: value 'ABBAB': devices have unequal finger counts}
    sky130A    cascode_ratio_key   {key ratio: value '1': not a key of primitive cascode}
    sky130A    ring_none_too_tall  {key W: value '53.26': the diffusion of a 26.63 um finger lies up to 14.915 um from a tap contact, past the latch-up distance 14.915 um of sky130A (LU.2, LU.3)}
    ihp-sg13g2 ring_none_too_tall  {key W: value '73.16': the diffusion of a 36.58 um finger lies up to 20 um from a tap contact, past the latch-up distance 20 um of ihp-sg13g2 (LU.a)}
    sky130A    latchup_cascode_tall {key W: value '64': the diffusion of a 32 um finger lies up to 17.41 um from a tap contact, past the latch-up distance 14.915 um of sky130A (LU.2, LU.3)}
    sky130A    latchup_mirror_tall {key W: value '64': the diffusion of a 32 um finger lies up to 17.6 um from a tap contact, past the latch-up distance 14.915 um of sky130A (LU.2, LU.3)}
    ihp-sg13g2 latchup_cascode_tall {key W: value '84': the diffusion of a 42 um finger lies up to 22.54 um from a tap contact, past the latch-up distance 20 um of ihp-sg13g2 (LU.a)}
    sky130A    latchup_cascode_past {key W: value '54.01': the diffusion of a 27.005 um finger lies up to 14.915 um from a tap contact, past the latch-up distance 14.915 um of sky130A (LU.2, LU.3)}
    ihp-sg13g2 latchup_cascode_past {key W: value '73.83': the diffusion of a 36.915 um finger lies up to 20 um from a tap contact, past the latch-up distance 20 um of ihp-sg13g2 (LU.a)}
    sky130A    ring_with_device    {key device: value 'nfet_01v8': not a key of primitive ring}
}
# TAP STRIPS BETWEEN ROWS
proc case_spec {kit case} {
    return [::delta::spec::validate [::delta::spec::read_file [file join $::cases cells $kit $case.tcl]]]
}

proc strips_of {layout} {
    set rows 0
    foreach shape [dict get $layout shapes] {
        lassign $shape role x0 y0 x1 y1
        if {$role in {ptapcont ntapcont} && $x1 - $x0 > $y1 - $y0} {
            incr rows
        }
    }
    return [expr {$rows - 2}]
}

proc row_pitches {spec layout} {
    set W [::delta::grid::units [dict get $spec finger_W]]
    set bottoms [lsort -integer -unique [lmap shape [dict get $layout shapes] {
        expr {[lindex $shape 0] in {ndiff pdiff} && [lindex $shape 4] - [lindex $shape 2] == $W ? [lindex $shape 2] : [continue]}
    }]]
    return [lsort -unique [lmap low [lrange $bottoms 0 end-1] high [lrange $bottoms 1 end] {expr {$high - $low}}]]
}

test spec-strips-rows "seven stacked rows in an ntap ring take strips, without which a row lies past LU.a" -body {
    set spec [case_spec ihp-sg13g2 latchup_array_rows]
    set limit [dict get [::delta::kit::rules ihp-sg13g2] latchup]
    set layout [::delta::array::layout $spec]
    set bare [::delta::fingers::draw $spec [::delta::array::ports $spec] [lrepeat 6 0]]
    list [strips_of $layout] [expr {[::delta::fingers::tap_reach $layout] < $limit}] \
        [expr {[tcl::mathfunc::max {*}[dict get $bare reaches]] >= $limit}]
} -result {3 1 1}

test spec-strips-centroid "a quad whose centroid rests on the row pitch takes a strip in every gap" -body {
    set spec [case_spec sky130A latchup_quad_rows]
    set layout [::delta::pair::layout $spec]
    list [strips_of $layout] [llength [row_pitches $spec $layout]]
} -result {3 1}

test spec-strips-even-rows "a pair with equal shares of each device in every row takes strips only where needed" -body {
    set spec [case_spec sky130A latchup_pair_rows]
    strips_of [::delta::pair::layout $spec]
} -result 1

test spec-one-pitch "rows keep one pitch only where a group's letters are spread over them unlike each other" -body {
    list [::delta::fingers::one_pitch [case_spec sky130A latchup_quad_rows]] \
        [::delta::fingers::one_pitch [case_spec ihp-sg13g2 centroid_three_letters]] \
        [::delta::fingers::one_pitch [case_spec sky130A latchup_pair_rows]] \
        [::delta::fingers::one_pitch [case_spec sky130A mirror_cascoded_least_L]] \
        [::delta::fingers::one_pitch [case_spec ihp-sg13g2 latchup_array_rows]]
} -result {1 1 0 0 0}

test spec-centroid-pitch "a quad with three gate nets a row keeps one row pitch in both kits" -body {
    lmap kit {sky130A ihp-sg13g2} {
        set spec [case_spec $kit centroid_three_letters]
        llength [row_pitches $spec [::delta::pair::layout $spec]]
    }
} -result {1 1}

test spec-strips-bars "rows between the bars of ring none take strips too" -body {
    set spec [case_spec sky130A latchup_rows_noring]
    set layout [::delta::array::layout $spec]
    list [strips_of $layout] [expr {[::delta::fingers::tap_reach $layout] < [dict get [::delta::kit::rules sky130A] latchup]}]
} -result {3 1}

test spec-strips-narrow "seven rows in a ring narrow enough for its sides take no strip" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $root blocks rfca_ota sky130A rfca_trim.tcl]]]
    strips_of [::delta::array::layout $spec]
} -result 0

test spec-wide-strap "the dummy strap of a tall finger stays within the Metal1 width of M1.f" -body {
    set spec [case_spec ihp-sg13g2 wide_dummy_strap]
    set limit [dict get [::delta::kit::rules ihp-sg13g2] local_huge]
    set wide 0
    foreach shape [dict get [::delta::mirror::layout $spec] shapes] {
        lassign $shape role x0 y0 x1 y1
        if {$role eq "local" && $x1 - $x0 > $limit && $y1 - $y0 > $limit} {
            incr wide
        }
    }
    set wide
} -result 0

foreach {kit case message} $bad {
    test spec-fail-$kit-$case "$kit $case stops the build with one error and leaves nothing" -body {
        set out [scratch spec-$kit-$case]
        lassign [build_case [file join $cases $kit $case.tcl] $out] code output left
        list $code [string match "*$message*" $output] \
            [llength [regexp -all -inline -line {^delta: } $output]] $left
    } -result {1 1 1 {}}
}

cleanupTests
