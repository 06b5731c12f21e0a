# Lengths in um, from the SKY130 periphery design rules; the rule is named after each value.
set table [dict create name sky130A tech sky130A]
dict set table magicrc libs.tech/magic/sky130A.magicrc
dict set table spice_lib libs.tech/combined/sky130.lib.spice

# DEVICES
# The kit's models take lengths in um, so netlists write sizes without a suffix.
dict set table size_suffix {}
dict set table devices nfet_01v8 {
    class mos polarity n model sky130_fd_pr__nfet_01v8 Wmin 0.42 Lmin 0.15 Lmax 100 body ptap
}
dict set table devices pfet_01v8 {
    class mos polarity p model sky130_fd_pr__pfet_01v8 Wmin 0.42 Lmin 0.15 Lmax 100 body ntap
}
dict set table devices cap_mim_m3_1 {
    class mim model sky130_fd_pr__cap_mim_m3_1
}

# MAGIC LAYERS
# The routing stack: contacts land on li (local), mcon (cut) joins it to met1 (low), and via1
# joins met1 to met2 (high).
dict set table layers {
    ndiff ndiff  nfet nfet  ndcont ndc
    pdiff pdiff  pfet pfet  pdcont pdc
    ptap psd  ptapcont psc
    ntap nsd  ntapcont nsc
    well nwell
    poly poly  polycont pc
    local locali  cut mcon  low metal1  via via1  high metal2
}

# RULES
dict set table rules cont 0.17                  ;# licon.1
dict set table rules cont_space 0.17            ;# licon.2
dict set table rules cont_gate 0.055            ;# licon.11
dict set table rules diff_cont_enc 0.04         ;# licon.5a
dict set table rules diff_cont_enc_long 0.06    ;# licon.5c
dict set table rules tap_cont_enc_long 0.12     ;# licon.7
dict set table rules poly_cont_enc 0.05         ;# licon.8
dict set table rules poly_cont_enc_long 0.08    ;# licon.8a
dict set table rules polycont_diff 0.19         ;# licon.14
dict set table rules poly_space 0.21            ;# poly.2
dict set table rules poly_diff 0.075            ;# poly.4
dict set table rules poly_endcap 0.13           ;# poly.8
dict set table rules diff_tap 0.27              ;# difftap.3
dict set table rules well_enc 0.18              ;# difftap.8, difftap.10
dict set table rules local_width 0.17           ;# li.1
dict set table rules local_space 0.17           ;# li.3
dict set table rules local_space_wide 0.17      ;# li.3, li has no wide-metal rule
dict set table rules local_cont_enc_long 0.08   ;# li.5
dict set table rules local_area 0.0561          ;# li.6, in um2
dict set table rules cut 0.17                   ;# ct.1
dict set table rules cut_space 0.19             ;# ct.2
dict set table rules local_cut_enc 0            ;# ct.4
dict set table rules local_cut_enc_long 0       ;# ct.4
dict set table rules low_cut_enc 0.03           ;# m1.4
dict set table rules low_cut_enc_long 0.06      ;# m1.5
dict set table rules low_width 0.14             ;# m1.1
dict set table rules low_space 0.14             ;# m1.2
dict set table rules via 0.15                   ;# via.1a
dict set table rules low_via_enc 0.055          ;# via.4a
dict set table rules low_via_enc_long 0.085     ;# via.5a
dict set table rules high_via_enc 0.055         ;# m2.4
dict set table rules high_via_enc_long 0.085    ;# m2.5
dict set table rules high_space 0.14            ;# m2.2

# Magic draws mcon as its cut and via1 as its cut grown by 0.055 um on every side
# (squares-grid 0 170 190 and 55 150 170 in the tech file).
dict set table rules cut_border 0
dict set table rules via_border 0.055

# Own choice, not a rule: the clearance between a ring and the tracks inside it, so that a
# wider metal spacing rule never applies.
dict set table rules ring_clearance 0.2

# TYPES AS MAGIC SAVES THEM
# The own checks read a flattened .mag; these are its type names and the planes they join.
dict set table saved channel {nmos pmos}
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
