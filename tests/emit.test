source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Reads a subcircuit with its own parser: ports, then per gate net the summed width, the
# lengths seen and the instance count, in um. The diffusion sizes after l are not read here. A size may carry the suffix u (the unit of
# ihp-sg13g2's models is the metre) or none (sky130A's models take um).
proc read_subckt {text} {
    set ports {}
    set gates [dict create]
    set drains [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports $names
        } elseif {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)(?:\s+(?:ad|as|pd|ps)=\S+)*$} \
                $line -> drain gate source body model w l]} {
            foreach name {w l} {
                if {![regexp {^([0-9.]+)u?$} [set $name] -> number]} {
                    error "unparsed size $name=[set $name] in: $line"
                }
                set $name $number
            }
            dict update gates $gate entry {
                dict incr entry count
                dict set entry width [expr {([dict exists $entry width] ? [dict get $entry width] : 0) + $w}]
                dict lappend entry lengths $l
            }
            if {$gate ne "B"} {
                dict set drains $drain [expr {([dict exists $drains $drain] ? [dict get $drains $drain] : 0) + $w}]
            }
        } elseif {[regexp {^X} $line]} {
            error "unparsed instance line: $line"
        }
    }
    return [list $ports $gates $drains]
}

foreach path [lsort [glob [file join $root catalogue * *.tcl]]] {
    set cell [file tail [file dirname $path]]/[file rootname [file tail $path]]
    set spec [::delta::spec::validate [::delta::spec::read_file $path]]
    set text [::delta::emit::spice [file rootname [file tail $path]] $spec $path]
    if {[dict get $spec primitive] eq "resistor"} {
        test emit-resistor-$cell "$cell has its ports, two dummies on B and every segment the chosen length" -body {
            regexp -line {^\.subckt \S+ (.*)$} $text -> ports
            list $ports [regexp -all -line {^XD\d+ B B B } $text] \
                [lsort -unique [regexp -all -inline -line {l=\S+$} $text]]
        } -result [list {PA MA PB MB B} 2 [list l=[::delta::grid::show [dict get $spec segment_L]]]]
        continue
    }
    lassign [read_subckt $text] ports gates drains

    if {[dict get $spec primitive] eq "ring"} {
        test emit-ring-$cell "$cell has the port B and no device" -body {
            list $ports [dict size $gates]
        } -result {B 0}
        continue
    }

    if {[dict get $spec primitive] eq "mirror"} {
        set cascoded [expr {[dict get $spec form] eq "cascoded"}]
        test emit-ports-$cell "$cell ports in the plan's order" -body {
            set ports
        } -result [expr {$cascoded ? {IN OUT VC S B} : {IN OUT S B}}]

        test emit-width-$cell "$cell input devices add up to W and output devices to ratio times W" -body {
            set W [dict get $spec W]
            set out [expr {[dict get $spec ratio] * $W}]
            set want [expr {$cascoded ? [list XA $W XB $out IN $W OUT $out] : [list IN $W OUT $out]}]
            lmap {drain width} $want {
                expr {abs([dict get $drains $drain] - $width) < 1e-9 ? 1 : "$drain [dict get $drains $drain]"}
            }
        } -result [expr {$cascoded ? {1 1 1 1} : {1 1}}]

        test emit-dummies-$cell "$cell one dummy instance a dummy finger, at both ends of every row" -body {
            dict get $gates B count
        } -result [expr {2 * [dict get $spec dummies] * [llength [dict get $spec rows]]}]

        test emit-no-m-$cell "$cell no m= on any instance" -body {
            regexp -nocase {\sm=} $text
        } -result 0
        continue
    }

    if {[dict get $spec primitive] eq "array"} {
        set bits [dict get $spec bits]
        test emit-ports-$cell "$cell ports in the plan's order" -body {
            set ports
        } -result [concat [lmap bit [lsearch -all [lrepeat $bits x] x] {string cat G $bit}] S B D]

        test emit-width-$cell "$cell bit i adds up to 2^i units of W" -body {
            set W [dict get $spec W]
            lmap bit [lsearch -all [lrepeat $bits x] x] {
                expr {abs([dict get $gates G$bit width] - (1 << $bit) * $W) < 1e-9 ? 1 : [dict get $gates G$bit width]}
            }
        } -result [lrepeat $bits 1]

        test emit-drains-$cell "$cell every unit drains into D" -body {
            dict keys $drains
        } -result D

        test emit-dummies-$cell "$cell one dummy instance a dummy finger, at both ends of every row" -body {
            dict get $gates B count
        } -result [expr {2 * [dict get $spec dummies] * [llength [dict get $spec rows]]}]

        test emit-no-m-$cell "$cell no m= on any instance" -body {
            regexp -nocase {\sm=} $text
        } -result 0
        continue
    }

    if {[dict get $spec primitive] eq "cascode"} {
        test emit-ports-$cell "$cell ports in the plan's order" -body {
            set ports
        } -result {DA DB SA SB G B}

        test emit-width-$cell "$cell each device adds up to W on its own drain, both on the gate G" -body {
            set W [dict get $spec W]
            list [expr {abs([dict get $drains DA] - $W) < 1e-9}] [expr {abs([dict get $drains DB] - $W) < 1e-9}] \
                [expr {abs([dict get $gates G width] - 2 * $W) < 1e-9}]
        } -result {1 1 1}

        test emit-sources-$cell "$cell A sits between DA and SA, B between DB and SB" -body {
            set pairs {}
            foreach line [split $text \n] {
                if {[regexp {^X([AB])\d+\s+(\S+)\s+G\s+(\S+)\s} $line -> letter drain source]} {
                    lappend pairs "$letter [lsort [list $drain $source]]"
                }
            }
            lsort -unique $pairs
        } -result {{A DA SA} {B DB SB}}

        test emit-dummies-$cell "$cell one dummy instance a dummy finger, at both ends of every row" -body {
            dict get $gates B count
        } -result [expr {2 * [dict get $spec dummies] * [llength [dict get $spec rows]]}]

        test emit-no-m-$cell "$cell no m= on any instance" -body {
            regexp -nocase {\sm=} $text
        } -result 0
        continue
    }

    if {[dict get $spec primitive] eq "bank"} {
        set devices [dict get $spec devices]
        set nets {}
        foreach letter [dict keys $devices] {
            lappend nets [dict get $devices $letter gate]
        }
        foreach letter [dict keys $devices] {
            lappend nets [dict get $devices $letter source] [dict get $devices $letter drain]
        }
        set want {}
        foreach net $nets {
            if {$net ni $want} {
                lappend want $net
            }
        }
        test emit-ports-$cell "$cell ports: gates, then sources and drains, in letter order, then B" -body {
            set ports
        } -result [concat $want B]

        test emit-width-$cell "$cell each device adds up to its share of W on its own gate, source and drain" -body {
            # W gives device A; every other device has its count in the rows against A's.
            set counts [dict create]
            foreach sequence [dict get $spec rows] {
                foreach letter $sequence {
                    dict incr counts $letter
                }
            }
            set first [lindex [lsort [dict keys $counts]] 0]
            set terminals [dict create]
            set widths [dict create]
            foreach line [split $text \n] {
                if {[regexp {^X([A-Z])\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+B\s+\S+\s+w=([0-9.]+)u?\s} $line -> letter drain gate source w]} {
                    dict lappend terminals $letter [list $gate {*}[lsort [list $drain $source]]]
                    dict set widths $letter [expr {([dict exists $widths $letter] ? [dict get $widths $letter] : 0) + $w}]
                }
            }
            lmap letter [dict keys $devices] {
                set nets [dict get $devices $letter]
                set stated [list [dict get $nets gate] {*}[lsort [list [dict get $nets drain] [dict get $nets source]]]]
                set found [lsort -unique [dict get $terminals $letter]]
                set share [expr {[dict get $spec W] * [dict get $counts $letter] / double([dict get $counts $first])}]
                expr {$found eq [list $stated] && abs([dict get $widths $letter] - $share) < 1e-9 ? 1 : "$letter $found"}
            }
        } -result [lrepeat [dict size $devices] 1]

        test emit-dummies-$cell "$cell one dummy instance a dummy finger, at both ends of every row" -body {
            dict get $gates B count
        } -result [expr {2 * [dict get $spec dummies] * [llength [dict get $spec rows]]}]

        test emit-no-m-$cell "$cell no m= on any instance" -body {
            regexp -nocase {\sm=} $text
        } -result 0
        continue
    }

    set quad [string match *C* [dict get $spec pattern]]
    test emit-ports-$cell "$cell ports in the plan's order" -body {
        set ports
    } -result [expr {$quad ? {DA DB DC DD GA GB GC GD S B} : {DA DB GA GB S B}}]

    test emit-width-$cell "$cell device widths add up to W" -body {
        set W [dict get $spec W]
        lmap gate [expr {$quad ? {GA GB GC GD} : {GA GB}}] {
            expr {abs([dict get $gates $gate width] - $W) < 1e-9}
        }
    } -result [expr {$quad ? {1 1 1 1} : {1 1}}]

    test emit-length-$cell "$cell every finger has length L" -body {
        lsort -unique [concat {*}[lmap gate [dict keys $gates] {dict get $gates $gate lengths}]]
    } -result [list [::delta::grid::show [dict get $spec L]]]

    test emit-dummies-$cell "$cell one dummy instance a dummy finger, at both ends of every row" -body {
        dict get $gates B count
    } -result [expr {2 * [dict get $spec dummies] * [llength [split [dict get $spec pattern] /]]}]

    test emit-no-m-$cell "$cell no m= on any instance" -body {
        regexp -nocase {\sm=} $text
    } -result 0
}

test emit-parser-rejects "the test's parser fails on an instance it cannot read" -body {
    read_subckt ".subckt x DA DB GA GB S B\nXA1 DA GA S B model w=2\n.ends"
} -returnCodes error -match glob -result {unparsed instance line*}

test emit-size-garbled "the test's parser fails on a size it cannot read" -body {
    read_subckt ".subckt x DA DB GA GB S B\nXA1 DA GA S B model w=2n l=0.5\n.ends"
} -returnCodes error -match glob -result {unparsed size w=2n*}

test emit-width-catches "summed width catches a finger of the wrong width" -body {
    lassign [read_subckt ".subckt x DA DB GA GB S B\nXA1 DA GA S B m w=2 l=0.5\nXA2 DA GA S B m w=1 l=0.5\n.ends"] ports gates
    dict get $gates GA width
} -result 3

test emit-symbol-pins "symbol pins follow the port order" -body {
    set text [::delta::emit::symbol cell {DA DB GA GB S B}]
    regexp -all -inline {name=(\S+) dir=inout} $text
} -result {{name=DA dir=inout} DA {name=DB dir=inout} DB {name=GA dir=inout} GA {name=GB dir=inout} GB {name=S dir=inout} S {name=B dir=inout} B}

# CCBBAAAABBCC from a source strip: every finger prints drain, gate and source, and the diode A
# has its drain on its gate G.
test emit-bank-instances "the sky130A bias bank lists its ports and every finger, the diode on G" -body {
    set path [file join $root catalogue sky130A nmos_bank_bias.tcl]
    set text [::delta::emit::spice nmos_bank_bias [::delta::spec::validate [::delta::spec::read_file $path]] $path]
    set lines [lmap line [split $text \n] {expr {[string match X* $line] ? [lrange $line 0 5] : [continue]}}]
    list [lindex [regexp -inline -line {^\.subckt (.*)$} $text] 1] $lines
} -result [list {nmos_bank_bias G S DB DC B} [lrange {
    {XDUM1 S B B B sky130_fd_pr__nfet_01v8} {XC1 DC G S B sky130_fd_pr__nfet_01v8}
    {XC2 DC G S B sky130_fd_pr__nfet_01v8} {XB1 DB G S B sky130_fd_pr__nfet_01v8}
    {XB2 DB G S B sky130_fd_pr__nfet_01v8} {XA1 G G S B sky130_fd_pr__nfet_01v8}
    {XA2 G G S B sky130_fd_pr__nfet_01v8} {XA3 G G S B sky130_fd_pr__nfet_01v8}
    {XA4 G G S B sky130_fd_pr__nfet_01v8} {XB3 DB G S B sky130_fd_pr__nfet_01v8}
    {XB4 DB G S B sky130_fd_pr__nfet_01v8} {XC3 DC G S B sky130_fd_pr__nfet_01v8}
    {XC4 DC G S B sky130_fd_pr__nfet_01v8} {XDUM2 S B B B sky130_fd_pr__nfet_01v8}} 0 end]]

test emit-bank-lvt-model "the lvt bank names sky130_fd_pr__pfet_01v8_lvt on every finger, dummies included" -body {
    set path [file join $root catalogue sky130A pmos_bank_lvt.tcl]
    set text [::delta::emit::spice pmos_bank_lvt [::delta::spec::validate [::delta::spec::read_file $path]] $path]
    lsort -unique [lmap line [split $text \n] {expr {[string match X* $line] ? [lindex $line 5] : [continue]}}]
} -result sky130_fd_pr__pfet_01v8_lvt

test emit-symbol-sides "gates go left, S on top, B at the bottom, and every other net right" -body {
    set text [::delta::emit::symbol cell {G NB S OB DC B}]
    lmap {- x y name} [regexp -all -inline -line {^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) } $text] {
        list $name [expr {round($x + 2.5)}] [expr {round($y + 2.5)}]
    }
} -result {{G -60 -27} {NB 60 -27} {S 0 -60} {OB 60 -1} {DC 60 25} {B 0 60}}

test emit-write-atomic "a failed write leaves no file" -body {
    set out [scratch emit-atomic]
    file mkdir $out
    catch {::delta::emit::write_file [file join $out missing sub.spice] text}
    left_in $out
} -result {}

cleanupTests
