* pmos_quad: pair on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/pmos_quad.tcl
.subckt pmos_quad DA DB DC DD GA GB GC GD S B
XDUM1 S B B B sg13_lv_pmos w=2u l=0.5u
XA1 DA GA S B sg13_lv_pmos w=2u l=0.5u
XA2 DA GA S B sg13_lv_pmos w=2u l=0.5u
XB1 DB GB S B sg13_lv_pmos w=2u l=0.5u
XB2 DB GB S B sg13_lv_pmos w=2u l=0.5u
XC1 DC GC S B sg13_lv_pmos w=2u l=0.5u
XC2 DC GC S B sg13_lv_pmos w=2u l=0.5u
XD1 DD GD S B sg13_lv_pmos w=2u l=0.5u
XD2 DD GD S B sg13_lv_pmos w=2u l=0.5u
XDUM2 S B B B sg13_lv_pmos w=2u l=0.5u
XDUM3 S B B B sg13_lv_pmos w=2u l=0.5u
XD3 DD GD S B sg13_lv_pmos w=2u l=0.5u
XD4 DD GD S B sg13_lv_pmos w=2u l=0.5u
XC3 DC GC S B sg13_lv_pmos w=2u l=0.5u
XC4 DC GC S B sg13_lv_pmos w=2u l=0.5u
XB3 DB GB S B sg13_lv_pmos w=2u l=0.5u
XB4 DB GB S B sg13_lv_pmos w=2u l=0.5u
XA3 DA GA S B sg13_lv_pmos w=2u l=0.5u
XA4 DA GA S B sg13_lv_pmos w=2u l=0.5u
XDUM4 S B B B sg13_lv_pmos w=2u l=0.5u
.ends pmos_quad
