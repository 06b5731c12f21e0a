* ring_ntap: ring on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/ring_ntap.tcl
.subckt ring_ntap B
.ends ring_ntap
