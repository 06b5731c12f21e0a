* pmos_casc_pair_min: cascode on sky130A, written by delta from catalogue/sky130A/pmos_casc_pair_min.tcl
.subckt pmos_casc_pair_min DA DB SA SB G B
XDUM1 DA B B B sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.66 pd=2.33 ps=4.66
XA1 DA G SA B sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.66 pd=2.33 ps=4.66
XB1 DB G SB B sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.66 pd=2.33 ps=4.66
XB2 DB G SB B sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.66 pd=2.33 ps=4.66
XA2 DA G SA B sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.66 pd=2.33 ps=4.66
XDUM2 DA B B B sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.66 pd=2.33 ps=4.66
.ends pmos_casc_pair_min
