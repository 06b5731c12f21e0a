* nmos_cc: pair on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/nmos_cc.tcl
.subckt nmos_cc DA DB GA GB S B
XDUM1 DA B B B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.38p pd=1.38u ps=2.76u
XA1 DA GA S B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XB1 DB GB S B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XB2 DB GB S B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XA2 DA GA S B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XDUM2 DA B B B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.38p pd=1.38u ps=2.76u
XDUM3 DB B B B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.38p pd=1.38u ps=2.76u
XB3 DB GB S B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XA3 DA GA S B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XA4 DA GA S B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XB4 DB GB S B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XDUM4 DB B B B sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.38p pd=1.38u ps=2.76u
.ends nmos_cc
