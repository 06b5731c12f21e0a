* pmos_cascode_x1: mirror on sky130A, written by delta from catalogue/sky130A/pmos_cascode_x1.tcl
.subckt pmos_cascode_x1 IN OUT VC S B
XDUM1 IN B B B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XC1 IN VC XA B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XD1 OUT VC XB B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XD2 OUT VC XB B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XC2 IN VC XA B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XDUM2 IN B B B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XDUM3 XA B B B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XA1 XA IN S B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XB1 XB IN S B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XB2 XB IN S B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XA2 XA IN S B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XDUM4 XA B B B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
.ends pmos_cascode_x1
