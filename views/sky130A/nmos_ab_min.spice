* nmos_ab_min: pair on sky130A, written by delta from catalogue/sky130A/nmos_ab_min.tcl
.subckt nmos_ab_min DA DB GA GB S B
XDUM1 DA B B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1386 pd=0.75 ps=1.5
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XDUM2 DB B B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1386 pd=0.75 ps=1.5
.ends nmos_ab_min
