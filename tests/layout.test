source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root blocks rfca_ota calibrate.tcl]
source [file join $root benches cmfb cmfb.tcl]

# THE EXTRACTED LAYOUT
# make ota builds the layout; signoff extracts it as the benches see it.
set work [scratch layout]
file mkdir $work
set layout [file join $root build rfca_ota layout rfca_ota.gds]
set extract_code [catch {exec signoff extract [file join $root signoff rfca_ota.toml] rfca_ota 2>@1} extract_output]
set extracted [read_text [file join $root build extracted rfca_ota.spice]]
set schematic [read_text [file join $root build rfca_ota rfca_ota.spice]]

test layout-extracted "the layout is built and extracted" -body {
    list [file exists $layout] $extract_code [regexp -line {^\.subckt rfca_ota INP INN OUTP OUTN VCM IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS$} $extracted]
} -result {1 0 1}

# DEVICES BY THEIR NETS
# The size of the device at a path: w and l.
proc size_at {text path} {
    foreach device [::calibrate::devices $text rfca_ota] {
        if {[lindex $device 0] eq $path} {
            return [lindex $device 1]
        }
    }
    return {}
}

test layout-roles-extracted "every margin device is found in the extraction, by its nets, as the same model as in the schematic" -body {
    set flat [::calibrate::role_paths $extracted rfca_ota]
    set hierarchical [::calibrate::role_paths $schematic rfca_ota]
    set out {}
    dict for {role path} $flat {
        lappend out [expr {[size_at $extracted $path] eq [size_at $schematic [dict get $hierarchical $role]]}]
    }
    list [llength [dict keys $flat]] [lsort -unique $out]
} -result {12 1}

test layout-roles-schematic "in the schematic the margin devices are the ones the bench named before, and the CMS readers are the error pair's" -body {
    ::calibrate::role_paths $schematic rfca_ota
} -result {M11 xtail.xa1 MTRIM3 xtrim.x31 M3 xfolda.xb1 M4 xfoldb.xb1 M5 xncas.xa1 M6 xncas.xb1 M7 xpcas.xa1 M8 xpcas.xb1 M9 xsrc.xa1 M10 xsrc.xb1 MEA xcmpair.xa1 MTA xcmtail.xa1}

test layout-roles-missing "a netlist without a device of a role fails, naming its nets" -body {
    set text [::calibrate::read_text [file join $root build extracted rfca_ota.spice]]
    set text [join [lmap line [split $text \n] {expr {[regexp -nocase {^X\S+ \S+ IBIAS VDD } $line] || [regexp -nocase {^X\S+ VDD IBIAS \S+ } $line] ? [continue] : $line}}] \n]
    ::calibrate::role_paths $text rfca_ota
} -returnCodes error -result {no pfet_01v8 with its gate on IBIAS between T and VDD in subcircuit rfca_ota}

test layout-roles-swapped "a device found with its drain and source swapped is still found, in both orders" -body {
    set one ".subckt rfca_ota T VDD IBIAS\nX1 T IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    set two ".subckt rfca_ota T VDD IBIAS\nX1 VDD IBIAS T VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    set saved $::calibrate::roles
    set ::calibrate::roles {M11 {pfet_01v8 IBIAS {T VDD}}}
    set out [lmap text [list $one $two] {::calibrate::role_paths $text rfca_ota}]
    set ::calibrate::roles $saved
    set out
} -result {{M11 x1} {M11 x1}}

test layout-roles-gate "a device on the right ends with its gate on another net is not taken" -body {
    set saved $::calibrate::roles
    set ::calibrate::roles {M11 {pfet_01v8 IBIAS {T VDD}}}
    set text ".subckt rfca_ota T VDD IBIAS\nX1 T VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\nX2 T IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    set out [::calibrate::role_paths $text rfca_ota]
    set ::calibrate::roles $saved
    set out
} -result {M11 x2}

test layout-resolve-unknown "a deck that names a device no role describes fails" -body {
    ::calibrate::resolve "let x = @m.xdut.%M12%.msky130_fd_pr__pfet_01v8\[vds\]\n" [file join $root build extracted rfca_ota.spice]
} -returnCodes error -result {the deck names a device %M12% that no role describes}

test layout-resolve-none "a deck without device names is left as it is" -body {
    ::calibrate::resolve "op\n" [file join $work none.spice]
} -result "op\n"

test layout-no-block "a netlist without the block fails" -body {
    ::calibrate::devices ".subckt other A\n.ends\n" rfca_ota
} -returnCodes error -result {the netlist holds no subcircuit rfca_ota}

# THE SPLIT OF CMC ON THE EXTRACTION
test layout-split-extracted "on the extraction the CMFB bench moves the 36 fingers of M9 and M10 to CMG and leaves MD on CMC" -body {
    set text [split_cmc $extracted]
    set moved [regexp -all -line -nocase {^X\S+ \S+ CMG } $text]
    set diode [regexp -all -line -nocase {^X\S+ cmr cmc vdd } $text]
    list $moved [expr {$diode > 0}]
} -result {36 1}

test layout-piece "net pieces of an extraction with resistance count as the net, in any case; other names do not" -body {
    list [piece_of cn CN CP] [piece_of CP__3 CN CP] [piece_of cp__label16xt3 CN CP] [piece_of cnx CN CP] \
        [piece_of xcn CN CP] [piece_of cmc__12 CMC] [piece_of cmcx__1 CMC]
} -result {1 1 1 0 0 1 0}

test layout-roles-pieces "a device whose nets are pieces NET__suffix is found as on the whole nets" -body {
    set saved $::calibrate::roles
    set ::calibrate::roles {M11 {pfet_01v8 IBIAS {T VDD}}}
    set text ".subckt rfca_ota T VDD IBIAS\nX1 t__label16xt25 IBIAS__label26xt21 VDD__label31xt277 VDD sky130_fd_pr__pfet_01v8 w=1 l=1\nX2 tx IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    set out [::calibrate::role_paths $text rfca_ota]
    set ::calibrate::roles $saved
    set out
} -result {M11 x1}

cleanupTests
