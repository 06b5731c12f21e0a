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

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
