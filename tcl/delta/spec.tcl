namespace eval ::delta::spec {
    variable keys {
        pair {primitive kit device W L fingers pattern dummies ring}
        mirror {primitive kit device W L fingers pattern dummies ring ratio form}
        array {primitive kit device W L fingers pattern dummies ring bits}
        cascode {primitive kit device W L fingers pattern dummies ring}
        bank {primitive kit device W L fingers pattern dummies ring devices}
        ring {primitive kit ring width height}
        resistor {primitive kit device W L segments pattern ring}
    }
    variable rings {ptap ntap none}
}

# A value given over several lines, such as the devices of a bank, is shown on one.
proc ::delta::spec::fail {key value rule} {
    set value [regsub -all {\s+} [string trim $value] " "]
    return -code error -errorcode {DELTA SPEC} "key $key: value '$value': $rule"
}

# Reads one catalogue file. The cell takes the file's name.
proc ::delta::spec::read_file {path} {
    if {![file readable $path]} {
        return -code error -errorcode {DELTA SPEC} "catalogue file $path: not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trim $line]]} continue
        lappend lines $line
    }
    set text [join $lines \n]
    if {[catch {llength $text} count] || $count % 2 != 0} {
        return -code error -errorcode {DELTA SPEC} \
            "catalogue file $path: not a Tcl dict (key value pairs)"
    }
    set spec [dict create]
    foreach {key value} $text {
        if {[dict exists $spec $key]} {
            fail $key $value "given twice"
        }
        dict set spec $key $value
    }
    return $spec
}

proc ::delta::spec::positive_integer {key value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail $key $value "must be a whole number of 1 or more"
    }
}

# Checks one dict and returns it with derived keys added (finger_W, letters, rows).
proc ::delta::spec::validate {spec} {
    variable keys

    if {![dict exists $spec primitive]} {
        fail primitive "" "missing (one of: [join [dict keys $keys] {, }])"
    }
    set primitive [dict get $spec primitive]
    if {![dict exists $keys $primitive]} {
        fail primitive $primitive "not a primitive of this library (known: [join [dict keys $keys] {, }])"
    }
    set wanted [dict get $keys $primitive]
    foreach key [dict keys $spec] {
        if {$key ni $wanted} {
            fail $key [dict get $spec $key] "not a key of primitive $primitive (keys: [join $wanted {, }])"
        }
    }
    foreach key $wanted {
        if {![dict exists $spec $key]} {
            fail $key "" "missing; primitive $primitive needs it"
        }
    }

    ::delta::kit::get [dict get $spec kit]
    return [validate_$primitive $spec]
}

proc ::delta::spec::length {key value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail $key $value "must be a length in um above 0"
    }
    if {![::delta::grid::on_grid $value]} {
        fail $key $value "off the 5 nm grid"
    }
}

# A standalone guard ring around an empty inner box of width by height.
proc ::delta::spec::validate_ring {spec} {
    set ring [dict get $spec ring]
    if {$ring ni {ptap ntap}} {
        fail ring $ring "must be ptap or ntap"
    }
    set cont [dict get [::delta::kit::get [dict get $spec kit]] rules cont]
    foreach key {width height} {
        set value [dict get $spec $key]
        length $key $value
        if {$value < 3 * $cont - 1e-9} {
            fail $key $value "below [format %.3g [expr {3 * $cont}]] um, three contacts, which the ring's sides need"
        }
    }
    return $spec
}

# Keys that every primitive of MOS fingers shares. Returns the finger width in um.
proc ::delta::spec::validate_mos {spec} {
    variable rings
    set info [::delta::kit::device [dict get $spec kit] [dict get $spec device]]
    if {[dict get $info class] ne "mos"} {
        fail device [dict get $spec device] "primitive [dict get $spec primitive] needs a MOS device"
    }
    if {[dict get $spec primitive] ne "bank" && [::delta::kit::bank_only [dict get $spec kit] [dict get $spec device]]} {
        fail device [dict get $spec device] "only a bank takes this device on [dict get $spec kit], not primitive [dict get $spec primitive]"
    }
    dict with spec {}

    foreach key {W L} {
        length $key [dict get $spec $key]
    }
    positive_integer fingers $fingers
    if {![string is integer -strict $dummies] || $dummies < 1} {
        fail dummies $dummies "must be a whole number of 1 or more (every row ends in dummies)"
    }

    set finger_W [expr {$W / double($fingers)}]
    if {![::delta::grid::on_grid $finger_W]} {
        fail W $W "finger width W / fingers = [format %.6g $finger_W] um is off the 5 nm grid"
    }
    set Wmin [dict get $info Wmin]
    if {$finger_W < $Wmin - 1e-9} {
        fail W $W "finger width W / fingers = [format %.6g $finger_W] um is below the minimum $Wmin um of $device"
    }
    lassign [::delta::row::min_finger [::delta::kit::rules $kit]] least binding
    if {[::delta::grid::units $finger_W] < $least} {
        set least_um [::delta::grid::show [expr {$least * $::delta::grid::step_um}]]
        fail W $W "finger width W / fingers = [format %.6g $finger_W] um is below $least_um um, the narrowest strip that carries its contact and via stack on $kit ([join [::delta::kit::sources $kit $binding] {, }])"
    }
    set Lmin [dict get $info Lmin]
    set Lmax [dict get $info Lmax]
    if {$L < $Lmin - 1e-9} {
        fail L $L "below the minimum $Lmin um of $device"
    }
    if {$L > $Lmax + 1e-9} {
        fail L $L "above the maximum $Lmax um of $device"
    }

    if {$ring ni $rings} {
        fail ring $ring "must be one of [join $rings {, }]"
    }
    if {$ring ne "none" && $ring ne [dict get $info body]} {
        fail ring $ring "$device sits in a body tapped by [dict get $info body]"
    }
    return [format %.3f $finger_W]
}

# The layout puts tap strips between rows where they are needed, so only a row too tall for the
# taps around it is left past the latch-up distance.
proc ::delta::spec::check_latchup {spec} {
    set kit [dict get $spec kit]
    set reach [::delta::fingers::tap_reach [::delta::[dict get $spec primitive]::layout $spec]]
    set limit [dict get [::delta::kit::rules $kit] latchup]
    if {$reach >= $limit} {
        set step $::delta::grid::step_um
        fail W [dict get $spec W] "the diffusion of a [format %.6g [dict get $spec finger_W]] um finger lies up to [::delta::grid::show [expr {$reach * $step}]] um from a tap contact, past the latch-up distance [::delta::grid::show [expr {$limit * $step}]] um of $kit ([join [::delta::kit::sources $kit latchup] {, }]); use more fingers"
    }
}

proc ::delta::spec::validate_pair {spec} {
    set finger_W [validate_mos $spec]
    lassign [pattern_counts [dict get $spec pattern]] texts counts
    set letters [lsort [dict keys $counts]]
    set pattern [dict get $spec pattern]
    if {$letters ni {{A B} {A B C D}}} {
        fail pattern $pattern "devices must be A and B, or A, B, C and D (found [join $letters {, }])"
    }
    set per [equal_counts $pattern $counts]
    dict set spec finger_W $finger_W
    dict set spec letters $letters
    dict set spec rows [pattern_rows $pattern $texts [dict get $spec fingers] $per]
    dict set spec devices [::delta::pair::devices $letters]
    dict set spec breaks {}
    dict set spec groups [list $letters]
    check_latchup $spec
    return $spec
}

# A mirror of input A and output B, ratio times as many fingers, in the pattern's rows. The
# cascoded form puts a row of cascodes above every row of the pattern.
proc ::delta::spec::validate_mirror {spec} {
    set finger_W [validate_mos $spec]
    dict with spec {}
    positive_integer ratio $ratio
    if {$form ni {plain cascoded}} {
        fail form $form "must be plain or cascoded"
    }
    lassign [pattern_counts $pattern] texts counts
    set letters [lsort [dict keys $counts]]
    if {$letters ne {A B}} {
        fail pattern $pattern "devices must be A (input) and B (output) (found [join $letters {, }])"
    }
    set per [dict get $counts A]
    if {[dict get $counts B] != $ratio * $per} {
        fail pattern $pattern "holds [dict get $counts B] output fingers B to $per input fingers A, not the ratio $ratio"
    }
    set bottom [pattern_rows $pattern $texts $fingers $per]
    set devices [::delta::mirror::devices $form]
    if {$form eq "plain"} {
        set rows $bottom
        set groups {{A B}}
    } else {
        set rows {}
        foreach sequence $bottom {
            lappend rows [string map {A C B D} $sequence] $sequence
        }
        set groups {{A B} {C D}}
    }
    dict set spec finger_W $finger_W
    dict set spec rows $rows
    dict set spec devices $devices
    dict set spec breaks [breaks $rows $devices]
    dict set spec groups $groups

    check_latchup $spec
    return $spec
}

# A cascode pair: A and B share the gate, and their sources and drains are apart, so the
# diffusion breaks wherever the pattern changes device.
proc ::delta::spec::validate_cascode {spec} {
    set finger_W [validate_mos $spec]
    dict with spec {}
    lassign [pattern_counts $pattern] texts counts
    set letters [lsort [dict keys $counts]]
    if {$letters ne {A B}} {
        fail pattern $pattern "devices must be A and B (found [join $letters {, }])"
    }
    set per [equal_counts $pattern $counts]
    set rows [pattern_rows $pattern $texts $fingers $per 0]
    set devices [::delta::cascode::devices]
    dict set spec finger_W $finger_W
    dict set spec letters $letters
    dict set spec rows $rows
    dict set spec devices $devices
    dict set spec breaks [breaks $rows $devices]
    dict set spec groups {{A B}}

    check_latchup $spec
    return $spec
}

# A binary-weighted array of unit devices: bit i holds 2^i units, W, L and fingers describe one
# unit, and the pattern names each finger by its bit.
proc ::delta::spec::validate_array {spec} {
    set finger_W [validate_mos $spec]
    dict with spec {}
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 6} {
        fail bits $bits "must be a whole number from 1 to 6"
    }
    lassign [pattern_counts $pattern 0-9 "bit digits"] texts counts
    set letters [lsort [dict keys $counts]]
    set wanted [lmap bit [lsearch -all [lrepeat $bits x] x] {string cat $bit}]
    if {$letters ne $wanted} {
        fail pattern $pattern "must name every bit from 0 to [expr {$bits - 1}] (found [join $letters {, }])"
    }
    set per [dict get $counts 0]
    foreach letter $letters {
        if {[dict get $counts $letter] != $per << $letter} {
            fail pattern $pattern "bit $letter holds [dict get $counts $letter] fingers to [dict get $counts 0] of bit 0, not [expr {1 << $letter}] times as many"
        }
    }
    dict set spec finger_W $finger_W
    dict set spec letters $letters
    dict set spec rows [pattern_rows $pattern $texts $fingers $per 0]
    dict set spec devices [::delta::array::devices $bits]
    dict set spec breaks {}
    dict set spec groups [list $letters]
    check_latchup $spec
    return $spec
}

# Rows of equal fingers of one device type and size, each letter a device with its own gate,
# source and drain nets. The diffusion breaks wherever two neighbours share no net, so the
# pattern has no parity rule.
proc ::delta::spec::validate_bank {spec} {
    set finger_W [validate_mos $spec]
    dict with spec {}
    set devices [bank_devices $devices]
    lassign [pattern_counts $pattern] texts counts
    set letters [lsort [dict keys $counts]]
    foreach letter $letters {
        if {![dict exists $devices $letter]} {
            fail pattern $pattern "letter $letter has no entry in devices"
        }
    }
    dict for {letter nets} $devices {
        if {$letter ni $letters} {
            fail devices [list $letter $nets] "device $letter does not appear in the pattern $pattern"
        }
    }
    # W and fingers give device A, the first letter; the pattern gives every other device its
    # share, so a bank holds devices of unequal finger counts, as a tail family does.
    set per [dict get $counts [lindex $letters 0]]
    set rows [pattern_rows $pattern $texts $fingers $per 0]
    dict set spec finger_W $finger_W
    dict set spec letters $letters
    dict set spec rows $rows
    dict set spec devices $devices
    dict set spec breaks [breaks $rows $devices]
    dict set spec groups [list $letters]

    check_latchup $spec
    return $spec
}

# The devices of a bank, in letter order, each as {gate NET source NET drain NET}.
proc ::delta::spec::bank_devices {value} {
    if {[catch {dict size $value} size] || $size == 0} {
        fail devices $value "must be a dict of device letters, each to {gate NET source NET drain NET}"
    }
    if {2 * $size != [llength $value]} {
        set seen {}
        foreach {letter -} $value {
            if {$letter in $seen} {
                fail devices $value "device $letter given twice"
            }
            lappend seen $letter
        }
    }
    set devices [dict create]
    set names [dict create]
    foreach letter [lsort [dict keys $value]] {
        set entry [dict get $value $letter]
        set shown [list $letter $entry]
        if {![regexp {^[A-Z]$} $letter]} {
            fail devices $shown "device $letter must be named by one capital letter, as in the pattern"
        }
        if {[catch {dict size $entry} size] || 2 * $size != [llength $entry] || \
                [lsort [dict keys $entry]] ne {drain gate source}} {
            fail devices $shown "device $letter must have exactly the keys gate, source and drain"
        }
        foreach end {gate source drain} {
            set net [dict get $entry $end]
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                fail devices $shown "$end net '$net' of device $letter is no SPICE name (a letter, then letters, digits or _)"
            }
            if {[string equal -nocase $net B]} {
                fail devices $shown "$end net '$net' of device $letter is the body B, which the bank ties to its ring"
            }
            set key [string tolower $net]
            if {[dict exists $names $key] && [dict get $names $key] ne $net} {
                fail devices $shown "$end net '$net' of device $letter differs from net '[dict get $names $key]' only in case, and SPICE reads them as one net"
            }
            dict set names $key $net
        }
        set nets [list gate [dict get $entry gate] source [dict get $entry source] drain [dict get $entry drain]]
        dict for {other known} $devices {
            if {[dict get $known gate] eq [dict get $nets gate] && \
                    [lsort [list [dict get $known source] [dict get $known drain]]] eq \
                    [lsort [list [dict get $nets source] [dict get $nets drain]]]} {
                fail devices $shown "device $letter has the nets of device $other, so the two are one device"
            }
        }
        dict set devices $letter $nets
    }
    return $devices
}

# Device fingers before which every row is broken: wherever one row needs it, until no row
# needs more.
proc ::delta::spec::breaks {rows devices} {
    set breaks {}
    while 1 {
        set more $breaks
        foreach sequence $rows {
            lappend more {*}[dict get [::delta::row::nets $sequence $devices 1 $breaks] needed]
        }
        set more [lsort -integer -unique $more]
        if {$more eq $breaks} {
            return $breaks
        }
        set breaks $more
    }
}

# The one finger count of every device in the pattern.
proc ::delta::spec::equal_counts {pattern counts} {
    if {[llength [lsort -unique [dict values $counts]]] != 1} {
        fail pattern $pattern "devices have unequal finger counts"
    }
    return [lindex [dict values $counts] 0]
}

# Rows of the pattern and the count of each letter in it. Letters are capitals, or the digits
# of bits in an array.
proc ::delta::spec::pattern_counts {pattern {letters A-Z} {name "capital letters"}} {
    if {![regexp "^\[$letters\]+(/\[$letters\]+)*\$" $pattern]} {
        fail pattern $pattern "must be rows of $name, one a finger, separated by /"
    }
    set counts [dict create]
    foreach letter [split [string map {/ ""} $pattern] ""] {
        dict incr counts $letter
    }
    set texts [split $pattern /]
    foreach text $texts {
        if {[string length $text] != [string length [lindex $texts 0]]} {
            fail pattern $pattern "rows differ in length"
        }
    }
    return [list $texts $counts]
}

# Repeats every row of the pattern until the first device has its fingers, per of them a repeat.
# Where devices share only their source, sources and drains must be able to alternate.
proc ::delta::spec::pattern_rows {pattern texts fingers per {alternate 1}} {
    if {$fingers % $per != 0} {
        fail fingers $fingers "pattern $pattern holds $per fingers a device per repeat, and $fingers is no multiple of $per"
    }

    set rows {}
    foreach text $texts {
        set sequence [split [string repeat $text [expr {$fingers / $per}]] ""]
        if {!$alternate} {
            lappend rows $sequence
            continue
        }
        # Every change of device must fall on a source strip, so all changes need one parity.
        set parity ""
        for {set strip 1} {$strip < [llength $sequence]} {incr strip} {
            if {[lindex $sequence $strip-1] ne [lindex $sequence $strip]} {
                if {$parity eq ""} {
                    set parity [expr {$strip % 2}]
                } elseif {$parity != $strip % 2} {
                    fail pattern $pattern "sources and drains cannot alternate in row $text: device changes fall on strips of both parities"
                }
            }
        }
        lappend rows $sequence
    }
    return $rows
}

# Two matched resistors A and B of series segments in one row, interleaved by the pattern, with a
# dummy segment at each end. L is the length of one resistor, and the library chooses the segment
# length that gives the same resistance with every segment's two heads counted.
proc ::delta::spec::validate_resistor {spec} {
    dict with spec {}
    set info [::delta::kit::device $kit $device]
    if {[dict get $info class] ne "resistor"} {
        fail device $device "primitive resistor needs a resistor device of kit $kit"
    }
    length W $W
    if {abs($W - [dict get $info W]) > 1e-9} {
        fail W $W "$device is drawn [dict get $info W] um wide only"
    }
    length L $L
    positive_integer segments $segments
    if {$ring ne [dict get $info body]} {
        fail ring $ring "$device sits in a body tapped by [dict get $info body]"
    }

    lassign [pattern_counts $pattern] texts counts
    set letters [lsort [dict keys $counts]]
    if {[llength $texts] != 1} {
        fail pattern $pattern "must be one row"
    }
    if {$letters ne {A B}} {
        fail pattern $pattern "resistors must be A and B (found [join $letters {, }])"
    }
    set per [equal_counts $pattern $counts]
    if {$segments % $per != 0} {
        fail segments $segments "pattern $pattern holds $per segments a resistor per repeat, and $segments is no multiple of $per"
    }
    set sequence [lindex [pattern_rows $pattern $texts $segments $per 0] 0]

    set segment_L [::delta::resistor::segment_length $kit $device $L $segments]
    set Lmin [dict get $info Lmin]
    if {$segment_L < $Lmin - 1e-9} {
        fail segments $segments "segments of [::delta::grid::show $segment_L] um are below the minimum $Lmin um of $device"
    }
    set whole [::delta::resistor::resistance $kit $device $L 1]
    set drawn [::delta::resistor::resistance $kit $device $segment_L $segments]
    if {abs($drawn / $whole - 1) > 0.01} {
        fail segments $segments "$segments segments of [::delta::grid::show $segment_L] um come to [format %.0f $drawn] ohm against [format %.0f $whole] ohm for one device of $L um, more than 1 % apart"
    }

    dict set spec segment_L $segment_L
    dict set spec letters $letters
    dict set spec sequence $sequence
    dict set spec links [::delta::resistor::links $sequence]
    return $spec
}
