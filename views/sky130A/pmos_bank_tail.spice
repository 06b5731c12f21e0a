* pmos_bank_tail: bank on sky130A, written by delta from catalogue/sky130A/pmos_bank_tail.tcl
.subckt pmos_bank_tail G S DB DC DD B
XDUM1 S B B B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XA1 G G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA2 G G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB1 DB G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB2 DB G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XC1 DC G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XC2 DC G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XD1 DD G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XD2 DD G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDUM2 S B B B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XDUM3 S B B B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XD3 DD G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XD4 DD G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XC3 DC G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XC4 DC G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB3 DB G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB4 DB G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA3 G G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA4 G G S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDUM4 S B B B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends pmos_bank_tail
