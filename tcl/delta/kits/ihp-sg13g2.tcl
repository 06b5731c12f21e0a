# Lengths in um, from the SG13G2 design rules as the kit's Magic deck states them; each rule
# carries its name in the kit's rule deck.
set table [dict create name ihp-sg13g2 tech ihp-sg13g2]
dict set table magicrc libs.tech/magic/ihp-sg13g2.magicrc
dict set table spice_lib libs.tech/ngspice/models/cornerMOSlv.lib

# DEVICES
# The kit's models take lengths in metres, so netlists write lengths with the suffix u and
# areas with p.
dict set table size_suffix u
dict set table area_suffix p
dict set table devices sg13_lv_nmos {
    class mos polarity n model sg13_lv_nmos Wmin 0.15 Lmin 0.13 Lmax 10 body ptap
}
dict set table devices sg13_lv_pmos {
    class mos polarity p model sg13_lv_pmos Wmin 0.15 Lmin 0.13 Lmax 10 body ntap
}
dict set table devices cap_cmim {
    class mim model cap_cmim
}
dict set table bank_devices {}

# MAGIC LAYERS
# The routing stack: contacts land on Metal1 (local), Via1 (cut) joins it to Metal2 (low), and
# Via2 joins Metal2 to Metal3 (high).
dict set table layers {
    ndiff ndiff  nfet nfet  ndcont ndc
    pdiff pdiff  pfet pfet  pdcont pdc
    ptap psd  ptapcont psc
    ntap nsd  ntapcont nsc
    well nwell
    poly poly  polycont pc
    local metal1  cut via1  low metal2  via via2  high metal3
}

# RULES
rule cont                 0.16    Cnt.a
rule cont_space           0.18    Cnt.b
rule cont_gate            0.11    Cnt.f
rule diff_cont_enc        0.07    Cnt.c
rule diff_cont_enc_long   0.07    Cnt.c
rule tap_cont_enc_long    0.07    Cnt.c
rule poly_cont_enc        0.07    Cnt.d
rule poly_cont_enc_long   0.07    Cnt.d
rule polycont_diff        0.14    Cnt.e
rule npc_enc              0       {}          ;# no nitride poly cut layer
rule npc_space            0       {}
rule poly_space           0.18    Gat.b
rule poly_diff            0.07    Gat.d
rule poly_endcap          0.18    Gat.c
rule diff_tap             0.21    Act.b
rule well_enc             0.24    NW.e
rule local_width          0.16    M1.a
rule local_space          0.18    M1.b
rule local_space_wide     0.22    M1.e        ;# beside Metal1 over 0.3 um wide
rule local_cont_enc_long  0.05    M1.c1
rule local_area           0.09    M1.d        ;# in um2
rule cut                  0.19    V1.a
rule cut_space            0.22    V1.b
rule local_cut_enc        0.01    V1.c
rule local_cut_enc_long   0.05    V1.c1
rule low_cut_enc          0.005   M2.c
rule low_cut_enc_long     0.05    M2.c1
rule low_width            0.2     M2.a
rule low_area             0.144   M2.d        ;# in um2
rule low_space            0.21    M2.b
rule via                  0.19    V2.a
rule low_via_enc          0.005   M2.c
rule low_via_enc_long     0.05    M2.c1
rule high_via_enc         0.005   M3.c
rule high_via_enc_long    0.05    M3.c1
rule high_space           0.21    M3.b
rule high_area            0.144   M3.d        ;# in um2
rule local_huge           10      M1.f        ;# Metal1 wider than this keeps local_space_huge
rule local_space_huge     0.6     M1.f
rule low_huge             10      M2.f
rule low_space_huge       0.6     M2.f
rule high_huge            10      M3.f
rule high_space_huge      0.6     M3.f
rule latchup              20      LU.a        ;# PMOS only in the deck, applied to both

# Magic draws Via1 and Via2 as their cut grown by 0.005 um on every side (squares-grid 5 190
# 220 in the tech file).
dict set table rules cut_border 0.005
dict set table rules via_border 0.005

# Own choice, not a rule: the clearance between a ring and the tracks inside it, so that a
# wider metal spacing rule never applies.
dict set table rules ring_clearance 0.25

# BLOCK ROUTING
# The layers a block routes on between its cells, bottom up, with least width, spacing and area
# (um, um2). Each via joins a layer to the next, as Magic draws it: its least region and the
# overlap of that region that each metal needs, the larger in one direction. N-wells on different
# nets keep well_space apart.
dict set table block {
    layers {
        metal3 {magic metal3 width 0.2 space 0.21 area 0.144 rules {M3.a M3.b M3.d}}
        metal4 {magic metal4 width 0.2 space 0.21 area 0.144 rules {M4.a M4.b M4.d}}
        metal5 {magic metal5 width 0.2 space 0.21 area 0.144 rules {M5.a M5.b M5.d}}
    }
    vias {
        metal3 {magic via3 size 0.2 below {0 0.045} above {0 0.045} rules {V3.a V3.c V3.c1 M4.c1}}
        metal4 {magic via4 size 0.2 below {0 0.045} above {0 0.045} rules {V4.a V4.c V4.c1 M5.c1}}
    }
    well_space 1.8
    well_rules NW.b1
}

# TYPES AS MAGIC SAVES THEM
dict set table saved channel {nmos pmos}
dict set table saved ptap {psubdiff psubdiffcont}
dict set table saved ntap {nsubdiff nsubdiffcont}
dict set table saved ptapcont psubdiffcont
dict set table saved ntapcont nsubdiffcont
dict set table saved planes {
    active {psubdiff psubdiffcont nsubdiff nsubdiffcont}
    m1 {metal1 psubdiffcont nsubdiffcont via1 ndiffc pdiffc polycont}
    m2 {metal2 via1 via2}
}
dict set table saved label_planes {metal1 m1 metal2 m2}
