source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cells {nmos_abba pmos_abba nmos_ab_min}

# Emits the symbols into a scratch library and netlists tests/cases/sky130A/symbols.sch with
# xschem; returns the netlist's instance lines by cell.
proc netlist_symbols {name symbols} {
    set folder [scratch $name]
    file mkdir [file join $folder sym] [file join $folder home .xschem]
    dict for {cell text} $symbols {
        set channel [open [file join $folder sym $cell.sym] w]
        puts -nonewline $channel $text
        close $channel
    }
    set rc [file join $folder xschemrc]
    set channel [open $rc w]
    puts $channel "source \$env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc"
    puts $channel "append XSCHEM_LIBRARY_PATH :[file join $folder sym]"
    close $channel
    exec env HOME=[file join $folder home] xschem --rcfile $rc -n -s -q -x -o $folder \
        -N symbols.spice [file join $::cases sky130A symbols.sch] < /dev/null
    set calls [dict create]
    foreach line [split [read_text [file join $folder symbols.spice]] \n] {
        if {[regexp {^x\d+\s} $line]} {
            dict set calls [lindex $line end] [lrange $line 1 end-1]
        }
    }
    return $calls
}

proc subckt_ports {text} {
    regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports
    return $ports
}

set emitted [dict create]
set subckts [dict create]
foreach cell $cells {
    set spec [::delta::spec::validate [::delta::spec::read_file [file join $root catalogue sky130A $cell.tcl]]]
    dict set emitted $cell [::delta::emit::symbol $cell $::delta::pair::ports]
    dict set subckts $cell [subckt_ports [::delta::emit::spice $cell $spec x]]
}
set calls [netlist_symbols symbols $emitted]

foreach cell $cells {
    test symbols-order-$cell "xschem's call of $cell lists the .subckt ports in order" -body {
        expr {[dict get $calls $cell] eq [dict get $subckts $cell]}
    } -result 1
}

test symbols-swapped "a symbol whose pins are out of order gives a call that differs" -body {
    set swapped [dict create nmos_abba [::delta::emit::symbol nmos_abba {DB DA GA GB S B}] \
        pmos_abba [dict get $emitted pmos_abba] nmos_ab_min [dict get $emitted nmos_ab_min]]
    set wrong [netlist_symbols symbols-swapped $swapped]
    list [expr {[dict get $wrong nmos_abba] eq [dict get $subckts nmos_abba]}] [dict get $wrong nmos_abba]
} -result {0 {DB DA GA GB S B}}

cleanupTests
