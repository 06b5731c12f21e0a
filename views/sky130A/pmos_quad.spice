* pmos_quad: pair on sky130A, written by delta from catalogue/sky130A/pmos_quad.tcl
.subckt pmos_quad DA DB DC DD GA GB GC GD S B
XDUM1 S B B B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA1 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA2 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB1 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB2 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC1 DC GC S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC2 DC GC S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD1 DD GD S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD2 DD GD S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XDUM2 S B B B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XDUM3 S B B B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD3 DD GD S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD4 DD GD S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC3 DC GC S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC4 DC GC S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB3 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB4 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA3 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA4 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XDUM4 S B B B sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends pmos_quad
