* nmos_bank_bias: bank on sky130A, written by delta from catalogue/sky130A/nmos_bank_bias.tcl
.subckt nmos_bank_bias G S DB DC B
XDUM1 S B B B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XC1 DC G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XC2 DC G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB1 DB G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB2 DB G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA1 G G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA2 G G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA3 G G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XA4 G G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB3 DB G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB4 DB G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XC3 DC G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XC4 DC G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDUM2 S B B B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends nmos_bank_bias
