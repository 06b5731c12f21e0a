* pmos_cascode_x1: mirror on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/pmos_cascode_x1.tcl
.subckt pmos_cascode_x1 IN OUT VC S B
XDUM1 IN B B B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XC1 IN VC XA B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XD1 OUT VC XB B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XD2 OUT VC XB B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XC2 IN VC XA B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XDUM2 IN B B B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XDUM3 XA B B B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XA1 XA IN S B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XB1 XB IN S B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XB2 XB IN S B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XA2 XA IN S B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XDUM4 XA B B B sg13_lv_pmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
.ends pmos_cascode_x1
