* nmos_abba: pair on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/nmos_abba.tcl
.subckt nmos_abba DA DB GA GB S B
XDUM1 DA B B B sg13_lv_nmos w=2u l=0.5u ad=0.38p as=0.76p pd=2.38u ps=4.76u
XA1 DA GA S B sg13_lv_nmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB1 DB GB S B sg13_lv_nmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XB2 DB GB S B sg13_lv_nmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XA2 DA GA S B sg13_lv_nmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XDUM2 DA B B B sg13_lv_nmos w=2u l=0.5u ad=0.38p as=0.76p pd=2.38u ps=4.76u
.ends nmos_abba
