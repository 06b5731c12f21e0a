source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set checks [file join $cases sky130A checks]

# Runs the own check on a case layout of a kit; returns {exit-code output}.
proc own_check {kind case {dict nmos_abba} {kit sky130A}} {
    set folder [file join $::cases $kit checks]
    set command [list [info nameofexecutable] [file join $::root tcl check.tcl] $kind \
        [file join $folder $dict.tcl] [file join $folder $case.mag] [scratch check-$kit-$kind-$case]]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

# CASES THROUGH MAGIC
set expected {
    nmos_abba           {0 {dummies test pass} 0 {ring test pass}}
    wrapper             {0 {dummies test pass} 0 {ring test pass}}
    no_left_dummy       {1 {the left end has 0 dummy fingers} 1 {dict states}}
    no_right_dummy      {1 {the right end has 0 dummy fingers} 1 {dict states}}
    dummy_gate_floating {1 {the left end has 0 dummy fingers} 1 {dict states}}
    gap_left            {0 {dummies test pass} 1 {ring does not separate the channels}}
    gap_top             {0 {dummies test pass} 1 {ring does not separate the channels}}
    no_contacts_left    {0 {dummies test pass} 1 {the left side carries no psubdiffcont joined to B}}
    no_contacts_right   {0 {dummies test pass} 1 {the right side carries no psubdiffcont joined to B}}
    no_ring_label       {1 {the left end has 0 dummy fingers} 1 {the top side carries no psubdiffcont}}
    ring_only           {1 {no devices found} 1 {no channel found}}
    empty               {1 {_flat.ext: missing} 1 {_flat.ext: missing}}
    garbled             {1 {FAIL garbled} 1 {FAIL garbled}}
    does_not_exist      {1 {is missing} 1 {is missing}}
}
dict for {case outcome} $expected {
    lassign $outcome dummies_code dummies_says ring_code ring_says
    test check-dummies-$case "dummies test on $case" -body {
        lassign [own_check dummies $case] code output
        list $code [string match "*$dummies_says*" $output]
    } -result [list $dummies_code 1]
    test check-ring-$case "ring test on $case" -body {
        lassign [own_check ring $case] code output
        list $code [string match "*$ring_says*" $output]
    } -result [list $ring_code 1]
}

# CENTROID
set expected {
    nmos_cc      nmos_cc   {0 {centroid test pass}}
    cc_shift_a   nmos_cc   {1 {centroid of GB at (503.000, 481.000) differs from GA at (503.250, 481.000)}}
    cc_shift_b   nmos_cc   {1 {centroid of GB at (503.250, 481.000) differs from GA at (503.000, 481.000)}}
    pmos_quad    pmos_quad {0 {centroid test pass}}
    quad_shift_c pmos_quad {1 {centroid of GC at (819.250, 861.000) differs from GA}}
    ring_only    nmos_cc   {1 {fingers by gate net are {}}}
    empty        nmos_cc   {1 {_flat.ext: missing}}
    garbled      nmos_cc   {1 {FAIL garbled}}
    does_not_exist nmos_cc {1 {is missing}}
    nmos_abba    nmos_cc   {1 {fingers by gate net are}}
}
foreach {case dict outcome} $expected {
    lassign $outcome want says
    test check-centroid-$case "centroid test on $case against $dict" -body {
        lassign [own_check centroid $case $dict] code output
        list $code [string match "*$says*" $output]
    } -result [list $want 1]
}

test check-centroid-not-cc "a pattern with no common centroid is reported as such" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $root catalogue sky130A nmos_ab_min.tcl]]]
    ::delta::check::common_centroid $spec
} -result 0

proc pair_spec {pattern} {
    ::delta::spec::validate [dict create primitive pair kit sky130A device nfet_01v8 W 8 L 0.5 \
        fingers 4 pattern $pattern dummies 1 ring ptap]
}

test check-centroid-patterns "common centroid read from the dict's pattern" -body {
    lmap pattern {ABBA AABBBBAA ABBA/BAAB AABB/AABB AABBCCDD/DDCCBBAA AABBCCDD/AABBCCDD} {
        ::delta::check::common_centroid [pair_spec $pattern]
    }
} -result {1 1 1 0 1 0}

# STANDALONE RINGS AND THE SECOND KIT
set expected {
    sky130A    ring_ptap                 ring_ptap ring     0 {closed around its hole}
    sky130A    ring_ptap_gap             ring_ptap ring     1 {encloses no hole}
    sky130A    ring_ptap_no_contacts_top ring_ptap ring     1 {the top side carries no psubdiffcont joined to B}
    sky130A    ring_ptap                 ring_ptap dummies  0 {n/a}
    sky130A    nmos_abba                 ring_ptap ring     1 {fingers by gate net are}
    sky130A    nmos_mirror_x3            nmos_mirror_x3 centroid   0 {centroid test pass}
    sky130A    nmos_mirror_x3            nmos_mirror_x3 dummies    0 {dummies test pass}
    sky130A    nmos_mirror_x3            nmos_mirror_x3 ring       0 {ring test pass}
    sky130A    mirror_shift_out          nmos_mirror_x3 centroid   1 {centroid of drain OUT at (1319.167, 400.000) differs from drain IN at (1319.000, 400.000)}
    sky130A    pmos_cascode_x1           pmos_cascode_x1 centroid  0 {centroid test pass}
    sky130A    pmos_cascode_x1           pmos_cascode_x1 dummies   0 {dummies test pass}
    sky130A    cascode_shift_d           pmos_cascode_x1 centroid  1 {centroid of drain OUT at (1061.500, 1607.000) differs from drain IN at (1061.000, 1607.000)}
    sky130A    nmos_mirror_x3            nmos_abba centroid        1 {fingers by gate net are}
    sky130A    pmos_trim_4b              pmos_trim_4b centroid     0 {centroid test pass}
    sky130A    pmos_trim_4b              pmos_trim_4b dummies      0 {dummies test pass}
    sky130A    pmos_trim_4b              pmos_trim_4b ring         0 {ring test pass}
    sky130A    array_shift_unit          pmos_trim_4b centroid     1 {centroid of G2 at (2222.125, 581.000) differs from G0 at (2222.000, 581.000)}
    sky130A    pmos_trim_4b              nmos_mirror_x3 centroid   1 {fingers by gate net are}
    sky130A    pmos_abba_noring          pmos_abba_noring dummies  0 {dummies test pass}
    sky130A    pmos_abba_noring          pmos_abba_noring centroid 0 {centroid test pass}
    sky130A    pmos_abba_noring          pmos_abba_noring ring     0 {ring test n/a pmos_abba_noring: the dict states ring none}
    ihp-sg13g2 ring_ptap                 ring_ptap ring     0 {closed around its hole}
    ihp-sg13g2 ring_ptap_gap             ring_ptap ring     1 {encloses no hole}
    ihp-sg13g2 ring_ptap_no_contacts_top ring_ptap ring     1 {the top side carries no psubdiffcont joined to B}
    ihp-sg13g2 nmos_abba                 nmos_abba dummies  0 {dummies test pass}
    ihp-sg13g2 nmos_abba                 nmos_abba ring     0 {ring test pass}
    ihp-sg13g2 nmos_abba                 nmos_abba centroid 0 {centroid test pass}
    ihp-sg13g2 no_left_dummy             nmos_abba dummies  1 {the left end has 0 dummy fingers}
    ihp-sg13g2 no_right_dummy            nmos_abba dummies  1 {the right end has 0 dummy fingers}
    ihp-sg13g2 dummy_gate_floating       nmos_abba dummies  1 {the left end has 0 dummy fingers}
    ihp-sg13g2 gap_left                  nmos_abba ring     1 {ring does not separate the channels}
    ihp-sg13g2 no_contacts_left          nmos_abba ring     1 {the left side carries no psubdiffcont joined to B}
    ihp-sg13g2 no_contacts_right         nmos_abba ring     1 {the right side carries no psubdiffcont joined to B}
    ihp-sg13g2 nmos_cc                   nmos_cc   centroid 0 {centroid test pass}
    ihp-sg13g2 cc_shift_a                nmos_cc   centroid 1 {differs from GA}
}
foreach {kit case dict kind want says} $expected {
    test check-$kit-$kind-$case-$dict "$kind test on $kit $case against $dict" -body {
        lassign [own_check $kind $case $dict $kit] code output
        list $code [string match "*$says*" $output]
    } -result [list $want 1]
}

# READERS
proc write_scratch {name text} {
    set path [file join [scratch $name] $name]
    file mkdir [file dirname $path]
    write_text $path $text
    return $path
}

set ext_head "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\n"

test check-ext-garbled "an extraction with an unknown line fails" -body {
    ::delta::check::read_ext [write_scratch garbled.ext "${ext_head}node \"B\" 0\nwhatever 1 2\n"]
} -returnCodes error -match glob -result {*:7: unparsed line: whatever 1 2}

test check-ext-hierarchical "a hierarchical extraction fails" -body {
    ::delta::check::read_ext [write_scratch hier.ext "${ext_head}use nmos_abba x1 1 0 0 0 1 0\n"]
} -returnCodes error -match glob -result {*hierarchical extraction*}

test check-ext-no-tech "a file without a tech line is no extraction" -body {
    ::delta::check::read_ext [write_scratch notech.ext "node \"B\" 0 0 0 0 m1\n"]
} -returnCodes error -match glob -result {*no tech line*}

test check-ext-short-device "a device line without its terminals fails" -body {
    ::delta::check::read_ext [write_scratch short.ext "${ext_head}device msubckt m 1 0 2 1 l=1 w=2 \"B\" \"GA\"\n"]
} -returnCodes error -match glob -result {*unparsed device line*}

test check-ext-empty "a well-formed extraction with no devices fails the dummies test" -body {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $checks nmos_abba.tcl]]]
    ::delta::check::dummies $spec [::delta::check::read_ext [write_scratch none.ext $ext_head]]
} -result {{no devices found in the extraction}}

test check-mag-garbled "a layout with a broken rect fails" -body {
    ::delta::check::read_mag [write_scratch broken.mag "magic\ntech sky130A\n<< nmos >>\nrect 1 2 x 4\n<< end >>\n"]
} -returnCodes error -match glob -result {*:4: unparsed line: rect 1 2 x 4}

test check-mag-cut-short "a layout without its end line fails" -body {
    ::delta::check::read_mag [write_scratch cut.mag "magic\ntech sky130A\n<< nmos >>\nrect 1 2 3 4\n"]
} -returnCodes error -match glob -result {*no << end >> line*}

test check-mag-subcell "a layout that still holds a subcell fails" -body {
    ::delta::check::read_mag [file join $checks wrapper.mag]
} -returnCodes error -match glob -result {*holds a subcell*}

# TWO BITS EXCHANGED
# Layouts built from arrays whose patterns exchange a unit of bit 1 with one of bit 3, left of
# the centre and right of it, judged against the clean array.
foreach {case says} {
    array_swap_left  {centroid of G1 at (2093.000, 609.000) differs from G0 at (2222.000, 609.000)}
    array_swap_right {centroid of G1 at (2351.000, 609.000) differs from G0 at (2222.000, 609.000)}
} {
    test check-centroid-$case "the centroid test fails an array built from $case" -body {
        set out [scratch check-build-$case]
        lassign [build_case [file join $cases sky130A $case.tcl] $out] code output
        if {$code} {
            error "build of $case failed: $output"
        }
        set command [list [info nameofexecutable] [file join $root tcl check.tcl] centroid \
            [file join $checks pmos_trim_4b.tcl] [file join $out $case.mag] [scratch check-run-$case]]
        set status [catch {exec {*}$command 2>@1} result]
        list $status [string match "*$says*" $result]
    } -result {1 1}
}

test check-array-garbled "an array dict with a garbled bit count fails the centroid test" -body {
    set path [write_scratch garbled_array.tcl [string map {"bits 4" "bits four"} \
        [read_text [file join $checks pmos_trim_4b.tcl]]]]
    set status [catch {exec [info nameofexecutable] [file join $root tcl check.tcl] centroid $path \
        [file join $checks pmos_trim_4b.mag] [scratch check-garbled-array] 2>@1} result]
    list $status [string match "*key bits: value 'four'*" $result]
} -result {1 1}

# FLOOD FILL
test check-leak-closed "a closed band holds a channel" -body {
    ::delta::check::leaks {{0 0 10 1} {0 9 10 10} {0 0 1 10} {9 0 10 10}} {{4 4 6 6}}
} -result 0

test check-leak-gap "a gap of one unit lets the fill reach the channel" -body {
    ::delta::check::leaks {{0 0 10 1} {0 9 10 10} {0 0 1 5} {0 6 1 10} {9 0 10 10}} {{4 4 6 6}}
} -result 1

test check-leak-corner "two bands that meet only at a corner do not close the ring" -body {
    ::delta::check::leaks {{0 0 5 1} {5 1 10 2} {0 0 1 10} {0 9 10 10} {9 1 10 10}} {{4 4 6 6}}
} -result 1

cleanupTests
