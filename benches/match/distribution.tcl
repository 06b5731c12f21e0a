# The distribution of a bench's figure over the mismatch samples of a signoff run, read from each
# sample's command log: tclsh benches/match/distribution.tcl SPEC BENCH FIGURE [COUNT], with SPEC
# the run's spec folder (build/signoff/rfca_ota/spec). Every sample from 1 to COUNT (30) must
# have printed the figure exactly once.

source [file join [file dirname [file normalize [info script]]] .. .. blocks rfca_ota calibrate.tcl]

namespace eval ::distribution {}

proc ::distribution::samples {spec bench figure count} {
    set values [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $spec $bench tt_sample_$sample command.log]
        if {![file exists $path]} {
            error "sample $sample has no log ($path)"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set found [regexp -all -inline -line "^$figure = (\\S*)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "sample $sample printed no $figure"
        }
        if {[llength $found] > 2} {
            error "sample $sample printed $figure more than once"
        }
        set value [lindex $found 1]
        if {![::calibrate::is_number $value]} {
            error "sample $sample printed $figure = $value, not a number"
        }
        dict set values $sample $value
    }
    return $values
}

# Mean, standard deviation (over n - 1) and the sample farthest from zero, with its value.
proc ::distribution::summary {values} {
    set count [dict size $values]
    if {$count < 2} {
        error "a distribution needs two samples or more"
    }
    set sum 0.0
    dict for {sample value} $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set worst ""
    dict for {sample value} $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $sample $value]
        }
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst_sample [lindex $worst 0] \
        worst [lindex $worst 1]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv spec bench figure count
        if {$figure eq ""} {
            error "usage: tclsh benches/match/distribution.tcl SPEC BENCH FIGURE \[COUNT\]"
        }
        if {$count eq ""} {
            set count 30
        }
        dict for {name value} [::distribution::summary [::distribution::samples $spec $bench $figure $count]] {
            puts "$name = $value"
        }
    } message]} {
        puts stderr "distribution: $message"
        exit 1
    }
}
