source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set work [scratch diffusion]
set tolerance 0.01

# Netlists of the sensitivity cases are edited copies of an emitted one.
proc scaled {text factor} {
    regsub -all {(ad|as|pd|ps)=([0-9.]+)} $text "\\1=\[expr {\\2 * $factor}\]" text
    return [subst -novariables -nobackslashes $text]
}

proc swapped {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(X.*) ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)$} $line -> head ad as pd ps]} {
            set line "$head ad=$as as=$ad pd=$ps ps=$pd"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# CASES
# nmos_ab_min: one finger a device (odd), the source strip shared by A and B; nmos_abba: two
# fingers a device (even), dummies at both ends; nmos_mirror_x3 and nmos_casc_pair: the
# mirror and the cascode.
set cells {nmos_ab_min nmos_abba nmos_mirror_x3 nmos_casc_pair}

foreach kit {sky130A ihp-sg13g2} {
    test diffusion-cases-$kit "the $kit cases hold odd and even counts, dummies at both ends and a shared strip" -body {
        set found {}
        foreach cell $cells {
            set spec [::delta::spec::validate [::delta::spec::read_file [file join $root catalogue $kit $cell.tcl]]]
            set row [lindex [::delta::fingers::rows $spec] 0]
            set fingers [dict get $row fingers]
            set kinds [lmap finger $fingers {lindex $finger 0}]
            if {[dict get $spec fingers] % 2} { lappend found odd } else { lappend found even }
            if {[lindex $kinds 0] eq "dummy" && [lindex $kinds end] eq "dummy"} { lappend found dummies }
            for {set k 1} {$k < [llength $fingers]} {incr k} {
                set pair [list [lindex $fingers $k-1] [lindex $fingers $k]]
                if {[lsort -unique [lmap finger $pair {lindex $finger 0}]] eq "device" &&
                        [lindex $pair 0 1] ne [lindex $pair 1 1]} {
                    lappend found shared
                }
            }
        }
        lsort -unique $found
    } -result {dummies even odd shared}

    foreach cell $cells {
        set folder [file join $work $kit $cell]
        test diffusion-$kit-$cell "drawn diffusion of $kit $cell agrees with signoff extract on every net" -body {
            set extracted [extract_cell $cell $folder $kit]
            set emitted [file join $folder layout $cell.spice]
            ::delta::check::diffusion_differences [::delta::check::diffusion $kit $emitted $cell] \
                [::delta::check::diffusion $kit $extracted $cell] $tolerance
        } -result {}
    }

    # SENSITIVITY
    set folder [file join $work $kit nmos_abba]
    foreach {name edit} {double {scaled $text 2} half {scaled $text 0.5} swap {swapped $text}} {
        test diffusion-$kit-$name "a netlist with its diffusion edited ($name) differs from the extraction" -body {
            set text [read_text [file join $folder layout nmos_abba.spice]]
            set path [file join $folder $name.spice]
            write_text $path [eval $edit]
            set problems [::delta::check::diffusion_differences \
                [::delta::check::diffusion $kit $path nmos_abba] \
                [::delta::check::diffusion $kit [file join $folder extracted nmos_abba.spice] nmos_abba] $tolerance]
            expr {[lsearch -glob $problems "net da: *"] >= 0}
        } -result 1
    }
}

# LIMITS
test diffusion-tolerance "an area 1 % off passes and one just past it fails, in both orders" -body {
    set base {a {1.0 2.0}}
    list [::delta::check::diffusion_differences $base {a {1.0099 2.0}} 0.01] \
        [llength [::delta::check::diffusion_differences $base {a {1.0102 2.0}} 0.01]] \
        [llength [::delta::check::diffusion_differences {a {1.0102 2.0}} $base 0.01]]
} -result {{} 1 1}

test diffusion-net-missing "a net that only one side holds is a difference" -body {
    ::delta::check::diffusion_differences {a {1 2}} {a {1 2} b {0.5 1}} 0.01
} -result {{net b: area 0.5000 um2 where 0.0000 um2 was expected} {net b: perimeter 1.0000 um where 0.0000 um was expected}}

# BAD INPUT
set head ".subckt c D G S B\n"
test diffusion-missing-file "a netlist that is not there fails" -body {
    ::delta::check::diffusion sky130A [file join $work none.spice] c
} -returnCodes error -match glob -result {*none.spice: missing}

test diffusion-no-subckt "a netlist without the cell fails" -body {
    set path [file join $work other.spice]
    write_text $path ".subckt other D G S B\nX1 D G S B m w=1 l=1 ad=1 as=1 pd=1 ps=1\n.ends\n"
    ::delta::check::diffusion sky130A $path c
} -returnCodes error -match glob -result {*no complete subcircuit c}

test diffusion-no-ps "an instance without ps fails" -body {
    set path [file join $work no_ps.spice]
    write_text $path "${head}X1 D G S B m w=1 l=1 ad=1 as=1 pd=1\n.ends\n"
    ::delta::check::diffusion sky130A $path c
} -returnCodes error -match glob -result {*X1 in c has no ps}

test diffusion-garbled "a garbled value fails" -body {
    set path [file join $work garbled.spice]
    write_text $path "${head}X1 D G S B m w=1 l=1 ad=0.2x as=1 pd=1 ps=1\n.ends\n"
    ::delta::check::diffusion sky130A $path c
} -returnCodes error -match glob -result {*X1 in c, ad: '0.2x' is not a number}

test diffusion-no-devices "a cell without MOS instances fails" -body {
    set path [file join $work empty.spice]
    write_text $path "${head}.ends\n"
    ::delta::check::diffusion sky130A $path c
} -returnCodes error -match glob -result {*no MOS instance in c}

test diffusion-units "ihp-sg13g2 values in metres and sky130A values in um give the same sums" -body {
    set metres [file join $work metres.spice]
    set microns [file join $work microns.spice]
    write_text $metres "${head}X1 D G S B m w=1u l=1u ad=0.5p as=0.25p pd=3u ps=2.5u\n.ends\n"
    write_text $microns "${head}X1 D G S B m w=1 l=1 ad=0.5 as=0.25 pd=3 ps=2.5\n.ends\n"
    set found [::delta::check::diffusion ihp-sg13g2 $metres c]
    list [dict keys $found] [::delta::check::diffusion_differences $found \
        [::delta::check::diffusion sky130A $microns c] 1e-9]
} -result {{d s} {}}

cleanupTests
