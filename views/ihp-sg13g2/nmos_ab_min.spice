* nmos_ab_min: pair on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/nmos_ab_min.tcl
.subckt nmos_ab_min DA DB GA GB S B
XDUM1 DA B B B sg13_lv_nmos w=0.33u l=0.13u ad=0.0957p as=0.1914p pd=0.91u ps=1.82u
XA1 DA GA S B sg13_lv_nmos w=0.33u l=0.13u ad=0.0957p as=0.0957p pd=0.91u ps=0.91u
XB1 DB GB S B sg13_lv_nmos w=0.33u l=0.13u ad=0.0957p as=0.0957p pd=0.91u ps=0.91u
XDUM2 DB B B B sg13_lv_nmos w=0.33u l=0.13u ad=0.0957p as=0.1914p pd=0.91u ps=1.82u
.ends nmos_ab_min
