namespace eval ::delta::bank {}

# Gate nets in letter order, then each device's source and drain in letter order, every net
# once, then B.
proc ::delta::bank::ports {spec} {
    set devices [dict get $spec devices]
    set nets {}
    foreach letter [lsort [dict keys $devices]] {
        lappend nets [dict get $devices $letter gate]
    }
    foreach letter [lsort [dict keys $devices]] {
        lappend nets [dict get $devices $letter source] [dict get $devices $letter drain]
    }
    set ports {}
    foreach net $nets {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    return [concat $ports B]
}

proc ::delta::bank::instances {spec} {
    return [::delta::fingers::instances $spec]
}

proc ::delta::bank::layout {spec} {
    return [::delta::fingers::layout $spec [ports $spec]]
}
