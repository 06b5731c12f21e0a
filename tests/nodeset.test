source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches nodeset.tcl]
source [file join $root benches cmfb cmfb.tcl]

set work [scratch nodeset]
file mkdir $work

# The netlist that signoff hands the benches: the schematic's while the configuration names no
# layout, and the extraction of the layout once it names one.
proc bench_netlist {config} {
    set text [read_text $config]
    if {![regexp {\[\[cell\]\]\s*\nname = "rfca_ota"\s*\nlayout = "([^"]*)"\s*\nschematic = "([^"]+)"} $text -> layout schematic]} {
        error "$config: no \[\[cell\]\] rfca_ota with its layout and schematic"
    }
    if {$layout eq ""} {
        return [file join $::root $schematic]
    }
    if {[catch {exec signoff extract $config rfca_ota 2>@1} message]} {
        error "signoff could not extract $layout: $message"
    }
    return [file join $::root build extracted rfca_ota.spice]
}
set netlist [read_text [bench_netlist [file join $root signoff rfca_ota.toml]]]
set loop [read_text [file join $root benches loop loop_tb.spice]]
set cmfb [read_text [file join $root benches cmfb cmfb_tb.spice]]
set slew [read_text [file join $root benches slew slew_tb.spice]]
set range [read_text [file join $root benches range range_tb.spice]]
set noise [read_text [file join $root benches noise noise_tb.spice]]
set match [read_text [file join $root benches match match_tb.spice]]

# BENCHES
test nodeset-loop "every node set of the loop bench is a net of rfca_ota or of the bench" -body {
    ::nodeset::problems $loop $netlist xdut rfca_ota
} -result {}

test nodeset-cmfb "every node set of the CMFB bench is a net of the split rfca_ota_cm or of the bench" -body {
    ::nodeset::problems $cmfb [split_cmc $netlist] xdut rfca_ota_cm
} -result {}

test nodeset-slew "every node set of the slew bench is a net of rfca_ota or of the bench" -body {
    ::nodeset::problems $slew $netlist xdut rfca_ota
} -result {}

test nodeset-range "every node set of the range bench is a net of rfca_ota or of the bench" -body {
    ::nodeset::problems $range $netlist xdut rfca_ota
} -result {}

test nodeset-noise "every node set of the noise bench is a net of rfca_ota or of the bench" -body {
    ::nodeset::problems $noise $netlist xdut rfca_ota
} -result {}

test nodeset-match "every node set of the match bench is a net of rfca_ota or of the bench" -body {
    ::nodeset::problems $match $netlist xdut rfca_ota
} -result {}

test nodeset-counts "the benches set 19, 20, 19, 19, 19 and 19 nodes, CMS among them" -body {
    list [llength [::nodeset::names $loop]] [llength [::nodeset::names $cmfb]] [llength [::nodeset::names $slew]] \
        [llength [::nodeset::names $range]] [llength [::nodeset::names $noise]] [llength [::nodeset::names $match]] \
        [expr {"xdut.cms" in [::nodeset::names $loop] && "xdut.cms" in [::nodeset::names $cmfb]
            && "xdut.cms" in [::nodeset::names $slew] && "xdut.cms" in [::nodeset::names $range]
            && "xdut.cms" in [::nodeset::names $noise] && "xdut.cms" in [::nodeset::names $match]}]
} -result {19 20 19 19 19 19 1}

test nodeset-every-bench "the loop, CMFB, slew, range, noise and match benches are the only benches with a node set" -body {
    set found {}
    foreach path [lsort [glob -directory [file join $root benches] */*.spice]] {
        if {[llength [::nodeset::names [read_text $path]]]} {
            lappend found [file tail $path]
        }
    }
    set found
} -result {cmfb_tb.spice loop_tb.spice match_tb.spice noise_tb.spice range_tb.spice slew_tb.spice}

# A RENAMED OR MISSING NET
test nodeset-renamed "CMS renamed in a copy of the netlist is found in every bench" -body {
    regsub -all -nocase {\mCMS\M} $netlist CMS_RENAMED renamed
    write_text [file join $work renamed.spice] $renamed
    list [::nodeset::problems $loop $renamed xdut rfca_ota] \
        [::nodeset::problems $cmfb [split_cmc $renamed] xdut rfca_ota_cm] \
        [::nodeset::problems $slew $renamed xdut rfca_ota] \
        [::nodeset::problems $range $renamed xdut rfca_ota] \
        [::nodeset::problems $noise $renamed xdut rfca_ota] \
        [::nodeset::problems $match $renamed xdut rfca_ota]
} -result {{{xdut.cms: no net cms in subcircuit rfca_ota}} {{xdut.cms: no net cms in subcircuit rfca_ota_cm}} {{xdut.cms: no net cms in subcircuit rfca_ota}} {{xdut.cms: no net cms in subcircuit rfca_ota}} {{xdut.cms: no net cms in subcircuit rfca_ota}} {{xdut.cms: no net cms in subcircuit rfca_ota}}}

test nodeset-port "a node set on a port of the block, named inside it, is found" -body {
    ::nodeset::problems ".nodeset v(xdut.outp)=0.9\nxdut INP OUTP rfca_ota\n" $netlist xdut rfca_ota
} -result {{xdut.outp: no net outp in subcircuit rfca_ota}}

test nodeset-top "a node set on a net that the bench lacks is found" -body {
    ::nodeset::problems ".nodeset v(outq)=0.9 v(outp)=0.9\nxdut INP OUTP rfca_ota\nR1 OUTP 0 1k\n" \
        $netlist xdut rfca_ota
} -result {{outq: no net outq in the bench}}

# GARBLED OR MISSING INPUT
foreach {case line} {
    bracket {.nodeset v(xdut.cms=1.16}
    value {.nodeset v(xdut.cms)=high}
    equals {.nodeset v(xdut.cms) 1.16}
    empty {.nodeset}
} {
    test nodeset-garbled-$case "a garbled .nodeset line fails: $line" -body {
        ::nodeset::names "* bench\n$line\n.end\n"
    } -returnCodes error -match glob -result {*.nodeset*}
}

test nodeset-continuation "a name on a continuation line is read" -body {
    ::nodeset::names ".nodeset v(a)=1\n+ v(xdut.B)=0.5e-1\n"
} -result {a xdut.b}

test nodeset-no-cell "a netlist without the block fails" -body {
    ::nodeset::problems $loop "* empty\n.end\n" xdut rfca_ota
} -returnCodes error -result {no subcircuit rfca_ota in the netlist}

test nodeset-unknown-element "an element the reader does not know fails" -body {
    ::nodeset::nets ".subckt cell A\nQ1 A B C npn\n.ends\n" cell
} -returnCodes error -result {element Q1: unknown kind}

test nodeset-layout-missing "a configuration whose layout cannot be extracted fails" -body {
    set text [read_text [file join $root signoff rfca_ota.toml]]
    write_text [file join $work layout.toml] [regsub {layout = "[^"]*"} $text {layout = "build/none/rfca_ota.gds"}]
    bench_netlist [file join $work layout.toml]
} -returnCodes error -match glob -result {signoff could not extract build/none/rfca_ota.gds*}

test nodeset-no-layout "a configuration that names no layout gives the schematic's netlist" -body {
    set text [read_text [file join $root signoff rfca_ota.toml]]
    write_text [file join $work schematic.toml] [regsub {layout = "[^"]*"} $text {layout = ""}]
    file tail [bench_netlist [file join $work schematic.toml]]
} -result rfca_ota.spice

test nodeset-no-config-cell "a configuration without the block's cell fails" -body {
    write_text [file join $work none.toml] "kind = \"analog\"\n"
    bench_netlist [file join $work none.toml]
} -returnCodes error -match glob -result {*no \[\[cell\]\] rfca_ota*}

cleanupTests
