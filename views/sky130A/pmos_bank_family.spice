* pmos_bank_family: bank on sky130A, written by delta from catalogue/sky130A/pmos_bank_family.tcl
.subckt pmos_bank_family G S DB DC B
XDUM1 DB B B B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.5481 pd=2.18 ps=4.36
XB1 DB G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XC1 DC G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XC2 DC G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XB2 DB G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XB3 DB G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XA1 G G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XA2 G G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XB4 DB G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XDUM2 DB B B B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.5481 pd=2.18 ps=4.36
XDUM3 DB B B B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.5481 pd=2.18 ps=4.36
XB5 DB G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XA3 G G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XA4 G G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XB6 DB G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XB7 DB G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XC3 DC G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XC4 DC G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XB8 DB G S B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.27405 pd=2.18 ps=2.18
XDUM4 DB B B B sky130_fd_pr__pfet_01v8 w=1.89 l=1 ad=0.27405 as=0.5481 pd=2.18 ps=4.36
.ends pmos_bank_family
