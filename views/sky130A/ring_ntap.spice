* ring_ntap: ring on sky130A, written by delta from catalogue/sky130A/ring_ntap.tcl
.subckt ring_ntap B
.ends ring_ntap
