* nmos_mirror_x3: mirror on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/nmos_mirror_x3.tcl
.subckt nmos_mirror_x3 IN OUT S B
XDUM1 OUT B B B sg13_lv_nmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
XB1 OUT IN S B sg13_lv_nmos w=4u l=1u ad=0.76p as=0.76p pd=4.38u ps=4.38u
XB2 OUT IN S B sg13_lv_nmos w=4u l=1u ad=0.76p as=0.76p pd=4.38u ps=4.38u
XB3 OUT IN S B sg13_lv_nmos w=4u l=1u ad=0.76p as=0.76p pd=4.38u ps=4.38u
XA1 IN IN S B sg13_lv_nmos w=4u l=1u ad=0.76p as=0.76p pd=4.38u ps=4.38u
XA2 IN IN S B sg13_lv_nmos w=4u l=1u ad=0.76p as=0.76p pd=4.38u ps=4.38u
XB4 OUT IN S B sg13_lv_nmos w=4u l=1u ad=0.76p as=0.76p pd=4.38u ps=4.38u
XB5 OUT IN S B sg13_lv_nmos w=4u l=1u ad=0.76p as=0.76p pd=4.38u ps=4.38u
XB6 OUT IN S B sg13_lv_nmos w=4u l=1u ad=0.76p as=0.76p pd=4.38u ps=4.38u
XDUM2 OUT B B B sg13_lv_nmos w=4u l=1u ad=0.76p as=1.52p pd=4.38u ps=8.76u
.ends nmos_mirror_x3
