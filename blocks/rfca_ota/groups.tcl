# The OTA's matched groups, each a primitive of the library, and where each is placed. Sourced by
# schematic.tcl, which types them out, and by size.tcl, which reads their drawn diffusion.

namespace eval ::rfca {
    # Instances of the groups: name, cell and {port net} in the cell's port order.
    variable placed {
        xquad rfca_quad {DA X DB Y DC A DD AA GA INP GB INN GC INP GD INN S T B T}
        xfolda rfca_fold {IN A OUT Y S VSS B VSS}
        xfoldb rfca_fold {IN AA OUT X S VSS B VSS}
        xncas rfca_ncas {DA OUTN DB OUTP SA X SB Y G VCN B VSS}
        xpcas rfca_pcas {DA OUTN DB OUTP SA CN SB CP G VCP B VDD}
        xsrc rfca_src {DA CN DB CP GA CMC GB CMC S VDD B VDD}
        xtrim rfca_trim {G0 G0 G1 G1 G2 G2 G3 G3 S VDD B VDD D T}
    }
}

# A letter repeated count times.
proc ::rfca::run {letter count} {
    return [string repeat $letter $count]
}

# The two rows of a group whose outer letter takes outer fingers in a row around inner, split
# as evenly as the count allows, the second row mirrored so that the centroids meet.
proc ::rfca::framed {outer inner outer_count inner_count} {
    set left [expr {$outer_count / 2}]
    set right [expr {$outer_count - $left}]
    return [list "[run $outer $left][run $inner $inner_count][run $outer $right]" \
        "[run $outer $right][run $inner $inner_count][run $outer $left]"]
}

# Group dicts by cell from a sizes dict ({name {W L fingers ...}}).
proc ::rfca::groups {sizes} {
    foreach name {M1 M3a M5 M7 M9 MTRIM} {
        foreach key {W L fingers} {
            set $key.$name [dict get $sizes $name $key]
        }
    }
    set quad ${fingers.M1}
    if {$quad % 2} {
        error "the input quad needs an even finger count a device, not $quad"
    }
    set half [expr {$quad / 2}]
    set quad_rows [list "[run A $half][run B $half][run C $half][run D $half]" \
        "[run D $half][run C $half][run B $half][run A $half]"]

    # Mirror inputs sit in the middle of both rows, outputs at k times around them.
    set inputs ${fingers.M3a}
    if {$inputs % 2} {
        error "the folding mirror needs an even input finger count, not $inputs"
    }
    set fold_rows [framed B A [expr {3 * $inputs / 2}] [expr {$inputs / 2}]]

    set ncas ${fingers.M5}
    if {$ncas % 2} {
        error "the NMOS cascodes need an even finger count, not $ncas"
    }
    set ncas_row [lindex [framed A B $ncas $ncas] 0]

    set pcas ${fingers.M7}
    if {$pcas % 2} {
        error "the PMOS cascodes need an even finger count, not $pcas"
    }
    # The second row swaps the letters of the first, so that together they fill every slot once.
    set pcas_row [lindex [framed A B [expr {$pcas / 2}] [expr {$pcas / 2}]] 0]
    set pcas_rows [list $pcas_row [string map {A B B A} $pcas_row]]

    set units ${fingers.MTRIM}
    return [list \
        rfca_quad [dict create primitive pair device pfet_01v8 W ${W.M1} L ${L.M1} \
            fingers $quad pattern [join $quad_rows /] dummies 1 ring ntap] \
        rfca_fold [dict create primitive mirror device nfet_01v8 W ${W.M3a} L ${L.M3a} \
            fingers $inputs pattern [join $fold_rows /] dummies 1 ring ptap ratio 3 form plain] \
        rfca_ncas [dict create primitive cascode device nfet_01v8 W ${W.M5} L ${L.M5} \
            fingers $ncas pattern $ncas_row dummies 1 ring ptap] \
        rfca_pcas [dict create primitive cascode device pfet_01v8 W ${W.M7} L ${L.M7} \
            fingers $pcas pattern [join $pcas_rows /] dummies 1 ring ntap] \
        rfca_src [dict create primitive pair device pfet_01v8 W ${W.M9} L ${L.M9} \
            fingers ${fingers.M9} pattern ABBA dummies 1 ring ntap] \
        rfca_trim [dict create primitive array device pfet_01v8 W ${W.MTRIM} L ${L.MTRIM} \
            fingers $units pattern [join [lrepeat $units 323132303231323] /] dummies 1 \
            ring ntap bits 4]]
}
