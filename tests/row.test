source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc rules {kit args} {
    return [dict merge [::delta::kit::rules $kit] $args]
}

# PAD LEVELS AND NPC
# On sky130A the NPC around the pads of two levels (0.17 um contact, 0.1 um on each side) keeps
# its 0.27 um spacing; ihp-sg13g2 keeps the metal pitch alone.
test row-level-pitch-npc "the level pitch is 0.64 um on sky130A, 0.5 um without NPC and 0.63 um at 0.26 um NPC spacing, and ihp-sg13g2 keeps its metal pitch" -body {
    set npc [::delta::route::level_pitch [rules sky130A]]
    set metal [::delta::route::level_pitch [rules sky130A npc_space 0 npc_enc 0]]
    set short [::delta::route::level_pitch [rules sky130A npc_space [::delta::grid::units 0.26]]]
    list {*}[lmap pitch [list $npc $metal $short] {format %.2f [expr {$pitch * $::delta::grid::step_um}]}] \
        [expr {[::delta::route::level_pitch [rules ihp-sg13g2]] == [::delta::route::level_pitch [rules ihp-sg13g2 npc_space 0]]}]
} -result {0.64 0.50 0.63 1}

# COLUMNS UNDER THE AREA RULES
test row-columns-wide-finger "a finger of 0.6 um keeps the base columns on ihp-sg13g2" -body {
    ::delta::row::columns [rules ihp-sg13g2] [::delta::grid::units 0.6]
} -result {local_column 58 low_column 58}

# At W 0.33 um a column is 0.29 um tall (58 units); M1.d asks 3600 and M2.d 5760 square units.
test row-columns-narrow-finger "at 0.33 um the columns widen to the least width that meets M1.d and M2.d" -body {
    set columns [::delta::row::columns [rules ihp-sg13g2] [::delta::grid::units 0.33]]
    dict with columns {}
    list $local_column $low_column [expr {$local_column * 58 >= 3600}] [expr {($local_column - 2) * 58 < 3600}] \
        [expr {$low_column * 58 >= 5760}] [expr {($low_column - 2) * 58 < 5760}]
} -result {64 100 1 1 1 1}

test row-columns-sky130 "sky130A meets its areas with the base columns from the least finger on" -body {
    ::delta::row::columns [rules sky130A] [::delta::grid::units 0.42]
} -result {local_column 34 low_column 58}

test row-columns-no-height "a strip too short for any column is an error" -body {
    ::delta::row::columns [rules ihp-sg13g2] 8
} -returnCodes error -result {a strip of height 8 grid units holds no column}

test row-strip-narrow-short "on ihp-sg13g2 a narrow finger with a short gate widens its strip for the low column" -body {
    set rules [rules ihp-sg13g2]
    list [dict get [::delta::row::geometry $rules [::delta::grid::units 0.6] 26] strip] \
        [dict get [::delta::row::geometry $rules [::delta::grid::units 0.33] 26] strip]
} -result {76 116}

# THE LEAST FINGER
test row-min-finger-kits "the least finger is set by the contact on sky130A and by the via on ihp-sg13g2" -body {
    list [::delta::row::min_finger [rules sky130A]] [::delta::row::min_finger [rules ihp-sg13g2]]
} -result {{50 {cont diff_cont_enc}} {66 {via low_via_enc_long}}}

test row-min-finger-via-binds "a longer via enclosure on sky130A makes the via stack bind" -body {
    ::delta::row::min_finger [rules sky130A low_via_enc_long 60]
} -result {134 {via low_via_enc_long}}

test row-min-finger-contact-binds "a larger contact on ihp-sg13g2 makes the contact bind" -body {
    ::delta::row::min_finger [rules ihp-sg13g2 cont 60]
} -result {88 {cont diff_cont_enc}}

test row-kit-sources "rules are named as the kit's deck names them, and own choices have no name" -body {
    list [::delta::kit::sources ihp-sg13g2 {via low_via_enc_long}] [::delta::kit::sources sky130A {ring_clearance}]
} -result {{M2.c1 V2.a} {}}

# TAP REACH BETWEEN BARS
proc reach_of {shapes} {
    ::delta::fingers::tap_reach [dict create shapes $shapes]
}

test row-reach-middle "a finger between two bars is reached at its middle from the nearer bar" -body {
    reach_of {{ptapcont 0 0 10 10} {ndiff 0 100 10 300} {ptapcont 0 500 10 510}}
} -result 245

test row-reach-orders "the worst of two rows is found in either order of the shapes" -body {
    set low {ndiff 0 100 10 200}
    set high {ndiff 0 300 10 340}
    set bars {{ptapcont 0 0 10 10} {ptapcont 0 400 10 410}}
    list [reach_of [list {*}$bars $low $high]] [reach_of [list {*}$bars $high $low]]
} -result {190 190}

test row-reach-no-taps "a pair with no tap contact has no reach to measure" -body {
    reach_of {{ndiff 0 100 10 200}}
} -returnCodes error -result {no tap contact or no diffusion to measure the reach between}

# TAP REACH INSIDE A RING
set ring {{ptapcont 0 0 1000 10} {ptapcont 0 990 1000 1000} {ptapcont 0 20 10 980} {ptapcont 990 20 1000 980}}

test row-reach-columns "a tall narrow island is reached from the nearer side column" -body {
    reach_of [list {*}$ring {ndiff 100 100 300 900}]
} -result 290

test row-reach-rows-bind "a wide short island is reached from the nearer contact row" -body {
    reach_of [list {*}$ring {ndiff 100 800 900 900}]
} -result 190

test row-reach-columns-orders "the worst of two islands is found in either order of the shapes" -body {
    set left {ndiff 100 100 300 900}
    set right {ndiff 600 100 700 900}
    list [reach_of [list {*}$ring $left $right]] [reach_of [list {*}$ring $right $left]]
} -result {390 390}

test row-reach-one-side "a contact row on one side only reaches the far edge" -body {
    ::delta::fingers::span_reach 100 300 {{0 10}}
} -result 290

test row-reach-unreached "an island that no contact row or column spans has no reach to measure" -body {
    reach_of {{ptapcont 0 0 10 10} {ndiff 100 100 300 300}}
} -returnCodes error -result {no tap contact row or column reaches the diffusion from 100 100 to 300 300}

# WIDE METAL
test row-wide-at-limit "a Metal1 square of exactly 10 um passes on ihp-sg13g2" -body {
    ::delta::fingers::check_wide ihp-sg13g2 {{local 0 0 2000 2000}}
} -result {}

test row-wide-past "Metal1 one grid step past 10 um both ways is refused, naming M1.f" -body {
    ::delta::fingers::check_wide ihp-sg13g2 {{local 0 0 2001 2001}}
} -returnCodes error -result {a local rectangle of 10.005 by 10.005 um is wider than 10 um, past which ihp-sg13g2 needs the wide spacing (M1.f)}

test row-wide-long-narrow "a long line under the width passes" -body {
    ::delta::fingers::check_wide ihp-sg13g2 {{low 0 0 90000 2000} {high 0 0 2000 90000}}
} -result {}

test row-wide-sky130 "on sky130A met1 past 3 um both ways is refused, and li has no such rule" -body {
    list [catch {::delta::fingers::check_wide sky130A {{low 0 0 601 601}}} message] $message \
        [::delta::fingers::check_wide sky130A {{local 0 0 9000 9000} {low 0 0 600 600}}]
} -result {1 {a low rectangle of 3.005 by 3.005 um is wider than 3 um, past which sky130A needs the wide spacing (m1.3b)} {}}

# WIDE BREAKS
set cascode {A {gate G source SA drain DA} B {gate G source SB drain DB}}

test row-break-narrow "a break between devices that share no net is one slot" -body {
    set row [::delta::row::nets {A B} $cascode 0]
    list [lmap finger [dict get $row fingers] {lindex $finger 0}] [dict get $row strips]
} -result {{device break device} {DA SA SB DB}}

test row-break-wide "a wide break is two slots around an empty strip" -body {
    set row [::delta::row::nets {A B} $cascode 0 {} 1]
    list [lmap finger [dict get $row fingers] {lindex $finger 0}] [dict get $row strips]
} -result {{device break break device} {DA SA {} SB DB}}

# At L 0.15 um on sky130A a break of L leaves 0.15 um between the diffusions, under difftap.3's
# 0.27 um; a wide break leaves a strip and two gates.
foreach {kit L} {sky130A 0.15 ihp-sg13g2 0.13} {
    test row-break-wide-spacing-$kit "on $kit at the least L a wide break keeps the diffusion spacing, with no contact on its strip" -body {
        set rules [rules $kit]
        set length [::delta::grid::units $L]
        set row [::delta::row::nets {A B} $cascode 0 {} 1]
        set shapes [::delta::row::draw $rules n $row [::delta::grid::units 1] $length]
        set islands [lsort -integer -index 1 [lmap shape $shapes {expr {[lindex $shape 0] eq "ndiff" ? $shape : [continue]}}]]
        set contacts [llength [lmap shape $shapes {expr {[lindex $shape 0] eq "ndcont" ? 1 : [continue]}}]]
        set gap [expr {[lindex $islands 1 1] - [lindex $islands 0 3]}]
        list [llength $islands] [expr {$gap >= [dict get $rules diff_tap]}] [expr {$length < [dict get $rules diff_tap]}] $contacts
    } -result {2 1 1 4}
}

cleanupTests
