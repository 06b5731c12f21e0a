* pmos_abba: pair on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/pmos_abba.tcl
.subckt pmos_abba DA DB GA GB S B
XDUM1 S B B B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XA1 DA GA S B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XA2 DA GA S B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB1 DB GB S B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB2 DB GB S B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB3 DB GB S B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB4 DB GB S B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XA3 DA GA S B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XA4 DA GA S B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XDUM2 S B B B sg13_lv_pmos w=2u l=1u ad=0.38p as=0.76p pd=2.38u ps=4.76u
.ends pmos_abba
