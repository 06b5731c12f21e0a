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

# BANKS
# AB/BA: A's drain X is B's source, so each row runs S X OUT or OUT X S without a break; the
# gates G and VC come first in the ports, then S, X and OUT as the letters give them.
test spec-pass-bank-stack "a bank of two stacked devices validates with its rows, no break and its ports" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $cases sky130A bank_stack.tcl]]]
    list [lmap row [dict get $spec rows] {join $row ""}] [dict get $spec breaks] \
        [::delta::bank::ports $spec] [dict get $spec groups] \
        [dict get [::delta::row::nets [lindex [dict get $spec rows] 0] [dict get $spec devices] 1] strips]
} -result {{AB BA} {} {G VC S X OUT B} {{A B}} {B S X OUT B}}

# CBAABC from a drain: DC S DB, then DB meets A (S, G), a break; S G S DB, then DB meets C, a
# second break. Starting from a source needs three.
test spec-pass-bank-breaks "a bank breaks its diffusion wherever neighbours share no net" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $cases sky130A bank_breaks.tcl]]]
    list [lmap row [dict get $spec rows] {join $row ""}] [dict get $spec breaks] [::delta::bank::ports $spec]
} -result {CBAABC {2 5} {G S DB DC B}}

# ABB with fingers 2: W and fingers give A two fingers of 2 um, and B takes twice A's share.
test spec-pass-bank-ratio "a bank holds devices of unequal finger counts, A's set by W and fingers" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $cases sky130A bank_unequal_counts.tcl]]]
    set fingers [dict create]
    foreach line [::delta::bank::instances $spec] {
        regexp {^X([A-Z]+)\d+ } $line -> name
        dict incr fingers $name
    }
    list [lmap row [dict get $spec rows] {join $row ""}] [dict get $spec finger_W] $fingers
} -result {ABBABB 2.000 {DUM 2 A 2 B 4}}

test spec-pass-bank-catalogue "the catalogue banks validate in both kits" -body {
    lmap path [lsort [glob [file join $root catalogue * *_bank_*.tcl]]] {
        set spec [::delta::spec::validate [::delta::spec::read_file $path]]
        list [file rootname [file tail $path]] [dict get $spec breaks] [::delta::check::common_centroid $spec]
    }
} -result {{nmos_bank_bias {} 1} {pmos_bank_tail {} 1} {nmos_bank_bias {} 1} {pmos_bank_family {} 1} {pmos_bank_lvt {1 5} 1} {pmos_bank_tail {} 1}}

test spec-pass-bank-lvt "pfet_01v8_lvt at its least L and width is a bank's device, drawn on pfetlvt" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $cases sky130A bank_lvt_min.tcl]]]
    set layers [lsort -unique [lmap shape [dict get [::delta::bank::layout $spec] shapes] {
        expr {[string match *fet* [lindex $shape 0]] ? [lindex $shape 0] : [continue]}
    }]]
    list [dict get $spec device] [dict get $spec finger_W] $layers
} -result {pfet_01v8_lvt 0.420 pfetlvt}

test spec-pass-bank-ihp "a bank at the least finger and L of ihp-sg13g2 validates" -body {
    dict get [::delta::spec::validate [::delta::spec::read_file [file join $cases ihp-sg13g2 bank_good_min.tcl]]] finger_W
} -result 0.330

test spec-bank-only "pfet_01v8_lvt is in no kit's device list of the other primitives" -body {
    list [::delta::kit::bank_only sky130A pfet_01v8_lvt] [::delta::kit::bank_only sky130A pfet_01v8] \
        [dict exists [::delta::kit::get sky130A] devices pfet_01v8_lvt] \
        [dict size [dict get [::delta::kit::get ihp-sg13g2] bank_devices]]
} -result {1 0 0 0}

# Local rectangles that face each other across x or y and stand closer than the spacing, as
# {gap rect rect}; rectangles that touch or meet only at a corner are left out.
proc local_too_close {layout space} {
    set rects [lmap shape [dict get $layout shapes] {expr {[lindex $shape 0] eq "local" ? [lrange $shape 1 end] : [continue]}}]
    set close {}
    foreach a $rects {
        lassign $a ax0 ay0 ax1 ay1
        foreach b $rects {
            lassign $b bx0 by0 bx1 by1
            if {$bx0 < $ax1 && $ax0 < $bx1 && $by0 >= $ay1 && $by0 - $ay1 > 0 && $by0 - $ay1 < $space} {
                lappend close [list [expr {$by0 - $ay1}] $a $b]
            }
            if {$by0 < $ay1 && $ay0 < $by1 && $bx0 >= $ax1 && $bx0 - $ax1 > 0 && $bx0 - $ax1 < $space} {
                lappend close [list [expr {$bx0 - $ax1}] $a $b]
            }
        }
    }
    return $close
}

# GB's strap is the only line below the row, and its pads reach past it towards the ring.
test spec-bank-strap-side "a row side with only a gate strap keeps the local spacing to the ring" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $cases sky130A bank_strap_side.tcl]]]
    local_too_close [::delta::bank::layout $spec] [dict get [::delta::kit::rules sky130A] local_space]
} -result {}

# G's strap and its track are neighbours below the row, so its bus is short.
test spec-bank-short-bus "a bus between a strap and the next track meets the high layer's area (M3.d)" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $cases ihp-sg13g2 bank_short_bus.tcl]]]
    set least [dict get [::delta::kit::rules ihp-sg13g2] high_area]
    lmap shape [dict get [::delta::bank::layout $spec] shapes] {
        lassign $shape role x0 y0 x1 y1
        expr {$role eq "high" && ($x1 - $x0) * ($y1 - $y0) < $least ? $shape : [continue]}
    }
} -result {}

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
    sky130A    bank_letter_missing {key pattern: value 'ABCCBA': letter C has no entry in devices}
    sky130A    bank_device_unused  {key devices: value 'C {gate G source S drain DC}': device C does not appear in the pattern ABBA}
    sky130A    bank_device_no_drain {key devices: value 'A {gate G source S}': device A must have exactly the keys gate, source and drain}
    sky130A    bank_device_extra_key {key devices: value 'B {gate G source S drain DB body S}': device B must have exactly the keys gate, source and drain}
    sky130A    bank_net_digit      {key devices: value 'A {gate 1G source S drain 1G}': gate net '1G' of device A is no SPICE name}
    sky130A    bank_net_dash       {key devices: value 'B {gate G source S drain D-B}': drain net 'D-B' of device B is no SPICE name}
    sky130A    bank_net_body       {key devices: value 'A {gate G source B drain G}': source net 'B' of device A is the body B}
    sky130A    bank_net_body_lower {key devices: value 'B {gate G source S drain b}': drain net 'b' of device B is the body B}
    sky130A    bank_net_case       {key devices: value 'B {gate G source s drain DB}': source net 's' of device B differs from net 'S' only in case}
    sky130A    bank_not_dict       {key devices: value 'A {gate G source S drain G} B': must be a dict of device letters}
    sky130A    bank_device_twice   {key devices: value 'A {gate G source S drain G} B {gate G source S drain DB} A {gate G source S drain DC}': device A given twice}
    sky130A    bank_letter_lower   {key devices: value 'b {gate G source S drain DC}': device b must be named by one capital letter}
    sky130A    bank_same_nets      {key devices: value 'B {gate G source D drain S}': device B has the nets of device A}
    sky130A    bank_ratio_fingers  {key fingers: value '3': pattern AAB holds 2 fingers a device per repeat, and 3 is no multiple of 2}
    sky130A    bank_no_devices     {key devices: value '': missing; primitive bank needs it}
    sky130A    bank_nokit_fet      {key device: value 'nokit_fet': not a device of kit sky130A}
    sky130A    bank_narrow_finger  {key W: value '0.83': finger width W / fingers = 0.415 um is below the minimum 0.42 um of nfet_01v8}
    sky130A    bank_lvt_short_L    {key L: value '0.345': below the minimum 0.35 um of pfet_01v8_lvt}
    sky130A    bank_lvt_ptap       {key ring: value 'ptap': pfet_01v8_lvt sits in a body tapped by ntap}
    sky130A    pair_lvt            {key device: value 'pfet_01v8_lvt': only a bank takes this device on sky130A, not primitive pair}
    sky130A    pair_devices_key    {key devices: value 'A {gate GA source S drain DA} B {gate GB source S drain DB}': not a key of primitive pair}
    ihp-sg13g2 bank_lvt            {key device: value 'pfet_01v8_lvt': not a device of kit ihp-sg13g2}
    ihp-sg13g2 bank_narrow_finger  {key W: value '0.64': finger width W / fingers = 0.32 um is below 0.33 um}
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
