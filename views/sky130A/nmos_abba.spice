* nmos_abba: pair on sky130A, written by delta from catalogue/sky130A/nmos_abba.tcl
.subckt nmos_abba DA DB GA GB S B
XDUM1 DA B B B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XDUM2 DA B B B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends nmos_abba
