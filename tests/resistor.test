source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set work [scratch resistor]
file mkdir $work
set pair [file join $root catalogue sky130A res_xhigh_pair.tcl]

proc resistor_spec {path} {
    ::delta::spec::validate [::delta::spec::read_file $path]
}

# DICT
test resistor-pair "the catalogue pair validates into four segments of 17.52 um a resistor" -body {
    set spec [resistor_spec $pair]
    list [dict get $spec segment_L] [join [dict get $spec sequence] ""] [::delta::resistor::ports $spec]
} -result {17.52 ABBAABBA {PA MA PB MB B}}

# ABBA puts A's top links over B's and B's bottom links over A's, so each side holds two levels.
test resistor-links "every link joins two segments of one resistor, alternately on top and bottom" -body {
    dict get [resistor_spec $pair] links
} -result {{A top 1 4 0} {B top 2 3 1} {A top 5 8 0} {B top 6 7 1} {B bottom 3 6 0} {A bottom 4 5 1}}

# AB with an odd count ends each resistor on a top head, and every link overlaps one of the
# other resistor.
test resistor-abab "three segments each in AB validate, with M on the top head" -body {
    set spec [resistor_spec [file join $cases sky130A resistor_abab.tcl]]
    set layout [::delta::resistor::layout $spec]
    set labels [dict create]
    foreach label [dict get $layout labels] {
        dict set labels [lindex $label 0] [expr {[lindex $label 3] > 0 ? "top" : "bottom"}]
    }
    list [dict get $spec segment_L] [dict get $spec links] [dict get $labels MA] [dict get $labels PA]
} -result {10.02 {{A top 1 3 0} {B top 2 4 1} {A bottom 3 5 0} {B bottom 4 6 1}} top bottom}

test resistor-min-segment "149 segments of L 70 um come to the least segment of 0.5 um" -body {
    dict get [resistor_spec [file join $cases sky130A resistor_min_segment.tcl]] segment_L
} -result 0.5

set bad {
    sky130A/resistor_short_segment      {key segments: value '151': segments of 0.49 um are below the minimum 0.5 um}
    sky130A/resistor_off_value          {key segments: value '150': 150 segments of 0.5 um come to 521281 ohm against 516103 ohm for one device of 70 um, more than 1 % apart}
    sky130A/resistor_no_segments        {key segments: value '0': must be a whole number of 1 or more}
    sky130A/resistor_pattern_cannot_hold {key segments: value '3': pattern ABBA holds 2 segments a resistor per repeat}
    sky130A/resistor_wide               {key W: value '0.69': res_xhigh_po_0p35 is drawn 0.35 um wide only}
    sky130A/resistor_mos                {key device: value 'nfet_01v8': primitive resistor needs a resistor device}
    sky130A/resistor_other_device       {key device: value 'res_xhigh_po_0p69': not a device of kit sky130A}
    ihp-sg13g2/resistor_kit             {key device: value 'res_xhigh_po_0p35': not a device of kit ihp-sg13g2}
    sky130A/resistor_ntap               {key ring: value 'ntap': res_xhigh_po_0p35 sits in a body tapped by ptap}
    sky130A/resistor_three_letters      {key pattern: value 'ABCA': resistors must be A and B}
    sky130A/resistor_unequal            {key pattern: value 'ABB': devices have unequal}
    sky130A/resistor_two_rows           {key pattern: value 'AB/BA': must be one row}
    sky130A/resistor_no_pattern         {key pattern: value '': missing}
    sky130A/resistor_fingers            {key fingers: value '1': not a key of primitive resistor}
}
dict for {case message} $bad {
    test resistor-fail-[file tail $case] "[file tail $case] stops the build with one error and leaves nothing" -body {
        set out [scratch resistor-[file tail $case]]
        lassign [build_case [file join $cases $case.tcl] $out] code output left
        list $code [string match "*$message*" $output] \
            [llength [regexp -all -inline -line {^delta: } $output]] $left
    } -result {1 1 1 {}}
}

# NETLIST
test resistor-instances "each resistor is a chain of four segments from P to M, with a dummy on B at each end" -body {
    set spec [resistor_spec $pair]
    set text [::delta::emit::spice res_xhigh_pair $spec $pair]
    set chains {}
    foreach {- name ends} [regexp -all -inline -line {^X(\S+) (\S+ \S+) B sky130_fd_pr__res_xhigh_po_0p35 l=17\.52$} $text] {
        lappend chains $name [lsort $ends]
    }
    set chains
} -result {D1 {B B} RA1 {A1 PA} RA2 {A1 A2} RA3 {A2 A3} RA4 {A3 MA} RB1 {B1 PB} RB2 {B1 B2} RB3 {B2 B3} RB4 {B3 MB} D2 {B B}}

# MODEL
# Rounding the segment to 0.01 um costs most where segments are short: 146 segments of L 70 um
# are 0.6 % off and the cell is accepted, 147 are 1.017 % off and refused.
test resistor-model-limit "146 segments of L 70 um validate, 147 are refused as more than 1 % off" -body {
    set spec [::delta::spec::read_file [file join $cases sky130A resistor_min_segment.tcl]]
    dict set spec segments 146
    set passed [dict get [::delta::spec::validate $spec] segment_L]
    dict set spec segments 147
    list $passed [catch {::delta::spec::validate $spec} message] [string match {*more than 1 % apart} $message]
} -result {0.51 1 1}

# Both resistors of the cell's own netlist against one device of 70 um, 0.1 V across each, at tt.
test resistor-ngspice "each resistor of res_xhigh_pair simulates within 1 % of one 70 um device at tt" -body {
    set spec [resistor_spec $pair]
    set netlist [file join $work res_xhigh_pair.spice]
    write_text $netlist [::delta::emit::spice res_xhigh_pair $spec $pair]
    set lines [list "* res_xhigh_pair against one device of 70 um" \
        "X1 PA 0 PB 0 0 res_xhigh_pair" "XR one 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=70" \
        "Va PA 0 0.1" "Vb PB 0 0.1" "Vone one 0 0.1" \
        .control {set num_threads=1} op {let r_a = 0.1/abs(i(va))} {let r_b = 0.1/abs(i(vb))} \
        {let r_one = 0.1/abs(i(vone))} {print r_a r_b r_one} .endc .end]
    set values [figures pair-ngspice [standalone [join $lines \n] $netlist]]
    dict with values {
        puts "resistor-ngspice: r_a $r_a, r_b $r_b, r_one $r_one ohm, A [format %+.3f [expr {100 * ($r_a / $r_one - 1)}]] %"
        list [within $r_a $r_one 0.01] [within $r_b $r_one 0.01]
    }
} -result {1 1}

# LAYOUT
test resistor-build "the pair builds, with ten segments drawn by the kit's generator and its ports labelled" -body {
    set out [scratch resistor-build]
    lassign [build_case $pair $out] code output left
    set text [read_text [file join $out res_xhigh_pair.mag]]
    regexp {<< xpolyres >>\n((?:rect [^\n]*\n)*)} $text -> bodies
    set ports {}
    foreach {- name index} [regexp -all -inline -line {^rlabel metal1 .* (\S+)\nport (\d+) } $text] {
        lappend ports $index $name
    }
    list $code [llength [split [string trim $bodies] \n]] $ports
} -result {0 10 {1 PA 2 MA 3 PB 4 MB 5 B}}

# Signoff's LVS combines series segments and compares no resistor length, so the extracted l of
# every segment is held to the netlist's here.
test resistor-extract "Magic extracts ten segments of the netlist's model and l, two of them on B alone" -body {
    set extracted [read_text [extract_cell res_xhigh_pair [file join $work extract]]]
    set sizes [regexp -all -inline -line {sky130_fd_pr__res_xhigh_po_0p35 l=\S+$} $extracted]
    set dummies [regexp -all -line {^X\S+ (\S+) \1 \1 sky130_fd_pr__res_xhigh_po_0p35 } $extracted]
    list [llength $sizes] [lsort -unique $sizes] $dummies
} -result {10 {{sky130_fd_pr__res_xhigh_po_0p35 l=17.52}} 2}

cleanupTests
