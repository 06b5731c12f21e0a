source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root blocks rfca_ota size.tcl]
source [file join $root blocks rfca_ota sizes.tcl]

set work [scratch wiring]
set cells {rfca_quad rfca_fold rfca_ncas rfca_pcas}

# EXTRACTION OF THE GROUP CELLS
# The cells are built from the committed dicts, as make ota builds them, and extracted once.
set extracted [dict create]
foreach cell $cells {
    dict set extracted $cell [extract_cell $cell [file join $work cells $cell] sky130A \
        [file join $root blocks rfca_ota sky130A $cell.tcl]]
}

# EXTRACTION OF THE BLOCK
# The layout that make ota builds, extracted as signoff hands it to the benches.
set block_code [catch {exec signoff extract [file join $root signoff rfca_ota.toml] rfca_ota 2>@1} block_output]
set block [file join $root build extracted rfca_ota.spice]

test wiring-allowance "the wiring allowance at A, B and the outputs, and so the floor's output load, covers the block's extracted wiring within its slack" -body {
    list $block_code [::size::wiring_problems [::size::block_wiring $block]]
} -result {0 {}}

# The junction that size.tcl adds comes from the same drawn diffusion as the extracted devices.
test wiring-diffusion "size.tcl's drawn diffusion on A, B and the outputs agrees with the extracted cells within 1 %" -body {
    set found [dict create]
    foreach {instance cell ports} $::rfca::placed {
        if {![dict exists $extracted $cell]} continue
        dict for {port sums} [::delta::check::diffusion sky130A [dict get $extracted $cell] $cell] {
            set net [dict get $ports [string toupper $port]]
            set old [expr {[dict exists $found $net] ? [dict get $found $net] : {0 0}}]
            dict set found $net [lmap x $old y $sums {expr {$x + $y}}]
        }
    }
    set expected [dict create]
    dict for {net devices} [::size::diffusion $design] {
        set sum {0 0}
        dict for {device sizes} $devices {
            set sum [lmap x $sum y [lrange $sizes 0 1] {expr {$x + $y}}]
        }
        dict set expected $net $sum
    }
    set problems {}
    foreach net {A AA X Y OUTN OUTP} {
        lappend problems {*}[::delta::check::diffusion_differences [dict create $net [dict get $expected $net]] \
            [dict create $net [dict get $found $net]] 0.01]
    }
    set problems
} -result {}

# LIMITS OF THE ALLOWANCE
# Extracted wiring exactly at each node's allowance.
proc at_limit {} {
    return [dict get $::size::targets wiring_ff]
}

test wiring-limit-exact "wiring at the allowance, or the slack below it, passes" -body {
    set low [dict map {node value} [at_limit] {expr {$value - [dict get $::size::targets wiring_slack_ff]}}]
    list [::size::wiring_problems [at_limit]] [::size::wiring_problems $low]
} -result {{} {}}

test wiring-limit-short "0.01 fF more wiring on one node than the allowance covers fails, on each node" -body {
    lmap node {a b out} {
        set measured [at_limit]
        dict set measured $node [expr {[dict get $measured $node] + 0.01}]
        llength [::size::wiring_problems $measured]
    }
} -result {1 1 1}

test wiring-limit-slack "an allowance 0.01 fF past its slack over the wiring fails, on each node" -body {
    lmap node {a b out} {
        set measured [at_limit]
        dict set measured $node [expr {[dict get $measured $node] - [dict get $::size::targets wiring_slack_ff] - 0.01}]
        llength [::size::wiring_problems $measured]
    }
} -result {1 1 1}

# READER
proc netlist {folder lines} {
    set path [file join $folder cell.spice]
    write_text $path [join [list "* test" ".subckt cell A B C" {*}$lines .ends] \n]\n
    return $path
}
set cases [file join $work cases]
file mkdir $cases

test wiring-sums "a coupling capacitor counts on both nets, with SPICE suffixes" -body {
    set sums [::delta::check::wiring [netlist $cases {"C0 A B 2f" "C1 A 0 1.5e-15" "C2 c a 0.5f"}] cell]
    dict map {net value} $sums {format %.3f $value}
} -result {a 4.000 b 2.000 0 1.500 c 0.500}

test wiring-larger-side "the larger of each pair is taken, in both orders" -body {
    set out {}
    foreach {x y} {3 5 5 3} {
        set path [file join $cases block.spice]
        write_text $path [join [list "* test" ".subckt rfca_ota A AA X Y OUTP OUTN" \
            "C0 a 0 1f" "C1 aa 0 1f" "C2 x 0 ${x}f" "C3 y 0 ${y}f" "C4 outp 0 1f" "C5 outn 0 1f" .ends] \n]\n
        lappend out [format %.1f [dict get [::size::block_wiring $path] b]]
    }
    set out
} -result {5.0 5.0}

test wiring-missing-file "a netlist that is not there fails" -body {
    ::delta::check::wiring [file join $cases none.spice] cell
} -returnCodes error -match glob -result *

test wiring-garbled "a garbled capacitance fails" -body {
    ::delta::check::wiring [netlist $cases {"C0 A B 2x"}] cell
} -returnCodes error -match glob -result {*C0 in cell*}

test wiring-no-value "a capacitor line without a value fails" -body {
    ::delta::check::wiring [netlist $cases {"C0 A B"}] cell
} -returnCodes error -match glob -result {*has no value*}

test wiring-negative "a negative capacitance fails" -body {
    ::delta::check::wiring [netlist $cases {"C0 A B -2f"}] cell
} -returnCodes error -match glob -result {*negative*}

test wiring-none "a cell without capacitors fails" -body {
    ::delta::check::wiring [netlist $cases {"R0 A B 1k"}] cell
} -returnCodes error -match glob -result {*no capacitor*}

test wiring-net-missing "an extraction without one of the six nets fails" -body {
    set path [file join $cases block_short.spice]
    write_text $path [join [list "* test" ".subckt rfca_ota A AA X Y OUTP OUTN" \
        "C0 a 0 1f" "C1 aa 0 1f" "C2 x 0 1f" "C4 outp 0 1f" "C5 outn 0 1f" .ends] \n]\n
    ::size::block_wiring $path
} -returnCodes error -result {block_wiring: no wiring on net y}

cleanupTests
