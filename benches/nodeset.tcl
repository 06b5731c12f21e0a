# Node sets of the benches against the nets of the netlists they run on. ngspice ignores a node
# set on a net it does not find with a warning only, so a renamed or split net would bring back
# the start from 0 V without an error.

namespace eval ::nodeset {}

# Lines of a SPICE text with their continuation lines joined.
proc ::nodeset::joined {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Names of every .nodeset line of a deck, lowered, in order. A word that is not v(NAME)=VALUE
# is an error.
proc ::nodeset::names {text} {
    set names {}
    foreach line [joined $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".nodeset"} continue
        if {[llength $words] < 2} {
            error "a .nodeset line without a node: $line"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp -nocase {^v\(([^()=\s]+)\)=([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$} $word -> name]} {
                error "garbled node set '$word' in: $line"
            }
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Nodes of one element line, by its first letter.
proc ::nodeset::element_nodes {words} {
    set letter [string tolower [string index [lindex $words 0] 0]]
    switch -- $letter {
        x {
            set rest [lrange $words 1 end]
            set first [lsearch -regexp $rest {=}]
            set last [expr {$first < 0 ? [llength $rest] - 2 : $first - 2}]
            return [lrange $rest 0 $last]
        }
        m - e - g { return [lrange $words 1 4] }
        r - c - l - v - i - d - b - f - h { return [lrange $words 1 2] }
        default { error "element [lindex $words 0]: unknown kind" }
    }
}

# Nets of a deck's top level, or the inner nets of subcircuit cell when cell is given: every node
# of its element lines, lowered. A port of the subcircuit is no inner net, because ngspice names
# it by the net outside.
proc ::nodeset::nets {text {cell {}}} {
    set nets [dict create]
    set depth 0
    set inside [expr {$cell eq ""}]
    set found [expr {$cell eq ""}]
    set ports {}
    foreach line [joined $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq "" || [string match {\**} $head]} continue
        if {$head eq ".control"} {
            incr depth 100
            continue
        }
        if {$head eq ".endc"} {
            incr depth -100
            continue
        }
        if {$head eq ".subckt"} {
            incr depth
            if {$cell ne "" && $depth == 1 && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach port [lrange $words 2 end] {
                    if {[string first = $port] < 0} {
                        lappend ports [string tolower $port]
                    }
                }
            }
            continue
        }
        if {[string match .ends* $head]} {
            incr depth -1
            if {$cell ne "" && $depth == 0} {
                set inside 0
            }
            continue
        }
        if {[string match .* $head] || !$inside} continue
        if {($cell eq "" && $depth != 0) || ($cell ne "" && $depth != 1)} continue
        foreach node [element_nodes $words] {
            dict set nets [string tolower $node] 1
        }
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    return [lmap net [dict keys $nets] {expr {$net in $ports ? [continue] : $net}}]
}

# Node-set names of a bench that its netlist lacks. A name inside the instance of the block
# (instance.NET) must be a net of the block's subcircuit cell; any other name a net of the
# bench's top level.
proc ::nodeset::problems {bench netlist instance cell} {
    set top [nets $bench]
    set inner [nets $netlist $cell]
    set problems {}
    foreach name [names $bench] {
        if {[string match [string tolower $instance].* $name]} {
            set net [string range $name [string length $instance]+1 end]
            if {$net ni $inner} {
                lappend problems "$name: no net $net in subcircuit $cell"
            }
        } elseif {$name ni $top} {
            lappend problems "$name: no net $name in the bench"
        }
    }
    return $problems
}
