* pmos_bank_tail: bank on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/pmos_bank_tail.tcl
.subckt pmos_bank_tail G S DB DC DD B
XDUM1 S B B B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.38p pd=1.38u ps=2.76u
XA1 G G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XA2 G G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XB1 DB G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XB2 DB G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XC1 DC G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XC2 DC G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XD1 DD G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XD2 DD G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XDUM2 S B B B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.38p pd=1.38u ps=2.76u
XDUM3 S B B B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.38p pd=1.38u ps=2.76u
XD3 DD G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XD4 DD G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XC3 DC G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XC4 DC G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XB3 DB G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XB4 DB G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XA3 G G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XA4 G G S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XDUM4 S B B B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.38p pd=1.38u ps=2.76u
.ends pmos_bank_tail
