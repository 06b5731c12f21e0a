* nmos_cc: pair on sky130A, written by delta from catalogue/sky130A/nmos_cc.tcl
.subckt nmos_cc DA DB GA GB S B
XDUM1 DA B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDUM2 DA B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
XDUM3 DB B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
XB3 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA3 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA4 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB4 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDUM4 DB B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends nmos_cc
