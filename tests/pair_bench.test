source [file join [file dirname [file normalize [info script]]] helpers.tcl]

cd $root
set bench [file join $root benches pair]
set deck [read_text [file join $bench pair_tb.spice]]
if {![regexp -line {^xdut DA DB GA GB S B (\S+)$} $deck -> cell]} {
    error "benches/pair/pair_tb.spice calls no pair as xdut"
}
set work [scratch pair-bench]
file mkdir $work

proc netlist_bench {folder} {
    return [xschem_netlist $folder [file join $::root views sky130A] [file join $::bench pair_tb.sch] pair_tb]
}

# Builds the cell from its catalogue entry and extracts it with signoff, both under the test's
# folder, so that the build and signoff's own folders are left alone.
proc extract_cell {cell folder} {
    set layout [file join $folder layout]
    exec [info nameofexecutable] [file join $::root tcl build.tcl] \
        [file join $::root catalogue sky130A $cell.tcl] $layout 2>@1
    set config [file join $folder extract.toml]
    write_text $config [join [list {kind = "analog"} {kit = "sky130"} {[library]} \
        "cells = \[\"$cell\"\]" "layout = \"$layout/{cell}.gds\"" \
        "schematic = \"$layout/{cell}.spice\"" ""] \n]
    exec signoff extract -j 1 --out [file join $folder signoff] --to [file join $folder extracted] \
        $config $cell 2>@1
    return [file join $folder extracted $cell.spice]
}

# One section of the combined model library, written out as .lib would read it. ngspice takes
# about 5 s a run to read the library through .lib and 0.3 s to read the section's own files.
proc model_lines {section} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set text [read_text [file join $folder sky130.lib.spice]]
    if {![regexp "\n\\.lib $section\n(.*?)\n\\.endl $section\n" $text -> body]} {
        error "no section $section in $folder/sky130.lib.spice"
    }
    regsub -all -line {^\.include (\S+)$} $body ".include $folder/\\1" body
    return $body
}

# The deck with what signoff adds at tt: models, supply, temperature, seed and the cell.
proc standalone {text netlist} {
    set lines [split $text \n]
    set header [list [model_lines tt] {.param vdd=1.8} {.temp 27} {.option seed=1}]
    if {$netlist ne ""} {
        lappend header ".include $netlist"
    }
    return [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
}

# Runs ngspice in batch on a deck written under the test's folder; returns {exit-code output}.
proc ngspice_run {name text} {
    set path [file join $::work $name.spice]
    write_text $path $text
    set code [catch {exec ngspice -b $path 2>@1} output]
    return [list $code $output]
}

# The "name = number" lines of a run as a dict. A non-zero exit, an ngspice error or a failed
# measure raises an error.
proc figures {name text} {
    lassign [ngspice_run $name $text] code output
    if {$code} {
        error "ngspice on $name exited $code"
    }
    if {[regexp -nocase -line {^.*\m(error|failed)\M.*$} $output line]} {
        error "ngspice on $name: $line"
    }
    return [read_figures $output]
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

# A source in series with one gate of the cell, positive towards the cell.
proc plant_offset {text gate volts} {
    set ports [string map [list " $gate " " ${gate}_CELL "] " DA DB GA GB S B "]
    edit_line $text {^xdut DA DB GA GB S B (\S+)$} \
        "xdut[string trimright $ports] \\1\nVplant ${gate}_CELL $gate $volts"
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

set netlist [extract_cell $cell $work]
set nominal [figures nominal [standalone $deck $netlist]]

# REGENERATION
test pair-deck-regenerated "the committed deck is xschem's netlist of pair_tb.sch" -body {
    set fresh [split [netlist_bench [file join $work xschem]] \n]
    set committed [split $deck \n]
    list [string match {\* generated by xschem from pair_tb.sch by make benches*} \
        [lindex $committed 0]] [expr {[lrange $fresh 1 end] eq [lrange $committed 1 end]}]
} -result {1 1}

# FIGURES AT TT
test pair-figures "the bench prints its figures, and the mismatch follows from the capacitances" -body {
    dict with nominal {
        list [lsort [dict keys $nominal]] \
            [within $cd_mismatch_pct [expr {200 * abs($cda_ff - $cdb_ff) / ($cda_ff + $cdb_ff)}] 1e-6] \
            [expr {$cda_ff > 0 && $cdb_ff > 0}]
    }
} -result {{cd_mismatch_pct cda_ff cdb_ff vid_null_v vos_mv} 1 1}

# CAPACITANCE BY CHARGE
foreach drain {DA DB} {
    test pair-charge-$drain "C($drain) from a 50 mV step's charge is within 10 % of the AC figure" -body {
        set ac [dict get $nominal c[string tolower $drain]_ff]
        set tran [dict get [figures charge-$drain [charge_deck [standalone $deck $netlist] $drain]] ctran_ff]
        within $tran $ac 0.10
    } -result 1
}

# PLANTED OFFSET
foreach {gate expected} {GA 2.0 GB -2.0} {
    test pair-offset-$gate "+2 mV in series with $gate reads as vos_mv = $expected mV" -body {
        set vos [dict get [figures offset-$gate [plant_offset [standalone $deck $netlist] $gate 2m]] vos_mv]
        expr {abs($vos - $expected) <= 0.1 ? 1 : $vos}
    } -result 1
}

# FAILED MEASUREMENTS
test pair-missing-cell "a deck without the cell fails and prints no figure" -body {
    set text [standalone $deck ""]
    lassign [ngspice_run missing-cell $text] code output
    list [catch {figures missing-cell $text}] [dict keys [read_figures $output]]
} -result {1 {}}

test pair-offset-out-of-sweep "an offset beyond the sweep fails the run and prints no vos_mv" -body {
    set text [plant_offset [standalone $deck $netlist] GA 80m]
    lassign [ngspice_run out-of-sweep $text] code output
    list [catch {figures out-of-sweep $text}] [dict exists [read_figures $output] vos_mv]
} -result {1 0}

cleanupTests
