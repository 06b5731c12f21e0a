* ring_ptap: ring on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/ring_ptap.tcl
.subckt ring_ptap B
.ends ring_ptap
