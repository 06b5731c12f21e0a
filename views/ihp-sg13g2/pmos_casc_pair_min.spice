* pmos_casc_pair_min: cascode on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/pmos_casc_pair_min.tcl
.subckt pmos_casc_pair_min DA DB SA SB G B
XDUM1 DA B B B sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XA1 DA G SA B sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XB1 DB G SB B sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XB2 DB G SB B sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XA2 DA G SA B sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XDUM2 DA B B B sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.76p pd=2.38u ps=4.76u
.ends pmos_casc_pair_min
