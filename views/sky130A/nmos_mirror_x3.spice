* nmos_mirror_x3: mirror on sky130A, written by delta from catalogue/sky130A/nmos_mirror_x3.tcl
.subckt nmos_mirror_x3 IN OUT S B
XDUM1 OUT B B B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
XB1 OUT IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XB2 OUT IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XB3 OUT IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XA1 IN IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XA2 IN IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XB4 OUT IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XB5 OUT IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XB6 OUT IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XDUM2 OUT B B B sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
.ends nmos_mirror_x3
