package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require delta
set cases [file join $root tests cases]

# A fresh output folder under build/test for one test.
proc scratch {name} {
    set path [file join $::root build test $name]
    file delete -force $path
    return $path
}

# Runs tcl/build.tcl on a case and returns {exit-code output files-left}.
proc build_case {case out args} {
    set command [list [info nameofexecutable] [file join $::root tcl build.tcl] $case $out]
    set code [catch {exec {*}$args {*}$command 2>@1} output]
    if {$code} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    return [list $code $output [left_in $out]]
}

# Everything in a folder, hidden names included; an absent folder holds nothing.
proc left_in {folder} {
    set names {}
    foreach name [glob -nocomplain -tails -directory $folder * .*] {
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Netlists a schematic with xschem and the kit's xschemrc, with the symbols of the folder
# library added, into folder/NAME.spice; returns the netlist. xschem needs HOME/.xschem, so a
# scratch HOME is made inside the folder.
proc xschem_netlist {folder library schematic name} {
    file mkdir [file join $folder home .xschem]
    set rc [file join $folder xschemrc]
    write_text $rc [join [list "source \$env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc" \
        "append XSCHEM_LIBRARY_PATH :$library" ""] \n]
    exec env HOME=[file join $folder home] xschem --rcfile $rc -n -s -q -x -o $folder \
        -N $name.spice $schematic < /dev/null
    return [read_text [file join $folder $name.spice]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
