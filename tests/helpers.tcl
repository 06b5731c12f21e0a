package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require delta
set cases [file join $root tests cases]

# ngspice starts with the kit's own lines (hsa compatibility, no model check), as under signoff.
set spiceinit [file join $root build test spiceinit]
file mkdir $spiceinit
file copy -force [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $spiceinit .spiceinit]
set env(SPICE_USERINIT_DIR) $spiceinit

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

# BENCH DECKS
# Builds the cell from its catalogue entry and extracts it with signoff, both under the test's
# folder, so that the build and signoff's own folders are left alone.
# The cell is built from its catalogue dict, or from the dict at source when one is given.
proc extract_cell {cell folder {kit sky130A} {source ""}} {
    set layout [file join $folder layout]
    if {$source eq ""} {
        set source [file join $::root catalogue $kit $cell.tcl]
    }
    exec [info nameofexecutable] [file join $::root tcl build.tcl] $source $layout 2>@1
    set config [file join $folder extract.toml]
    write_text $config [join [list {kind = "analog"} "kit = \"[dict get {sky130A sky130 ihp-sg13g2 ihp-sg13g2} $kit]\"" \
        {[library]} "cells = \[\"$cell\"\]" "layout = \"$layout/{cell}.gds\"" \
        "schematic = \"$layout/{cell}.spice\"" ""] \n]
    exec signoff extract -j 1 --out [file join $folder signoff] --to [file join $folder extracted] \
        $config $cell 2>@1
    return [file join $folder extracted $cell.spice]
}

# The deck with what signoff adds: models of a corner, supply, temperature, seed and the cell.
proc corner_deck {text netlist section temp} {
    # The loop bench names its margin devices by role; the netlist's own paths replace them.
    if {$netlist ne "" && [regexp {%[A-Za-z0-9]+%} $text]} {
        if {![namespace exists ::calibrate]} {
            source [file join $::root blocks rfca_ota calibrate.tcl]
        }
        set text [::calibrate::resolve $text $netlist]
    }
    set lines [split $text \n]
    set header [list [::delta::kit::model_section $section] {.param vdd=1.8} ".temp $temp" {.option seed=1}]
    if {$netlist ne ""} {
        lappend header ".include $netlist"
    }
    return [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
}

proc standalone {text netlist} {
    return [corner_deck $text $netlist tt 27]
}

# Replaces a deck's control block.
proc with_control {text control} {
    regsub {\.control.*\.endc} $text [string map {\\ \\\\ & \\&} $control] text
    return $text
}

# The loop bench of the OTA opened for an AC run: the probe's sources carry no AC, the E sources
# reach the inputs through 1 GH, which holds the DC point, and 1 F couples a differential AC
# source of 1 V to the inputs. With unity feedback the loop gain is v(OUTP, OUTN) / v(INP, INN).
proc open_loop_deck {bench control} {
    set text $bench
    foreach {pattern replacement} {
        {^(Vp[pn] \S+ \S+ DC 0) AC .*$} {\1}
        {^(Ip[pn] \S+ \S+ DC 0) AC .*$} {\1}
    } {
        if {[regsub -all -line $pattern $text $replacement text] != 2} {
            error "the loop bench has not two lines like $pattern"
        }
    }
    set text [edit_line $text {^Ep INN CMI YP YN 0.5$} \
        "Ep FN CMI YP YN 0.5\nLn FN INN 1e9\nCn INN ACN 1\nVacn ACN 0 DC 0 AC 0.5 180"]
    set text [edit_line $text {^En INP CMI YN YP 0.5$} \
        "En FP CMI YN YP 0.5\nLp FP INP 1e9\nCp INP ACP 1\nVacp ACP 0 DC 0 AC 0.5"]
    return [with_control $text $control]
}

# Runs ngspice in batch on a deck written under the test's folder, $work; returns
# {exit-code output}.
proc ngspice_run {name text} {
    set path [file join $::work $name.spice]
    write_text $path $text
    set code [catch {exec ngspice -b $path 2>@1} output]
    return [list $code $output]
}

# The output of a run. A non-zero exit, an ngspice error, a fatal model check or a failed
# measure raises an error.
proc checked_run {name text} {
    lassign [ngspice_run $name $text] code output
    if {$code} {
        error "ngspice on $name exited $code"
    }
    if {[regexp -nocase -line {^.*\m(error|failed|fatal)\M.*$} $output line]} {
        error "ngspice on $name: $line"
    }
    return $output
}

# The "name = number" lines of a run as a dict.
proc figures {name text} {
    return [read_figures [checked_run $name $text]]
}

# The values printed under one name, in the order of the run.
proc series {output name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output] {
        lappend values $value
    }
    return $values
}

proc read_figures {output} {
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $output] {
        if {[string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

# Replaces the one line that matches; no match or several is an error.
proc edit_line {text pattern replacement} {
    set count [regsub -all -line $pattern $text $replacement text]
    if {$count != 1} {
        error "'$pattern' matched $count lines"
    }
    return $text
}

# Steps one drain by 50 mV through a source in series with its bias and integrates the drain
# current. The drain conductance adds a current that grows with the step; it is measured at the
# settled end and taken off, so only the charge is left.
proc charge_deck {text drain} {
    set text [edit_line $text "^(V\\S+) $drain 0 (.*)\$" \
        "\\1 ${drain}_LEVEL 0 \\2\nVramp $drain ${drain}_LEVEL PWL(0 0 100p 0 150p 50m)"]
    set control [join [list .control {set num_threads=1} {tran 0.5p 1.5n 0 1p} \
        {let idrain = -i(vramp)} \
        {let last = length(idrain) - 1} \
        "let dv = v($drain)\[last\] - v($drain)\[0\]" \
        {let g = (idrain[last] - idrain[0])/dv} \
        "let q = integ(idrain - idrain\[0\] - g*(v($drain) - v($drain)\[0\]))" \
        {let ctran_ff = 1e15*q[last]/dv} \
        {print ctran_ff} .endc] \n]
    set count [regsub {\n\.control\n.*\n\.endc\n} $text "\n$control\n" text]
    if {$count != 1} {
        error "the deck holds no control block"
    }
    return $text
}

# 1 when a is within the fraction of b, else both values.
proc within {a b fraction} {
    if {abs($a - $b) <= $fraction * abs($b)} {
        return 1
    }
    return "$a against $b"
}

# signoff's header of a corner as stored in tests/fixtures/calibrate, with its kit paths moved
# under this machine's PDK_ROOT.
proc header_of {corner} {
    set text [read_text [file join $::root tests fixtures calibrate header_$corner.spice]]
    regsub -all -line {^(\.include )\S*(/sky130A/libs\.tech/)} $text "\\1$::env(PDK_ROOT)\\2" text
    return $text
}
