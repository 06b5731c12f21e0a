# Lengths in um, from the SKY130 periphery design rules; each rule carries its name in
# the kit's rule deck.
set table [dict create name sky130A tech sky130A]
dict set table magicrc libs.tech/magic/sky130A.magicrc
dict set table spice_lib libs.tech/combined/sky130.lib.spice

# DEVICES
# The kit's models take lengths in um and areas in um2, so netlists write sizes without a suffix.
dict set table size_suffix {}
dict set table area_suffix {}
dict set table devices nfet_01v8 {
    class mos polarity n model sky130_fd_pr__nfet_01v8 Wmin 0.42 Lmin 0.15 Lmax 100 body ptap
}
dict set table devices pfet_01v8 {
    class mos polarity p model sky130_fd_pr__pfet_01v8 Wmin 0.42 Lmin 0.15 Lmax 100 body ntap
}
dict set table devices cap_mim_m3_1 {
    class mim model sky130_fd_pr__cap_mim_m3_1
}

# The 2 kohm/sq poly resistor of W 0.35 um, drawn one segment at a time by the kit's own Magic
# generator. The generator trims the body by 0.08 um at each end, puts a head of 2.16 um beyond it,
# spaces bodies 0.48 um apart and keeps 0.48 um to the tap. The model's constants at tt set the
# segment length: a body of sheet * (l - dl) / (W - dw - crowding) and two heads of
# end / (W - dw - crowding + end_w), where crowding applies below 0.69 um.
dict set table devices res_xhigh_po_0p35 {
    class resistor model sky130_fd_pr__res_xhigh_po_0p35 W 0.35 Lmin 0.5 body ptap
    generator sky130::sky130_fd_pr__res_xhigh_po_0p35
    trim 0.08 head 2.16 spacing 0.48 tap_clearance 0.48 head_metal {0.125 0.025 2.13}
    sheet 2000 end 188.2 end_w 1.41 dl 0.0592 dw 0.056 crowding {0.0672 0.69}
}

# Devices that only a bank takes. The lvt PMOS draws its gates on Magic's pfetlvt, which puts
# the LVTN implant over them.
dict set table bank_devices pfet_01v8_lvt {
    class mos polarity p model sky130_fd_pr__pfet_01v8_lvt Wmin 0.42 Lmin 0.35 Lmax 100 body ntap
    gate pfetlvt
}

# MAGIC LAYERS
# The routing stack: contacts land on li (local), mcon (cut) joins it to met1 (low), and via1
# joins met1 to met2 (high).
dict set table layers {
    ndiff ndiff  nfet nfet  ndcont ndc
    pdiff pdiff  pfet pfet  pdcont pdc
    pfetlvt pfetlvt
    ptap psd  ptapcont psc
    ntap nsd  ntapcont nsc
    well nwell
    poly poly  polycont pc
    local locali  cut mcon  low metal1  via via1  high metal2
}

# RULES
rule cont                 0.17    licon.1
rule cont_space           0.17    licon.2
rule cont_gate            0.055   licon.11
rule diff_cont_enc        0.04    licon.5a
rule diff_cont_enc_long   0.06    licon.5c
rule tap_cont_enc_long    0.12    licon.7
rule poly_cont_enc        0.05    licon.8
rule poly_cont_enc_long   0.08    licon.8a
rule polycont_diff        0.19    licon.14
rule npc_enc              0.1     licon.15    ;# Magic grows NPC by this around every poly contact
rule npc_space            0.27    {npc.1 npc.2}
rule poly_space           0.21    poly.2
rule poly_diff            0.075   poly.4
rule poly_endcap          0.13    poly.8
rule diff_tap             0.27    difftap.3
rule well_enc             0.18    {difftap.8 difftap.10}
rule local_width          0.17    li.1
rule local_space          0.17    li.3
rule local_space_wide     0.17    li.3        ;# li has no wide-metal rule
rule local_cont_enc_long  0.08    li.5
rule local_area           0.0561  li.6        ;# in um2
rule cut                  0.17    ct.1
rule cut_space            0.19    ct.2
rule local_cut_enc        0       ct.4
rule local_cut_enc_long   0       ct.4
rule low_cut_enc          0.03    m1.4
rule low_cut_enc_long     0.06    m1.5
rule low_width            0.14    m1.1
rule low_area             0.083   m1.6        ;# in um2
rule low_space            0.14    m1.2
rule via                  0.15    via.1a
rule low_via_enc          0.055   via.4a
rule low_via_enc_long     0.085   via.5a
rule high_via_enc         0.055   m2.4
rule high_via_enc_long    0.085   m2.5
rule high_space           0.14    m2.2
rule high_area            0.0676  m2.6        ;# in um2
rule low_huge             3       m1.3b       ;# met1 wider than this keeps low_space_huge; li has none
rule low_space_huge       0.28    m1.3b
rule high_huge            3       m2.3b
rule high_space_huge      0.28    m2.3b
rule latchup              14.915  {LU.2 LU.3}  ;# 15 um in the rules; Magic grows 14.915 um from the contacts

# Magic draws mcon as its cut and via1 as its cut grown by 0.055 um on every side
# (squares-grid 0 170 190 and 55 150 170 in the tech file).
dict set table rules cut_border 0
dict set table rules via_border 0.055

# Own choice, not a rule: the clearance between a ring and the tracks inside it, so that a
# wider metal spacing rule never applies.
dict set table rules ring_clearance 0.2

# BLOCK ROUTING
# The layers a block routes on between its cells, bottom up, with least width, spacing and area
# (um, um2). Each via joins a layer to the next, as Magic draws it: its least region and the
# overlap of that region that each metal needs, the larger in one direction. N-wells on different
# nets keep well_space apart.
dict set table block {
    layers {
        met2 {magic metal2 width 0.14 space 0.14 area 0.0676 rules {met2.1 met2.2 met2.6}}
        met3 {magic metal3 width 0.3 space 0.3 area 0.24 rules {met3.1 met3.2 met3.6}}
        met4 {magic metal4 width 0.3 space 0.3 area 0.24 rules {met4.1 met4.2 met4.4a}}
    }
    vias {
        met2 {magic via2 size 0.28 below {0 0.045} above {0.025 0.025} rules {via2.1a via2.4 via2.4a met3.4}}
        met3 {magic via3 size 0.32 below {0 0.03} above {0.005 0.005} rules {via3.1 via3.4 via3.5 met4.3}}
    }
    well_space 1.27
    well_rules nwell.2a
}

# TYPES AS MAGIC SAVES THEM
# The own checks read a flattened .mag; these are its type names and the planes they join.
dict set table saved channel {nmos pmos pmoslvt}
dict set table saved ptap {psubdiff psubdiffcont}
dict set table saved ntap {nsubdiff nsubdiffcont}
dict set table saved ptapcont psubdiffcont
dict set table saved ntapcont nsubdiffcont
dict set table saved planes {
    active {psubdiff psubdiffcont nsubdiff nsubdiffcont}
    li {locali psubdiffcont nsubdiffcont viali ndiffc pdiffc polycont}
    m1 {metal1 viali via1}
}
dict set table saved label_planes {locali li metal1 m1}
