# Usage: tclsh tcl/build.tcl CATALOGUE_FILE OUT_DIR
lappend auto_path [file dirname [file normalize [info script]]]
package require delta

proc stop {message} {
    puts stderr "delta: $message"
    exit 1
}

if {[llength $argv] != 2} {
    stop "usage: tclsh tcl/build.tcl CATALOGUE_FILE OUT_DIR"
}
lassign $argv source out
set cell [file rootname [file tail $source]]

# VALIDATE
if {[catch {::delta::spec::validate [::delta::spec::read_file $source]} spec]} {
    stop "$source: $spec"
}
set kit [dict get $spec kit]
if {[file tail [file dirname $source]] ne $kit} {
    stop "$source: key kit: value '$kit': the file lies under catalogue/[file tail [file dirname $source]]"
}

# TOOLS
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    stop "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) $kit [dict get [::delta::kit::get $kit] magicrc]]
if {![file readable $rcfile]} {
    stop "Magic start-up file $rcfile is missing"
}
if {[auto_execok magic] eq ""} {
    stop "magic is not on PATH"
}

# BUILD IN A SCRATCH FOLDER
file mkdir $out
set scratch [file join $out .$cell.part]
file delete -force $scratch
file mkdir $scratch
set outputs [list $cell.spice $cell.sym $cell.mag $cell.gds ${cell}_abut.spice ${cell}_abut.mag \
    ${cell}_abut.gds]
set failed [catch {
    ::delta::emit::write_file [file join $scratch $cell.spice] [::delta::emit::spice $cell $spec $source]
    ::delta::emit::write_file [file join $scratch $cell.sym] [::delta::emit::symbol $cell [::delta::emit::ports $spec]]
    ::delta::emit::write_file [file join $scratch ${cell}_abut.spice] \
        [::delta::emit::abut_spice $cell [::delta::emit::ports $spec] $source]
    set env(DELTA_SPEC) [file normalize $source]
    set env(DELTA_TCL) [file dirname [file normalize [info script]]]
    set env(DELTA_CELL) $cell
    set env(DELTA_OUT) [file normalize $scratch]
    set script [file join $env(DELTA_TCL) magic draw.tcl]
    set log [file join $scratch magic.log]
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile $script \
        >& $log < /dev/null} result]
    if {$code} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        error "Magic failed on $cell:\n[join [lrange [split [string trim $text] \n] end-15 end] \n]"
    }
    foreach name $outputs {
        if {![file exists [file join $scratch $name]]} {
            error "Magic left no $name"
        }
    }
} message]
if {$failed} {
    file delete -force $scratch
    stop "$source: $message"
}
foreach name $outputs {
    file rename -force [file join $scratch $name] [file join $out $name]
}
file delete -force $scratch
