# Magic entry script: draws the cell named by DELTA_CELL from the dict in DELTA_SPEC into the
# current folder. Errors never change Magic's exit code, so every path ends in an explicit exit.
if {[catch {
    lappend auto_path $env(DELTA_TCL)
    package require delta
    set spec [::delta::spec::validate [::delta::spec::read_file $env(DELTA_SPEC)]]
    set kit [dict get $spec kit]
    set tech [dict get [::delta::kit::get $kit] tech]
    if {[tech name] ne $tech} {
        error "tech $tech did not load (Magic has [tech name])"
    }
    set cell $env(DELTA_CELL)
    set layout [::delta::[dict get $spec primitive]::layout $spec]
    cd $env(DELTA_OUT)
    load $cell -silent
    ::delta::emit::magic_cell $kit $layout
    save $cell
    gds write $cell.gds

    # Magic derives a layer grown with bloat-all (the resistor implant URPM) only the first time
    # a cell is written in a session, so the saved cell is read back before the array is written.
    flush $cell

    load ${cell}_abut -silent
    ::delta::emit::magic_abut $kit $cell $layout
    save ${cell}_abut
    gds write ${cell}_abut.gds
} message]} {
    puts stderr "delta draw: $message\n$::errorInfo"
    exit 1
}
exit 0
