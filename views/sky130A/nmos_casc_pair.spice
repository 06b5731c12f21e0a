* nmos_casc_pair: cascode on sky130A, written by delta from catalogue/sky130A/nmos_casc_pair.tcl
.subckt nmos_casc_pair DA DB SA SB G B
XDUM1 DA B B B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XA1 DA G SA B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XB1 DB G SB B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XB2 DB G SB B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XA2 DA G SA B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XDUM2 DA B B B sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends nmos_casc_pair
