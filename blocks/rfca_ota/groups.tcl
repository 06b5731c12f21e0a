# The OTA's cells, each a primitive of the library, and where each is placed: the matched groups
# of the core (::rfca::groups and ::rfca::placed) and the other cells (::rfca::others). Sourced by
# schematic.tcl, which types them all out, and by size.tcl, which reads the groups' drawn
# diffusion; the other cells put only gates on A, B and the outputs.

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

    # Instances of the other cells: the tail family, the bias, the CMFB, the trim switches and
    # the resistors. Every device of the block is in a group or in one of these. Each follower's
    # body is its source: the cell's ring is its own n-well.
    variable others {
        xtail rfca_tail {G IBIAS S VDD DA T DC VCN DD NB DE SP DF SN DG SR B VDD}
        xnbias rfca_nbias {G NB S VSS DB VCP B VSS}
        xbn rfca_bn {G VCN S VSS B VSS}
        xbp rfca_bp {G VCP S VDD B VDD}
        xcmfix rfca_cmfix {GA A GB AA S VSS D CMC B VSS}
        xcmtail rfca_cmtail {GA A GB AA S VSS D EC B VSS}
        xcmpair rfca_cmpair {GA CMS GB SR S EC DA VDD DB CMC B VSS}
        xcmd rfca_cmd {G CMC S VDD D CMR B VDD}
        xcmdc rfca_cmdc {G VCP S CMR D CMC B VDD}
        xfp rfca_follow {G OUTP S SP D VSS B SP}
        xfn rfca_follow {G OUTN S SN D VSS B SN}
        xfr rfca_follow {G VCM S SR D VSS B SR}
        xswn rfca_swn {GA TRIM0 GB TRIM1 GC TRIM2 GD TRIM3 S IBIAS DA G0 DB G1 DC G2 DD G3 B VSS}
        xswp rfca_swp {GA TRIM0 GB TRIM1 GC TRIM2 GD TRIM3 S VDD DA G0 DB G1 DC G2 DD G3 B VDD}
        xres rfca_res {PA SP MA CMS PB SN MB CMS B VSS}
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

# A bank of one device on gate G, source S and drain D (a diode when the drain is G).
proc ::rfca::single {device entry pattern ring drain} {
    return [dict create primitive bank device $device W [dict get $entry W] L [dict get $entry L] \
        fingers [dict get $entry fingers] pattern $pattern dummies 1 ring $ring \
        devices [dict create A [dict create gate G source S drain $drain]]]
}

# Refuses a bank whose devices (names in letter order from A) are not drawn as the sizes say:
# each letter's count in the pattern is the device's fingers, and every finger has device A's
# width and length.
proc ::rfca::check_bank {sizes pattern names} {
    set first [dict get $sizes [lindex $names 0]]
    set letters {A B C D E F G}
    foreach name $names letter [lrange $letters 0 [expr {[llength $names] - 1}]] {
        if {![dict exists $sizes $name]} {
            error "the sizes hold no device $name"
        }
        set entry [dict get $sizes $name]
        set count [regexp -all $letter $pattern]
        if {$count != [dict get $entry fingers]} {
            error "pattern $pattern draws $count fingers of $name, which has [dict get $entry fingers]"
        }
        foreach key {finger_W L device} {
            if {[dict get $entry $key] ne [dict get $first $key]} {
                error "$name has $key [dict get $entry $key], not [dict get $first $key] as [lindex $names 0] in one bank"
            }
        }
    }
}

# The other cells' dicts by cell, from a sizes dict that holds every device of the block.
proc ::rfca::others {sizes} {
    # The tail family, 1.89 um fingers of one length on gate IBIAS: M11 (A, 38), MREF (B, the
    # diode, 8), MPN (C, 16), MPP (D, 4) and the followers' sources MSP, MSN, MSR (E, F, G, 3
    # each), in three rows about a common centre: the even counts in pairs through the centre,
    # E down the middle column, F and G as triangles that are each other's mirror images.
    set pattern AAAAAACCBBFGEBDCDBAAAAAAA/AAAAAACCCCCGEFCCCCCAAAAAA/AAAAAAABDCDBEFGBBCCAAAAAA
    check_bank $sizes $pattern {M11 MREF MPN MPP MSP MSN MSR}
    set tail [dict create primitive bank device pfet_01v8 W [dict get $sizes M11 W] L [dict get $sizes M11 L] \
        fingers [dict get $sizes M11 fingers] pattern $pattern \
        dummies 1 ring ntap devices [dict create \
            A {gate G source S drain DA} B {gate G source S drain G} C {gate G source S drain DC} \
            D {gate G source S drain DD} E {gate G source S drain DE} F {gate G source S drain DF} \
            G {gate G source S drain DG}]]

    # The NMOS reference diode MNR and the sink MNS, two fingers each, crossed.
    check_bank $sizes AB/BA {MNR MNS}
    set nbias [dict create primitive bank device nfet_01v8 W [dict get $sizes MNR W] L [dict get $sizes MNR L] \
        fingers [dict get $sizes MNR fingers] pattern AB/BA dummies 1 ring ptap \
        devices {A {gate G source S drain G} B {gate G source S drain DB}}]

    # The CMFB's fixed sinks MFA and MFB, and its error tails MTA and MTB, one finger each.
    check_bank $sizes AB {MFA MFB}
    set cmfix [dict create primitive bank device nfet_01v8 W [dict get $sizes MFA W] L [dict get $sizes MFA L] \
        fingers 1 pattern AB dummies 1 ring ptap \
        devices {A {gate GA source S drain D} B {gate GB source S drain D}}]
    check_bank $sizes AB {MTA MTB}
    set cmtail [dict create primitive bank device nfet_01v8 W [dict get $sizes MTA W] L [dict get $sizes MTA L] \
        fingers 1 pattern AB dummies 1 ring ptap \
        devices {A {gate GA source S drain D} B {gate GB source S drain D}}]
    check_bank $sizes AB {MEA MEB}
    set cmpair [dict create primitive bank device nfet_01v8 W [dict get $sizes MEA W] L [dict get $sizes MEA L] \
        fingers [dict get $sizes MEA fingers] pattern AB dummies 1 ring ptap \
        devices {A {gate GA source S drain DA} B {gate GB source S drain DB}}]

    # The trim switches, one finger a bit, in a bank of each type.
    set switches {A {gate GA source S drain DA} B {gate GB source S drain DB} C {gate GC source S drain DC}
        D {gate GD source S drain DD}}
    foreach name {MWN MWP} {
        if {[dict get $sizes $name fingers] != 1} {
            error "the switch banks draw one finger a bit; $name has [dict get $sizes $name fingers]"
        }
    }
    set swn [dict create primitive bank device nfet_01v8 W [dict get $sizes MWN W] L [dict get $sizes MWN L] \
        fingers 1 pattern ABCD dummies 1 ring ptap devices $switches]
    set swp [dict create primitive bank device pfet_01v8 W [dict get $sizes MWP W] L [dict get $sizes MWP L] \
        fingers 1 pattern ABCD dummies 1 ring ntap devices $switches]

    foreach {name twin} {MFN MFP MFR MFP RN RP} {
        if {[dict remove [dict get $sizes $name] role] ne [dict remove [dict get $sizes $twin] role]} {
            error "$name and $twin are drawn from one cell, but their sizes differ"
        }
    }
    set follower [dict get $sizes MFP]
    return [list \
        rfca_tail $tail \
        rfca_nbias $nbias \
        rfca_bn [single nfet_01v8 [dict get $sizes MBN] [run A [dict get $sizes MBN fingers]] ptap G] \
        rfca_bp [single pfet_01v8 [dict get $sizes MBP] [run A [dict get $sizes MBP fingers]] ntap G] \
        rfca_cmfix $cmfix \
        rfca_cmtail $cmtail \
        rfca_cmpair $cmpair \
        rfca_cmd [single pfet_01v8 [dict get $sizes MD] [run A [dict get $sizes MD fingers]] ntap D] \
        rfca_cmdc [single pfet_01v8 [dict get $sizes MDC] [run A [dict get $sizes MDC fingers]] ntap D] \
        rfca_follow [single [dict get $follower device] $follower [run A [dict get $follower fingers]] ntap D] \
        rfca_swn $swn \
        rfca_swp $swp \
        rfca_res [dict create primitive resistor device [dict get $sizes RP device] W [dict get $sizes RP W] \
            L [dict get $sizes RP L] segments 4 pattern ABBA ring ptap]]
}
