* pmos_quad: pair on sky130A, written by delta from catalogue/sky130A/pmos_quad.tcl
.subckt pmos_quad DA DB DC DD GA GB GC GD S B
XDUM1 S B B B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XA1 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XA2 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB1 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB2 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XC1 DC GC S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XC2 DC GC S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XD1 DD GD S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XD2 DD GD S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XDUM2 S B B B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XDUM3 S B B B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XD3 DD GD S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XD4 DD GD S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XC3 DC GC S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XC4 DC GC S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB3 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB4 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XA3 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XA4 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29
XDUM4 S B B B sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends pmos_quad
