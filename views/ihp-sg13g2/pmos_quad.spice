* pmos_quad: pair on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/pmos_quad.tcl
.subckt pmos_quad DA DB DC DD GA GB GC GD S B
XDUM1 S B B B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XA1 DA GA S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XA2 DA GA S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB1 DB GB S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB2 DB GB S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XC1 DC GC S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XC2 DC GC S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XD1 DD GD S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XD2 DD GD S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XDUM2 S B B B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XDUM3 S B B B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XD3 DD GD S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XD4 DD GD S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XC3 DC GC S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XC4 DC GC S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB3 DB GB S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB4 DB GB S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XA3 DA GA S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XA4 DA GA S B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XDUM4 S B B B sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.76p pd=2.38u ps=4.76u
.ends pmos_quad
