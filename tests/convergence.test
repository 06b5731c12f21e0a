source [file join [file dirname [file normalize [info script]]] helpers.tcl]

source [file join $root blocks rfca_ota calibrate.tcl]
set work [scratch convergence]
file mkdir $work
set netlist [file join $root build rfca_ota rfca_ota.spice]
set header [file join $work header_ss_27_low.spice]
write_text $header [header_of ss_27_low]

# ss at 27 C with low resistors and capacitors, code 3 at the 0 V input end: started from 0 V by
# dynamic gmin stepping, as the bench once was, the CMFB resistor's model overflows there.
proc gmin_start {text} {
    set count [regsub -all -line {^\.nodeset .*\n(\+.*\n)*} $text "" text]
    if {$count != 1} {
        error "the bench holds $count .nodeset lines, not one"
    }
    return [edit_line $text {^set num_threads=1$} "set num_threads=1\noption noopiter"]
}

test convergence-gmin-start-voided "started by dynamic gmin stepping, code 3 overflows the CMFB resistor's model and the error voids the run" -body {
    set text [gmin_start [calibrate::deck $header $netlist 3]]
    list [catch {calibrate::simulate $work gmin_start $text 3} message] [regexp {out of range for \^} $message]
} -result {1 1}

test convergence-nodeset-start "started from the bench's node set, code 3 completes at both input ends" -body {
    set table [calibrate::simulate $work nodeset_start [calibrate::deck $header $netlist 3] 3]
    lsort -real [dict keys [dict get $table 3]]
} -result {0 0.35}

test convergence-signoff-sim "signoff sim runs the loop bench to the end at ss, 27 C, 1.8 V, low resistors and capacitors" -body {
    cd $root
    set status [catch {exec signoff sim tests/cases/rfca_ota/ss_27_low.toml loop --corner ss_27_low \
        --schematic --samples 0 2>@1} output]
    list $status [regexp -line {^loop ss_27_low: trim_code=\d+, gbw_monotonic=1, } $output] \
        [regexp -nocase {exited with|\merror\M} $output]
} -result {0 1 0}

cleanupTests
