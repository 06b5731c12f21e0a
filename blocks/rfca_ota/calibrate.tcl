namespace eval ::calibrate {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable bench [file join $root benches loop loop_tb.spice]

    # The row gbw of the specification, and the guard that calibration keeps above it for
    # extraction and for the benches that find the code again by search.
    variable gbw_min_mhz 50.0
    variable guard 0.10

    # The typical corner of the specification, against which the spread is taken.
    variable typical {name tt process tt temp 27 vdd 1.8}

    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable mid_code 8
    variable names {gain_db gbw_mhz pm_deg idd_ua margin_mv vout_cm_v}
}

proc ::calibrate::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::calibrate::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::calibrate::target_mhz {} {
    variable gbw_min_mhz
    variable guard
    return [expr {$gbw_min_mhz * (1 + $guard)}]
}

# The plan that size.tcl states in sizes.tcl.
proc ::calibrate::plan {} {
    variable here
    set child [interp create]
    set failed [catch {$child eval [list source [file join $here sizes.tcl]]; $child eval {set plan}} plan]
    interp delete $child
    if {$failed} {
        error "sizes.tcl: $plan"
    }
    return $plan
}

# The floor code of a corner that size.tcl states in sizes.tcl, the least whose simulated I_D8
# slews the output at the target. A mismatch sample takes its corner's floor, and a corner that
# sizes.tcl does not state (a crossing) the greatest of all.
proc ::calibrate::floor_code {corner} {
    set plan [plan]
    if {![dict exists $plan floor_codes] || [dict size [dict get $plan floor_codes]] == 0} {
        error "sizes.tcl states no floor_codes"
    }
    set floors [dict get $plan floor_codes]
    dict for {name code} $floors {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "sizes.tcl: floor code '$code' of $name is no code"
        }
    }
    regsub {_sample_\d+$} $corner {} corner
    if {[dict exists $floors $corner]} {
        return [dict get $floors $corner]
    }
    return [tcl::mathfunc::max {*}[dict values $floors]]
}

# The corner that signoff runs a bench at.
proc ::calibrate::corner {} {
    return [dict get [bench_env SIGNOFF_CORNER] SIGNOFF_CORNER]
}

# BENCH COMMANDS
# The signoff variables that a bench command reads, as a dict; one that is not set fails.
proc ::calibrate::bench_env {{names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}}} {
    global env
    set out [dict create]
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
        dict set out $name $env($name)
    }
    return $out
}

# The line of a bench's wall time since start (milliseconds).
proc ::calibrate::wall_line {bench start} {
    return [format "%s_wall_s = %.2f" $bench [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# A plain finite number as ngspice prints it; nan and inf are not.
proc ::calibrate::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# One "point name value ..." line that a bench's control block echoes, as a dict name -> value.
# Every value must be a number and every key given must be there.
proc ::calibrate::point_values {line keys} {
    set words [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {[llength $words] % 2} {
        error "garbled point line: $line"
    }
    set values [dict create]
    foreach {key value} $words {
        if {![is_number $value]} {
            error "garbled point line, $key is not a number: $line"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "point line without $key: $line"
        }
    }
    return $values
}

# TABLE OF POINTS
# One "point code C vicm V name value ..." line for each code and input end, as the bench's
# control block echoes them; a dict code -> end -> name -> value.
proc ::calibrate::parse_points {output} {
    variable names
    set table [dict create]
    foreach line [split $output \n] {
        if {![string match "point *" $line]} {
            continue
        }
        set values [point_values $line [list code vicm {*}$names]]
        set code [dict get $values code]
        if {![string is integer -strict $code]} {
            error "point line with code $code: $line"
        }
        set end [dict get $values vicm]
        if {[dict exists $table $code $end]} {
            error "two points for code $code at $end V"
        }
        dict set table $code $end [dict remove $values code vicm]
    }
    if {[dict size $table] == 0} {
        error "the run printed no point lines"
    }
    return $table
}

# Every code asked for, each at the same input ends.
proc ::calibrate::check_table {table codes} {
    set ends ""
    foreach code $codes {
        if {![dict exists $table $code]} {
            error "the run printed no point for code $code"
        }
        set here [lsort -real [dict keys [dict get $table $code]]]
        if {$ends eq ""} {
            set ends $here
        } elseif {$here ne $ends} {
            error "code $code was run at input ends {$here} V, code [lindex $codes 0] at {$ends} V"
        }
    }
    return $ends
}

# One figure a code, the worst of the input ends by pick (min or max).
proc ::calibrate::worst {table codes name pick} {
    set values {}
    foreach code $codes {
        set each [lmap {end figures} [dict get $table $code] {dict get $figures $name}]
        lappend values [::tcl::mathfunc::$pick {*}$each]
    }
    return $values
}

proc ::calibrate::rising {values} {
    foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
        if {!($after > $before)} {
            return 0
        }
    }
    return 1
}

# 1 when GBW rises strictly with the code at every input end.
proc ::calibrate::monotonic {table codes} {
    foreach end [check_table $table $codes] {
        set values [lmap code $codes {dict get $table $code $end gbw_mhz}]
        if {![rising $values]} {
            return 0
        }
    }
    return 1
}

# The least code from the floor code up whose GBW reaches the target, or -1. gbw holds one value
# a code, from code 0.
proc ::calibrate::pick {gbw target floor} {
    for {set code $floor} {$code < [llength $gbw]} {incr code} {
        if {[lindex $gbw $code] >= $target} {
            return $code
        }
    }
    return -1
}

# The same code by successive approximation, for benches that cannot sweep: a binary search over
# the floor code to code 15, valid where the sweep has shown GBW monotonic at the same corner
# and sample. evaluate is a command prefix that returns the GBW at a code; from floor code 5 it
# is called at most 4 times. Returns {code gbw calls}, with gbw empty for -1.
proc ::calibrate::search {evaluate target floor {top 15}} {
    set low $floor
    set high [expr {$top + 1}]
    set calls 0
    set found ""
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set gbw [{*}$evaluate $middle]
        incr calls
        if {$gbw >= $target} {
            set high $middle
            set found $gbw
        } else {
            set low [expr {$middle + 1}]
        }
    }
    if {$low > $top} {
        return [list -1 "" $calls]
    }
    return [list $low $found $calls]
}

# TYPICAL HEADER
# signoff's header of a corner, rewritten for the typical corner with the same netlist, seed and
# mismatch switch. The supply is set to the typical 1.8 V, which the specification holds at
# every corner. Every line must be one that is kept or one that is rewritten.
proc ::calibrate::typical_header {text} {
    variable typical
    set process [dict get $typical process]
    set rules [list \
        {^\* .*$} "* [dict get $typical name], typical reference" \
        {^(\.include \S*/continuous/parameters_fet_)[a-z]+(\.spice)$} "\\1$process\\2" \
        {^(\.include \S*/continuous/parameters_res_)[a-z]+(\.spice)$} {\1nom\2} \
        {^(\.include \S*/continuous/parameters_cap_)[a-z]+(\.spice)$} {\1nom\2} \
        {^(\.include \S*/corners/)[a-z]+(\.spice)$} "\\1$process\\2" \
        {^(\.include \S*/corners/)[a-z]+(/specialized_cells\.spice)$} "\\1$process\\2" \
        {^(\.include \S*/rescap/)res_[a-z]+__cap_[a-z]+(\.spice)$} {\1res_typical__cap_typical\2} \
        {^(\.include \S*/rescap/)res_[a-z]+__cap_[a-z]+(__lin\.spice)$} {\1res_typical__cap_typical\2} \
        {^\.temp \S+$} ".temp [dict get $typical temp]" \
        {^\.param vdd=\S+$} ".param vdd=[dict get $typical vdd]"]
    set kept {
        {^\.param (MC_MM_SWITCH|MC_PR_SWITCH|corner_factor|process_mc_factor|mismatch_factor)=\S+$}
        {^\.include \S*/continuous/models_[a-z]+\.spice$}
        {^\.option seed=\d+\s*$}
        {^$}
    }
    set counts [dict create]
    set out {}
    foreach line [split [string trimright $text \n] \n] {
        set done 0
        foreach {pattern replacement} $rules {
            if {[regexp $pattern $line]} {
                regsub $pattern $line $replacement line
                dict incr counts $pattern
                set done 1
                break
            }
        }
        if {!$done} {
            foreach pattern $kept {
                if {[regexp $pattern $line]} {
                    set done 1
                    break
                }
            }
        }
        if {!$done} {
            error "header line not understood: $line"
        }
        lappend out $line
    }
    foreach {pattern replacement} $rules {
        if {![dict exists $counts $pattern] || [dict get $counts $pattern] != 1} {
            error "the header must hold one line like $pattern"
        }
    }
    return [join $out \n]\n
}

# DEVICES BY THEIR NETS
# The devices whose margins the loop and range benches read, and the error pair's MEA and MTA,
# from whose voltages the range bench finds CMS, each by its model, gate net and the two nets of
# its drain and source, so that a bench finds them in a hierarchical schematic netlist and in a
# flat extracted one alike. The deck names a device as %ROLE% in its @m paths.
namespace eval ::calibrate {
    variable roles {
        M11 {pfet_01v8 IBIAS {T VDD}}
        MTRIM3 {pfet_01v8 G3 {T VDD}}
        M3 {nfet_01v8 A {Y VSS}}
        M4 {nfet_01v8 AA {X VSS}}
        M5 {nfet_01v8 VCN {OUTN X}}
        M6 {nfet_01v8 VCN {OUTP Y}}
        M7 {pfet_01v8 VCP {OUTN CN}}
        M8 {pfet_01v8 VCP {OUTP CP}}
        M9 {pfet_01v8 CMC {CN VDD}}
        M10 {pfet_01v8 CMC {CP VDD}}
        MEA {nfet_01v8 CMS {VDD EC}}
        MTA {nfet_01v8 A {EC VSS}}
    }
}

# Where the subcircuit or model of an instance stands among the words after its name: the last
# word before the first parameter.
proc ::calibrate::cell_at {nodes} {
    set first [lsearch -regexp $nodes {=}]
    return [expr {$first < 0 ? [llength $nodes] - 1 : $first - 1}]
}

# The net of a node, in upper case: an extraction writes nets in lower case, and with resistance
# it splits a net into pieces NET__suffix.
proc ::calibrate::net_of {node} {
    return [string toupper [regsub {__\w+$} $node {}]]
}

# Every kit device of subcircuit top as {path model drain gate source}, with the instance path
# in lower case (xtail.xa1 in the schematic, x2 in an extraction) and the nets the block's own.
proc ::calibrate::devices {text top} {
    set subckts [dict create]
    set name {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            dict set subckts $name [dict create ports [lrange $words 2 end] lines {}]
        } elseif {[string match .ends* $head]} {
            set name {}
        } elseif {$name ne "" && [string match x* $head]} {
            dict with subckts $name {
                lappend lines $words
            }
        }
    }
    if {![dict exists $subckts $top]} {
        error "the netlist holds no subcircuit $top"
    }
    return [flatten $subckts $top {} [dict create]]
}

proc ::calibrate::flatten {subckts name prefix nets} {
    set out {}
    foreach words [dict get $subckts $name lines] {
        set nodes [lrange $words 1 end]
        set at [cell_at $nodes]
        set cell [lindex $nodes $at]
        set nodes [lrange $nodes 0 [expr {$at - 1}]]
        set mapped [lmap node $nodes {expr {[dict exists $nets $node] ? [dict get $nets $node] : "$prefix$node"}}]
        set path $prefix[string tolower [lindex $words 0]]
        if {[dict exists $subckts $cell]} {
            set inner [dict create]
            foreach port [dict get $subckts $cell ports] node $mapped {
                dict set inner $port $node
            }
            lappend out {*}[flatten $subckts $cell $path. $inner]
        } elseif {[string match sky130_fd_pr__* $cell] && [llength $mapped] >= 3} {
            lappend out [list $path [string range $cell 14 end] {*}[lrange $mapped 0 2]]
        }
    }
    return $out
}

# The path of the first device of each role; a role with no device fails.
proc ::calibrate::role_paths {text top} {
    variable roles
    set devices [devices $text $top]
    set out [dict create]
    dict for {role signature} $roles {
        lassign $signature model gate ends
        foreach device $devices {
            lassign $device path kind drain device_gate source
            lassign [lmap node [list $drain $device_gate $source] {net_of $node}] drain device_gate source
            if {$kind eq $model && $device_gate eq $gate && [lsort [list $drain $source]] eq [lsort $ends]} {
                dict set out $role $path
                break
            }
        }
        if {![dict exists $out $role]} {
            error "no $model with its gate on $gate between [join $ends { and }] in subcircuit $top"
        }
    }
    return $out
}

# A deck's %ROLE% names replaced by the netlist's paths; a name left over fails.
proc ::calibrate::resolve {text netlist} {
    if {![regexp {%[A-Za-z0-9]+%} $text]} {
        return $text
    }
    set paths [role_paths [read_text $netlist] rfca_ota]
    dict for {role path} $paths {
        set text [string map [list "%$role%" $path] $text]
    }
    if {[regexp {%([A-Za-z0-9]+)%} $text -> left]} {
        error "the deck names a device %$left% that no role describes"
    }
    return $text
}

# RUNS
# The bench's deck for the codes given, with the header and netlist included after its title.
proc ::calibrate::deck {header netlist codes} {
    variable bench
    set lines [split [string trimright [read_text $bench]] \n]
    if {[string tolower [lindex $lines end]] ne ".end"} {
        error "$bench does not end in .end"
    }
    set text [join [list [lindex $lines 0] ".include [file normalize $header]" ".include [file normalize $netlist]" \
        {*}[lrange $lines 1 end]] \n]
    set count [regsub -all -line {^set codes = \(.*\)$} $text "set codes = ( $codes )" text]
    if {$count != 1} {
        error "$bench has $count lines 'set codes = ( ... )', not one"
    }
    return [resolve $text\n $netlist]
}

# Runs a deck in the folder and returns ngspice's standard output. A non-zero exit or an ngspice
# error on either stream fails. The streams are read apart, because ngspice's notes on standard
# error land inside the lines that the deck echoes when both go to one pipe.
proc ::calibrate::run_deck {folder name text} {
    set path [file join $folder $name.spice]
    set notes [file join $folder $name.err]
    write_text $path $text
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2> $notes} output]
    cd $here
    set errors [expr {[file exists $notes] ? [read_text $notes] : ""}]
    write_text [file join $folder $name.log] "$output\n$errors"
    if {$failed} {
        error "ngspice failed on $path (log in $name.log)"
    }
    if {[regexp -nocase -line {^.*\m(error|fatal)\M.*$} "$output\n$errors" line]} {
        error "ngspice on $path: $line"
    }
    return $output
}

# Runs a loop deck and returns its point table for the codes; a missing point fails.
proc ::calibrate::simulate {folder name text codes} {
    set table [parse_points [run_deck $folder $name $text]]
    check_table $table $codes
    return $table
}

# The GBW at one code, worst of the input ends; the search's evaluation.
proc ::calibrate::gbw_at {folder header netlist code} {
    set table [simulate $folder search_code_$code [deck $header $netlist $code] $code]
    return [lindex [worst $table $code gbw_mhz min] 0]
}

# A bench's deck with its trim pins' sources at a code.
proc ::calibrate::set_code {text code} {
    foreach bit {0 1 2 3} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        set count [regsub -all -line "^(Vt$bit TRIM$bit 0) \\S+\$" $text "\\1 $level" text]
        if {$count != 1} {
            error "the deck has $count sources 'Vt$bit TRIM$bit 0 ...', not one"
        }
    }
    return $text
}

# The code for a bench that cannot sweep, found by search and printed; no code fails. The search
# is valid because the loop bench shows GBW monotonic at the same corner and sample.
proc ::calibrate::bench_code {folder header netlist} {
    set evaluate [list ::calibrate::gbw_at $folder $header $netlist]
    lassign [search $evaluate [target_mhz] [floor_code [corner]]] code gbw calls
    if {$code < 0} {
        error "no trim code reaches [target_mhz] MHz, so the bench has no code to run at"
    }
    puts "trim_code = $code"
    puts "calibration: GBW $gbw MHz at code $code, found in $calls runs"
    return $code
}

# A bench's deck at a code, with the header and netlist included after its title and its %ROLE%
# names resolved.
proc ::calibrate::bench_deck {path header netlist code} {
    set lines [split [string trimright [set_code [read_text $path] $code]] \n]
    if {[string tolower [lindex $lines end]] ne ".end"} {
        error "$path does not end in .end"
    }
    set text [join [list [lindex $lines 0] ".include [file normalize $header]" ".include [file normalize $netlist]" \
        {*}[lrange $lines 1 end]] \n]
    return [resolve $text\n $netlist]
}

# A bench that cannot sweep, as signoff runs it: its code found by search, its deck at that code
# with signoff's header and netlist, and one ngspice run in signoff's folder, whose output it
# returns.
proc ::calibrate::run_bench {path name} {
    set signoff [bench_env]
    set work [dict get $signoff SIGNOFF_DIR]
    set header [dict get $signoff SIGNOFF_HEADER]
    set netlist [dict get $signoff SIGNOFF_NETLIST]
    set code [bench_code $work $header $netlist]
    return [run_deck $work $name [bench_deck $path $header $netlist $code]]
}

# The figures the loop bench prints at a code: the worst of both input ends.
proc ::calibrate::figures_at {table code} {
    return [dict create \
        dc_gain_db [lindex [worst $table $code gain_db min] 0] \
        gbw_mhz [lindex [worst $table $code gbw_mhz min] 0] \
        pm_deg [lindex [worst $table $code pm_deg min] 0] \
        idd_ua [lindex [worst $table $code idd_ua max] 0] \
        vds_margin_mv [lindex [worst $table $code margin_mv min] 0]]
}

proc ::calibrate::print_table {table codes} {
    set ends [check_table $table $codes]
    puts [format "%-5s %s" code [join [lmap end $ends {format "%-18s" "GBW at $end V"}] ""]]
    foreach code $codes {
        puts [format "%-5s %s" $code [join [lmap end $ends {
            format "%-18s" "[format %.2f [dict get $table $code $end gbw_mhz]] MHz"}] ""]]
    }
}

# The figures of a sweep as "name = value" lines: the chosen code, its GBW (0 when no code
# reaches the target, so that the row fails), the other figures at the chosen code or, with
# none, at code 15, the current at the mid code and the monotonic flag.
proc ::calibrate::report {table code} {
    variable codes
    variable mid_code
    set lines [list "trim_code = $code" "gbw_monotonic = [monotonic $table $codes]"]
    set figures [figures_at $table [expr {$code < 0 ? 15 : $code}]]
    if {$code < 0} {
        dict set figures gbw_mhz 0
    }
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    lappend lines "idd_mid_ua = [dict get [figures_at $table $mid_code] idd_ua]"
    return $lines
}

# The loop bench of rfca_ota. signoff runs this once for each corner and sample, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
proc ::calibrate::main {} {
    global env
    variable codes
    variable typical
    set start [clock milliseconds]
    bench_env
    set work $env(SIGNOFF_DIR)
    set target [target_mhz]
    set floor [floor_code [corner]]
    puts [format "calibration target %.2f MHz (the row's %.0f MHz and a %.0f %% guard), tail floor at code %d" \
        $target $::calibrate::gbw_min_mhz [expr {100 * $::calibrate::guard}] $floor]

    set table [simulate $work loop_sweep [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $codes] $codes]
    print_table $table $codes
    set gbw_by_code [worst $table $codes gbw_mhz min]
    set code [pick $gbw_by_code $target $floor]
    set gbw [lindex $gbw_by_code [expr {max($code, 0)}]]
    foreach line [report $table $code] {
        puts $line
    }

    # SPREAD AGAINST THE TYPICAL CORNER
    # Away from tt the same netlist is run with the typical header, and its code is found by
    # search, which is valid because signoff's own tt run shows the sweep monotonic there.
    set header [typical_header [read_text $env(SIGNOFF_HEADER)]]
    if {[lrange [split $header \n] 1 end] eq [lrange [split [read_text $env(SIGNOFF_HEADER)] \n] 1 end]} {
        set reference [list $code $gbw 0]
        puts "typical reference: this run"
    } else {
        set path [file join $work typical_header.spice]
        write_text $path $header
        set reference [search [list ::calibrate::gbw_at $work $path $env(SIGNOFF_NETLIST)] $target \
            [floor_code [dict get $typical name]]]
        puts "typical reference: code [lindex $reference 0] at [lindex $reference 1] MHz, found in [lindex $reference 2] runs"
    }
    if {$code < 0 || [lindex $reference 0] < 0} {
        puts "no gbw_spread_pct: no code reaches $target MHz here or at tt"
    } else {
        puts "gbw_spread_pct = [expr {100 * abs($gbw / [lindex $reference 1] - 1)}]"
    }
    puts [wall_line loop $start]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::calibrate::main message]} {
        puts stderr "calibrate: $message"
        exit 1
    }
}
