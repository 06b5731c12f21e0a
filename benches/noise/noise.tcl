# The noise bench. benches/noise/noise_tb.spice runs .noise of the differential output, referred
# to a differential input source, in the unity-gain loop at both ends of the input common-mode
# range, at the trim code that the calibration picks. signoff runs this once for each corner with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. blocks rfca_ota calibrate.tcl]

namespace eval ::noise {
    variable groups {quad fold cascode source cmfb bias}
    variable frequency_hz 1e6
    variable sum_tolerance 0.01         ;# the devices' powers must add up to the total this closely
}

# GROUPS
# Each device of the block goes to one group by its nets, so that the schematic and an
# extraction are grouped alike: the input quad, the folding mirror, the cascodes, the top sources,
# the CMFB (error amplifier, followers and their sources, resistors) and the rest (tail, trim,
# bias cells and dummies).
proc ::noise::group_of {model drain gate source} {
    if {$gate in {INP INN}} {
        return quad
    }
    if {$model eq "nfet_01v8" && $gate in {A AA} && ($drain in {A AA X Y} || $source in {A AA X Y})} {
        return fold
    }
    if {$gate in {VCN VCP} && $drain in {OUTP OUTN X Y CN CP} && $source in {OUTP OUTN X Y CN CP}} {
        return cascode
    }
    if {$gate eq "CMC" && ($drain in {CN CP} || $source in {CN CP})} {
        return source
    }
    foreach net [list $drain $gate $source] {
        if {$net in {CMC CMR CMS EC SP SN SR}} {
            return cmfb
        }
    }
    return bias
}

# Path -> group of every kit device of the block in a netlist.
proc ::noise::device_groups {text} {
    set out [dict create]
    foreach device [::calibrate::devices $text rfca_ota] {
        lassign $device path model drain gate source
        dict set out $path [group_of $model [::calibrate::net_of $drain] [::calibrate::net_of $gate] \
            [::calibrate::net_of $source]]
    }
    return $out
}

# The device of the block that a noise source belongs to: the longest device path that the
# source's own path starts with.
proc ::noise::owner {path devices} {
    set found ""
    dict for {device -} $devices {
        if {($path eq $device || [string match $device.* $path]) && [string length $device] > [string length $found]} {
            set found $device
        }
    }
    return $found
}

# SHARES
# One "name = value" block between "begin shares vicm V" and "end shares vicm V" for each input
# end: a dict end -> {inoise onoise devices} with each device's output noise density, its
# channel thermal part (BSIM4's id) and its flicker part. Every line of a block must be understood.
proc ::noise::parse_shares {output devices} {
    variable frequency_hz
    set table [dict create]
    set end ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^begin shares vicm (\S+)$} $line -> at]} {
            set end $at
            set block [dict create inoise "" onoise "" frequency "" devices [dict create]]
            continue
        }
        if {[regexp {^end shares vicm (\S+)$} $line -> at]} {
            if {$at ne $end} {
                error "shares block of input end $end closed as $at"
            }
            foreach key {frequency inoise onoise} {
                if {[dict get $block $key] eq ""} {
                    error "shares block of input end $end without its $key"
                }
            }
            if {abs([dict get $block frequency] / $frequency_hz - 1) > 1e-6} {
                error "shares block of input end $end at [dict get $block frequency] Hz"
            }
            if {[dict exists $table $end]} {
                error "two shares blocks for input end $end"
            }
            dict set table $end $block
            set end ""
            continue
        }
        if {$end eq "" || $line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value] || ![::calibrate::is_number $value]} {
            error "shares line not understood: $line"
        }
        switch -regexp -matchvar parts -- $name {
            {^frequency$} {dict set block frequency $value}
            {^inoise_spectrum$} {dict set block inoise $value}
            {^onoise_spectrum$} {dict set block onoise $value}
            {^onoise\.m\.xdut\.(\S+\.msky130_fd_pr__[a-z0-9_]+)(?:\.(\w+))?$} {
                lassign $parts - path part
                add block $path $part $value $devices $line
            }
            {^onoise_r\.xdut\.(\S+?)(?:_(1overf|thermal))?$} {
                lassign $parts - path part
                add block $path $part $value $devices $line
            }
            default {error "noise source not understood: $line"}
        }
    }
    if {$end ne ""} {
        error "shares block of input end $end is not closed"
    }
    if {[dict size $table] == 0} {
        error "the run printed no shares block"
    }
    return $table
}

proc ::noise::add {blockName path part value devices line} {
    upvar 1 $blockName block
    set device [owner $path $devices]
    if {$device eq ""} {
        error "no device of the block owns the noise source: $line"
    }
    if {$part eq ""} {
        dict set block devices $device total $value
    } elseif {$part eq "id"} {
        dict set block devices $device thermal $value
    } elseif {$part eq "1overf"} {
        dict set block devices $device flicker $value
    }
}

# The group figures of one input end: the input-referred density of each group at 1 MHz and its
# share of the power, the channel thermal part of the input quad and the flicker part of the
# folding mirror. The devices' powers must add up to
# the total output noise.
proc ::noise::end_figures {block devices} {
    variable groups
    variable sum_tolerance
    set inoise [dict get $block inoise]
    set onoise [dict get $block onoise]
    if {!($inoise > 0) || !($onoise > 0)} {
        error "no noise at 1 MHz: input $inoise, output $onoise"
    }
    set gain [expr {$onoise / $inoise}]
    set power [dict create]
    foreach group $groups {
        dict set power $group 0.0
    }
    set quad_thermal 0.0
    set fold_flicker 0.0
    set sum 0.0
    dict for {device parts} [dict get $block devices] {
        if {![dict exists $parts total]} {
            error "noise source $device has parts but no total"
        }
        set density [dict get $parts total]
        set group [dict get $devices $device]
        dict set power $group [expr {[dict get $power $group] + $density ** 2}]
        set sum [expr {$sum + $density ** 2}]
        if {$group eq "quad" && [dict exists $parts thermal]} {
            set quad_thermal [expr {$quad_thermal + [dict get $parts thermal] ** 2}]
        }
        if {$group eq "fold" && [dict exists $parts flicker]} {
            set fold_flicker [expr {$fold_flicker + [dict get $parts flicker] ** 2}]
        }
    }
    if {abs($sum / $onoise ** 2 - 1) > $sum_tolerance} {
        error [format "the devices' noise adds up to %.4g V/rtHz against %.4g V/rtHz at the output" [expr {sqrt($sum)}] $onoise]
    }
    set out [dict create vn_1mhz_nv [expr {1e9 * $inoise}] vn_quad_thermal_nv [expr {1e9 * sqrt($quad_thermal) / $gain}]]
    foreach group $groups {
        dict set out vn_${group}_nv [expr {1e9 * sqrt([dict get $power $group]) / $gain}]
        dict set out share_${group}_pct [expr {100 * [dict get $power $group] / $sum}]
    }
    dict set out share_fold_flicker_pct [expr {100 * $fold_flicker / $sum}]
    return $out
}

# "band vicm V vn_int_v X" lines: end -> integrated input noise in V.
proc ::noise::parse_band {output} {
    set table [dict create]
    foreach line [split $output \n] {
        if {![string match "band *" $line]} {
            continue
        }
        if {![regexp {^band vicm (\S+) vn_int_v (\S+)\s*$} $line -> end value] || ![::calibrate::is_number $value]} {
            error "garbled band line: $line"
        }
        if {[dict exists $table $end]} {
            error "two band lines for input end $end"
        }
        dict set table $end $value
    }
    return $table
}

# The figures of the run: the greater density and integral of both input ends, and the groups
# at the end whose density is greater.
proc ::noise::figures {output devices} {
    set shares [parse_shares $output $devices]
    set band [parse_band $output]
    if {[lsort [dict keys $shares]] ne [lsort [dict keys $band]]} {
        error "input ends of the shares ([dict keys $shares]) and of the band ([dict keys $band]) differ"
    }
    set worst ""
    dict for {end block} $shares {
        set figures [end_figures $block $devices]
        dict set figures vn_int_uv [expr {1e6 * [dict get $band $end]}]
        if {$worst eq "" || [dict get $figures vn_1mhz_nv] > [dict get $worst vn_1mhz_nv]} {
            set worst $figures
            set worst_end $end
        }
        lappend integrals [dict get $figures vn_int_uv]
    }
    dict set worst vn_int_uv [tcl::mathfunc::max {*}$integrals]
    return [list $worst_end $worst]
}

proc ::noise::main {} {
    global env here
    set start [clock milliseconds]
    set output [::calibrate::run_bench [file join $here noise_tb.spice] noise_deck]
    lassign [figures $output [device_groups [::calibrate::read_text $env(SIGNOFF_NETLIST)]]] end worst
    puts "groups at 1 MHz at input end $end V"
    dict for {name value} $worst {
        puts [format "%s = %.4g" $name $value]
    }
    puts [::calibrate::wall_line noise $start]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::noise::main message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
