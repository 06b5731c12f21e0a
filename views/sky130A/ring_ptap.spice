* ring_ptap: ring on sky130A, written by delta from catalogue/sky130A/ring_ptap.tcl
.subckt ring_ptap B
.ends ring_ptap
