* res_xhigh_pair: resistor on sky130A, written by delta from catalogue/sky130A/res_xhigh_pair.tcl
.subckt res_xhigh_pair PA MA PB MB B
XD1 B B B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XRA1 A1 PA B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XRA2 A1 A2 B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XRA3 A3 A2 B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XRA4 A3 MA B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XRB1 B1 PB B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XRB2 B1 B2 B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XRB3 B3 B2 B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XRB4 B3 MB B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
XD2 B B B sky130_fd_pr__res_xhigh_po_0p35 l=17.52
.ends res_xhigh_pair
