# Runs every tests/*.test in its own tclsh and ends on the line "N passed, N failed".
# A failure named in tests/misses is a listed miss: it is printed and counted as failed,
# but does not fail the run. A listed miss that passes fails the run, so the list stays true.
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

set misses [dict create]
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

set passed 0
set failed 0
set failures {}
set unexplained 0
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        puts $output
        puts "$name: ended without a tcltest summary"
        incr failed
        incr unexplained
        continue
    }
    incr passed $pass
    incr failed [expr {$skip + $fail}]
    if {$skip > 0} {
        puts "$name: $skip skipped, counted as failed"
        incr unexplained $skip
    }
    foreach {- test} [regexp -all -line -inline {^==== (\S+) .*FAILED$} $output] {
        lappend failures $test
    }
    if {$fail > 0} {
        puts $output
    }
}

set failures [lsort -unique $failures]
foreach test $failures {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test ([dict get $misses $test])"
    } else {
        incr unexplained
    }
}
dict for {test reason} $misses {
    if {$test ni $failures} {
        puts "listed miss $test passed or did not run: update tests/misses"
        incr unexplained
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unexplained > 0}]
