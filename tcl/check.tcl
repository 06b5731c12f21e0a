# Usage: tclsh tcl/check.tcl dummies|ring|centroid CATALOGUE_FILE LAYOUT.mag [WORK_FOLDER]
lappend auto_path [file dirname [file normalize [info script]]]
package require delta

proc stop {kind cell message} {
    puts "$kind test FAIL $cell: $message"
    exit 1
}

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh tcl/check.tcl dummies|ring|centroid CATALOGUE_FILE LAYOUT.mag \[WORK_FOLDER\]"
    exit 2
}
lassign $argv kind source layout work
set cell [file rootname [file tail $layout]]
if {$kind ni {dummies ring centroid}} {
    stop $kind $cell "no such test"
}

# INVENTORY
if {[catch {::delta::spec::validate [::delta::spec::read_file $source]} spec]} {
    stop $kind $cell "$source: $spec"
}
set kit [dict get $spec kit]
if {$work eq ""} {
    set work [file join build check $kit $kind $cell]
}
# The ring test reads a standalone ring as well; every other test, and the ring test of any other
# cell, reads MOS fingers.
if {![dict exists $spec rows] && ($kind ne "ring" || [dict get $spec primitive] ne "ring")} {
    puts "$kind test n/a $cell: primitive [dict get $spec primitive] has no rows of fingers"
    exit 0
}
if {$kind eq "ring" && [dict get $spec ring] eq "none"} {
    puts "ring test n/a $cell: the dict states ring none, and the tap bars above and below the rows are no ring; lvs holds them to B"
    exit 0
}
if {$kind eq "centroid" && ![::delta::check::common_centroid $spec]} {
    puts "centroid test n/a $cell: pattern [dict get $spec pattern] states no common centroid"
    exit 0
}

# FLATTEN AND EXTRACT
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    stop $kind $cell "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) $kit [dict get [::delta::kit::get $kit] magicrc]]
if {![file readable $rcfile]} {
    stop $kind $cell "Magic start-up file $rcfile is missing"
}
if {![file readable $layout]} {
    stop $kind $cell "layout $layout is missing"
}
file delete -force $work
file mkdir $work
set env(DELTA_TECH) [dict get [::delta::kit::get $kit] tech]
set env(DELTA_LAYOUT) [file normalize $layout]
set env(DELTA_OUT) [file normalize $work]
set script [file join [file dirname [file normalize [info script]]] magic flatten.tcl]
if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script \
        >& [file join $work magic.log] < /dev/null}]} {
    stop $kind $cell "Magic could not flatten and extract $layout (see [file join $work magic.log])"
}

# JUDGE
if {[catch {
    set devices [::delta::check::read_ext [file join $work ${cell}_flat.ext]]
    if {$kind eq "dummies"} {
        set problems [::delta::check::dummies $spec $devices]
    } else {
        set flat [::delta::check::read_mag [file join $work ${cell}_flat.mag]]
        set problems [::delta::check::$kind $spec $flat $devices]
    }
} message]} {
    stop $kind $cell $message
}
if {[llength $problems]} {
    foreach problem $problems {
        puts "$kind test FAIL $cell: $problem"
    }
    exit 1
}
if {[dict get $spec primitive] eq "ring"} {
    puts "$kind test pass $cell: closed around its hole and contacted on every side"
} else {
    puts "$kind test pass $cell: [llength $devices] fingers match the dict"
}
exit 0
