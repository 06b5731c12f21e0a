* nmos_abba: pair on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/nmos_abba.tcl
.subckt nmos_abba DA DB GA GB S B
XDUM1 DA B B B sg13_lv_nmos w=2u l=0.5u
XA1 DA GA S B sg13_lv_nmos w=2u l=0.5u
XB1 DB GB S B sg13_lv_nmos w=2u l=0.5u
XB2 DB GB S B sg13_lv_nmos w=2u l=0.5u
XA2 DA GA S B sg13_lv_nmos w=2u l=0.5u
XDUM2 DA B B B sg13_lv_nmos w=2u l=0.5u
.ends nmos_abba
