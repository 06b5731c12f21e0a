* pmos_abba_noring: pair on sky130A, written by delta from catalogue/sky130A/pmos_abba_noring.tcl
.subckt pmos_abba_noring DA DB GA GB S B
XDUM1 S B B B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XA1 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XA2 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB1 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB2 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB3 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XB4 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XA3 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XA4 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XDUM2 S B B B sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends pmos_abba_noring
