source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root blocks rfca_ota sizes.tcl]
source [file join $root blocks rfca_ota groups.tcl]
source [file join $root blocks rfca_ota calibrate.tcl]

set netlist [read_text [file join $root build rfca_ota rfca_ota.spice]]

# The lines of one subcircuit of a netlist, continuations joined.
proc subckt {text name} {
    set inside 0
    set found 0
    set body {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $name} {
            set inside 1
            set found 1
        } elseif {$inside && [string match .ends* [lindex $line 0]]} {
            set inside 0
        } elseif {$inside && ![regexp {^\s*(\*|$)} $line]} {
            lappend body $line
        }
    }
    if {!$found} {
        error "the netlist holds no subcircuit $name"
    }
    return $body
}

# The subcircuit or model of an instance line.
proc cell_of {line} {
    set words [lrange $line 1 end]
    return [lindex $words [::calibrate::cell_at $words]]
}

# THE BLOCK HOLDS ONLY CELLS
test ota-cells-only "the OTA's subcircuit holds instances of its own cells and nothing else" -body {
    set cells [lmap path [glob -directory [file join $root blocks rfca_ota sky130A] *.tcl] {
        file rootname [file tail $path]
    }]
    set problems {}
    foreach line [subckt $netlist rfca_ota] {
        if {![string match -nocase x* $line] || [cell_of $line] ni $cells} {
            lappend problems $line
        }
    }
    set problems
} -result {}

test ota-cells-listed "the cells' configuration names every cell of the OTA, alone and abutted, once" -body {
    set text [read_text [file join $root blocks rfca_ota cells.toml]]
    regexp {cells = \[(.*?)\]} $text -> list
    set listed [lsort [regexp -all -inline {[a-z0-9_]+} $list]]
    set expected {}
    foreach path [glob -directory [file join $root blocks rfca_ota sky130A] *.tcl] {
        set cell [file rootname [file tail $path]]
        lappend expected $cell ${cell}_abut
    }
    expr {$listed eq [lsort $expected] ? 1 : "listed $listed"}
} -result 1

# EVERY DEVICE AS SIZED
# Each device that is not in a matched group: its instance and letter, and the cells' fingers
# X<letter><n> must number the sizes' fingers, of the sizes' finger width and length.
set where {
    M11 {xtail A} MREF {xtail B} MPN {xtail C} MPP {xtail D} MSP {xtail E} MSN {xtail F} MSR {xtail G}
    MNR {xnbias A} MNS {xnbias B} MBN {xbn A} MBP {xbp A}
    MFA {xcmfix A} MFB {xcmfix B} MTA {xcmtail A} MTB {xcmtail B} MEA {xcmpair A} MEB {xcmpair B}
    MD {xcmd A} MDC {xcmdc A} MFP {xfp A} MFN {xfn A} MFR {xfr A}
}

proc fingers_of {netlist instance letter} {
    foreach line [subckt $netlist rfca_ota] {
        if {[lindex $line 0] eq $instance} {
            set cell [cell_of $line]
        }
    }
    set out {}
    foreach line [subckt $netlist $cell] {
        if {[regexp "^X$letter\\d+ " $line] && [regexp {w=(\S+) l=(\S+)} $line -> w l]} {
            lappend out [list $w $l]
        }
    }
    return $out
}

test ota-cells-devices "every device outside the groups is drawn in its cell with its sizes' fingers, width and length" -body {
    set problems {}
    dict for {name place} $where {
        set found [fingers_of $netlist {*}$place]
        set entry [dict get $sizes $name]
        set want [lrepeat [dict get $entry fingers] [list [expr {double([dict get $entry finger_W])}] \
            [expr {double([dict get $entry L])}]]]
        set got [lmap pair $found {lmap x $pair {expr {double($x)}}}]
        if {$got ne $want} {
            lappend problems "$name: $found"
        }
    }
    set problems
} -result {}

test ota-cells-switches "each trim bit has one NMOS and one PMOS switch finger between its gate net and IBIAS or VDD" -body {
    set out {}
    foreach instance {xswn xswp} {
        lappend out [llength [concat {*}[lmap letter {A B C D} {fingers_of $netlist $instance $letter}]]]
    }
    set out
} -result {4 4}

# Each follower's body is its own source, the other cells' the rails.
test ota-cells-follower-wells "each follower's n-well is on its own source net" -body {
    lmap line [subckt $netlist rfca_ota] {
        expr {[cell_of $line] eq "rfca_follow" ? [list [lindex $line 0] [lindex $line 2] [lindex $line 4]] : [continue]}
    }
} -result {{xfp SP SP} {xfn SN SN} {xfr SR SR}}

# REFUSALS
proc others_with {changes} {
    set changed $::sizes
    foreach {path value} $changes {
        dict set changed {*}$path $value
    }
    ::rfca::others $changed
}

test ota-cells-count "a device whose fingers differ from its letter's count in the pattern is refused" -body {
    others_with {{MFB fingers} 2}
} -returnCodes error -result {pattern AB draws 1 fingers of MFB, which has 2}

test ota-cells-width "a device of another finger width than the bank's first is refused, in both orders" -body {
    list [catch {others_with {{MTB finger_W} 1.76}} a] $a [catch {others_with {{M11 finger_W} 1.895}} b] $b
} -result {1 {MTB has finger_W 1.76, not 1.755 as MTA in one bank} 1 {MREF has finger_W 1.890, not 1.895 as M11 in one bank}}

test ota-cells-missing "a sizes dict without a device of a bank is refused" -body {
    set changed [dict remove $sizes MPP]
    ::rfca::others $changed
} -returnCodes error -result {the sizes hold no device MPP}

test ota-cells-twins "followers or resistors of unequal sizes are refused, since one cell draws them" -body {
    list [catch {others_with {{MFR L} 0.5}} a] $a [catch {others_with {{RN L} 71}} b] $b
} -result {1 {MFR and MFP are drawn from one cell, but their sizes differ} 1 {RN and RP are drawn from one cell, but their sizes differ}}

test ota-cells-switch-fingers "a switch of two fingers is refused" -body {
    others_with {{MWP fingers} 2}
} -returnCodes error -result {the switch banks draw one finger a bit; MWP has 2}

test ota-cells-garbled-netlist "a netlist without the block's subcircuit fails" -body {
    subckt "* nothing\n.subckt other A\n.ends\n" rfca_ota
} -returnCodes error -result {the netlist holds no subcircuit rfca_ota}

cleanupTests
