# Magic entry script: flattens the layout DELTA_LAYOUT into DELTA_OUT as CELL_flat.mag and
# extracts it to CELL_flat.ext. Every path ends in an explicit exit, as errors keep exit 0.
if {[catch {
    set tech $env(DELTA_TECH)
    if {[tech name] ne $tech} {
        error "tech $tech did not load (Magic has [tech name])"
    }
    set layout [file normalize $env(DELTA_LAYOUT)]
    if {![file readable $layout]} {
        error "layout $layout is missing"
    }
    set cell [file rootname [file tail $layout]]
    cd $env(DELTA_OUT)
    addpath [file dirname $layout]
    load $cell -silent
    flatten ${cell}_flat
    load ${cell}_flat
    extract all
    save ${cell}_flat
} message]} {
    puts stderr "delta flatten: $message"
    exit 1
}
exit 0
