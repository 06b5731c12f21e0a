namespace eval ::delta::kit {
    variable tables [dict create]
}

proc ::delta::kit::known {} {
    set names {}
    foreach path [glob -nocomplain -directory [file join $::delta::home kits] *.tcl] {
        lappend names [file rootname [file tail $path]]
    }
    return [lsort $names]
}

# One design rule of the kit table being loaded: its value and its name in the kit's deck.
proc ::delta::kit::rule {name value source} {
    variable table
    dict set table rules $name $value
    dict set table sources $name $source
}

# Loads kits/NAME.tcl once. The file sets the dict ::delta::kit::table.
proc ::delta::kit::get {name} {
    variable tables
    if {[dict exists $tables $name]} {
        return [dict get $tables $name]
    }
    if {$name ni [known]} {
        error "key kit: value '$name': not a kit of this library (known: [join [known] {, }])"
    }
    variable table
    source [file join $::delta::home kits $name.tcl]
    dict set tables $name $table
    return $table
}

# A device of the kit, its own or one that only a bank takes; validation keeps the latter to
# banks.
proc ::delta::kit::device {kit name} {
    set table [get $kit]
    set devices [dict merge [dict get $table devices] [dict get $table bank_devices]]
    if {![dict exists $devices $name]} {
        error "key device: value '$name': not a device of kit $kit (devices: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

proc ::delta::kit::bank_only {kit name} {
    return [dict exists [get $kit] bank_devices $name]
}

# Rule values of a kit in internal units; areas (rules named *_area, in um2) in square units.
proc ::delta::kit::rules {kit} {
    set out [dict create]
    dict for {rule value} [dict get [get $kit] rules] {
        if {[string match *_area $rule]} {
            dict set out $rule [::delta::grid::area_units $value]
        } else {
            dict set out $rule [::delta::grid::units $value "rule $rule"]
        }
    }
    return $out
}

# Names in the kit's deck of the given rules; a rule of the library's own choice has none.
proc ::delta::kit::sources {kit names} {
    set sources [dict get [get $kit] sources]
    set out {}
    foreach name $names {
        if {[dict exists $sources $name]} {
            lappend out {*}[dict get $sources $name]
        }
    }
    return [lsort -unique $out]
}

proc ::delta::kit::layer {kit role} {
    return [dict get [get $kit] layers $role]
}

# One section of sky130A's combined model library, written out as .lib would read it: ngspice
# reads the section's own files in a fraction of the time that .lib takes over the whole library.
proc ::delta::kit::model_section {section} {
    global env
    set folder [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set path [file join $folder sky130.lib.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\n\\.lib $section\n(.*?)\n\\.endl $section\n" $text -> body]} {
        error "no section $section in $path"
    }
    regsub -all -line {^\.include (\S+)$} $body ".include $folder/\\1" body
    return $body
}
