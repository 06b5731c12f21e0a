source [file join [file dirname [file normalize [info script]]] helpers.tcl]

source [file join $root blocks rfca_ota sizes.tcl]
source [file join $root blocks rfca_ota calibrate.tcl]
set work [scratch loop]
file mkdir $work
set netlist [file join $root build rfca_ota rfca_ota.spice]
set bench [read_text [file join $root benches loop loop_tb.spice]]

# THE BENCH AS WRITTEN
test loop-input-ends "the bench runs at both ends of the input common-mode range that size.tcl states" -body {
    regexp -line {^\s*foreach vicm (.*)$} $bench -> ends
    expr {[lmap end $ends {format %.2f $end}] eq [dict get $plan vcm_in]}
} -result 1

test loop-code-8 "outside the sweep the trim pins hold code 8: TRIM3 at VDD, the others at 0 V" -body {
    lmap pin {0 1 2 3} {regexp -line "^Vt$pin TRIM$pin 0 (\\S+)" $bench -> value; set value}
} -result {0 0 0 {{vdd}}}

test loop-codes "the bench sweeps the 16 codes in order" -body {
    regexp -line {^set codes = \( (.*) \)$} $bench -> codes
    expr {$codes eq $calibrate::codes}
} -result 1

# SECOND SIMULATION: OPEN LOOP
# The bench itself, opened: its DC path through inductors, its inputs driven from an AC source.
set open_control {.control
set num_threads=1
foreach vicm 0 0.35
  alter vcmi dc = $vicm
  ac dec 40 1 1g
  let a = (v(outp) - v(outn))/(v(inp) - v(inn))
  let am = mag(a)
  let aph = 180/pi*cph(a)
  meas ac a_dc find am at=10
  meas ac f_u when am=1 fall=1
  meas ac ph_u find aph when am=1 fall=1
  let open_gain_db = 20*log10(a_dc)
  let open_gbw_mhz = f_u/1e6
  let open_pm_deg = 180 + ph_u
  print open_gain_db open_gbw_mhz open_pm_deg
end
.endc}

# The bench at code 8 alone, which the trim pins hold in the opened deck too.
cd $work
set loop_output [checked_run loop_tt [standalone [edit_line $bench {^set codes = .*$} "set codes = ( 8 )"] $netlist]]
set loop_table [calibrate::parse_points $loop_output]
set open_output [checked_run open_tt [standalone [open_loop_deck $bench $open_control] $netlist]]
set ends [calibrate::check_table $loop_table 8]
foreach end $ends gain [series $open_output open_gain_db] gbw [series $open_output open_gbw_mhz] \
        pm [series $open_output open_pm_deg] {
    set figures [dict get $loop_table 8 $end]
    puts [format "tt, code 8, %s V: bench %.2f dB, %.2f MHz, %.2f deg; open loop %.2f dB, %.2f MHz, %.2f deg" \
        $end [dict get $figures gain_db] [dict get $figures gbw_mhz] [dict get $figures pm_deg] $gain $gbw $pm]
}

test loop-open-gain "at tt, both input ends, the bench's DC loop gain is the open-loop gain within 1 dB" -body {
    set problems {}
    foreach loop [lmap end $ends {dict get $loop_table 8 $end gain_db}] open [series $open_output open_gain_db] {
        if {$loop eq "" || $open eq "" || abs($loop - $open) > 1} {
            lappend problems "$loop dB against $open dB"
        }
    }
    set problems
} -result {}

test loop-open-gbw "at tt, both input ends, the bench's GBW is the open-loop crossover within 5 %" -body {
    set problems {}
    foreach loop [lmap end $ends {dict get $loop_table 8 $end gbw_mhz}] open [series $open_output open_gbw_mhz] {
        if {$loop eq "" || $open eq "" || [within $loop $open 0.05] ne "1"} {
            lappend problems "$loop MHz against $open MHz"
        }
    }
    set problems
} -result {}

test loop-open-pm "at tt, both input ends, the bench's phase margin is the open-loop one within 3 degrees" -body {
    set problems {}
    foreach loop [lmap end $ends {dict get $loop_table 8 $end pm_deg}] open [series $open_output open_pm_deg] {
        if {$loop eq "" || $open eq "" || abs($loop - $open) > 3} {
            lappend problems "$loop deg against $open deg"
        }
    }
    set problems
} -result {}

# PREDICTIONS OF SIZE.TCL
# doc/rfca_ota.rst states the tolerance: GBW within 5 % and gain within 2 dB of the bench at tt.
# The prediction is for an input common mode of 0.1 V, the bench's for the worse end. The
# schematic holds no wiring, so its GBW is held to size.tcl's model with the wiring allowance
# taken out, at the plan's Gm ratio.
source [file join $root blocks rfca_ota size.tcl]
test loop-predicted-gbw "size.tcl's GBW at tt and code 8 without the wiring allowance is the bench's within 5 %" -body {
    set saved $::size::targets
    dict set ::size::targets wiring_ff {a 0 b 0 out 0}
    set point [::size::point $design tt 8 0.1]
    set small [::size::small_signal $design $point [dict get $plan rho tt]]
    set ::size::targets $saved
    within [dict get $small gbw_mhz] [dict get [calibrate::figures_at $loop_table 8] gbw_mhz] 0.05
} -result 1

test loop-predicted-gain "size.tcl's gain at tt is the bench's within 2 dB" -body {
    set simulated [dict get [calibrate::figures_at $loop_table 8] dc_gain_db]
    set gap [expr {[dict get $predicted tt gain_db] - $simulated}]
    expr {abs($gap) <= 2 ? 1 : "[dict get $predicted tt gain_db] dB against $simulated dB"}
} -result 1

# A MISSING OR GARBLED NETLIST
test loop-no-netlist "the bench on a netlist without rfca_ota fails before ngspice, since its margin devices cannot be found" -body {
    write_text [file join $work empty.spice] "* no cell\n"
    standalone $bench [file join $work empty.spice]
} -returnCodes error -result {the netlist holds no subcircuit rfca_ota}

cleanupTests
